# ============================================================================
# test_trim.py  --  trim search on a linear bridge
# ============================================================================
import pytest

from thorel import deck, trim


def bridge(mismatch=0.0, poly=0.0, sheet=1.0, heat=(0.0, 0.0)):
    """Static TL - TR of the ideal tapped bridge of the readout; heat is each wire's alpha Rth in 1/W."""
    rt1, rt2 = 110.0, 110.0 * (1 + mismatch)

    def wire(current, resistance, rise):
        return current * resistance / (1 - rise * current ** 2 * resistance)

    def current(nominal, code):
        return nominal * (0.88 + 0.00094 * code)

    def tapped(tap):
        return 110.0 * (0.85 + 0.05 * tap) * sheet

    def measure(points):
        found = []
        for codes, drv, sns in points:
            rp1, rp2 = tapped(codes["kl"]), tapped(codes["kr"]) * (1 + poly)
            drive_l = drv * current(2.5e-3, codes["tdl"])
            drive_r = drv * current(2.5e-3, codes["tdr"])
            sense1, sense2, sense3 = (current(0.5e-3, codes[name]) for name in ("ts1", "ts2", "ts3"))
            if sns:
                top_l = wire(sense1 + sense2 + drive_l, rt1, heat[0])
                top_r = wire(sense3 + drive_r, rt2, heat[1]) + sense3 * rp2
            else:
                top_l = wire(sense1 + drive_l, rt1, heat[0]) + sense1 * rp1
                top_r = wire(sense2 + sense3 + drive_r, rt2, heat[1])
            found.append(top_l - top_r)
        return found

    return measure


# ---- Known answers ----

def test_matched_bridge_stays_mid():
    result = trim.search(bridge())
    assert result["codes"] == {"tdl": 128, "tdr": 128, "ts1": 128, "ts2": 128, "ts3": 128, "kl": 3, "kr": 3}
    assert result["margin"] == 127


@pytest.mark.parametrize("mismatch, expected", [(0.10, 77), (-0.10, 184)])
def test_drive_code_follows_transducer(mismatch, expected):
    # (0.88 + 0.00094 c) (1 + mismatch) = 0.88 + 0.00094 (256 - c), the split drive
    measure = bridge(mismatch=mismatch)
    result = trim.search(measure)
    codes = result["codes"]
    assert abs(codes["tdr"] - expected) <= 1
    assert codes["tdl"] == 256 - codes["tdr"]

    # a TDR step moves both DACs, 0.19% of 0.28 V in each of the two phases of the
    # sum, about 1.05 mV; the code found is the best of its neighbours
    def phase_sum(tdr):
        found = measure([(trim.drive_split(codes, tdr), drv, sns) for drv in (1, 0) for sns in (1, 0)])
        return abs(found[0] + found[1] - found[2] - found[3])

    assert phase_sum(codes["tdr"]) <= min(phase_sum(codes["tdr"] - 1), phase_sum(codes["tdr"] + 1))
    assert result["drive_sum_mv"] == pytest.approx(phase_sum(codes["tdr"]) * 1e3)
    assert result["drive_sum_mv"] < 0.53


@pytest.mark.parametrize("mismatch, poly", [(0.1, 0.1), (0.1, -0.1), (-0.1, 0.1), (-0.1, -0.1)])
def test_residual_below_an_lsb(mismatch, poly):
    result = trim.search(bridge(mismatch, poly))
    assert abs(result["sense_a_mv"]) < 0.15 and abs(result["sense_b_mv"]) < 0.15
    checks = bridge(mismatch, poly)([(result["codes"], 0, 1), (result["codes"], 0, 0)])
    assert max(map(abs, checks)) < 0.15e-3


def test_taps_follow_poly():
    # right strip 10% long: 0.90 x 1.1 is nearest 1; 10% short: 1.10 x 0.9
    high = trim.search(bridge(poly=0.1))["codes"]
    low = trim.search(bridge(poly=-0.1))["codes"]
    assert (high["kl"], high["kr"]) == (3, 1)
    assert (low["kl"], low["kr"]) == (3, 5)


# ---- Self-heating ----

# alpha Rth of the bench transducer, 1/W
WIRE_HEAT = 0.0017 * 14.6e3


def test_heating_coefficient_known_answer():
    # alpha Rth R0^2 Is^3 = 24.82 x 110^2 x (0.5 mA)^3 = 37.54 uV
    codes = deck.mid_codes()
    measure = bridge(heat=(WIRE_HEAT, WIRE_HEAT))
    found = measure([(codes, drv, sns) for drv in (1, 0) for sns in (1, 0)])
    coefficient = trim.heat_coefficient(codes, found[0:2], found[2:4])
    assert coefficient == pytest.approx(WIRE_HEAT * 110 ** 2 * 0.5e-3 ** 3, rel=1e-3)
    assert trim.heat_coefficient(codes, found[0:2], found[0:2]) == 0


@pytest.mark.parametrize("heat", [(1.0, 1.0), (1.1, 0.9), (0.9, 1.1)])
@pytest.mark.parametrize("mismatch, poly", [(0.1, 0.1), (0.1, -0.1), (-0.1, 0.1), (-0.1, -0.1)])
def test_heated_wires_leave_no_heating_in_the_sense_codes(mismatch, poly, heat):
    # uncorrected, each static state holds about 0.26 mV of heating of
    # opposite sign in the two states, and the codes leave it as demodulated DC
    cold = trim.search(bridge(mismatch, poly))["codes"]
    result = trim.search(bridge(mismatch, poly, heat=tuple(WIRE_HEAT * share for share in heat)))
    codes = result["codes"]
    state_a, state_b = bridge(mismatch, poly)([(codes, 0, 1), (codes, 0, 0)])
    assert abs(state_a - state_b) / 2 < 30e-6
    assert (codes["kl"], codes["kr"]) == (cold["kl"], cold["kr"])
    assert 0.45 < result["heating_mv"] < 0.6


def test_runaway_heating_fails():
    with pytest.raises(trim.TrimError, match="runs the wires away"):
        trim.heating(deck.mid_codes(), 1, 1, 2e-3)


def test_static_states_heat_the_wires():
    text = trim.static_deck("* header", "* cells", 0.1, 0.0, [(deck.mid_codes(), 0, 1)])
    assert "heat=1" in text and "heat=0" not in text
    assert f"tau_scale={trim.THERMAL_SCALE}" in text


# ---- Failures ----

def test_out_of_range_fails():
    with pytest.raises(trim.TrimError, match="stuck at 255"):
        trim.search(bridge(mismatch=0.4))
    with pytest.raises(trim.TrimError, match="stuck at 0"):
        trim.search(bridge(mismatch=-0.3))


def test_dead_netlist_fails():
    with pytest.raises(trim.TrimError, match="do not move"):
        trim.search(lambda points: [0.0] * len(points))


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.8\n")
    with pytest.raises(trim.TrimError, match="no cell netlist"):
        trim.trim(header, tmp_path / "absent.spice", tmp_path)
    with pytest.raises(trim.TrimError, match="no model header"):
        trim.trim(tmp_path / "absent.spice", header, tmp_path)


def test_garbled_output_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    monkeypatch.setattr(deck, "run", lambda *args, **kwargs: "l0_0 = 1e-3\nr0_0 = 2e-3\nl1_0 = garbled\n")
    with pytest.raises((trim.TrimError, ValueError)):
        trim.trim(header, cells, tmp_path)




# ---- Margin, both orders ----

def test_margin_both_orders():
    codes = deck.mid_codes()
    assert trim.margin({**codes, "tdl": 10, "tdr": 240}) == 10
    assert trim.margin({**codes, "tdl": 240, "tdr": 10}) == 10
    assert trim.margin({**codes, "ts1": 20, "ts3": 250}) == 5
    assert trim.margin({**codes, "ts1": 250, "ts3": 20}) == 5


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=3\n.temp -20\n.param vdd=1.7\n")
    text = deck.header(header, temp=27)
    assert ".temp 27" in text and "-20" not in text
    assert deck.supply(text) == 1.7


# ---- Resistor corners ----

@pytest.mark.parametrize("sheet", [1.0, 1.154, 0.873])
@pytest.mark.parametrize("mismatch, poly", [(0.1, 0.1), (0.1, -0.1), (-0.1, 0.1), (-0.1, -0.1)])
def test_resistor_corner_within_range(sheet, mismatch, poly):
    # the sign that F6 left untrimmed needs the ends of the tap range
    result = trim.search(bridge(mismatch, poly, sheet))
    assert max(map(abs, bridge(mismatch, poly, sheet)([(result["codes"], 0, 1), (result["codes"], 0, 0)]))) < 0.15e-3
    assert result["margin"] >= 22


def test_margin_ignores_taps():
    codes = {**deck.mid_codes(), "ts2": 200, "kl": 0}
    assert trim.margin(codes) == 55


# ---- Tap voltages of a static run ----

def tap_log(states, garble=None):
    lines = [f"{side}{tap}_{index} = {0.1 * (side == 'l') + 0.001 * tap + 0.01 * index:.6f}"
             for index in range(states) for side in "lr" for tap in range(deck.TAP_COUNT)]
    if garble is not None:
        lines[garble] = lines[garble].split("=")[0] + "= x"
    return "\n".join(lines)


def test_tap_voltages_known_answer():
    left, right = trim.tap_voltages(tap_log(2), 2)[1]
    assert left[3] == pytest.approx(0.113) and right[6] == pytest.approx(0.016)


def test_tap_voltages_either_order():
    text = tap_log(2)
    assert trim.tap_voltages("\n".join(reversed(text.splitlines())), 2) == trim.tap_voltages(text, 2)


def test_tap_voltages_garbled_or_short():
    with pytest.raises((trim.TrimError, ValueError)):
        trim.tap_voltages(tap_log(2, garble=5), 2)
    with pytest.raises(trim.TrimError):
        trim.tap_voltages(tap_log(1), 2)


def test_state_ignores_taps():
    codes = deck.mid_codes()
    assert trim.state_key(codes, 0, 1) == trim.state_key({**codes, "kl": 0, "kr": 6}, 0, 1)
    assert trim.state_key(codes, 0, 1) != trim.state_key({**codes, "ts1": 129}, 0, 1)
