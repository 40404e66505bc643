# ============================================================================
# model.py  --  Verilator model: parameters, build, runs and tau statistics
# ============================================================================
"""Parameter files, the Verilator build and runs of the real-number model, and tau statistics."""

import concurrent.futures
import math
import pathlib
import re
import statistics
import subprocess
import zlib

from thorel import bitstream

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl/thorel_ctrl.sv", ROOT / "model/thorel_model.sv", ROOT / "model/thorel_top.sv")
BINARY = "thorel_model"

# ---- Parameter keys ----
REAL_KEYS = ("gm_s", "rout_ohm", "cint_f", "noise_v_rthz", "cmp_delay_s", "drift_v_period", "tau_scale",
             "temp_c", "poly_left_ohm", "poly_right_ohm", "r0_left_ohm", "r0_right_ohm")
INTEGER_KEYS = ("tdl", "tdr", "ts1", "ts2", "ts3", "heat", "linear", "sense_heat", "seed")
KEYS = REAL_KEYS + INTEGER_KEYS

# Ideal square-wave case: drive heating only, linear in I^2 R0, no leak, no
# F5 term, no noise, matched bridge. A leak of 1e15 ohm is a tau_L of 28 h.
IDEAL = {"gm_s": 200e-6, "rout_ohm": 1e15, "cint_f": 50e-12, "noise_v_rthz": 0.0, "cmp_delay_s": 0.0,
         "drift_v_period": 0.0, "tau_scale": 1.0, "temp_c": 27.0, "poly_left_ohm": 110.0,
         "poly_right_ohm": 110.0, "r0_left_ohm": 110.0, "r0_right_ohm": 110.0, "tdl": 128, "tdr": 128,
         "ts1": 128, "ts2": 128, "ts3": 128, "heat": 1, "linear": 1, "sense_heat": 0, "seed": 1}

# Poly temperature coefficient of the bridge resistors (design review R5)
POLY_TC = 0.89e-3
TRANSDUCER_OHM = 110.0
TRIM_TEMP = 27.0

# Conversions of the model bench, one named seed each
SEED_NAMES = ("alder", "birch", "cedar", "dogwood", "elm", "fir", "ginkgo", "hazel", "ivy", "juniper",
              "larch", "maple", "nutmeg", "oak", "pine", "quince", "rowan", "spruce", "teak", "willow")
WIDE_SEED_NAMES = ("albatross", "bittern", "bunting", "chough", "crane", "curlew", "dipper", "dunlin", "egret",
                   "eider", "falcon", "fulmar", "gannet", "godwit", "grebe", "heron", "hobby", "jackdaw",
                   "kestrel", "kingfisher", "kite", "lapwing", "linnet", "magpie", "merlin", "nightjar", "osprey",
                   "ouzel", "pipit", "plover", "puffin", "raven", "redstart", "rook", "shrike", "siskin",
                   "skylark", "starling", "swift", "wagtail")
TAU_STEP = 0.01


class ModelError(RuntimeError):
    """A model that cannot be built or run, or an output that cannot be read."""


def seed_of(name):
    """Seed number of a named seed."""
    return zlib.crc32(name.encode())


# ---- Parameter file ----

def write_parameters(path, values):
    """Write every key once as 'name = value'; a missing, unknown or ill-typed value raises."""
    missing = [key for key in KEYS if key not in values]
    unknown = [key for key in values if key not in KEYS]
    if missing or unknown:
        raise ModelError(f"parameters: missing {missing}, unknown {unknown}")
    lines = []
    for key in KEYS:
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {key} = {value!r} is not a finite number")
        if key in INTEGER_KEYS:
            if int(value) != value:
                raise ModelError(f"parameter {key} = {value!r} is not an integer")
            lines.append(f"{key:<15} = {int(value)}")
        else:
            lines.append(f"{key:<15} = {float(value)!r}")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def bridge(temp_c):
    """Matched bridge as a 27 C trim leaves it, with the poly and tungsten drifting apart away from 27 C."""
    poly = TRANSDUCER_OHM * (1 + POLY_TC * (temp_c - TRIM_TEMP))
    return {"poly_left_ohm": poly, "poly_right_ohm": poly,
            "r0_left_ohm": TRANSDUCER_OHM, "r0_right_ohm": TRANSDUCER_OHM}


# ---- Build ----
# The C++ main clocks the design itself, because Verilator's timing scheduler
# costs three quarters of a run at one event a 50 ns half-count. RST_N falls
# 20 ns after the second falling edge and rises 20 ns after the eighth, so the
# logic sees a real reset edge and three rising CLK edges in reset.
# Clock edges call the root's own eval and skip eval()'s end-of-step mutex
# and message flush, which take 40% of a run. That function is internal to
# Verilator's generated code: a Verilator that renames it fails at the link,
# never silently.
MAIN = """\
// thorel_main.cpp, written by thorel/model.py: clock and reset of thorel_top
#include <memory>
#include "Vthorel_top.h"
#include "Vthorel_top___024root.h"
#include "verilated.h"

void Vthorel_top___024root___eval(Vthorel_top___024root* vlSelf);

int main(int argc, char** argv) {
    const auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    const auto top = std::make_unique<Vthorel_top>(context.get());
    top->CLK = 0;
    top->RST_N = 1;
    top->eval();
    for (uint64_t half = 1; !context->gotFinish(); ++half) {
        context->time(50 * half);
        top->CLK = !top->CLK;
        Vthorel_top___024root___eval(top->rootp);
        if (half == 2 || half == 8) {
            context->time(50 * half + 20);
            top->RST_N = half == 8;
            top->eval();
        }
    }
    top->eval();
    top->final();
    return 0;
}
"""

# Compiler optimisation of the generated code and of Verilator's own runtime
MAKE_FLAGS = "OPT_FAST=-O2 OPT_GLOBAL=-O2"


def build(folder, jobs=2, ref0_rise=None, timeout=600):
    """Verilate the controller, model and top with the C++ main into folder; return the binary."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not source.is_file():
            raise ModelError(f"missing source {source}")
    main = folder / "thorel_main.cpp"
    main.write_text(MAIN)
    command = ["verilator", "--cc", "--exe", "--build", "--no-timing", "-O3", "--x-assign", "fast",
               "--x-initial", "fast", "-Wno-fatal", "--top-module", "thorel_top", "-Mdir", str(folder),
               "-o", BINARY, "-j", str(jobs), "-MAKEFLAGS", MAKE_FLAGS, *map(str, SOURCES), str(main)]
    if ref0_rise is not None:
        command[1:1] = [f"-GREF0_RISE={int(ref0_rise)}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ModelError("verilator is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"the Verilator build ran past {timeout} s") from None
    binary = folder / BINARY
    if done.returncode != 0 or not binary.is_file():
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise ModelError(f"the Verilator build failed:\n{tail}")
    return binary


# ---- Runs ----

def parse(text, conversions, periods, trace=False):
    """Ones counts, and with trace the bits and integrator samples of each period."""
    found = re.findall(r"(?m)^periods = (\d+)$", text)
    if not found or int(found[0]) != periods:
        raise ModelError(f"the run does not report {periods} periods a conversion")
    ones = {int(index): int(value) for index, value in re.findall(r"(?m)^conversion (\d+) ones = (\d+)$", text)}
    if sorted(ones) != list(range(conversions)):
        raise ModelError(f"the run reports conversions {sorted(ones)}, expected {conversions}")
    result = {"ones": [ones[index] for index in range(conversions)]}
    if trace:
        rows = re.findall(r"(?m)^period (\d+) bit ([01]) sample (\S+) step (\S+)$", text)
        if len(rows) != conversions * periods:
            raise ModelError(f"{len(rows)} traced periods, expected {conversions * periods}")
        try:
            result["samples"] = [float(sample) for _, _, sample, _ in rows]
            result["steps"] = [float(step) for _, _, _, step in rows]
        except ValueError as error:
            raise ModelError(f"unreadable integrator sample ({error})") from None
        result["bits"] = [int(bit) for _, bit, _, _ in rows]
    # With equal conversion lengths the controller's own count must agree
    controller = re.findall(r"(?m)^controller ones = (\d+)$", text)
    controller_periods = re.findall(r"(?m)^controller_periods = (\d+)$", text)
    if controller_periods and int(controller_periods[0]) == periods:
        if len(controller) != conversions:
            raise ModelError(f"the controller reports {len(controller)} conversions, expected {conversions}")
        if [int(count) for count in controller] != result["ones"]:
            raise ModelError(f"the controller counts {controller} ones, the top {result['ones']}")
    return result


def run(binary, parameters, conversions, periods, trace=False, timeout=1800):
    """Run the model on one parameter file; return parse()'s result."""
    command = [str(binary), f"+model_params={parameters}", f"+conversions={conversions}",
               f"+periods={periods}", *(["+trace"] if trace else [])]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ModelError(f"no model binary {binary}") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran past {timeout} s on {parameters}") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-5:])
        raise ModelError(f"the model failed on {parameters}:\n{tail}")
    return parse(done.stdout, conversions, periods, trace)


def run_many(binary, jobs, conversions, periods, workers=2, trace=False):
    """Run each parameter file of jobs ({name: path}) on at most workers processes."""
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(run, binary, path, conversions, periods, trace)
                   for name, path in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# ---- Statistics ----

def slope(mean_low, mean_high, step=TAU_STEP):
    """d mu / d ln tau from the means at tau x(1 - step) and x(1 + step)."""
    value = (mean_high - mean_low) / (math.log(1 + step) - math.log(1 - step))
    if not value > 0:
        raise ModelError(f"the mean does not rise with tau ({mean_low:.5f} to {mean_high:.5f})")
    return value


def tau_sigma_ppm(ones, periods, mean_low, mean_high, step=TAU_STEP):
    """Standard deviation of the conversions as tau, in ppm: sigma_mu / (d mu / d ln tau)."""
    if len(ones) < 2:
        raise ModelError("a standard deviation needs two conversions or more")
    if periods < 1:
        raise ModelError(f"{periods} periods a conversion")
    sigma_mu = statistics.stdev(ones) / periods
    return sigma_mu / slope(mean_low, mean_high, step) * 1e6


def mean_density(densities):
    """Power average of noise densities, in the unit of the densities."""
    densities = list(densities)
    if not densities:
        raise ModelError("a power average needs one density or more")
    for value in densities:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"noise density {value!r} is not a finite value of 0 or more")
    return math.sqrt(sum(value * value for value in densities) / len(densities))


def charge_mean(samples, bits):
    """Charge balance Q0 / (Q0 - Q1) of the integrator steps between samples, with the bit of each."""
    steps = [after - before for before, after in zip(samples, samples[1:])]
    try:
        return bitstream.charge_balance(steps, bits[:len(steps)])[0]
    except bitstream.BitstreamError as error:
        raise ModelError(str(error)) from None
