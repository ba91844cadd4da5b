"""Replica and footer currents read from the operating-point record"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from op_record import largest_currents

CASE = ROOT / "tests" / "cases" / "op_currents.csv"


def edited(tmp_path, old, new):
    """A copy of the case record with one piece of text replaced."""
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "op.csv"
    path.write_text(text.replace(old, new))
    return path


def test_largest_of_the_five_corners():
    currents = largest_currents("lna_bias_main", {"mfr": "M1R", "mfi": "MI"}, path=str(CASE))
    print(f"replica currents: {currents}")
    assert currents == {"mfr": 450.2, "mfi": 101.9}


def test_tone_column_left_out():
    # The ss_cold tones column holds 12.5 uA, above every corner of the row.
    currents = largest_currents("lna_bias_aux", {"xrs": "MS"}, path=str(CASE))
    print(f"replica currents: {currents}")
    assert currents == {"xrs": 9.0}


def test_missing_row_stops(tmp_path):
    path = edited(tmp_path, "lna_bias_main.MI current", "lna_bias_main.MIC current")
    with pytest.raises(SystemExit, match="0 rows for 'lna_bias_main.MI current'"):
        largest_currents("lna_bias_main", {"mfr": "M1R", "mfi": "MI"}, path=str(path))


@pytest.mark.parametrize("garbled", ["45O.2", "", "nan", "-450.2"], ids=["letter", "empty", "nan", "negative"])
def test_garbled_number_stops(tmp_path, garbled):
    path = edited(tmp_path, ",438.1,450.2,", f",438.1,{garbled},")
    with pytest.raises(SystemExit, match="at ff_hot, not a positive current"):
        largest_currents("lna_bias_main", {"mfr": "M1R"}, path=str(path))


def test_missing_record_stops(tmp_path):
    with pytest.raises(SystemExit, match="cannot be read"):
        largest_currents("lna_bias_aux", {"m1ar": "M1AR"}, path=str(tmp_path / "op.csv"))
