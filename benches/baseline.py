# ============================================================================
# baseline.py  --  demodulated baseline residual after trim
# ============================================================================
"""Trim on heated wires, then two drive periods with heat = 0, in the four signs of mismatch.

The transducers and the poly resistors are 10% apart. The trim heats the
wires with their own currents, as a tester finds them, and the residual
run cuts the heating, so that only the baseline is left. It is read
between the chopper outputs over the first whole drive period, from count
140 (where SNS may change polarity) to count 140 of the next period.
"""

import argparse
import concurrent.futures
import itertools
import os
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from thorel import deck, residual, trim  # noqa: E402

MISMATCH = 0.10
# The bridge has no memory with heat = 0: the first period after reset reads
# within 0.01 uV of the third, which has the same SNS polarity
WINDOW_START = deck.ORIGIN + 140 * deck.COUNT
STEP = 10e-9
# Step limit: 14 points a cycle of f_sense, the 15th harmonic of f_drive
STEP_LIMIT = "500n"


def transient(header_text, netlist_text, codes, mismatch, poly_mismatch):
    # half a count past the window, where no controller edge sets a
    # breakpoint on the final time point
    stop = WINDOW_START + deck.PERIOD + deck.COUNT / 2
    lines = deck.readout_transient(f"Thorel baseline, transducer {mismatch:+.2f}, poly {poly_mismatch:+.2f}",
                                   header_text, netlist_text, codes, 2, "thorel_ctrl.vvp",
                                   mismatch=mismatch, heat=0, poly_mismatch=poly_mismatch, logic="controller")
    return "\n".join(lines + [
        ".save v(xdut.xcore.inp) v(xdut.xcore.inn)",
        f".tran {STEP} {stop:.9g} 0 {STEP_LIMIT}",
        ".control", "set filetype=ascii", ".endc", ".end"])


def one_case(header_path, netlist_path, folder, mismatch, poly_mismatch):
    name = f"t{'p' if mismatch > 0 else 'm'}_p{'p' if poly_mismatch > 0 else 'm'}"
    place = pathlib.Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(deck.ROOT / "build/thorel_ctrl.vvp", place / "thorel_ctrl.vvp")
    result = trim.trim(header_path, netlist_path, place, mismatch, poly_mismatch)
    text = transient(deck.header(header_path), deck.netlist(netlist_path), result["codes"], mismatch, poly_mismatch)
    deck.run(text, place, "baseline", raw=place / "baseline.raw")
    waves = deck.read_raw(place / "baseline.raw")
    try:
        times = waves["time"]
        difference = [left - right for left, right in zip(waves["v(xdut.xcore.inp)"], waves["v(xdut.xcore.inn)"])]
    except KeyError as error:
        raise deck.DeckError(f"the baseline run saved no {error}") from None
    dc, drive, sense = residual.components(times, difference, WINDOW_START, deck.PERIOD)
    return {"case": name, "dc": dc, "drive": drive, "sense": sense, "margin": result["margin"],
            "heating": result["heating_mv"], "codes": result["codes"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trimmed-only", action="store_true",
                        help="report the signs that trim and list the others, as at the resistor corners")
    args = parser.parse_args(argv)
    header_path = os.environ.get("SIGNOFF_HEADER", "")
    netlist_path = os.environ.get("SIGNOFF_NETLIST", "")
    folder = os.environ.get("SIGNOFF_DIR", "build/baseline")
    if not (deck.ROOT / "build/thorel_ctrl.vvp").is_file():
        print("baseline failed: no build/thorel_ctrl.vvp; run 'make rtl' first", file=sys.stderr)
        return 1
    signs = list(itertools.product((MISMATCH, -MISMATCH), repeat=2))

    def attempt(pair):
        try:
            return one_case(header_path, netlist_path, folder, *pair)
        except (deck.DeckError, trim.TrimError, residual.ResidualError) as error:
            return {"case": f"transducer {pair[0]:+.2f}, poly {pair[1]:+.2f}", "error": str(error)}

    with concurrent.futures.ThreadPoolExecutor(deck.WORKERS) as pool:
        everything = list(pool.map(attempt, signs))
    cases = [case for case in everything if "error" not in case]
    failed = [case for case in everything if "error" in case]
    for case in cases:
        codes = " ".join(f"{name}={code}" for name, code in case["codes"].items())
        print(f"case {case['case']}: dc {case['dc'] * 1e3:+.4f} mV, f_drive {case['drive'] * 1e3:.4f} mV, "
              f"f_sense {case['sense'] * 1e3:.4f} mV, heating {case['heating']:.4f} mV, {codes}")
    for case in failed:
        print(f"baseline failed, {case['case']}: {case['error']}", file=sys.stderr)
    if failed and not (args.trimmed_only and cases):
        return 1
    print(f"untrimmed_signs = {len(failed)}")
    print(f"dc_mv = {max(abs(case['dc']) for case in cases) * 1e3:.4f}")
    print(f"fdrive_mv = {max(case['drive'] for case in cases) * 1e3:.4f}")
    print(f"fsense_mv = {max(case['sense'] for case in cases) * 1e3:.4f}")
    print(f"code_margin = {min(case['margin'] for case in cases)}")
    return 0


if __name__ == "__main__":
    status = main()
    deck.print_cpu()
    sys.exit(status)
