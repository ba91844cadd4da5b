"""Bias values read from the operating-point record"""

import pathlib

import pytest

from records import op

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "op_currents.csv"


def test_values_at_every_corner():
    record = op.read_record(("VBM",), path=CASE)
    print(f"VBM: {record['VBM']}")
    assert record["VBM"] == {"tt": 0.773, "ss_cold": 0.840, "ss_hot": 0.813, "ff_cold": 0.743, "ff_hot": 0.712}


def test_missing_quantity_fails():
    with pytest.raises(op.OpError, match="no value of VCAS"):
        op.read_record(("VBM", "VCAS"), path=CASE)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "op.csv"
    path.write_text(CASE.read_text().replace("VBM,V,0.773", "VBM,V,0.7x3"))
    with pytest.raises(op.OpError, match="no value of VBM"):
        op.read_record(("VBM",), path=path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(op.OpError, match="cannot be read"):
        op.read_record(("VBM",), path=tmp_path / "none.csv")
