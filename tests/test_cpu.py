# ============================================================================
# test_cpu.py  --  bench CPU read from a sign-off run folder
# ============================================================================
import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))

import cpu  # noqa: E402


def command_run(root, bench, where, text):
    place = root / "spec" / bench / where
    place.mkdir(parents=True)
    (place / "command.log").write_text(text)


def deck_run(root, bench, where, seconds):
    place = root / "spec" / bench / where
    place.mkdir(parents=True)
    (place / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (place / "run.log").write_text("vn_avg_nv = 11.5\n")
    os.utime(place / "run.log.cmd", (1000.0, 1000.0))
    os.utime(place / "run.log", (1000.0 + seconds, 1000.0 + seconds))


# ---- Known answers ----

def test_command_and_deck(tmp_path):
    command_run(tmp_path, "modulator", "tt", "mean_1p0 = 0.6875\ncpu_s = 512.5\n")
    deck_run(tmp_path, "noise", "tt_temp_27", 12.0)
    assert cpu.runs(tmp_path) == [("modulator", "tt", "cpu", 512.5), ("noise", "tt_temp_27", "elapsed", 12.0)]


@pytest.mark.parametrize("first, second", [(30.0, 7.0), (7.0, 30.0)])
def test_totals_largest_first(tmp_path, capsys, first, second):
    deck_run(tmp_path, "cmloop", "tt", first)
    deck_run(tmp_path, "noise", "tt", second)
    assert cpu.main(["cpu.py", str(tmp_path), "test run"]) == 0
    lines = capsys.readouterr().out.splitlines()
    sums = [line for line in lines if ",all,sum," in line]
    assert sums[0].startswith("cmloop" if first > second else "noise")
    assert sums[-1] == "every bench,all,sum,37.0"
    assert lines[0] == "# test run"


# ---- Failures ----

def test_garbled_cpu_fails(tmp_path):
    command_run(tmp_path, "baseline", "tt_sample_1", "cpu_s = lots\n")
    with pytest.raises(cpu.CpuError, match="lots"):
        cpu.runs(tmp_path)


def test_missing_cpu_fails(tmp_path):
    command_run(tmp_path, "baseline", "tt_sample_1", "dc_mv = 0.01\n")
    with pytest.raises(cpu.CpuError, match="0 cpu_s"):
        cpu.runs(tmp_path)


def test_folder_without_log_fails(tmp_path):
    (tmp_path / "spec" / "noise" / "tt").mkdir(parents=True)
    with pytest.raises(cpu.CpuError, match="no log"):
        cpu.runs(tmp_path)


def test_missing_folder_fails(tmp_path):
    assert cpu.main(["cpu.py", str(tmp_path / "absent"), "test run"]) == 1
