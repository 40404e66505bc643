# ============================================================================
# modulator.py  --  whole modulator at three time constants
# ============================================================================
"""Trim at 27 C on the corner's process, then 40 drive periods at tau x0.9, 1.0, 1.1.

Run by signoff as a command bench; SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and SIGNOFF_TEMP come from it. The transients run as one-thread ngspice
processes side by side.
"""

import argparse
import concurrent.futures
import os
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from thorel import bitstream, deck, trim, window  # noqa: E402

SCALES = (0.9, 1.0, 1.1)
# The rows of the nominal run (follow_typ, supply_power) are asked at tt
# alone, and the agreement bench runs nominal tau at every corner, so the
# other corners run the two outer time constants only
TYPICAL = "tt"
PERIODS = bitstream.BITS_TOTAL
KEPT_FROM = PERIODS - bitstream.BITS_KEPT
SAVED = ("v(bs)", "v(ref)", "v(sns)", "v(cmpclk)", "v(drv)", "v(xdut.ip)", "v(xdut.in)", "i(vvdd)",
         "v(ibias)")
# CMPCLK's first rising edge crosses mid-supply this long after its count
# starts, within CLOCK_TOLERANCE
CLOCK_CROSSING = bitstream.EDGE_CROSSING_S
CLOCK_TOLERANCE = bitstream.EDGE_TOLERANCE_S
# The adc_bridge sees an analog clock edge at the first time point past it,
# so with the analog clock each output edge comes 0.7 to 3.5 ns late
ANALOG_CLOCK_TOLERANCE = 4e-9
# Counts at which each controller output may change
EDGE_COUNTS = {"drv": (0, 525), "sns": tuple(range(0, 1050, 35)), "ref": (371, 414, 896, 939),
               "cmpclk": (130, 140)}


def transient(header_text, netlist_text, codes, tau_scale, mismatch=0.0, vvp="thorel_ctrl.vvp",
              analog_clock=False):
    # half a count past the last period, where no controller edge sets a
    # breakpoint on the final time point
    stop = deck.ORIGIN + PERIODS * deck.PERIOD + deck.COUNT / 2
    lines = deck.readout_transient(f"Thorel modulator at tau x{tau_scale}, right transducer {mismatch:+.2f}",
                                   header_text, netlist_text, codes, PERIODS, vvp,
                                   tau_scale=tau_scale, mismatch=mismatch,
                                   logic="controller_analog_clock" if analog_clock else "controller")
    # ngspice measures nothing in batch mode with a raw file, so every figure
    # is read from the saved waveforms
    lines += [f".save {' '.join(SAVED)}",
              deck.TRAN.format(stop=stop),
              ".control", "set filetype=ascii", ".endc",
              ".end"]
    return "\n".join(lines)


def one_run(header_text, netlist_text, codes, scale, folder, vdd, mismatch, analog_clock=False):
    name = f"tau{scale:.1f}_{'p' if mismatch > 0 else 'm' if mismatch < 0 else 'o'}".replace(".", "p")
    raw = pathlib.Path(folder) / f"{name}.raw"
    # inside the bench's own 120 minutes, which also hold the trim
    text = deck.run(transient(header_text, netlist_text, codes, scale, mismatch,
                              analog_clock=analog_clock), folder, name,
                    minutes=240 if analog_clock else 115, raw=raw)
    waves = deck.read_raw(raw)
    try:
        times, bs, ref, sns, cmpclk, drv, ip, inn, idd, ibias = (waves[key] for key in ("time", *SAVED))
    except KeyError as error:
        raise deck.DeckError(f"the modulator run saved no {error}") from None

    # Period 0 starts at the controller's origin
    times = [time - deck.ORIGIN for time in times]
    tolerance = ANALOG_CLOCK_TOLERANCE if analog_clock else CLOCK_TOLERANCE
    check_origin(times, cmpclk, vdd, tolerance)
    levels = {"drv": drv, "sns": sns, "ref": ref, "cmpclk": cmpclk}
    edges_off = sum(bitstream.off_grid_edges(times, levels[name], vdd, counts, PERIODS, tolerance)
                    for name, counts in EDGE_COUNTS.items())

    # The plain sense clock is high at count 150 of every period
    plain = [vdd] * len(times)
    decided = bitstream.decisions(times, bs, vdd, PERIODS)
    used = bitstream.loop_bits(times, ref, vdd, PERIODS)
    steps = bitstream.integrator_steps(times, [p - n for p, n in zip(ip, inn)], PERIODS - 1)
    kept = slice(KEPT_FROM - 1, PERIODS - 1)
    try:
        charge_mean, _, _ = bitstream.charge_balance(steps[kept], used[kept])
    except bitstream.BitstreamError as error:
        # A loop at full scale uses one reference only, so the balance has no answer
        charge_mean = str(error)

    points, seconds = deck.run_statistics(text)
    window = (KEPT_FROM * deck.PERIOD, PERIODS * deck.PERIOD)
    power = (vdd * -bitstream.window_average(times, idd, *window)
             + bitstream.window_average(times, ibias, *window) * 10e-6)
    common = bitstream.window_average(times, [(p + n) / 2 for p, n in zip(ip, inn)], *window)
    swing = bitstream.largest_swing([level - common for level in bitstream.window_extremes(times, ip, *window)],
                                    [level - common for level in bitstream.window_extremes(times, inn, *window)])
    return {"bits": used, "mean": bitstream.mean_last(used), "charge_mean": charge_mean,
            "loop_misses": sum(a != b for a, b in zip(decided[1:], used[1:])),
            "late": bitstream.late_changes(times, bs, vdd, PERIODS - 1, first=1), "edges_off": edges_off,
            "inverted": bitstream.inverted_periods(times, sns, plain, vdd, PERIODS),
            "power_mw": power * 1e3, "swing_v": swing,
            "points_per_period": points / PERIODS, "seconds": seconds}


def check_origin(times, cmpclk, vdd, tolerance=CLOCK_TOLERANCE):
    """Stop if CMPCLK's first edge is not where the decision time points were placed."""
    start = bitstream.count_time(0, bitstream.CHARGE_COUNT)
    crossing = bitstream.first_crossing(times, cmpclk, 0.5 * vdd, start, True)
    if crossing is None or abs(crossing - start - CLOCK_CROSSING) > tolerance:
        found = "none" if crossing is None else f"{(crossing - start) * 1e9:.3f} ns"
        raise deck.DeckError(f"CMPCLK's first edge crossed mid-supply at {found} after count 130 of period 0, "
                             f"not at {CLOCK_CROSSING * 1e9:.2f} ns")


def prepare(folder):
    """The run folder with the controller's program in it."""
    vvp = deck.ROOT / "build/thorel_ctrl.vvp"
    if not vvp.is_file():
        raise deck.DeckError(f"no {vvp}; run 'make rtl' first")
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice lowers the case of sim_args, so the file is copied in under a plain name
    shutil.copyfile(vvp, folder / "thorel_ctrl.vvp")


def run_all(header_path, netlist_path, folder, cases, codes_for, analog_clock=False, workers=deck.WORKERS):
    """Each (scale, mismatch) case with the codes that codes_for(mismatch) gives, workers at a time."""
    header_text = deck.header(header_path)
    netlist_text = deck.netlist(netlist_path)
    vdd = deck.supply(header_text)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda case: one_run(header_text, netlist_text, codes_for(case[1]), case[0],
                                                  folder, vdd, case[1], analog_clock), cases))


def report(scale, run, suffix=""):
    tag = f"{scale:.1f}".replace(".", "p") + suffix
    print(f"bits_{tag}: {''.join(map(str, run['bits']))}")
    print(f"mean_{tag} = {run['mean']:.5f}")
    if isinstance(run["charge_mean"], str):
        print(f"charge_mean_{tag}: none, {run['charge_mean']}")
    else:
        print(f"charge_mean_{tag} = {run['charge_mean']:.5f}")
    print(f"inverted_{tag} = {run['inverted']}")
    print(f"edges_off_{tag} = {run['edges_off']}")
    print(f"points_per_period_{tag} = {run['points_per_period']:.0f}")
    print(f"seconds_{tag} = {run['seconds']:.1f}")


def summary(runs):
    """Figures that hold every run of the bench."""
    print(f"late_periods = {max(run['late'] for run in runs)}")
    print(f"loop_misses = {max(run['loop_misses'] for run in runs)}")
    print(f"inverted_min = {min(run['inverted'] for run in runs)}")
    print(f"edges_off = {max(run['edges_off'] for run in runs)}")
    balanced = [run for run in runs if not isinstance(run["charge_mean"], str)]
    if balanced:
        print(f"charge_error = {max(abs(run['mean'] - run['charge_mean']) for run in balanced):.5f}")
    print(f"points_per_period = {max(run['points_per_period'] for run in runs):.0f}")
    print(f"transient_seconds = {max(run['seconds'] for run in runs):.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--nominal", action="store_true", help="nominal tau only")
    parser.add_argument("--analog-clock", action="store_true",
                        help="controller clocked by an analog 10 MHz source, the recorded comparison run")
    args = parser.parse_args(argv)
    scales = (1.0,) if args.nominal or args.analog_clock else SCALES
    if scales == SCALES and os.environ.get("SIGNOFF_CORNER", TYPICAL) != TYPICAL:
        scales = (SCALES[0], SCALES[-1])

    header_path = os.environ.get("SIGNOFF_HEADER", "")
    netlist_path = os.environ.get("SIGNOFF_NETLIST", "")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/modulator"))
    try:
        prepare(folder)
        result = trim.trim(header_path, netlist_path, folder / "trim")
        runs = run_all(header_path, netlist_path, folder, [(scale, 0.0) for scale in scales],
                       lambda mismatch: result["codes"], args.analog_clock)
    except (deck.DeckError, trim.TrimError, bitstream.BitstreamError) as error:
        print(f"modulator failed: {error}", file=sys.stderr)
        return 1

    for scale, run in zip(scales, runs):
        report(scale, run)
    summary(runs)
    if len(scales) == 1:
        print(f"supply_mw = {runs[0]['power_mw']:.4f}")
        return 0
    print(f"code_margin = {result['margin']}")
    if len(scales) == 3:
        step_min, span = bitstream.follow(*(run["mean"] for run in runs))
        print(f"step_min = {step_min:.5f}")
        print(f"supply_mw = {runs[1]['power_mw']:.4f}")
    else:
        span = runs[-1]["mean"] - runs[0]["mean"]
    print(f"mean_span = {span:.5f}")
    swing = max(run["swing_v"] for run in runs)
    print(f"swing_v = {swing:.4f}")
    print(f"swing_share = {swing / window.swing_v(os.environ.get('SIGNOFF_CORNER', TYPICAL)):.4f}")
    return 0


if __name__ == "__main__":
    status = main()
    deck.print_cpu()
    sys.exit(status)
