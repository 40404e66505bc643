# ============================================================================
# deck.py  --  ngspice decks around the readout
# ============================================================================
"""Pieces of the decks that trim, baseline and modulator runs share."""

import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

TRIMS = ("TDL", "TDR", "TS1_", "TS2_", "TS3_")
CODE_NAMES = ("tdl", "tdr", "ts1", "ts2", "ts3")
MID = 128
# Coarse baseline taps, one-hot pins: tap 3 of 0 to 6 is 110 ohm
TAPS = ("KL", "KR")
TAP_NAMES = ("kl", "kr")
TAP_COUNT = 7
MID_TAP = 3


# ngspice loses the timestep at the end of the supply ramp without a shunt on
# the nodes that sit between two off devices (unused DAC units). 1 Tohm is far
# above every resistance that the design relies on. The XSPICE bridges make
# ngspice lower trtol from 7 to 1 for the whole circuit, and xtrtol=7 restores
# the default. Gear with a 10 pC charge tolerance then takes about 620 time
# points a drive period. The comparator's decisions and resets need the time
# points of decision_guide(). KLU factors the readout's 2,900 equations in a
# third of the time that the default sparse solver takes, with the same
# waveforms to 10 uV; it is never used for .noise, which it breaks.
OPTIONS = ".options rshunt=1e12 method=gear maxord=2 chgtol=1e-11 xtrtol=7 klu acct"

# Analysis line of the whole-readout transients. A step limit above 2 us saves
# nothing, because every sense edge restarts the step from a fraction of a ns.
TRAN = ".tran 20n {stop:.9g} 0 2u"


# Runs inside a bench go one at a time. signoff starts one bench a core, and
# with more processes than cores a transient took a third more CPU, its cache
# shared with the others (design note 3.15).
WORKERS = 1


class DeckError(RuntimeError):
    """A deck that cannot be built or a simulation that did not finish."""


# ---- Files ----

def header(path, temp=None):
    """The kit's model includes for the corner, optionally at another temperature."""
    path = pathlib.Path(path or "")
    if not path.is_file():
        raise DeckError(f"no model header at '{path}'")
    text = path.read_text()
    if temp is not None:
        text, found = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if found != 1:
            raise DeckError(f"{path} has {found} .temp lines, expected one")
    return text


def supply(header_text):
    found = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", header_text)
    if not found:
        raise DeckError("the header sets no vdd")
    return float(found[-1])


def netlist(path):
    """The listed cells, then the readout above them and the bench transducer."""
    path = pathlib.Path(path or "")
    if not path.is_file():
        raise DeckError(f"no cell netlist at '{path}'")
    files = [path, ROOT / "blocks/readout.spice", ROOT / "benches/transducer.spice"]
    for file in files:
        if not file.is_file():
            raise DeckError(f"missing netlist {file}")
    return "\n".join(f".include {file}" for file in files)


# ---- Readout instance ----

def pins():
    """Readout pin list in order, trim pins tied to code nodes."""
    names = ["VDD", "0", "IBIAS", "XL", "XR", "TL", "TR", "DRV", "SNS", "REF", "CMPCLK", "BS"]
    for prefix in TRIMS:
        names += [f"{prefix}{bit}" for bit in range(8)]
    for prefix in TAPS:
        names += [f"{prefix}{tap}" for tap in range(TAP_COUNT)]
    return " ".join(names)


def mid_codes():
    """Every DAC at mid-scale and both taps at 110 ohm."""
    return {**{name: MID for name in CODE_NAMES}, **{name: MID_TAP for name in TAP_NAMES}}


def pin_levels(codes):
    """{pin: 0 or 1} of every trim and tap pin for a set of codes."""
    levels = {}
    for prefix, name in zip(TRIMS, CODE_NAMES):
        code = codes[name]
        if not 0 <= code <= 255 or int(code) != code:
            raise DeckError(f"code {name} = {code} is not 0 to 255")
        levels.update({f"{prefix}{bit}": (int(code) >> bit) & 1 for bit in range(8)})
    for prefix, name in zip(TAPS, TAP_NAMES):
        tap = codes[name]
        if not 0 <= tap < TAP_COUNT or int(tap) != tap:
            raise DeckError(f"tap {name} = {tap} is not 0 to {TAP_COUNT - 1}")
        levels.update({f"{prefix}{index}": int(index == tap) for index in range(TAP_COUNT)})
    return levels


def code_sources(codes, vdd_node="vdd_src"):
    """Each trim and tap pin through 1 kohm to the supply or to ground."""
    return "\n".join(f"rcode_{pin} {pin} {vdd_node if level else '0'} 1k" for pin, level in pin_levels(codes).items())


def transducers(tau_scale=1.0, mismatch=0.0, heat=1):
    return (f"xtl XL 0 transducer r0=110 tau_scale={tau_scale} heat={heat}\n"
            f"xtr XR 0 transducer r0={110 * (1 + mismatch):.6g} tau_scale={tau_scale} heat={heat}")


def poly_lengths(poly_mismatch=0.0):
    """Strip length scales of poly_res, the right one longer by the mismatch."""
    return f"body1=1 body2={1 + poly_mismatch:.6g}"


# ---- Running ----

def run(text, folder, name, minutes=60, raw=None):
    """Run one deck in batch mode on one thread; return its log text.

    In batch mode ngspice runs the deck's analyses after its .control block,
    so a deck that needs its waveforms asks for a raw file here rather than
    running the analysis again from .control.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        command = ["ngspice", "-b", *(["-r", str(raw)] if raw else []), str(deck)]
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{deck} ran past {minutes} minutes") from None
    except FileNotFoundError:
        raise DeckError("ngspice is not installed") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode < 0:
        raise DeckError(f"ngspice on {deck} was killed by signal {-done.returncode}")
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal)", done.stdout + done.stderr, re.I):
        first = next((line for line in (done.stdout + done.stderr).splitlines() if re.search("error|fatal", line, re.I)), "exit status")
        raise DeckError(f"ngspice failed on {deck}: {first.strip()}")
    return done.stdout + done.stderr


def print_cpu():
    """CPU seconds of this bench and of every run it waited for, as the figure cpu_s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime:.1f}")


def read_raw(path):
    """{vector name: [values]} of an ASCII raw file with real vectors."""
    text = pathlib.Path(path).read_text()
    try:
        head, body = text.split("Values:\n", 1)
        count = int(re.search(r"No. Variables:\s*(\d+)", head)[1])
        names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[1])[:count]
        numbers = [float(word) for word in body.split()]
    except (ValueError, TypeError, IndexError) as error:
        raise DeckError(f"{path}: unreadable raw file ({error})") from None
    if len(names) != count or len(numbers) % (count + 1):
        raise DeckError(f"{path}: {len(numbers)} numbers do not fill rows of {count} vectors")
    rows = [numbers[start + 1:start + 1 + count] for start in range(0, len(numbers), count + 1)]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def values(text, prefix):
    """Every 'prefix_N = value' line that a run printed, in order of N."""
    found = {int(index): float(value) for index, value in
             re.findall(rf"(?m)^{prefix}_(\d+)\s*=\s*(\S+)", text)}
    return [found[index] for index in sorted(found)]


# ---- Clocks of one drive period, in counts ----

COUNT = 100e-9
PERIOD = 1050 * COUNT
EDGE = 2e-9

def time_points(node, times):
    """A PWL source with a corner at each time, loaded by 1 Mohm, so that ngspice steps onto them."""
    lines = [f"v{node} {node} 0 pwl(0 0"]
    lines += [f"+ {time:.12g} {(index % 2) * 1e-3:g}" for index, time in enumerate(times)]
    lines += ["+ )", f"r{node} {node} 0 1meg"]
    return "\n".join(lines)


def decision_guide(periods, first_count=130, high_counts=10, origin=0.0):
    """Time points through each comparator decision and reset, as a source that loads nothing.

    Gear with steps longer than a latch's regeneration time constant makes the
    latch's metastable point attractive. The StrongARM then decides at random
    after the rising edge of CMPCLK, and a step across the falling edge can
    leave the SR latch at its metastable point or flip it. Breakpoints every
    75 ps from 0.875 to 2 ns and every 400 ps to 4.4 ns after each rising edge
    resolve 0.1 mV at tt, ss_cold and ff_hot and at common modes of 0.7 to
    1.2 V. Breakpoints at 0.5, 1 and 1.5 ns after each falling edge hold every
    step through that edge under 0.3 ns. origin is the start of count 0 of
    the first period.
    """
    windows = ((first_count, 0.8e-9, ((2.0e-9, 75e-12), (4.4e-9, 400e-12))),
               (first_count + high_counts, 0.0, ((1.7e-9, 500e-12),)))
    corners = []
    for period in range(periods):
        for count, offset, pieces in windows:
            start = origin + (period * 1050 + count) * COUNT
            time = start + offset
            for stop, step in pieces:
                while time < start + stop - step / 2:
                    time += step
                    corners.append(time)
    return time_points("guide", corners)


# ---- Conversion controller ----
# The controller runs in Icarus from a digital 10 MHz clock, a NAND gate that
# feeds itself back with 50 ns delays. A digital clock sets no analog time
# points, where a 10 MHz pulse through an adc_bridge would set four a count.
# Only the controller's output edges reach the analog side. The clock starts
# when ENABLE rises, and the first rising clock edge after RST_N's release
# starts count 0, whose output edges leave the dac_bridges at ORIGIN. RST_N
# is released 1 us after the supply ramp: while it is low SNS stays put, and
# the residual of the corner's temperature, no longer chopped, integrates
# (about 150 mV in 20 us at ss_cold).
# The recorded comparison clocks it instead from an analog 10 MHz source with
# 2 ns edges through 1 kohm, whose rising edges cross mid-supply 1 ns after
# the digital clock's, within a time step.
ENABLE = 1e-6
CONTROLLER_RELEASE = 3e-6
ORIGIN = 3.1017e-6


# Counts of a period at which a controller output can change
CONTROLLER_EDGES = tuple(sorted(set(range(0, 1050, 35)) | {130, 371, 414, 896, 939}))
# Each output leaves the dac_bridge 0.7 ns after its clock edge. A time point
# between the two lets XSPICE schedule the output before the next step,
# which then lands on it. Without it, a step that crosses the clock edge
# starts the dac ramp up to two counts late, or backs up after Icarus has
# moved on, which the shim reports as a time reversal.
EDGE_LEAD = 0.35e-9


def edge_guide(periods, origin=ORIGIN):
    """Time points just ahead of every controller output edge, as a source that loads nothing."""
    times = [origin - EDGE_LEAD + (period * 1050 + count) * COUNT
             for period in range(periods + 1) for count in CONTROLLER_EDGES]
    return time_points("edges", times)


def controller(vvp, analog_clock=False):
    """rtl/thorel_ctrl.sv in Icarus through d_cosim: DRV, SNS, REF and CMPCLK from BS."""
    if analog_clock:
        clock = [f"vclock clock_src 0 pulse(0 {{vdd}} {ENABLE + 0.099e-6:.9g} {EDGE} {EDGE} {50e-9 - EDGE:.9g} 100n)",
                 "rclock clock_src clock 1k",
                 "cclock clock 0 20f",
                 "abridge_clock [clock] [d_clk] adc_in"]
    else:
        clock = ["aclock [d_enable d_clk] d_clk clock_gate",
                 ".model clock_gate d_nand(rise_delay=50n fall_delay=50n)"]
    return "\n".join([
        f"ven enable_src 0 pwl(0 0 {ENABLE - 1e-9:.9g} 0 {ENABLE:.9g} {{vdd}})",
        f"vrst rst_src 0 pwl(0 0 {CONTROLLER_RELEASE:.9g} 0 {CONTROLLER_RELEASE + EDGE:.9g} {{vdd}})",
        "rrst rst_src rst_n 1k",
        "abridge_in [enable_src bs rst_n] [d_enable d_bs d_rst_n] adc_in",
        ".model adc_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)",
        *clock,
        "acosim [d_clk d_bs d_rst_n] [d_drv d_sns d_ref d_cmpclk] null ctrl_cosim",
        f'.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        "abridge_out [d_drv d_sns d_ref d_cmpclk] [drv_dig sns_dig ref_dig cmpclk_dig] dac_out",
        ".model dac_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)",
        "rdrv drv_dig DRV 1k",
        "rsns sns_dig SNS 1k",
        "rref ref_dig REF 1k",
        "rcmpclk cmpclk_dig CMPCLK 1k",
    ])


# ---- Whole readout transient ----

def readout_transient(title, header_text, netlist_text, codes, periods, vvp="thorel_ctrl.vvp",
                      tau_scale=1.0, mismatch=0.0, heat=1, poly_mismatch=0.0, logic="controller"):
    """The readout with its transducers, clocks and logic and its trim codes, from a supply ramp.

    logic "controller" is the conversion controller from its digital clock,
    whose count 0 is at ORIGIN, and "controller_analog_clock" the same from an
    analog clock. The caller adds what it saves and measures, and the analysis
    line.
    """
    if logic in ("controller", "controller_analog_clock"):
        parts, origin = [controller(vvp, logic == "controller_analog_clock"), edge_guide(periods)], ORIGIN
    else:
        raise DeckError(f"unknown logic '{logic}'")
    return [title, header_text, netlist_text,
            OPTIONS,
            "vvdd VDD 0 pwl(0 0 2u {vdd})",
            "ibias 0 IBIAS pwl(0 0 2u 10u)",
            code_sources(codes, "VDD"),
            *parts,
            decision_guide(periods, origin=origin),
            f"xdut {pins()} readout {poly_lengths(poly_mismatch)}",
            transducers(tau_scale=tau_scale, mismatch=mismatch, heat=heat),
            "cbs BS 0 5f"]


def run_statistics(text):
    """Accepted time points and CPU seconds of the transient, from the acct listing."""
    points = re.findall(r"(?m)^Accepted timepoints\s*=\s*(\d+)", text)
    seconds = re.findall(r"(?m)^Total analysis time \(seconds\)\s*=\s*(\S+)", text)
    if not points or not seconds:
        raise DeckError("the run printed no transient statistics (acct)")
    return int(points[-1]), float(seconds[-1])

