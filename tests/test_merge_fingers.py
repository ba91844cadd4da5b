"""Finger merge tests: the finger count chosen for each parallel group, and refused netlists"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers

# two schematic instances share 5 um fingers at L 0.13 um: a footer of 2 and one of 32
COUNTS = [("sg13_lv_nmos", 0.13e-6, 5e-6, 2), ("sg13_lv_nmos", 0.13e-6, 5e-6, 32)]


def fingers(name, drain, gate, source, count):
    return [f"X{name}{index} {drain} {gate} {source} vss sg13_lv_nmos w=5u l=0.13u ad=1p as=2p pd=1u ps=2u"
            for index in range(count)]


def devices(text):
    return [line for line in text if "sg13_lv_nmos" in line]


def test_group_of_32_becomes_one_device_of_32():
    text, total, count = merge_fingers.merge(fingers("a", "rf", "en", "vss", 32), COUNTS)
    assert (total, count) == (32, 1)
    assert "w=160u" in devices(text)[0] and "ng=32" in devices(text)[0]


def test_group_of_2_keeps_the_small_footer():
    text, total, count = merge_fingers.merge(fingers("b", "si", "en", "vss", 2), COUNTS)
    assert (total, count) == (2, 1)
    assert "ng=2" in devices(text)[0]


def test_group_of_4_is_split_into_two_of_2():
    text, total, count = merge_fingers.merge(fingers("c", "sn", "en", "vss", 4), COUNTS)
    assert (total, count) == (4, 2)
    assert all("ng=2" in line for line in devices(text))


def test_group_that_no_count_divides_becomes_one_device():
    text, total, count = merge_fingers.merge(fingers("d", "x", "x", "x", 3), COUNTS)
    assert (total, count) == (3, 1)
    assert "ng=3" in devices(text)[0]


def test_junctions_add_up_on_their_own_nets():
    text, _, _ = merge_fingers.merge(fingers("e", "rf", "en", "vss", 2), COUNTS)
    assert "ad=2p as=4p pd=2u ps=4u" in devices(text)[0]


def test_unknown_finger_size_fails():
    with pytest.raises(ValueError, match="no schematic instance"):
        merge_fingers.merge([line.replace("w=5u", "w=7u") for line in fingers("f", "a", "b", "c", 2)], COUNTS)


def test_device_without_junctions_fails():
    with pytest.raises(ValueError, match="has no ad"):
        merge_fingers.merge(["Xg a b c vss sg13_lv_nmos w=5u l=0.13u"], COUNTS)
