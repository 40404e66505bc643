# ============================================================================
# agreement.py  --  model against transistors at nominal tau
# ============================================================================
"""Trim at 27 C, then 40 drive periods on transistors and on the model, same codes and corner.

Run by signoff as a command bench with the modulator's cells. The transistor
run is the modulator bench's, with the controller in d_cosim. The model takes
Gm, Rout, the comparator delay and the integrator drift from the model
bench's block simulations at the corner, the trim codes, and the poly
resistance of poly_res at the corner's temperature. Its noise is off,
because devices are silent in a transient and the transistor run has none.
"""

import concurrent.futures
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import model as model_bench  # noqa: E402
import modulator  # noqa: E402
from thorel import bitstream, deck, model, trim  # noqa: E402

SEED = "agreement"

POLY = """\
ileft   0      FL     1m
iright  0      FR     1m
vleft   XL     0      0
vright  XR     0      0
vgate   VG     0      {vdd}
xpoly   FL TL XL FR TR XR 0 {taps} poly_res

.control
op
let left = v(TL) / 1m
let right = v(TR) / 1m
echo poly_left_ohm = $&left
echo poly_right_ohm = $&right
.endc
.end
"""


def poly(header_text, netlist_text, folder, codes, vdd):
    """Rp1 and Rp2 of poly_res at the run's corner and temperature and the trim's taps, in ohm."""
    levels = deck.pin_levels(codes)
    taps = " ".join("VG" if levels[f"{prefix}{tap}"] else "0"
                    for prefix in deck.TAPS for tap in range(deck.TAP_COUNT))
    text = deck.run("\n".join(["Thorel agreement: poly_res at the corner", header_text, netlist_text,
                               POLY.format(vdd=vdd, taps=taps)]),
                    folder, "poly", minutes=10)
    return model_bench.printed(text, ("poly_left_ohm", "poly_right_ohm"), "the poly run")


def blocks_at_corner(header_text, netlist_text, folder, vdd, codes):
    """Block figures of the model bench and the poly resistance, at the corner."""
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(deck.WORKERS) as pool:
        front = pool.submit(model_bench.front_end, header_text, netlist_text, folder)
        delay = pool.submit(model_bench.comparator_delay, header_text, netlist_text, folder, vdd)
        resistors = pool.submit(poly, header_text, netlist_text, folder, codes, vdd)
        blocks = front.result()
        blocks["cmp_delay_ns"] = delay.result()
        blocks["poly"] = resistors.result()
    step, charge = model_bench.drift(header_text, netlist_text, folder, vdd)
    blocks["drift_mv"] = model_bench.drift_term(blocks, step, charge)
    # the model runs noise-free, as the transistors do
    blocks["front_noise_nv"] = 0.0
    return blocks


def model_run(blocks, temp_c, codes, folder):
    """40 model periods with the trim codes; the bit that the loop used in each, and the samples."""
    values = model_bench.parameters(blocks, temp_c, **blocks["poly"],
                                    tdl=codes["tdl"], tdr=codes["tdr"], ts1=codes["ts1"],
                                    ts2=codes["ts2"], ts3=codes["ts3"],
                                    noise_v_rthz=0.0, seed=model.seed_of(SEED))
    binary = model.build(folder / "verilator", jobs=1)
    parameters = model.write_parameters(folder / "params_agreement.txt", values)
    return model.run(binary, parameters, 1, modulator.PERIODS, trace=True)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/agreement")).resolve()
    header_path = os.environ.get("SIGNOFF_HEADER", "")
    netlist_path = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        temp_c = float(os.environ.get("SIGNOFF_TEMP", ""))
    except ValueError:
        print("agreement failed: SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1

    try:
        modulator.prepare(folder)
        codes = trim.trim(header_path, netlist_path, folder / "trim")["codes"]
        header_text = deck.header(header_path)
        netlist_text = deck.netlist(netlist_path)
        vdd = deck.supply(header_text)

        blocks = blocks_at_corner(header_text, netlist_text, folder / "blocks", vdd, codes)
        circuit = modulator.one_run(header_text, netlist_text, codes, 1.0, folder, vdd, 0.0)

        traced = model_run(blocks, temp_c, codes, folder / "model")
        model_bits = traced["bits"]
        model_mean = bitstream.mean_last(model_bits)
        model_charge = model.charge_mean(traced["samples"][modulator.KEPT_FROM - 1:],
                                         model_bits[modulator.KEPT_FROM - 1:])
    except (deck.DeckError, trim.TrimError, bitstream.BitstreamError, model.ModelError,
            model_bench.BenchError) as error:
        print(f"agreement failed: {error}", file=sys.stderr)
        return 1

    print(f"codes = {' '.join(f'{name}={codes[name]}' for name in (*deck.CODE_NAMES, *deck.TAP_NAMES))}")
    print(f"gm_us = {blocks['gm_us']:.2f}")
    print(f"rout_mohm = {blocks['rout_mohm']:.1f}")
    print(f"cmp_delay_ns = {blocks['cmp_delay_ns']:.2f}")
    print(f"drift_mv = {blocks['drift_mv']:.4f}")
    print(f"poly_left_ohm = {blocks['poly']['poly_left_ohm']:.3f}")
    print(f"poly_right_ohm = {blocks['poly']['poly_right_ohm']:.3f}")
    print(f"bits_transistors: {''.join(map(str, circuit['bits']))}")
    print(f"bits_model: {''.join(map(str, model_bits))}")
    print(f"mean_transistors = {circuit['mean']:.5f}")
    print(f"mean_model = {model_mean:.5f}")
    if isinstance(circuit["charge_mean"], str):
        print(f"charge_mean_transistors: none, {circuit['charge_mean']}")
    else:
        print(f"charge_mean_transistors = {circuit['charge_mean']:.5f}")
    print(f"charge_mean_model = {model_charge:.5f}")
    print(f"inverted_transistors = {circuit['inverted']}")
    print(f"loop_misses = {circuit['loop_misses']}")
    print(f"edges_off = {circuit['edges_off']}")
    print(f"points_per_period = {circuit['points_per_period']:.0f}")
    print(f"mean_error = {abs(model_mean - circuit['mean']):.5f}")
    return 0


if __name__ == "__main__":
    status = main()
    deck.print_cpu()
    sys.exit(status)
