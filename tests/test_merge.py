# ============================================================================
# test_merge.py  --  parallel fingers of an extracted netlist
# ============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import merge  # noqa: E402

NETLIST = """\
* core, extracted by Magic
.subckt core VDD VSS INP OUT
X0 OUT INP tail VDD sky130_fd_pr__pfet_01v8 ad=8.1 pd=45.72 as=4.05 ps=22.86 w=22.5 l=0.5
X1 tail INP OUT VDD sky130_fd_pr__pfet_01v8 ad=4.05 pd=22.86 as=8.1 ps=45.72 w=22.5 l=0.5
X2 OUT INP tail VDD sky130_fd_pr__pfet_01v8 ad=2 pd=3 as=1 ps=2 w=22.5 l=0.5
X3 OUT INP tail VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.5
X4 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
X5 OUT VSS sky130_fd_pr__res_generic_po w=1 l=87
Cw0 OUT VSS 1.5e-15
Cw1 INP OUT 2e-15
Cw2 INP tail 0.4e-15
Cw3 tail VSS 3e-15
Cw4 INP VSS 1e-15
.ends core
"""


def devices(text):
    return [line for line in text.splitlines() if "fet_01v8" in line]


# ---- Known answers ----

def test_fingers_merge_in_either_orientation():
    text, fingers, count = merge.merge(NETLIST)
    assert (fingers, count) == (5, 3)
    merged = devices(text)[0].split()
    assert merged[:6] == ["X0", "OUT", "INP", "tail", "VDD", "sky130_fd_pr__pfet_01v8"]
    sizes = dict(word.split("=") for word in merged[6:])
    assert float(sizes["w"]) == pytest.approx(67.5)
    assert float(sizes["nf"]) == 3
    # X1 is turned round, so its source area counts as drain
    assert float(sizes["ad"]) == pytest.approx(8.1 + 8.1 + 2)
    assert float(sizes["as"]) == pytest.approx(4.05 + 4.05 + 1)
    assert float(sizes["pd"]) == pytest.approx(45.72 + 45.72 + 3)


@pytest.mark.parametrize("first, second", [("X0", "X3"), ("X3", "X0")])
def test_other_finger_width_stays_apart(first, second):
    lines = NETLIST.splitlines()
    index = {line.split()[0]: number for number, line in enumerate(lines) if line.startswith("X")}
    lines[index["X0"]], lines[index["X3"]] = (lines[index[first]], lines[index[second]])
    _, _, count = merge.merge("\n".join(lines))
    assert count == 3


def test_resistors_and_large_couplings_kept():
    text, _, _ = merge.merge(NETLIST)
    assert "X5 OUT VSS sky130_fd_pr__res_generic_po w=1 l=87" in text
    assert "Cw1 INP OUT 2e-15" in text


def test_small_coupling_grounded_at_both_nets():
    text, _, _ = merge.merge(NETLIST)
    ground = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cg")}
    assert ground == pytest.approx({"OUT": 1.5e-15, "INP": 1.4e-15, "tail": 3.4e-15})
    assert "Cw2" not in text and "Cw0" not in text


# ---- Failures ----

def test_garbled_size_fails():
    with pytest.raises(merge.MergeError, match="unreadable"):
        merge.merge(NETLIST.replace("w=22.5 l=0.5\nX2", "w=wide l=0.5\nX2"))


def test_missing_width_fails():
    with pytest.raises(merge.MergeError, match="no w"):
        merge.merge(NETLIST.replace(" w=2 l=0.15", " l=0.15"))


def test_garbled_capacitor_fails():
    with pytest.raises(merge.MergeError, match="capacitor"):
        merge.merge(NETLIST.replace("Cw3 tail VSS 3e-15", "Cw3 tail VSS 3fF"))


def test_no_subcircuit_fails():
    with pytest.raises(merge.MergeError, match="subckt"):
        merge.merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")


def test_scaled_sizes_read():
    # Magic writes large perimeters with a scale suffix
    text = NETLIST.replace("ps=22.86 w=22.5 l=0.5\nX1", "ps=1.19136k w=22.5 l=0.5\nX1")
    assert merge.parse_device(text.splitlines()[2])["sizes"]["ps"] == pytest.approx(1191.36)
    assert merge.number("2.5f") == pytest.approx(2.5e-15)
    assert merge.number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        merge.number("1.2.3")


# ---- Length parameters of poly strips ----

STRIPS = """\
* poly_res, extracted by Magic
.subckt poly_res XL XR VSS
X0 t10__label3xt1 XL__label0xt0 sky130_fd_pr__res_generic_po w=5 l=17.74
X1 XR__label1xt0 t20__label4xt2 sky130_fd_pr__res_generic_po w=5 l=17.74
X2 t11 t10 sky130_fd_pr__res_generic_po w=5 l=0.95
X3 t10 KL0 t11 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
Rw0 XL XL__label0xt0 0.25
.ends poly_res
"""
SCALES = {"body1": ["XL", "t1*"], "body2": ["XR", "t2*"]}


def test_strip_lengths_take_their_parameter():
    text = merge.scale_lengths(STRIPS, SCALES)
    lines = text.splitlines()
    assert lines[1] == ".subckt poly_res XL XR VSS body1=1 body2=1"
    assert lines[2].endswith("w=5 l={17.74*body1}")
    assert lines[3].endswith("w=5 l={17.74*body2}")
    assert lines[4].endswith("w=5 l={0.95*body1}")
    assert "Rw0 XL XL__label0xt0 0.25" in lines


@pytest.mark.parametrize("order", [("body1", "body2"), ("body2", "body1")])
def test_strip_parameters_in_either_order(order):
    text = merge.scale_lengths(STRIPS, {name: SCALES[name] for name in order})
    assert "l={17.74*body2}" in text.splitlines()[3]


def test_unclaimed_strip_fails():
    with pytest.raises(merge.MergeError, match="0 --scale"):
        merge.scale_lengths(STRIPS, {"body1": ["XL", "t1*"]})


def test_strip_claimed_twice_fails():
    with pytest.raises(merge.MergeError, match="2 --scale"):
        merge.scale_lengths(STRIPS, {"body1": ["XL", "t1*"], "body2": ["XR", "t*"]})


def test_garbled_scale_fails():
    with pytest.raises(merge.MergeError, match="unreadable --scale"):
        merge.parse_scales(["body1"])


def test_capacitor_array_without_mos_passes():
    text, fingers, count = merge.merge(".subckt cint IP IN VSS\n"
                                       "X0 IP IN sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n"
                                       "C0 IP VSS 2e-15\n.ends cint\n")
    assert (fingers, count) == (0, 0)
    assert "X0 IP IN sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in text


def test_netlist_without_devices_fails():
    with pytest.raises(merge.MergeError, match="no device"):
        merge.merge(".subckt empty A VSS\nC0 A VSS 1e-15\n.ends empty\n")
