from records import rst


def test_grid_pads_columns_to_the_widest_cell():
    lines = rst.grid(["A", "Bench"], [["long cell", "x"], ["b", "twotone"]])
    assert lines[0] == "=========  ======="
    assert lines[1] == "A          Bench"
    assert lines[3] == "long cell  x"
    assert lines[4] == "b          twotone"
    assert lines[0] == lines[2] == lines[-1]


def test_table_replaces_the_old_one_and_keeps_the_text(tmp_path):
    path = tmp_path / "record.rst"
    rst.write_below_text(path, "Record", "make record", ["old"])
    path.write_text(path.read_text().replace("Record\n======\n", "Record\n======\n\nHand-written text.\n"))
    rst.write_below_text(path, "Record", "make record", ["new"])
    text = path.read_text()
    assert "Hand-written text." in text
    assert "old" not in text and text.endswith("new\n")
    assert text.count(rst.MARK) == 1
