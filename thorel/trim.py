# ============================================================================
# trim.py  --  trim DAC search through ngspice
# ============================================================================
"""Finds the two taps and five trim codes of the readout from its pins, as a tester would.

The wires are heated by their own currents in every static state. The
heavier-loaded wire of each sense state runs warmer, so TL - TR holds a
self-heating term of opposite sign in the two states, which the wires do
not hold in operation, where SNS alternates well inside tau. The drive adds
its currents to both states alike, so the change of the phase difference
(TL - TR)A - (TL - TR)B with DRV holds only heating, about 17 times the sense
states' own. That change gives the wires' heating coefficient, and every
sense state is read less its heating term before the search.

With every DAC at mid-scale and the drive off, the right tap is the one that
brings TL - TR nearest zero with SNS = 1, and the left tap the same with
SNS = 0, since each state senses one resistor only. The sense DACs then null
TL - TR in both states, and the drive DACs null the change of the phase sum
(TL - TR)A + (TL - TR)B between DRV = 1 and DRV = 0, which holds no heating
term of matched wires. One equation fixes one drive correction, so it is
split evenly across both drive DACs, TDL = 256 - TDR, which leaves each half
its range.
"""

import argparse
import itertools
import json
import pathlib
import sys

from thorel import deck

MID = deck.MID
PROBE_STEP = 32
TRIM_TEMP = 27

# DAC current against nominal, fixed part and step
FIXED = 0.88
LSB = 0.00094
# Drive over sense current
DRIVE_RATIO = 5
# Nominal sense current times the wires' 110 ohm at 27 C
SENSE_VOLTAGE = 0.5e-3 * 110


class TrimError(RuntimeError):
    """A trim that cannot run or cannot finish inside the DAC range."""


# ---- Self-heating ----

def wire_currents(codes, drv, sns):
    """Left and right wire currents of a static state, in nominal sense currents."""
    sense1, sense2, sense3 = (FIXED + LSB * codes[name] for name in ("ts1", "ts2", "ts3"))
    drive_left, drive_right = (DRIVE_RATIO * (FIXED + LSB * codes[name]) for name in ("tdl", "tdr"))
    return (sense1 + sense2 * sns + drive_left * drv,
            sense3 + sense2 * (1 - sns) + drive_right * drv)


def heating(codes, drv, sns, coefficient):
    """Self-heating term of TL - TR in a static state, in V.

    A wire of resistance R0 (1 + alpha T), heated by I^2 R through Rth,
    settles at R0 / (1 - alpha Rth I^2 R0). With i its current in nominal
    sense currents Is, it adds k i^3 / (1 - k i^2 / (Is R0)) to the voltage
    across it, where k = alpha Rth R0^2 Is^3 is taken equal for both wires.
    """
    def term(current):
        rise = 1 - coefficient * current ** 2 / SENSE_VOLTAGE
        if rise <= 0:
            raise TrimError(f"a heating coefficient of {coefficient * 1e6:.1f} uV runs the wires away")
        return coefficient * current ** 3 / rise

    left, right = wire_currents(codes, drv, sns)
    return term(left) - term(right)


def heat_coefficient(codes, drive_on, drive_off):
    """k in V from TL - TR at SNS = 1 and 0 with the drive on and off, at the same codes.

    The drive adds the same voltage to both sense states, so only heating
    moves the phase difference. A mismatch of k between the wires moves the
    phase sum alone, which the sense codes leave at the f_sense component.
    The heating grows slightly faster than k, so k is found by iteration.
    """
    change = (drive_on[0] - drive_on[1]) - (drive_off[0] - drive_off[1])

    def model(coefficient):
        return ((heating(codes, 1, 1, coefficient) - heating(codes, 1, 0, coefficient))
                - (heating(codes, 0, 1, coefficient) - heating(codes, 0, 0, coefficient)))

    probe = 1e-9
    coefficient = change * probe / model(probe)
    for _ in range(20):
        if coefficient == 0:
            break
        coefficient = change * coefficient / model(coefficient)
    return coefficient


def unheated(points, found, coefficient):
    """TL - TR of each drive-off state less its self-heating; drive-on states as read."""
    return [value - heating(codes, 0, sns, coefficient) if not drv else value
            for (codes, drv, sns), value in zip(points, found)]


# ---- Search ----

def centred(base, probes, delta):
    """Sense code offsets that null both residuals, spread evenly about mid-scale.

    Scaling all three sense currents together leaves the bridge balanced, so the
    two residuals fix the codes only along one line; the point of that line with
    the smallest largest offset from mid-scale is taken.
    """
    slopes = [[(probe[state] - base[state]) / delta for probe in probes] for state in (0, 1)]
    (a1, a2, a3), (b1, b2, b3) = slopes
    null = (a2 * b3 - a3 * b2, a3 * b1 - a1 * b3, a1 * b2 - a2 * b1)
    size = max(map(abs, null))
    if size < 1e-15:
        raise TrimError("the sense codes do not move the residual; is the netlist wired?")
    null = [value / size for value in null]

    # particular solution with the second code at mid-scale
    det = a1 * b3 - a3 * b1
    if abs(det) < 1e-15:
        raise TrimError("the sense codes do not move the residual; is the netlist wired?")
    x1 = (-base[0] * b3 + base[1] * a3) / det
    x3 = (-base[1] * a1 + base[0] * b1) / det
    particular = (x1, 0.0, x3)

    def spread(t):
        return max(abs(value + t * step) for value, step in zip(particular, null))

    low, high = -400.0, 400.0
    for _ in range(100):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        if spread(left) < spread(right):
            high = right
        else:
            low = left
    t = (low + high) / 2
    return [value + t * step for value, step in zip(particular, null)]


def checked_code(name, value):
    code = round(value)
    if code <= 0 or code >= 255:
        raise TrimError(f"code {name} is stuck at {'0' if code <= 0 else '255'} "
                        f"(wanted {value:.1f}): the mismatch is beyond the trim range")
    return code


def margin(codes):
    """Distance of the nearest DAC code to either end of its range."""
    return min(min(codes[name], 255 - codes[name]) for name in deck.CODE_NAMES)


def drive_split(codes, tdr):
    """Codes with the drive correction split across both drive DACs."""
    return {**codes, "tdr": tdr, "tdl": 2 * MID - tdr}


def tap_points(codes):
    """Each right tap with SNS = 1 and each left tap with SNS = 0, drive off."""
    return ([({**codes, "kr": tap}, 0, 1) for tap in range(deck.TAP_COUNT)]
            + [({**codes, "kl": tap}, 0, 0) for tap in range(deck.TAP_COUNT)])


def taps(found):
    """Left and right taps that null their static states best, from the residuals of tap_points."""
    return {"kl": min(range(deck.TAP_COUNT), key=lambda tap: abs(found[deck.TAP_COUNT + tap])),
            "kr": min(range(deck.TAP_COUNT), key=lambda tap: abs(found[tap]))}


def search(measure, first=None):
    """Trim codes and residuals; measure(points) returns TL - TR for each point.

    A point is (codes, drv, sns). The search is linear with a neighbour check,
    because the DACs and the bridge are linear to well inside one LSB. Each
    source's current depends on its own code alone and the bridge is a
    resistor network, so the residual of any set of codes is the residual at
    the centre plus each code's own move. The neighbour check therefore
    measures one step either way on each code (7 points) and adds the moves,
    where measuring all 27 combinations would take about four times the states.
    """
    codes = dict(first or deck.mid_codes())
    names = ("ts1", "ts2", "ts3")

    def probe_points(codes):
        """Sense probes with the drive off, then drive probes at the same codes."""
        probes = [codes] + [{**codes, name: codes[name] + PROBE_STEP} for name in names]
        drive_probes = [codes, drive_split(codes, codes["tdr"] + PROBE_STEP)]
        return ([(probe, 0, sns) for probe in probes for sns in (1, 0)]
                + [(probe, 1, sns) for probe in drive_probes for sns in (1, 0)])

    # taps at mid-scale codes, asked together with the probes so that a
    # measure that reads every tap at once can take both from one run; the
    # drive probes at mid-scale give the heating coefficient
    first_taps = tap_points(codes)
    first_points = first_taps + probe_points(codes)
    first_found = measure(first_points)
    probes_found = first_found[len(first_taps):]
    coefficient = heat_coefficient(codes, probes_found[8:10], probes_found[0:2])
    codes.update(taps(unheated(first_points, first_found, coefficient)))
    points = probe_points(codes)
    found = measure(points)
    cool = unheated(points, found, coefficient)
    pairs = [tuple(cool[2 * index:2 * index + 2]) for index in range(4)]
    shifts = centred(pairs[0], pairs[1:], PROBE_STEP)
    for name, shift in zip(names, shifts):
        codes[name] = checked_code(name.upper(), codes[name] + shift)

    # drive code on the phase sum, which holds no sense term
    off = found[0] + found[1]
    sum0, sum1 = found[8] + found[9] - off, found[10] + found[11] - off
    slope = (sum1 - sum0) / PROBE_STEP
    if abs(slope) < 1e-12:
        raise TrimError("the drive code does not move the residual; is the netlist wired?")
    codes = drive_split(codes, checked_code("TDR", codes["tdr"] - sum0 / slope))

    # neighbours: one step either way on each sense code, and the drive line
    single_steps = [(name, step) for name in names for step in (-1, 1)]
    singles = [codes] + [{**codes, name: codes[name] + step} for name, step in single_steps]
    line = [drive_split(codes, codes["tdr"] + step) for step in (-1, 0, 1)]
    points = ([(point, 0, sns) for point in singles for sns in (1, 0)]
              + [(point, 1, sns) for point in line for sns in (1, 0)])
    found = measure(points)
    cool = unheated(points, found, coefficient)
    centre = cool[0:2]
    moves = {key: [cool[2 * index + state] - centre[state] for state in (0, 1)]
             for index, key in enumerate(single_steps, start=1)}
    grid = list(itertools.product((-1, 0, 1), repeat=3))

    def residuals(steps):
        return [centre[state] + sum(moves[(name, step)][state] for name, step in zip(names, steps) if step)
                for state in (0, 1)]

    worst = [max(map(abs, residuals(steps))) for steps in grid]
    # ties within 1 uV go to the codes nearest mid-scale
    near = [index for index in range(len(grid)) if worst[index] <= min(worst) + 1e-6]
    best = min(near, key=lambda index: max(abs(codes[name] + step - MID) for name, step in zip(names, grid[index])))
    sense_a, sense_b = residuals(grid[best])
    for name, step in zip(names, grid[best]):
        codes[name] += step

    # drive line against the drive-off sum at the same sense codes, which the
    # sense codes' moves leave unchanged
    first_line = 2 * len(singles)
    sums = [abs(found[first_line + 2 * index] + found[first_line + 2 * index + 1] - (found[0] + found[1]))
            for index in range(3)]
    best_line = min(range(3), key=sums.__getitem__)
    codes = drive_split(codes, line[best_line]["tdr"])

    for name in deck.CODE_NAMES:
        checked_code(name.upper(), codes[name])
    heat_mv = (heating(codes, 0, 1, coefficient) - heating(codes, 0, 0, coefficient)) * 1e3
    return {"codes": codes, "margin": margin(codes), "heating_mv": heat_mv,
            "sense_a_mv": sense_a * 1e3, "sense_b_mv": sense_b * 1e3, "drive_sum_mv": sums[best_line] * 1e3}


# ---- ngspice ----

SETTLE = 30e-6
HOLD = 10e-6
# Codes and clocks move between states in 100 ns, which the static states
# never see and which takes a quarter fewer Newton iterations than 2 ns
EDGE = 100e-9
# Static states need no fine charge control: 100 pC reads TL - TR within
# 0.1 uV of the transients' 10 pC in a fifth less time
OPTIONS = deck.OPTIONS.replace("chgtol=1e-11", "chgtol=1e-10")
# A tester holds each state for many thermal time constants. The static runs
# shorten the wires' 17 us to 0.34 us, so that a 10 us state settles as far;
# a settled state does not depend on tau.
THERMAL_SCALE = 0.02


def static_deck(header_text, netlist_text, mismatch, poly_mismatch, points):
    """One transient that steps through the static states; every tap is read at the end of each.

    Stepping in one run is faster than an operating point per state, whose
    convergence the open-loop integrator slows down. A tester reads TL - TR
    for one tap at a time; no tap carries current, so the chosen tap's
    voltage is the pin's, and one state gives every tap's residual.
    """
    ends = [SETTLE + HOLD * (index + 1) for index in range(len(points))]

    def staircase(levels):
        corners = [(0.0, levels[0])]
        for index, level in enumerate(levels[1:]):
            corners += [(ends[index], levels[index]), (ends[index] + EDGE, level)]
        return " ".join(f"{time:.9g} {{vdd*{level}}}" for time, level in corners)

    lines = ["* static trim states", header_text, netlist_text,
             OPTIONS,
             "vvdd VDD 0 pwl(0 0 2u {vdd})",
             "ibias 0 IBIAS pwl(0 0 2u 10u)",
             f"vdrv DRV 0 pwl({staircase([drv for _, drv, _ in points])})",
             f"vsns SNS 0 pwl({staircase([sns for _, _, sns in points])})",
             "vref REF 0 0",
             "vclk CMPCLK 0 0",
             "cbs BS 0 5f"]
    pins = [deck.pin_levels(codes) for codes, _, _ in points]
    for pin in pins[0]:
        lines.append(f"vcode_{pin} {pin} 0 pwl({staircase([levels[pin] for levels in pins])})")
    lines += [f"xdut {deck.pins()} readout {deck.poly_lengths(poly_mismatch)}",
              deck.transducers(tau_scale=THERMAL_SCALE, mismatch=mismatch, heat=1)]
    for index, end in enumerate(ends):
        for tap in range(deck.TAP_COUNT):
            lines += [f".meas tran l{tap}_{index} find v(xdut.xpoly.t1{tap}) at={end - EDGE:.9g}",
                      f".meas tran r{tap}_{index} find v(xdut.xpoly.t2{tap}) at={end - EDGE:.9g}"]
    taps = " ".join(f"v(xdut.xpoly.t{side}{tap})" for side in (1, 2) for tap in range(deck.TAP_COUNT))
    lines += [f".save {taps}", f".tran 50n {ends[-1]:.9g} 0 1u", ".end"]
    return "\n".join(lines)


def state_key(codes, drv, sns):
    """The electrical state of a point: its DAC codes and clocks, not its taps."""
    return tuple(codes[name] for name in deck.CODE_NAMES), drv, sns


def tap_voltages(log, count):
    """(left taps, right taps) of each state of a static run, in V."""
    columns = {(side, tap): deck.values(log, f"{side}{tap}") for side in "lr" for tap in range(deck.TAP_COUNT)}
    if any(len(values) != count for values in columns.values()):
        raise TrimError(f"a static run printed tap voltages for fewer than its {count} states")
    return [([columns[("l", tap)][index] for tap in range(deck.TAP_COUNT)],
             [columns[("r", tap)][index] for tap in range(deck.TAP_COUNT)]) for index in range(count)]


def trim(header_path, netlist_path, folder, mismatch=0.0, poly_mismatch=0.0, name="trim"):
    """Trim at the test temperature on the header's process corner, the wires heated."""
    try:
        header_text = deck.header(header_path, temp=TRIM_TEMP)
        netlist_text = deck.netlist(netlist_path)
    except deck.DeckError as error:
        raise TrimError(str(error)) from None
    runs = itertools.count()
    known = {}

    def measure(points):
        states = list(dict.fromkeys(state_key(codes, drv, sns) for codes, drv, sns in points))
        new = [state for state in states if state not in known]
        if new:
            # taps stay at mid-scale; every tap is read
            points_run = [({**deck.mid_codes(), **dict(zip(deck.CODE_NAMES, dacs))}, drv, sns) for dacs, drv, sns in new]
            text = static_deck(header_text, netlist_text, mismatch, poly_mismatch, points_run)
            try:
                log = deck.run(text, folder, f"{name}{next(runs)}")
                known.update(zip(new, tap_voltages(log, len(new)), strict=True))
            except (deck.DeckError, ValueError) as error:
                raise TrimError(str(error)) from None
        found = []
        for codes, drv, sns in points:
            left, right = known[state_key(codes, drv, sns)]
            found.append(left[codes["kl"]] - right[codes["kr"]])
        return found

    return search(measure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim the readout's DACs at 27 C")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--folder", default="build/trim")
    parser.add_argument("--mismatch", type=float, default=0.0)
    parser.add_argument("--poly-mismatch", type=float, default=0.0)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        result = trim(args.header, args.netlist, args.folder, args.mismatch, args.poly_mismatch)
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    for name, code in result["codes"].items():
        print(f"{'tap' if name in deck.TAP_NAMES else 'code'}_{name} = {code}")
    print(f"code_margin = {result['margin']}")
    print(f"heating_mv = {result['heating_mv']:.4f}")
    if args.out:
        pathlib.Path(args.out).write_text(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
