# ============================================================================
# test_model.py  --  real-number model and its tau statistics
# ============================================================================
import argparse
import concurrent.futures
import importlib.util
import math
import pathlib
import statistics

import pytest

from thorel import bitstream, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
EXAMPLE = ROOT / "model/params_ideal.txt"
PERIODS = 2000

# benches/model.py under another name, beside thorel.model
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


# ---- Builds and runs shared by the tests ----

@pytest.fixture(scope="session")
def binaries(tmp_path_factory):
    """The model as built, and once more with REF0 rising one count later."""
    folder = tmp_path_factory.mktemp("model")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        plain = pool.submit(model.build, folder / "plain", 1)
        late = pool.submit(model.build, folder / "ref0_372", 1, 372)
        return {"plain": plain.result(), "late": late.result()}


def parameters(folder, name, **changes):
    values = dict(model.IDEAL, **changes)
    return model.write_parameters(folder / f"{name}.txt", values)


@pytest.fixture(scope="session")
def means(binaries, tmp_path_factory):
    """Bitstream means of the noise-free cases, PERIODS periods each."""
    folder = tmp_path_factory.mktemp("means")
    cases = {
        "ideal_0.9": (binaries["plain"], parameters(folder, "ideal_0.9", tau_scale=0.9)),
        "ideal_1.0": (binaries["plain"], parameters(folder, "ideal_1.0")),
        "ideal_1.1": (binaries["plain"], parameters(folder, "ideal_1.1", tau_scale=1.1)),
        "electrothermal": (binaries["plain"], parameters(folder, "electrothermal", linear=0)),
        "ref0_372": (binaries["late"], parameters(folder, "ref0_372")),
        "example": (binaries["plain"], EXAMPLE),
    }
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(model.run, binary, path, 1, PERIODS) for name, (binary, path) in cases.items()}
        return {name: future.result()["ones"][0] / PERIODS for name, future in futures.items()}


# ---- Ideal square-wave case ----
# Linear drive heating only, no leak, no F5 term, no noise: model/params_ideal.txt
# gives the reasons.

@pytest.mark.parametrize("scale, expected", [(0.9, 0.50), (1.0, 0.71), (1.1, 0.91)])
def test_ideal_square_wave(means, scale, expected):
    assert means[f"ideal_{scale}"] == pytest.approx(expected, abs=0.01)
    assert means[f"ideal_{scale}"] == pytest.approx(bitstream.ideal_mean(scale), abs=0.005)


def test_example_file_is_the_ideal_case(means):
    assert means["example"] == means["ideal_1.0"]


def test_electrothermal_feedback(means):
    # the model's own figure at nominal tau, 1461 ones in 2000 periods
    assert means["electrothermal"] == pytest.approx(0.7305, abs=0.004)
    assert means["electrothermal"] > means["ideal_1.0"] + 0.01


def test_ref0_one_count_later(means, monkeypatch):
    # The share weighting must follow a one-count move of REF0 inside its
    # step as the fine-grid charge of the ideal transducer does: -0.0067.
    shift = means["ref0_372"] - means["ideal_1.0"]
    nominal = bitstream.ideal_mean(1.0)
    monkeypatch.setattr(bitstream, "REF0_HIGH", (372, 896))
    expected = bitstream.ideal_mean(1.0) - nominal
    assert -0.010 < shift < -0.004
    assert shift == pytest.approx(expected, abs=0.002)


# ---- Noise ----

def test_noise_density_scales_sigma(binaries, tmp_path):
    # Densities far above the front end's, so that the noise and not the
    # loop's quantization sets the spread of these short conversions
    conversions, periods = 150, 40
    files = {name: parameters(tmp_path, name, noise_v_rthz=density, linear=0, sense_heat=1)
             for name, density in (("single", 1e-6), ("double", 2e-6))}
    runs = model.run_many(binaries["plain"], files, conversions, periods)
    ratio = statistics.stdev(runs["double"]["ones"]) / statistics.stdev(runs["single"]["ones"])
    assert ratio == pytest.approx(2.0, rel=0.2)


def test_comparator_delay_counted_in_clock_edges(binaries, tmp_path):
    # BS must reach the controller's select at count 140, ten counts after
    # CMPCLK rises, for any delay below 1 us and miss it above
    runs = {}
    for name, delay in (("none", 0.0), ("short", 0.95e-6), ("long", 1.05e-6)):
        path = parameters(tmp_path, name, cmp_delay_s=delay, noise_v_rthz=1e-6, seed=model.seed_of("alder"))
        runs[name] = model.run(binaries["plain"], path, 1, 200, trace=True)["bits"]
    assert runs["short"] == runs["none"]
    assert runs["long"] != runs["none"]


def test_seed_repeats(binaries, tmp_path):
    path = parameters(tmp_path, "noisy", noise_v_rthz=1e-6, seed=model.seed_of("alder"))
    first = model.run(binaries["plain"], path, 4, 40)
    second = model.run(binaries["plain"], path, 4, 40)
    assert first["ones"] == second["ones"]


# ---- Trace and charge balance ----

def test_trace_balances(binaries, tmp_path):
    run = model.run(binaries["plain"], parameters(tmp_path, "traced"), 1, 400, trace=True)
    assert len(run["bits"]) == 400
    assert sum(run["bits"]) == run["ones"][0]
    assert run["steps"][1:] == pytest.approx([b - a for a, b in zip(run["samples"], run["samples"][1:])], abs=1e-9)
    assert model.charge_mean(run["samples"][40:], run["bits"][40:]) == pytest.approx(
        bitstream.ideal_mean(1.0), abs=0.005)


# ---- Parameter files that must fail ----

@pytest.mark.parametrize("case", ["params_garbled.txt", "params_missing_key.txt", "params_unknown_key.txt",
                                  "params_bad_code.txt", "params_no_equals.txt"])
def test_bad_parameter_file_fails(binaries, case):
    with pytest.raises(model.ModelError):
        model.run(binaries["plain"], CASES / case, 1, 10)


def test_missing_parameter_file_fails(binaries, tmp_path):
    with pytest.raises(model.ModelError):
        model.run(binaries["plain"], tmp_path / "absent.txt", 1, 10)


@pytest.mark.parametrize("path", [CASES / "params_ideal.txt", EXAMPLE, EXAMPLE.parent / "params_tt.txt"])
def test_good_parameter_file_runs(binaries, path):
    assert model.run(binaries["plain"], path, 1, 10)["ones"][0] >= 0


def test_written_parameters_checked(tmp_path):
    values = dict(model.IDEAL)
    del values["seed"]
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "a.txt", values)
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "b.txt", dict(model.IDEAL, spare=1.0))
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "c.txt", dict(model.IDEAL, gm_s=float("nan")))
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "d.txt", dict(model.IDEAL, tdl=12.5))


# ---- Output parsing ----

def test_output_with_missing_conversion_fails():
    text = "periods = 10\nconversion 0 ones = 7\n"
    with pytest.raises(model.ModelError):
        model.parse(text, 2, 10)
    with pytest.raises(model.ModelError):
        model.parse("conversion 0 ones = 7\n", 1, 10)
    assert model.parse(text, 1, 10)["ones"] == [7]


def test_controller_count_must_agree():
    text = "periods = 10\ncontroller_periods = 10\nconversion 0 ones = 7\n"
    assert model.parse(text + "controller ones = 7\n", 1, 10)["ones"] == [7]
    with pytest.raises(model.ModelError):
        model.parse(text + "controller ones = 6\n", 1, 10)
    with pytest.raises(model.ModelError):
        model.parse(text, 1, 10)


# ---- Tau statistics ----

def test_tau_sigma_known_answer():
    # stdev 1.5811 counts over 10000 periods, slope 0.04 / ln(1.01 / 0.99) = 1.99993
    ones = [1000, 1002, 998, 1001, 999]
    assert model.tau_sigma_ppm(ones, 10000, 0.69, 0.73) == pytest.approx(79.06, rel=2e-3)


def test_slope_known_answer():
    assert model.slope(0.69, 0.73) == pytest.approx(1.99993, rel=1e-4)
    assert model.slope(0.70, 0.72, step=0.005) == pytest.approx(2.0, rel=1e-4)


def test_falling_slope_fails():
    with pytest.raises(model.ModelError):
        model.tau_sigma_ppm([1000, 1001], 10000, 0.73, 0.69)


def test_one_conversion_fails():
    with pytest.raises(model.ModelError):
        model.tau_sigma_ppm([1000], 10000, 0.69, 0.73)


def test_named_seeds_differ():
    seeds = [model.seed_of(name) for name in model.SEED_NAMES]
    assert len(set(seeds)) == len(model.SEED_NAMES) == 20
    assert model.seed_of("alder") == model.seed_of("alder")


def test_wide_seeds_are_others():
    names = model.SEED_NAMES + model.WIDE_SEED_NAMES
    assert len(model.WIDE_SEED_NAMES) == 40
    assert len({model.seed_of(name) for name in names}) == len(set(names)) == 60


# ---- Front-end density ----

def test_mean_density_is_a_power_average():
    # 3 and 4 give 3.536 in power and 3.5 in amplitude
    assert model.mean_density([3.0, 4.0]) == pytest.approx(math.sqrt(12.5), rel=1e-9)
    assert model.mean_density([4.0, 3.0]) == model.mean_density([3.0, 4.0])
    assert model.mean_density([13.04, 13.04, 12.25, 12.25]) == pytest.approx(12.651, abs=1e-3)
    assert model.mean_density([0.0]) == 0.0


@pytest.mark.parametrize("densities", [[], [12.0, -1.0], [12.0, float("nan")], [12.0, "12"], [True]])
def test_mean_density_refuses(densities):
    with pytest.raises(model.ModelError):
        model.mean_density(densities)


def states(gains, densities):
    values = {}
    for (drive, sense), gain, density in zip(bench.NOISE_STATES, gains, densities):
        values[f"gain_{bench.state_name(drive, sense)}"] = gain
        values[f"noise_{bench.state_name(drive, sense)}_nv"] = density
    return values


def test_front_noise_known_answer():
    found = bench.front_noise(states([60.2, 60.1, 59.0, 61.0], [13.0, 13.0, 12.0, 12.0]), 60.0)
    assert found == pytest.approx(math.sqrt((169 + 144) / 2), rel=1e-9)


@pytest.mark.parametrize("gains", [[30.0, 60.0, 60.0, 60.0], [60.0, 60.0, 60.0, 30.0],
                                   [90.0, 60.0, 60.0, 60.0], [60.0, 60.0, 60.0, 90.0]])
def test_front_noise_railed_state_fails(gains):
    with pytest.raises(bench.BenchError):
        bench.front_noise(states(gains, [13.0] * 4), 60.0)


def test_front_noise_missing_state_fails():
    values = states([60.0] * 4, [13.0] * 4)
    del values["noise_drv0_sns1_nv"]
    with pytest.raises(bench.BenchError):
        bench.front_noise(values, 60.0)


def test_whole_front_deck_holds_every_state():
    text = bench.whole_front_deck("* header", "* cells", 1.8)
    assert text.count("\nnoise v(xdut.ip, xdut.in) vsig lin 101 5k 15k") == 4
    assert "vcode_TDL7 TDL7 0 1.8" in text and "vcode_TS3_6 TS3_6 0 0" in text
    assert "alter vdrv dc = 1.8" in text and "alter vdrv dc = 0.0" in text


def test_printed_figures_refuse_garbled_lines():
    assert bench.printed("gain_a = 60.1\n", ["gain_a"], "run") == {"gain_a": 60.1}
    for text in ("", "gain_a = 60.1\ngain_a = 60.2\n", "gain_a = nan\n", "gain_a = sixty\n"):
        with pytest.raises(bench.BenchError):
            bench.printed(text, ["gain_a"], "run")


def test_noise_scales_option():
    assert bench.noise_scales("0,0.5,1,2") == [0.0, 0.5, 1.0, 2.0]
    assert bench.scale_name(0.5) == "x0p5" and bench.scale_name(2.0) == "x2"
    for text in ("0,,1", "half", "1,-1", "1,inf"):
        with pytest.raises(argparse.ArgumentTypeError):
            bench.noise_scales(text)


def test_bridge_drifts_away_from_trim_temperature():
    assert model.bridge(27.0)["poly_left_ohm"] == pytest.approx(110.0)
    assert model.bridge(85.0)["poly_left_ohm"] == pytest.approx(110.0 * (1 + 0.89e-3 * 58))


# ---- Drift runs ----

def test_drift_clock_edges_written_out():
    text = bench.clock("vref", "ref_s 0", 0, 1.8, 371, 525, 1050, 2.2 * 1050 * 100e-9)
    numbers = [float(word) for word in text.replace("pwl(", " ").replace(")", " ").replace("+", " ").split()[3:]]
    times, levels = numbers[0::2], numbers[1::2]
    # a low start, then a rise at count 371 in each of the two periods begun
    assert times[:2] == [0.0, pytest.approx(371 * 100e-9)]
    rises = [time for time, level, before in zip(times[1:], levels[1:], levels) if level > before]
    assert rises == [pytest.approx((371 + 1050 * k) * 100e-9 + 2e-9) for k in range(2)]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


def test_zero_mean_known_answer():
    runs = {"low": {"step": 1.0e-3, "charge": 2.0, "mean": -0.01},
            "high": {"step": 0.4e-3, "charge": 4.0, "mean": 0.02}}
    step, charge = bench.zero_mean(runs)
    assert step == pytest.approx(0.8e-3) and charge == pytest.approx(2.0 + 2.0 / 3)
    swapped = {"low": runs["high"], "high": runs["low"]}
    assert bench.zero_mean(swapped) == pytest.approx((step, charge))


def test_zero_mean_needs_apart_runs():
    run = {"step": 1.0, "charge": 1.0, "mean": 0.01}
    with pytest.raises(bench.BenchError):
        bench.zero_mean({"low": run, "high": dict(run, mean=0.01 + bench.MEANS_APART / 2)})
