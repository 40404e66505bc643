# ============================================================================
# flow.py  --  stock OpenROAD flow of the conversion controller
# ============================================================================
"""Run the ORFS flow on thorel_ctrl and time the routed block one corner at a time."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thorel import deck  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"setup_slack_ns": ("ss_100C_1v60", "max"), "hold_slack_ns": ("ff_n40C_1v95", "min")}

STA_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
puts "worst = [sta::time_sta_ui [sta::worst_slack_cmd {side}]]"
"""


class FlowError(Exception):
    pass


def run(command, log, cwd=None):
    with open(log, "w") as stream:
        code = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd).returncode
    if code:
        tail = "".join(open(log).readlines()[-15:])
        raise FlowError(f"{command[0]} exited with {code}, see {log}:\n{tail}")
    return pathlib.Path(log).read_text()


def last_figure(pattern, text, where):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no line matching '{pattern}' in {where}")
    return found[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", help="RTL in place of rtl/thorel_ctrl.sv")
    parser.add_argument("--work", help="work folder (default: under SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)

    try:
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")
        rtl = pathlib.Path(args.rtl or ROOT / "rtl" / "thorel_ctrl.sv").resolve()
        if not rtl.is_file():
            raise FlowError(f"{rtl} not found")
        if args.work:
            work = pathlib.Path(args.work).resolve()
        elif os.environ.get("SIGNOFF_DIR"):
            work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
        else:
            work = pathlib.Path(tempfile.mkdtemp(prefix="thorel_flow_"))
        # Empty only a folder that an earlier run left, to avoid removing
        # anything else that --work happens to name.
        if work.exists() and any(work.iterdir()):
            if not (work / "make.log").is_file():
                raise FlowError(f"{work} is not empty and holds no earlier run")
            shutil.rmtree(work)
        work.mkdir(parents=True, exist_ok=True)

        # Flow
        flow_home = os.environ["FLOW_HOME"]
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}",
             f"WORK_HOME={work}", f"VERILOG_FILES={rtl}", "NUM_CORES=2"], work / "make.log")
        results = work / "results" / "sky130hd" / "thorel_ctrl" / "base"
        logs = work / "logs" / "sky130hd" / "thorel_ctrl" / "base"
        drc = work / "reports" / "sky130hd" / "thorel_ctrl" / "base" / "5_route_drc.rpt"
        for needed in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log", drc):
            if not needed.is_file():
                raise FlowError(f"{needed} not found")

        # Violations after detailed routing
        # The router leaves its report empty when it ends clean, so the count
        # of its last iteration must agree with the report.
        route_log = (logs / "5_2_route.log").read_text()
        violations = int(last_figure(r"Number of violations = (\d+)", route_log, "5_2_route.log"))
        listed = len(re.findall(r"(?m)^\s*violation type:", drc.read_text()))
        if listed != violations:
            raise FlowError(f"5_route_drc.rpt lists {listed} violations, the route log {violations}")

        # Slack at one corner each
        figures = {}
        for name, (corner, side) in CORNERS.items():
            script = work / f"sta_{corner}.tcl"
            script.write_text(STA_SCRIPT.format(
                odb=results / "6_final.odb", spef=results / "6_final.spef", sdc=SDC, side=side,
                liberty=pathlib.Path(os.environ["PDK_ROOT"]) / LIBERTY.format(corner)))
            text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                       work / f"sta_{corner}.log", cwd=ROOT)
            worst = float(last_figure(r"(?m)^worst = (\S+)$", text, f"sta_{corner}.log"))
            if not abs(worst) < 1e3:
                raise FlowError(f"no constrained path at {corner} (worst slack {worst})")
            figures[name] = worst
    except (FlowError, OSError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    status = main()
    deck.print_cpu()
    sys.exit(status)
