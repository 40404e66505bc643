# ============================================================================
# test_phase_select.py  --  phase_select reset test in Icarus
# ============================================================================
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/phase_select.sv", ROOT / "tests/rtl/phase_select_reset.sv"]


def figures(text):
    found = dict(re.findall(r"(?m)^(\w+) = (\d+)$", text))
    for name in ("checked", "inverted_periods", "unknown_samples", "failures"):
        if name not in found:
            raise AssertionError(f"the reset test printed no {name}:\n{text}")
    return {name: int(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not installed")
    built = tmp_path_factory.mktemp("icarus") / "phase_select_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "phase_select_reset", "-o", str(built), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    return built


def run(program, *plusargs):
    done = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)


# ---- Reset by the first CMPCLK edge ----

def test_known_outputs_and_inversions(program):
    result = run(program)
    assert result["checked"] > 6 * 1050
    assert result["unknown_samples"] == 0
    assert result["failures"] == 0
    assert result["inverted_periods"] >= 2


# ---- Release before the first edge ----

def test_early_release_leaves_outputs_unknown(program):
    # Released at count 40 the reset sees no edge, which the test must catch
    assert run(program, "+release=40")["unknown_samples"] > 0


def test_garbled_report_fails():
    with pytest.raises(AssertionError):
        figures("checked = 12\nfailures = 0\n")
