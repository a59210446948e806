# ----------------------------------------------------------------------------
# test_area.py  Device area from block netlists
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import area  # noqa: E402

LEAF = """* leaf
.subckt leaf a b vdd vss wn=2
XM1  a  b  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=1 ps=2
XM2  a  b  vdd vdd sky130_fd_pr__pfet_01v8 w={wn*3} l=0.15 nf=3
XR1  a  b  vss sky130_fd_pr__res_high_po w=0.5 l=10
XC1  a  vss sky130_fd_pr__cap_mim_m3_1 w=5 l=4
XD1  vss a  sky130_fd_pr__diode_pw2nd_05v5 area=7 perim=11
Cw1  a  vss 10f
.ends leaf
"""

TOP = """.subckt rx_slice a b vdd vss
Xone a b vdd vss leaf
Xtwo a b vdd vss leaf wn=1
Xthree a b vdd vss pair
.ends rx_slice
.subckt pair a b vdd vss
Xeven a b vdd vss leaf
Xodd  a b
+ vdd vss leaf
.ends pair
"""

# nfet 4*0.5 + 0.58 + 1.16, res 5, cap 20, diode 7
FIXED_UM2 = 2.0 + 1.74 + 5.0 + 20.0 + 7.0


def pfet_um2(wn):
    width = 3 * wn
    return width * 0.15 + 4 * 0.29 * width / 3


def read(*texts):
    return area.read_subcircuits([(f"text{index}", text) for index, text in enumerate(texts)])


def test_leaf_known_answer():
    subcircuits = read(LEAF)
    assert area.cell_um2("leaf", subcircuits) == pytest.approx(FIXED_UM2 + pfet_um2(2))


def test_parameters_reach_the_devices():
    subcircuits = read(LEAF)
    assert area.cell_um2("leaf", subcircuits, {"wn": 1.0}) == pytest.approx(FIXED_UM2 + pfet_um2(1))


def test_blocks_of_the_top_level_with_counts():
    blocks = area.block_areas(read(LEAF, TOP))
    assert blocks["leaf"]["count"] == 2
    assert blocks["pair"]["count"] == 1
    assert blocks["pair"]["device_um2"] == pytest.approx(2 * (FIXED_UM2 + pfet_um2(2)))


def test_diffusion_without_ad_and_as():
    assert area.diffusion_um2(8.0, 4) == pytest.approx(5 * 0.29 * 2.0)
    assert area.diffusion_um2(3.0, 1) == pytest.approx(2 * 0.29 * 3.0)


def test_missing_subcircuit_fails():
    with pytest.raises(area.AreaError, match="not defined"):
        area.block_areas(read(TOP))


def test_garbled_width_fails():
    with pytest.raises(area.AreaError):
        area.cell_um2("leaf", read(LEAF.replace("w=4 ", "w=four ")))


def test_device_without_length_fails():
    with pytest.raises(area.AreaError, match="has no l"):
        area.cell_um2("leaf", read(LEAF.replace(" l=10", "")))


def test_unknown_kit_device_fails():
    with pytest.raises(area.AreaError, match="unknown kit device"):
        area.cell_um2("leaf", read(LEAF.replace("res_high_po", "res_xhigh_po")))


def test_unterminated_subcircuit_fails():
    with pytest.raises(area.AreaError, match="no .ends"):
        read(LEAF.replace(".ends leaf", ""))


def test_project_slice_holds_every_block():
    blocks = area.block_areas(area.project_subcircuits())
    assert blocks["eqlatch_pair"]["device_um2"] == pytest.approx(2 * blocks["eqlatch"]["device_um2"])
    assert blocks["cmllatch"]["count"] == 6
    assert blocks["deser8"]["count"] == 3
    assert blocks["cml2cmos"]["count"] == 4
