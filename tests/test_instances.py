import pytest

from hemqad.instances import count, per_block, read_subckts
from hemqad.linearity import MeasurementError

CELLS = """\
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2
+ l=0.15
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
xs m vss sky130_fd_pr__special_nfet_01v8 w=1 l=0.15
xc m vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends buf
"""

TOP = """\
* top
.include cells.spice
.subckt top a y vdd vss
xb a m vdd vss buf
xi m y vdd vss inv
xd y vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends top
"""


def write(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "deck.sp").write_text(TOP)
    return tmp_path / "deck.sp"


def test_counts_through_levels_and_includes(tmp_path):
    bodies = read_subckts(write(tmp_path))
    assert count(bodies, "inv") == 2
    assert count(bodies, "buf") == 5
    assert count(bodies, "top") == 8


def test_per_block_splits_the_top(tmp_path):
    blocks = per_block(read_subckts(write(tmp_path)), "top")
    assert blocks == {"xb (buf)": 5, "xi (inv)": 2, "(devices)": 1}


def test_missing_include_and_top_fail(tmp_path):
    (tmp_path / "deck.sp").write_text(TOP)
    with pytest.raises(MeasurementError, match="no such file"):
        read_subckts(tmp_path / "deck.sp")
    with pytest.raises(MeasurementError, match="no subcircuit"):
        per_block(read_subckts(write(tmp_path)), "absent")
