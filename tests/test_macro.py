"""Flat-macro tests: the grounded copy of the dsgain_flat bench and the LEF's obstructions"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import dsgain_flat
import lef
from dsgain_flat import FlatError

FLAT = """* flat macro as signoff supplies it
.subckt lna_macro RFIP RFIN OUTP OUTN IBIAS EN VDD VSS
XM1 vdd w vba VSS sg13_lv_nmos w=10u l=1u ng=2
XR1 vba VSS VSS rppd w=0.5u l=77u
XM2 xcore_gap vba_x VSS VSS sg13_lv_nmos w=1u l=0.13u
C1 vba VSS 1.5e-15
C2 xcore_gap vba 0.2e-15
.ends lna_macro
"""


# grounded copy


def test_grounded_copy_joins_every_vba_terminal_to_vss():
    text, joined = dsgain_flat.grounded(FLAT)
    lines = text.splitlines()
    assert lines[0] == ".subckt lna_macro_auxoff RFIP RFIN OUTP OUTN IBIAS EN VDD VSS"
    assert joined == 4
    assert "XM1 vdd w VSS VSS sg13_lv_nmos w=10u l=1u ng=2" in lines
    assert "C1 VSS VSS 1.5e-15" in lines
    assert "C2 xcore_gap VSS 0.2e-15" in lines


def test_grounded_copy_leaves_other_nets_and_parameters_alone():
    text, _ = dsgain_flat.grounded(FLAT)
    assert "XM2 xcore_gap vba_x VSS VSS sg13_lv_nmos w=1u l=0.13u" in text.splitlines()


def test_grounded_copy_without_vba_fails():
    with pytest.raises(FlatError, match="no net vba"):
        dsgain_flat.grounded(FLAT.replace("vba", "vbx"))


def test_grounded_copy_without_the_macro_fails():
    with pytest.raises(Exception, match="lna_macro"):
        dsgain_flat.grounded(FLAT.replace("lna_macro", "lna_other"))


# LEF obstructions


def area(boxes):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)


def overlap(a, b):
    return max(0.0, min(a[2], b[2]) - max(a[0], b[0])) * max(0.0, min(a[3], b[3]) - max(a[1], b[1]))


def test_obstructions_cover_the_boundary_but_the_pins():
    boundary = (0.0, 0.0, 100.0, 50.0)
    holes = [(0.0, 10.0, 3.0, 11.0), (40.0, 47.0, 50.0, 50.0), (97.0, 20.0, 100.0, 26.0)]
    boxes = lef.uncovered(boundary, holes)
    assert area(boxes) == pytest.approx(area([boundary]) - area(holes))
    assert all(overlap(box, hole) == 0 for box in boxes for hole in holes)
    assert all(overlap(a, b) == 0 for index, a in enumerate(boxes) for b in boxes[index + 1:])


def test_obstructions_without_pins_are_the_boundary():
    assert lef.uncovered((0.0, 0.0, 10.0, 5.0), []) == [(0.0, 0.0, 10.0, 5.0)]
