# ============================================================================
# ctrl.py  --  controller testbench and reset test
# ============================================================================
"""Runs the controller's testbench around the model in Verilator, then its
reset test in Icarus, and prints failures and unknown_outputs."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from thorel import deck, model as thorel_model  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "thorel_ctrl.sv"
TESTBENCH = ROOT / "tests" / "rtl" / "thorel_ctrl_tb.sv"
RESET_TEST = ROOT / "tests" / "rtl" / "thorel_ctrl_reset.sv"
MODEL = ROOT / "model" / "thorel_model.sv"
PERIODS = 2000

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
BENCH_FIGURES = ("periods", "selections", "ones_mean", "inverted_periods", "conversions", "trim_counts",
                 "failures")
RESET_FIGURES = ("points", "reset_failures", "unknown_outputs")


class BenchError(Exception):
    pass


def run(command, folder, name):
    """Runs one tool, keeps its log, and fails on a non-zero exit."""
    tool = shutil.which(command[0])
    if tool is None:
        raise BenchError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{name} exited with {result.returncode}:\n{tail}")
    return result.stdout


def figures(text, names, name):
    """Reads every expected figure exactly once from a simulation's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{name} printed {match.group(1)} twice")
            found[match.group(1)] = match.group(2)
    missing = [figure for figure in names if figure not in found]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)}")
    return found


def testbench(folder, model, params, periods):
    build = folder / "verilator"
    if build.exists():
        shutil.rmtree(build)
    run(["verilator", "--binary", "--timing", "-O2", "--build-jobs", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", "thorel_ctrl_tb", "-Mdir", str(build),
         str(CONTROLLER), str(TESTBENCH), str(model)], folder, "testbench_build")
    arguments = [str(build / "Vthorel_ctrl_tb"), f"+periods={periods}"]
    if params is not None:
        arguments.append(f"+model_params={params}")
    text = run(arguments, folder, "testbench")
    return text, figures(text, BENCH_FIGURES, "the testbench")


def reset_test(folder):
    image = folder / "thorel_ctrl_reset.vvp"
    run(["iverilog", "-g2012", "-s", "thorel_ctrl_reset", "-o", str(image), str(CONTROLLER), str(RESET_TEST)],
        folder, "reset_build")
    text = run(["vvp", "-n", str(image)], folder, "reset_test")
    return text, figures(text, RESET_FIGURES, "the reset test")


def measure(folder, model, params, periods):
    for path in (CONTROLLER, TESTBENCH, RESET_TEST, model):
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    # The ideal square-wave loop sits near a mean of 0.71, so both references
    # and both inversions of each are used many times
    if params is None:
        try:
            params = thorel_model.write_parameters(folder / "params_ideal.txt", thorel_model.IDEAL)
        except thorel_model.ModelError as error:
            raise BenchError(str(error)) from None
    elif params == "none":
        params = None
    elif not pathlib.Path(params).is_file():
        raise BenchError(f"{params} is missing")

    bench_text, bench = testbench(folder, model, params, periods)
    reset_text, reset = reset_test(folder)

    # Mismatch reports go to stderr, so that stdout holds figures only
    for line in (bench_text + reset_text).splitlines():
        if line.startswith(("mismatch:", "wrong:", "unknown:")):
            print(line, file=sys.stderr)
    return bench, reset


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=pathlib.Path, default=MODEL, help="model that closes the loop")
    parser.add_argument("--params", help="model parameter file (default: the ideal loop), or 'none'")
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--work", type=pathlib.Path, help="build folder (default: $SIGNOFF_DIR or a temporary one)")
    args = parser.parse_args(argv)
    params = args.params if args.params in (None, "none") else pathlib.Path(args.params).resolve()
    model = args.model.resolve()

    work = args.work or (pathlib.Path(os.environ["SIGNOFF_DIR"]) / "ctrl" if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if work is None:
            with tempfile.TemporaryDirectory(prefix="thorel_ctrl_") as temporary:
                bench, reset = measure(pathlib.Path(temporary), model, params, args.periods)
        else:
            work.mkdir(parents=True, exist_ok=True)
            bench, reset = measure(work.resolve(), model, params, args.periods)
    except (BenchError, OSError) as error:
        print(f"ctrl failed: {error}", file=sys.stderr)
        return 1

    # The reset test's wrong levels are mismatches of the controller too
    for name in BENCH_FIGURES[:-1]:
        print(f"{name} = {bench[name]}")
    print(f"bench_failures = {bench['failures']}")
    print(f"reset_failures = {reset['reset_failures']}")
    print(f"failures = {int(bench['failures']) + int(reset['reset_failures'])}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    status = main()
    deck.print_cpu()
    sys.exit(status)
