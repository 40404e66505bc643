# ============================================================================
# cpu.py  --  CPU of each bench from a sign-off run folder
# ============================================================================
"""Writes the CPU seconds of each bench run of a sign-off folder as CSV.

    python doc/cpu.py build/signoff/thorel "signoff run signoff/thorel.toml, ..." > doc/records/ci_cpu.txt

A command bench prints cpu_s, its own CPU and that of every run it waited
for. A deck is one ngspice run on one thread, whose elapsed time from the
start of its log to its last line stands for its CPU.
"""

import csv
import pathlib
import re
import sys


class CpuError(RuntimeError):
    """A run folder whose time cannot be read."""


def command_cpu(log):
    found = re.findall(r"(?m)^cpu_s\s*=\s*(\S+)\s*$", log.read_text())
    if len(found) != 1:
        raise CpuError(f"{log} printed {len(found)} cpu_s lines")
    try:
        return float(found[0])
    except ValueError:
        raise CpuError(f"{log} printed cpu_s = {found[0]}") from None


def deck_elapsed(log):
    start = log.with_name(log.name + ".cmd")
    if not start.is_file():
        raise CpuError(f"{log} has no command file beside it")
    return log.stat().st_mtime - start.stat().st_mtime


def runs(folder):
    """(bench, where, kind, seconds) for every run under folder/spec."""
    spec = pathlib.Path(folder) / "spec"
    if not spec.is_dir():
        raise CpuError(f"no run folder {spec}")
    found = []
    for place in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        bench, where = place.parent.name, place.name
        if (place / "command.log").is_file():
            found.append((bench, where, "cpu", command_cpu(place / "command.log")))
        elif (place / "run.log").is_file():
            found.append((bench, where, "elapsed", deck_elapsed(place / "run.log")))
        else:
            raise CpuError(f"{place} holds no log")
    if not found:
        raise CpuError(f"no bench runs under {spec}")
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: cpu.py SIGNOFF_FOLDER RUN_DESCRIPTION", file=sys.stderr)
        return 2
    try:
        rows = runs(argv[1])
    except (OSError, CpuError) as error:
        print(f"cpu failed: {error}", file=sys.stderr)
        return 1
    print(f"# {argv[2]}")
    writer = csv.writer(sys.stdout, lineterminator="\n")
    writer.writerow(("bench", "where", "kind", "seconds"))
    for bench, where, kind, seconds in rows:
        writer.writerow((bench, where, kind, f"{seconds:.1f}"))
    totals = {}
    for bench, _, _, seconds in rows:
        totals[bench] = totals.get(bench, 0.0) + seconds
    for bench, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        writer.writerow((bench, "all", "sum", f"{seconds:.1f}"))
    writer.writerow(("every bench", "all", "sum", f"{sum(totals.values()):.1f}"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
