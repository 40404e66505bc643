# ============================================================================
# mismatch.py  --  modulator span with mismatched transducers
# ============================================================================
"""Right transducer 10% high and 10% low, each trimmed at 27 C, at tau x0.9 and x1.1."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import concurrent.futures  # noqa: E402

from thorel import bitstream, deck, trim  # noqa: E402
import modulator  # noqa: E402

MISMATCHES = (0.1, -0.1)
SCALES = (0.9, 1.1)
# The longest bench of the sign-off runs its four transients two at a time,
# so that it does not end the sign-off alone
WORKERS = 2


def main():
    header_path = os.environ.get("SIGNOFF_HEADER", "")
    netlist_path = os.environ.get("SIGNOFF_NETLIST", "")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/mismatch"))
    cases = [(scale, mismatch) for mismatch in MISMATCHES for scale in SCALES]
    try:
        modulator.prepare(folder)
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            trims = dict(zip(MISMATCHES, pool.map(
                lambda mismatch: trim.trim(header_path, netlist_path, folder / f"trim_{'p' if mismatch > 0 else 'm'}",
                                           mismatch=mismatch), MISMATCHES)))
        runs = modulator.run_all(header_path, netlist_path, folder, cases,
                                 lambda mismatch: trims[mismatch]["codes"], workers=WORKERS)
    except (deck.DeckError, trim.TrimError, bitstream.BitstreamError) as error:
        print(f"mismatch failed: {error}", file=sys.stderr)
        return 1

    for (scale, mismatch), run in zip(cases, runs):
        modulator.report(scale, run, "_plus" if mismatch > 0 else "_minus")
    modulator.summary(runs)
    for mismatch, sign in zip(MISMATCHES, ("plus", "minus")):
        low, high = (run["mean"] for (scale, each), run in zip(cases, runs) if each == mismatch)
        print(f"span_{sign} = {high - low:.5f}")
    return 0


if __name__ == "__main__":
    status = main()
    deck.print_cpu()
    sys.exit(status)
