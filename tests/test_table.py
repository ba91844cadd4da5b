"""Results table by corner"""

import pathlib

import pytest

from records.table import TableError, build

CASES = pathlib.Path(__file__).parent / "cases"


def line_of(table, about):
    lines = [line for line in table.splitlines() if line.startswith(f"| {about} |")]
    assert len(lines) == 1, table
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_worst_of_a_minimum_row_in_both_orders():
    table = build(CASES / "values_two_orders.csv")
    cells = line_of(table, "IIP3, tones at 880 and 920 MHz of -25 dBm each")
    print(f"table: iip3 cells {cells}")
    assert cells[3] == "9" and cells[4] == "8"


def test_worst_sample_of_a_maximum_row_in_both_orders():
    table = build(CASES / "values_two_orders.csv")
    ten = line_of(table, "Supply to differential output gain at 10 MHz, worst mismatch sample")
    hundred = line_of(table, "Supply to differential output gain at 100 MHz, worst mismatch sample")
    print(f"table: psrr cells {ten[3]} and {hundred[3]}")
    assert ten[3] == "-52.5 (3 samples)"
    assert hundred[3] == "-50 (2 samples)"


def test_missing_file_fails():
    with pytest.raises(TableError, match="no such file"):
        build(CASES / "no_such_values.csv")


def test_garbled_value_fails():
    with pytest.raises(TableError, match="no number"):
        build(CASES / "values_garbled.csv")


def test_rst_table_holds_the_same_worst_cells():
    from records.table import build_rst

    lines = build_rst(CASES / "values_two_orders.csv").splitlines()
    print(f"table: rst table of {len(lines)} lines")
    assert lines[0] == lines[2] == lines[-1] and set(lines[0]) <= {"=", " "}, "rst table must open and close with its rule"
    row = next(line for line in lines if line.startswith("IIP3, tones at 880 and 920 MHz of -25 dBm each "))
    assert row.split()[-2:] == ["9", "8"], f"worst IIP3 at tt and ss_cold must be 9 and 8: {row}"
