# ============================================================================
# test_ctrl.py  --  controller reset test and ctrl bench figures
# ============================================================================
import importlib.util
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl/thorel_ctrl.sv"
RESET_TEST = ROOT / "tests/rtl/thorel_ctrl_reset.sv"


def bench_module():
    spec = importlib.util.spec_from_file_location("ctrl_bench", ROOT / "benches/ctrl.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def ctrl():
    return bench_module()


def reset_figures(ctrl, controller, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not installed")
    built = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "thorel_ctrl_reset", "-o", str(built), str(controller),
                    str(RESET_TEST)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(built)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return {name: int(value) for name, value in ctrl.figures(done.stdout, ctrl.RESET_FIGURES, "reset").items()}


# ---- Reset test ----
def test_controller_leaves_reset_known(ctrl, tmp_path):
    found = reset_figures(ctrl, CONTROLLER, tmp_path)
    assert found["unknown_outputs"] == 0
    assert found["reset_failures"] == 0
    assert found["points"] >= 10


def test_reset_test_counts_an_unreset_register(ctrl, tmp_path):
    text = CONTROLLER.read_text()
    assert text.count("ONES <= '0;") == 1
    broken = tmp_path / "thorel_ctrl.sv"
    broken.write_text(text.replace("ONES <= '0;", ""))
    found = reset_figures(ctrl, broken, tmp_path)
    assert found["unknown_outputs"] > 0


# ---- d_cosim wrapper ----
def test_cosim_wrapper_builds(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    subprocess.run(["iverilog", "-g2012", "-s", "thorel_ctrl_cosim", "-o", str(tmp_path / "cosim.vvp"),
                    str(CONTROLLER)], check=True, capture_output=True, text=True)


# ---- Figures ----
def test_figures_read_once(ctrl):
    found = ctrl.figures("mismatch: loop REF1 is 0\nfailures = 3\nunknown_outputs = 0\n",
                         ("failures", "unknown_outputs"), "run")
    assert found == {"failures": "3", "unknown_outputs": "0"}


@pytest.mark.parametrize("text", ["failures = 0\n", "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
                                  "failures = many\nunknown_outputs = 0\n"])
def test_figures_missing_or_repeated_fail(ctrl, text):
    with pytest.raises(ctrl.BenchError):
        ctrl.figures(text, ("failures", "unknown_outputs"), "run")


def test_missing_model_fails(ctrl, tmp_path):
    with pytest.raises(ctrl.BenchError):
        ctrl.measure(tmp_path, tmp_path / "no_model.sv", "none", 10)
