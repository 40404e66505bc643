# ============================================================================
# model.py  --  block figures, then model conversions in Verilator
# ============================================================================
"""Block figures at the corner, then conversions of the real-number model and their tau spread.

The F5 term is taken on the extracted core at a zero integrator mean, from two
three-period runs.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from thorel import bitstream, deck, model  # noqa: E402

PERIODS = 17143
TRACED_PERIODS = 2000
CODE = 128


class BenchError(RuntimeError):
    """A block figure that could not be measured."""


def printed(text, names, source):
    """Values of 'name = value' lines that a run echoed; each must appear once and be finite."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"{source} printed {len(found)} lines of {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{source} printed {name} = {found[0]}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{source} printed {name} = {found[0]}")
    return values


# ----------------------------------------------------------------------------
# Front end: effective Gm, output resistance, noise
# ----------------------------------------------------------------------------
# The core is biased by the bias block from a 10 uA IBIAS, as in the readout,
# and loaded by cint and the estimated wire loads. ac runs from 0.01 Hz on 10
# points a decade, so index 0 is 0.01 Hz and index 60 is 10 kHz.
FRONT_END = """\
vdd     VDD    0      {vdd}
ibias   0      IBIAS  10u
xbias   VDD 0 IBIAS VCM VPS VPC IBGM IBCM bias

vsns    sns0   0      {vdd}
rsns    sns0   SNS    1k
vref    ref0   0      {vdd}
rref    ref0   REF    1k

vtl     TL     0      dc 0.3 ac 1
vtr     TR     0      dc 0.3

xcore   VDD 0 TL TR SNS REF IP IN VCM IBGM IBCM CMC CMC GATEN GATEN GATEP GATEP core
xcint   IP IN 0 cint
cwtl    TL     0      50f
cwtr    TR     0      50f
cwip    IP     0      30f
cwin    IN     0      30f

xcref   CP     CN     0      cint
iref    CN     CP     dc 0 ac 1
rcp     CP     0      1e12
rcn     CN     0      1e12

.control
set num_threads=1
option noopiter
op
echo ip_v = $&v(IP)
echo in_v = $&v(IN)
echo vcm_v = $&v(VCM)
ac dec 10 0.01 100k
let hmag     = mag(v(IP) - v(IN))
let zmag     = mag(v(CP) - v(CN))
let f_low    = real(frequency[0])
let f_mid    = real(frequency[60])
let gain_low = hmag[0]
let gain_mid = hmag[60]
let zcap_mid = zmag[60]
echo f_low = $&f_low
echo f_mid = $&f_mid
echo gain_low = $&gain_low
echo gain_mid = $&gain_mid
echo zcap_mid = $&zcap_mid
noise v(IP,IN) vtl lin 101 5k 15k 1
setplot noise1
let vn_avg_nv = sqrt(mean(inoise_spectrum^2)) * 1e9
echo vn_avg_nv = $&vn_avg_nv
.endc
.end
"""


def front_end(header_text, netlist_text, folder):
    text = deck.run("\n".join(["Thorel model bench: front-end Gm, Rout and noise", header_text, netlist_text,
                               FRONT_END]), folder, "front_end", minutes=10)
    values = printed(text, ("ip_v", "in_v", "vcm_v", "f_low", "f_mid", "gain_low", "gain_mid", "zcap_mid",
                            "vn_avg_nv"), "the front-end run")
    if not (math.isclose(values["f_low"], 0.01, rel_tol=1e-3) and math.isclose(values["f_mid"], 1e4, rel_tol=1e-3)):
        raise BenchError(f"ac points at {values['f_low']} and {values['f_mid']} Hz, expected 0.01 and 10k")
    if values["zcap_mid"] <= 0 or values["gain_mid"] <= 0:
        raise BenchError("the front-end run has no gain at 10 kHz")
    gm = values["gain_mid"] / values["zcap_mid"]
    return {"gm_us": gm * 1e6,
            "rout_mohm": values["gain_low"] / gm / 2 / 1e6,
            "noise_nv": values["vn_avg_nv"],
            "gain_mid": values["gain_mid"],
            "cint_pf": 1 / (2 * math.pi * values["f_mid"] * values["zcap_mid"]) * 1e12,
            "output_v": (values["ip_v"], values["in_v"], values["vcm_v"])}


# ----------------------------------------------------------------------------
# Whole front end: the noise density that the model takes
# ----------------------------------------------------------------------------
# The readout with the transducers as plain 110 ohm resistors, every trim code
# at 128, REF high and CMPCLK low. DRV is high for half of each period and SNS
# for half of each of its 15 periods in one, so the loop spends a quarter of
# its time in each pairing of the two, and their densities are averaged in
# power. With DRV high the drive sources' current and noise flow through the
# transducers; with DRV low both are dumped. REF commutates after the
# transconductor, so it leaves the input-referred density unchanged.
NOISE_STATES = ((1, 1), (1, 0), (0, 1), (0, 0))

# Gain from vsig to the integrator at 10 kHz against the core's own. A railed
# integrator loses its gain and reads a low density, so the run fails outside
# this band.
GAIN_BAND = (0.75, 1.25)

WHOLE_FRONT = """\
vdd     VDD    0      {vdd}
ibias   0      IBIAS  10u

vdrv    DRV    0      0
vsns    SNS    0      0
vref    REF    0      {vdd}
vclk    CMPCLK 0      0
cbs     BS     0      5f
{codes}

vsig    XL     xlt    dc 0 ac 1
rtl     xlt    0      110
rtr     XR     0      110

xdut    {pins}  readout

.control
set num_threads=1
option noopiter
{states}
.endc
.end
"""

# vsig adds to XL, so it moves TL - TR alike in both sense states. It first
# cancels the static residual of the untrimmed bridge, because the open-loop
# integrator would otherwise rail. The cancellation is made twice: the first
# starts from a railed integrator and leaves 2 to 3 uV at ss_cold, which
# still holds the outputs 0.2 to 0.46 V apart.
NOISE_STATE = """\
alter vdrv dc = {drive_v}
alter vsns dc = {sense_v}
alter vsig dc = 0
op
let offset = (v(xl) - v(xlt)) - (v(tl) - v(tr))
alter vsig dc = $&offset
op
let offset = (v(xl) - v(xlt)) - (v(tl) - v(tr))
alter vsig dc = $&offset
op
let residual_uv = (v(tl) - v(tr)) * 1e6
let output_mv = (v(xdut.ip) - v(xdut.in)) * 1e3
echo residual_{name}_uv = $&residual_uv
echo output_{name}_mv = $&output_mv
noise v(xdut.ip, xdut.in) vsig lin 101 5k 15k
setplot previous
let density = sqrt(mean(inoise_spectrum^2)) * 1e9
let gain = onoise_spectrum[50] / inoise_spectrum[50]
let f_gain = real(frequency[50])
echo noise_{name}_nv = $&density
echo gain_{name} = $&gain
echo f_gain_{name} = $&f_gain
"""


def state_name(drive, sense):
    return f"drv{drive}_sns{sense}"


def whole_front_deck(header_text, netlist_text, vdd):
    codes = [f"vcode_{pin} {pin} 0 {vdd if level else 0}" for pin, level in deck.pin_levels(deck.mid_codes()).items()]
    states = []
    for drive, sense in NOISE_STATES:
        states += [f"* ---- DRV {drive}, SNS {sense} ----",
                   NOISE_STATE.format(drive_v=vdd * drive, sense_v=vdd * sense, name=state_name(drive, sense))]
    return "\n".join(["Thorel model bench: whole front-end noise", header_text, netlist_text,
                      WHOLE_FRONT.format(vdd=vdd, codes="\n".join(codes), pins=deck.pins(), states="\n".join(states))])


def whole_front(header_text, netlist_text, folder, vdd):
    """Density in each static state, its gain at 10 kHz and its residual after the cancellation."""
    text = deck.run(whole_front_deck(header_text, netlist_text, vdd), folder, "whole_front", minutes=10)
    names = []
    for drive, sense in NOISE_STATES:
        name = state_name(drive, sense)
        names += [f"residual_{name}_uv", f"output_{name}_mv", f"noise_{name}_nv", f"gain_{name}", f"f_gain_{name}"]
    values = printed(text, names, "the whole front-end run")
    for drive, sense in NOISE_STATES:
        frequency = values[f"f_gain_{state_name(drive, sense)}"]
        if not math.isclose(frequency, 1e4, rel_tol=1e-3):
            raise BenchError(f"the whole front-end gain is read at {frequency} Hz, expected 10k")
    return values


def front_noise(states, gain_mid):
    """The power average of the states' densities, once every state's gain is in GAIN_BAND."""
    densities = []
    for drive, sense in NOISE_STATES:
        name = state_name(drive, sense)
        try:
            gain, density = states[f"gain_{name}"], states[f"noise_{name}_nv"]
        except KeyError as error:
            raise BenchError(f"the whole front-end run gave no {error}") from None
        ratio = gain / gain_mid
        if not GAIN_BAND[0] <= ratio <= GAIN_BAND[1]:
            raise BenchError(f"DRV {drive}, SNS {sense}: gain {gain:.4g} is {ratio:.3f} of the core's own")
        densities.append(density)
    try:
        return model.mean_density(densities)
    except model.ModelError as error:
        raise BenchError(str(error)) from None


# ----------------------------------------------------------------------------
# Comparator delay
# ----------------------------------------------------------------------------
# +-1 mV, alternating, one decision every 2 us from 4 us: a preset decision and
# four at a 0.55 V common mode, then four each at 0.9 V and 1.25 V, as in the
# comparator bench. Inputs step 0.9 us before each rising edge. The delay is
# read on every decision after the preset one.
COMMON_MODES = (0.55,) * 5 + (0.9,) * 4 + (1.25,) * 4
DECISIONS = len(COMMON_MODES)


def comparator_deck(header_text, netlist_text):
    def sign(index):
        return 1 if index % 2 else -1

    points_p, points_n = [], []
    for index, common in enumerate(COMMON_MODES):
        step = 3.1e-6 + 2e-6 * index
        level_p = f"{common + sign(index) * 0.5e-3:.6f}"
        level_n = f"{common - sign(index) * 0.5e-3:.6f}"
        if index == 0:
            points_p.append(f"0 {level_p}")
            points_n.append(f"0 {level_n}")
            continue
        points_p += [f"{step:.9g} {points_p[-1].split()[1]}", f"{step + 20e-9:.9g} {level_p}"]
        points_n += [f"{step:.9g} {points_n[-1].split()[1]}", f"{step + 20e-9:.9g} {level_n}"]
    stop = 4e-6 + 2e-6 * DECISIONS
    return "\n".join([
        "Thorel model bench: comparator delay", header_text, netlist_text,
        "vdd     vdd    0    pwl(0 0 2u {vdd})",
        "vclk    clksrc 0    pulse(0 {vdd} 4u 2n 2n 0.998u 2u)",
        "rclk    clksrc clk  1k",
        "cclk    clk    0    20f",
        f"vip     ipsrc  0    pwl({' '.join(points_p)})",
        f"vin     insrc  0    pwl({' '.join(points_n)})",
        "rip     ipsrc  ip   1k",
        "rin     insrc  in   1k",
        "cint    ip     in   50p",
        "cip     ip     0    1p",
        "cin     in     0    1p",
        "xdut    vdd 0 ip in clk bs  comparator",
        "cbs     bs     0    25f",
        # reltol as in the comparator bench, where 1e-3 flips 1 mV decisions
        ".option reltol=1e-5",
        ".save v(clk) v(bs)",
        f".tran 1n {stop:.9g} 0 0.5n",
        ".control", "set num_threads=1", "set filetype=ascii", ".endc",
        ".end"])


def comparator_delay(header_text, netlist_text, folder, vdd):
    raw = pathlib.Path(folder) / "comparator.raw"
    deck.run(comparator_deck(header_text, netlist_text), folder, "comparator", minutes=10, raw=raw)
    waves = deck.read_raw(raw)
    try:
        times, clock, decision = waves["time"], waves["v(clk)"], waves["v(bs)"]
    except KeyError as error:
        raise BenchError(f"the comparator run saved no {error}") from None
    delays = []
    for index in range(1, DECISIONS):
        start = 4e-6 + 2e-6 * index
        high = index % 2 == 1
        edge = bitstream.first_crossing(times, clock, 0.5 * vdd, start - 10e-9, True)
        settled = bitstream.first_crossing(times, decision, (0.9 if high else 0.1) * vdd, start - 10e-9, high)
        held = bitstream.level_at(times, decision, start + 0.9e-6)
        if edge is None or settled is None or (held > 0.5 * vdd) != high:
            raise BenchError(f"the comparator missed decision {index} (+-1 mV at {COMMON_MODES[index]} V)")
        delays.append(settled - edge)
    return max(delays) * 1e9


# ----------------------------------------------------------------------------
# F5 term
# ----------------------------------------------------------------------------
# The drift bench's base case on the core of the cell netlist, which is the
# extracted core unless the run asks for schematics. TL and TR sit behind
# 220 ohm with the drive common mode and a difference of 0.87 mV that follows
# SNS. Every clock runs, with REF0. The bias block is fed from a 10 uA IBIAS
# and the comparator loads the integrator. The term is the integrator's change
# from count 100 of period 1 to count 100 of period 3, less the charge that
# the commutated input explains.
#
# That change falls as the integrator mean rises (0.95% of the mean a period
# at tt), mostly because every REF edge swaps the commutator's output
# capacitance between IP and IN. The model takes leak apart from the term, so
# two runs preset to either side of zero are taken linearly to a zero mean.
DRIFT_FROM  = 1050 + 100
DRIFT_TO    = 3 * 1050 + 100

# sense-node difference and drive common mode (DRV low, high) in V, tt
DRIFT_INPUT = 0.87e-3
DRIVE_CM    = (0.114, 0.39)

# Preset current from 3 to 8 us of each run, which leaves the integrator's
# mean near -15 mV and +13 mV at tt
PRESETS     = {"low": 0.0, "high": 0.3e-6}
MEANS_APART = 10e-3

DRIFT = """\
vdd     VDD    0      pwl(0 0 2u {vdd})
ibias   0      IBIAS  pwl(0 0 2u 10u)
xbias   VDD 0 IBIAS VCM VPS VPC IBGM IBCM bias

{clocks}
rtl     TLS    TL     220     $ poly resistor and transducer in series
rtr     TRS    TR     220     $ as rtl
rsns    sns_s  SNS    1k      $ dac_bridge output of the controller decks
rref    ref_s  REF    1k      $ as rsns
rcmp    cmp_s  CMPCLK 1k      $ as rsns

ipre    IN     IP     pwl(0 0 3u 0 3.01u {preset:.6g} 8u {preset:.6g} 8.01u 0)

xcore   VDD 0 TL TR SNS REF IP IN VCM IBGM IBCM CMC CMC GATEN GATEN GATEP GATEP core
xcint   IP IN 0 cint
xcmp    VDD 0 IP IN CMPCLK BS comparator
cwtl    TL     0      50f     $ Kelvin pin route and poly end, as readout
cwtr    TR     0      50f     $ as cwtl
cwip    IP     0      30f     $ core to cint and comparator, as readout
cwin    IN     0      30f     $ as cwip
cwsns   SNS    0      100f    $ clock to three sources and chopper, as readout
cwref   REF    0      50f     $ clock to the commutator, as readout
cwvps   VPS    0      100f    $ bias rail, as readout
cwvpc   VPC    0      100f    $ cascode rail, as readout
cbs     BS     0      25f     $ controller input and route

* reltol 1e-4: at 1e-3 the term sat 0.017 mV below a run at trap, chgtol 1e-14
* and reltol 1e-4 at ss_cold
.options acct rshunt=1e12 method=gear maxord=2 chgtol=1e-12 reltol=1e-4
.save v(IP) v(IN) v(xcore.inp) v(xcore.inn) v(REF)
.tran 20n {stop:.9g} 0 200n
.control
set num_threads=1
set filetype=ascii
.endc
.end
"""


def clock(name, nodes, low, high, first, width, period, stop):
    """A square wave from count first, width counts high every period counts, as a PWL source.

    Every corner is written out, because ngspice's periodic pulse loses some
    edge ends to rounding and then steps over the edge: one 20 ns step across
    the REF edge at 142.1 us moved the term by 0.035 mV at tt.
    """
    corners = [] if first == 0 else [(0.0, low)]
    start = first * deck.COUNT
    while start < stop:
        end = start + width * deck.COUNT
        corners += [(start, low), (start + deck.EDGE, high), (end, high), (end + deck.EDGE, low)]
        start += period * deck.COUNT
    pairs = [f"{time:.9g} {level:.6g}" for time, level in corners]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "\n".join([f"{name:<7} {nodes:<13} pwl({lines[0]}", *(f"+ {line}" for line in lines[1:])]) + ")"


def drift_clocks(vdd, stop):
    low, high = DRIVE_CM
    half = DRIFT_INPUT / 2
    return "\n".join([
        clock("vdrvcm", "CMD 0", low, high, 0, 525, 1050, stop),
        clock("vtl", "TLS CMD", -half, half, 0, 35, 70, stop),
        clock("vtr", "TRS CMD", half, -half, 0, 35, 70, stop),
        clock("vsns", "sns_s 0", 0, vdd, 0, 35, 70, stop),
        clock("vref", "ref_s 0", 0, vdd, 371, 525, 1050, stop),
        clock("vcmp", "cmp_s 0", 0, vdd, 130, 10, 1050, stop)])


def drift_run(header_text, netlist_text, folder, vdd, name, preset):
    """Step, commutated input charge and integrator mean a period of one run, in V, V s and V."""
    raw = pathlib.Path(folder) / f"drift_{name}.raw"
    stop = DRIFT_TO * deck.COUNT + 1e-6
    text = deck.run("\n".join([f"Thorel model bench: integrator drift, preset {name}", header_text, netlist_text,
                               DRIFT.format(vdd="{vdd}", clocks=drift_clocks(vdd, stop), preset=preset, stop=stop)]),
                    folder, f"drift_{name}", minutes=10, raw=raw)
    points, seconds = deck.run_statistics(text)
    waves = deck.read_raw(raw)
    try:
        times = waves["time"]
        output = [p - n for p, n in zip(waves["v(ip)"], waves["v(in)"])]
        source = [p - n for p, n in zip(waves["v(xcore.inp)"], waves["v(xcore.inn)"])]
        reference = waves["v(ref)"]
    except KeyError as error:
        raise BenchError(f"the drift run saved no {error}") from None
    start, end = DRIFT_FROM * deck.COUNT, DRIFT_TO * deck.COUNT
    periods = (DRIFT_TO - DRIFT_FROM) / 1050
    step = (bitstream.level_at(times, output, end) - bitstream.level_at(times, output, start)) / periods
    commutated = [value if level > 0.5 * vdd else -value for value, level in zip(source, reference)]
    charge = bitstream.window_average(times, commutated, start, end) * (end - start) / periods
    mean = bitstream.window_average(times, output, start, end)
    return {"step": step, "charge": charge, "mean": mean, "points": points, "seconds": seconds}


def drift_runs(header_text, netlist_text, folder, vdd):
    return {name: drift_run(header_text, netlist_text, folder, vdd, name, preset)
            for name, preset in PRESETS.items()}


def zero_mean(runs):
    """Step and charge a period taken linearly to a zero integrator mean."""
    low, high = runs["low"], runs["high"]
    apart = high["mean"] - low["mean"]
    if abs(apart) < MEANS_APART:
        raise BenchError(f"the drift runs' means are {apart * 1e3:.2f} mV apart, under {MEANS_APART * 1e3:g} mV")
    share = -low["mean"] / apart
    return tuple((1 - share) * low[key] + share * high[key] for key in ("step", "charge"))


def drift(header_text, netlist_text, folder, vdd):
    """Integrator step and commutated input charge a period at a zero integrator mean, in V and V s."""
    return zero_mean(drift_runs(header_text, netlist_text, folder, vdd))


def drift_term(blocks, step, charge):
    """Integrator step a period less what the commutated input charge explains, in mV."""
    gm_per_farad = blocks["gm_us"] * 1e-6 / (blocks["cint_pf"] * 1e-12)
    return (step - gm_per_farad * charge) * 1e3


def drift_loss(blocks, runs):
    """Share of the integrator mean that the unexplained change takes away a period, in percent."""
    low, high = (drift_term(blocks, runs[name]["step"], runs[name]["charge"]) for name in ("low", "high"))
    return -(high - low) / ((runs["high"]["mean"] - runs["low"]["mean"]) * 1e3) * 100


# ----------------------------------------------------------------------------
# Model conversions
# ----------------------------------------------------------------------------
# The row's 20 seeds, 40 other seeds for the wider figure, and the noise-free
# runs at tau x0.99 and x1.01 that give the slope

def parameters(blocks, temp_c, **changes):
    values = {"gm_s": blocks["gm_us"] * 1e-6, "rout_ohm": blocks["rout_mohm"] * 1e6,
              "cint_f": blocks["cint_pf"] * 1e-12, "noise_v_rthz": blocks["front_noise_nv"] * 1e-9,
              "cmp_delay_s": blocks["cmp_delay_ns"] * 1e-9, "drift_v_period": blocks["drift_mv"] * 1e-3,
              "tau_scale": 1.0, "temp_c": temp_c, **model.bridge(temp_c),
              "tdl": CODE, "tdr": CODE, "ts1": CODE, "ts2": CODE, "ts3": CODE,
              "heat": 1, "linear": 0, "sense_heat": 1, "seed": 0}
    values.update(changes)
    return values


def seeded(blocks, temp_c, folder, scale=1.0):
    """Parameter files of every named seed with the density scaled; {seed name: path}."""
    density = blocks["front_noise_nv"] * 1e-9 * scale
    tag = "" if scale == 1.0 else f"_{scale_name(scale)}"
    return {name: model.write_parameters(folder / f"params_{name}{tag}.txt",
                                         parameters(blocks, temp_c, seed=model.seed_of(name), noise_v_rthz=density))
            for name in model.SEED_NAMES + model.WIDE_SEED_NAMES}


def conversions(binary, blocks, temp_c, folder):
    jobs = seeded(blocks, temp_c, folder)
    for name, scale in (("tau_low", 1 - model.TAU_STEP), ("tau_high", 1 + model.TAU_STEP)):
        jobs[name] = model.write_parameters(folder / f"params_{name}.txt",
                                            parameters(blocks, temp_c, tau_scale=scale, noise_v_rthz=0.0))
    runs = model.run_many(binary, jobs, 1, PERIODS, workers=deck.WORKERS)
    traced_file = model.write_parameters(folder / "params_traced.txt", parameters(blocks, temp_c, noise_v_rthz=0.0))
    traced = model.run(binary, traced_file, 1, TRACED_PERIODS, trace=True)
    return runs, traced


def spread(runs, names, mean_low, mean_high):
    ones = [runs[name]["ones"][0] for name in names]
    return ones, model.tau_sigma_ppm(ones, PERIODS, mean_low, mean_high)


def scale_name(scale):
    return "x" + f"{scale:g}".replace(".", "p")


def noise_scales(text):
    """Comma-separated density scales, each finite and 0 or more."""
    try:
        scales = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of numbers") from None
    if not all(math.isfinite(scale) and scale >= 0 for scale in scales):
        raise argparse.ArgumentTypeError(f"'{text}' holds a scale below 0 or not finite")
    return scales


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise-scales", type=noise_scales, default=[],
                        help="rerun every seed with the front-end density times each scale, e.g. 0,0.5,1,2")
    options = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    try:
        temp_c = float(os.environ.get("SIGNOFF_TEMP", ""))
    except ValueError:
        print("model failed: SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1

    try:
        header_text = deck.header(os.environ.get("SIGNOFF_HEADER", ""))
        netlist_text = deck.netlist(os.environ.get("SIGNOFF_NETLIST", ""))
        vdd = deck.supply(header_text)
        folder.mkdir(parents=True, exist_ok=True)

        # block simulations and the model build
        with concurrent.futures.ThreadPoolExecutor(deck.WORKERS) as pool:
            front = pool.submit(front_end, header_text, netlist_text, folder)
            states = pool.submit(whole_front, header_text, netlist_text, folder, vdd)
            delay = pool.submit(comparator_delay, header_text, netlist_text, folder, vdd)
            integrator = pool.submit(drift_runs, header_text, netlist_text, folder, vdd)
            built = pool.submit(model.build, folder / "verilator", 1)
            blocks = front.result()
            blocks["states"] = states.result()
            blocks["cmp_delay_ns"] = delay.result()
            drifts = integrator.result()
            binary = built.result()
        blocks["front_noise_nv"] = front_noise(blocks["states"], blocks["gain_mid"])
        blocks["drift_mv"] = drift_term(blocks, *zero_mean(drifts))

        runs, traced = conversions(binary, blocks, temp_c, folder)
        mean_low = runs["tau_low"]["ones"][0] / PERIODS
        mean_high = runs["tau_high"]["ones"][0] / PERIODS
        slope = model.slope(mean_low, mean_high)
        ones, sigma_ppm = spread(runs, model.SEED_NAMES, mean_low, mean_high)
        ones_40, sigma_40_ppm = spread(runs, model.WIDE_SEED_NAMES, mean_low, mean_high)
        balance = model.charge_mean(traced["samples"][100:], traced["bits"][100:])

        scaled = {}
        for scale in options.noise_scales:
            jobs = seeded(blocks, temp_c, folder, scale)
            scaled[scale] = runs if scale == 1.0 else model.run_many(binary, jobs, 1, PERIODS, workers=deck.WORKERS)
    except (deck.DeckError, model.ModelError, bitstream.BitstreamError, BenchError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    # block figures
    ip_v, in_v, vcm_v = blocks["output_v"]
    print(f"ip_v = {ip_v:.4f}")
    print(f"in_v = {in_v:.4f}")
    print(f"vcm_v = {vcm_v:.4f}")
    print(f"gm_us = {blocks['gm_us']:.2f}")
    print(f"rout_mohm = {blocks['rout_mohm']:.1f}")
    print(f"noise_nv = {blocks['noise_nv']:.3f}")
    for drive, sense in NOISE_STATES:
        name = state_name(drive, sense)
        print(f"residual_{name}_uv = {blocks['states'][f'residual_{name}_uv']:.3f}")
        print(f"output_{name}_mv = {blocks['states'][f'output_{name}_mv']:.3f}")
        print(f"gain_{name} = {blocks['states'][f'gain_{name}'] / blocks['gain_mid']:.4f}")
        print(f"front_noise_{name}_nv = {blocks['states'][f'noise_{name}_nv']:.3f}")
    print(f"front_noise_nv = {blocks['front_noise_nv']:.3f}")
    print(f"cint_pf = {blocks['cint_pf']:.3f}")
    print(f"cmp_delay_ns = {blocks['cmp_delay_ns']:.2f}")
    for name, run in drifts.items():
        print(f"drift_{name}_mv = {drift_term(blocks, run['step'], run['charge']):.4f}")
        print(f"drift_{name}_mean_mv = {run['mean'] * 1e3:.3f}")
        print(f"drift_{name}_points = {run['points']}")
        print(f"drift_{name}_cpu_s = {run['seconds']:.1f}")
    print(f"drift_loss_pct = {drift_loss(blocks, drifts):.3f}")
    print(f"drift_mv = {blocks['drift_mv']:.4f}")

    # model conversions
    for name, count in zip(model.SEED_NAMES, ones):
        print(f"ones_{name} = {count}")
    print(f"mean = {statistics.mean(ones) / PERIODS:.5f}")
    print(f"sigma_ones = {statistics.stdev(ones):.3f}")
    print(f"mean_40 = {statistics.mean(ones_40) / PERIODS:.5f}")
    print(f"sigma_ones_40 = {statistics.stdev(ones_40):.3f}")
    print(f"mean_low = {mean_low:.5f}")
    print(f"mean_high = {mean_high:.5f}")
    print(f"slope = {slope:.4f}")
    print(f"traced_mean = {sum(traced['bits'][100:]) / (TRACED_PERIODS - 100):.5f}")
    print(f"charge_mean = {balance:.5f}")
    print(f"tau_sigma_ppm = {sigma_ppm:.2f}")
    print(f"tau_sigma_40_ppm = {sigma_40_ppm:.2f}")

    # density scaling, on request only
    for scale, scaled_runs in scaled.items():
        tag = scale_name(scale)
        every = [scaled_runs[name]["ones"][0] for name in model.SEED_NAMES + model.WIDE_SEED_NAMES]
        print(f"{tag}_noise_nv = {blocks['front_noise_nv'] * scale:.3f}")
        print(f"{tag}_sigma_ones_60 = {statistics.stdev(every):.3f}")
        print(f"{tag}_tau_sigma_ppm = {spread(scaled_runs, model.SEED_NAMES, mean_low, mean_high)[1]:.2f}")
        print(f"{tag}_tau_sigma_40_ppm = {spread(scaled_runs, model.WIDE_SEED_NAMES, mean_low, mean_high)[1]:.2f}")
        print(f"{tag}_tau_sigma_60_ppm = {model.tau_sigma_ppm(every, PERIODS, mean_low, mean_high):.2f}")
    return 0


if __name__ == "__main__":
    status = main()
    deck.print_cpu()
    sys.exit(status)
