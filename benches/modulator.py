# ============================================================================
# modulator.py  --  whole modulator at three time constants
# ============================================================================
"""Trim at 27 C on the corner's process, then 40 drive periods at tau x0.9, 1.0, 1.1.

Run by signoff as a command bench; SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and SIGNOFF_TEMP come from it. The three transients run as three one-thread
ngspice processes.
"""

import argparse
import concurrent.futures
import os
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from thorel import bitstream, deck, trim  # noqa: E402

SCALES = (0.9, 1.0, 1.1)
PERIODS = bitstream.BITS_TOTAL
SAMPLE_COUNT = 139.5
KEPT_FROM = PERIODS - bitstream.BITS_KEPT


def transient(header_text, netlist_text, codes, tau_scale, mismatch=0.0, vvp="phase_select.vvp"):
    stop = PERIODS * deck.PERIOD
    lines = [f"* modulator at tau x{tau_scale}", header_text, netlist_text,
             deck.OPTIONS,
             "vvdd VDD 0 pwl(0 0 2u {vdd})",
             "ibias 0 IBIAS pwl(0 0 2u 10u)",
             deck.code_sources(codes, "VDD"),
             deck.clocks(),
             deck.phase_select(vvp),
             deck.decision_guide(PERIODS),
             f"xdut {deck.pins()} readout",
             deck.transducers(tau_scale=tau_scale, mismatch=mismatch, heat=1),
             "cbs BS 0 5f"]
    for period in range(PERIODS):
        at = (period * 1050 + SAMPLE_COUNT) * deck.COUNT
        lines.append(f".meas tran bit_{period} find v(bs) at={at:.9g}")
    start = KEPT_FROM * deck.PERIOD
    window = f"from={start:.9g} to={stop:.9g}"
    lines += [f".meas tran idd avg i(vvdd) {window}",
              f".meas tran ibias_v avg v(ibias) {window}",
              f".meas tran vcm avg v(xdut.vcm) {window}",
              f".meas tran ip_hi max v(xdut.ip) {window}",
              f".meas tran ip_lo min v(xdut.ip) {window}",
              f".meas tran in_hi max v(xdut.in) {window}",
              f".meas tran in_lo min v(xdut.in) {window}",
              ".save v(bs) i(vvdd) v(ibias) v(xdut.ip) v(xdut.in) v(xdut.vcm)",
              f".tran 20n {stop:.9g} 0 200n",
              ".end"]
    return "\n".join(lines)


def measures(text, name):
    """The last value that the run printed under this name."""
    found = None
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip() == name:
            found = float(parts[1].split()[0])
    if found is None:
        raise deck.DeckError(f"the run printed no {name}")
    return found


def one_run(header_text, netlist_text, codes, scale, folder, vdd, mismatch):
    text = deck.run(transient(header_text, netlist_text, codes, scale, mismatch), folder, f"tau{scale:.1f}".replace(".", "p"))
    bits = bitstream.bits_from_levels(deck.values(text, "bit"), vdd)
    power = vdd * -measures(text, "idd") + measures(text, "ibias_v") * 10e-6
    vcm = measures(text, "vcm")
    swing = bitstream.largest_swing([measures(text, "ip_hi") - vcm, measures(text, "ip_lo") - vcm],
                                    [measures(text, "in_hi") - vcm, measures(text, "in_lo") - vcm])
    cpu = measures(text, "Total analysis time (seconds)")
    return {"bits": bits, "mean": bitstream.mean_last(bits), "power_mw": power * 1e3, "swing_v": swing,
            "seconds": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--mismatch", type=float, default=0.0)
    parser.add_argument("--codes", type=int, help="every trim code at this value, no trim, nominal tau only")
    args = parser.parse_args(argv)
    scales = (1.0,) if args.codes is not None else SCALES

    header_path = os.environ.get("SIGNOFF_HEADER", "")
    netlist_path = os.environ.get("SIGNOFF_NETLIST", "")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/modulator"))
    vvp = deck.ROOT / "build/phase_select.vvp"
    try:
        if not vvp.is_file():
            raise deck.DeckError(f"no {vvp}; run 'make rtl' first")
        folder.mkdir(parents=True, exist_ok=True)
        # ngspice lowers the case of sim_args, so the file is linked in under a plain name
        link = folder / "phase_select.vvp"
        link.unlink(missing_ok=True)
        shutil.copyfile(vvp, link)

        if args.codes is None:
            result = trim.trim(header_path, netlist_path, folder / "trim", mismatch=args.mismatch)
        else:
            codes = {name: args.codes for name in deck.CODE_NAMES}
            result = {"codes": codes, "margin": trim.margin(codes)}
        header_text = deck.header(header_path)
        netlist_text = deck.netlist(netlist_path)
        vdd = deck.supply(header_text)
        with concurrent.futures.ThreadPoolExecutor(len(scales)) as pool:
            runs = list(pool.map(lambda scale: one_run(header_text, netlist_text, result["codes"], scale,
                                                       folder, vdd, args.mismatch), scales))
    except (deck.DeckError, trim.TrimError, bitstream.BitstreamError) as error:
        print(f"modulator failed: {error}", file=sys.stderr)
        return 1

    for scale, run in zip(scales, runs):
        tag = f"{scale:.1f}".replace(".", "p")
        print(f"bits_{tag}: {''.join(map(str, run['bits']))}")
        print(f"mean_{tag} = {run['mean']:.5f}")
        print(f"seconds_{tag} = {run['seconds']:.1f}")
    if args.codes is not None:
        print(f"supply_mw = {runs[0]['power_mw']:.4f}")
        return 0
    step_min, span = bitstream.follow(*(run["mean"] for run in runs))
    print(f"code_margin = {result['margin']}")
    print(f"step_min = {step_min:.5f}")
    print(f"mean_span = {span:.5f}")
    print(f"supply_mw = {runs[1]['power_mw']:.4f}")
    print(f"swing_v = {max(run['swing_v'] for run in runs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
