"""Grid of conditions of use"""

import tomllib

import pytest

from records import crossings
from records.crossings import CrossingError

LOG = """ac ss_rlow_clow_1v08_hot: gain_900=15.982, s11_worst=-7.3279, gain_db=15.982, s11_max_db=-7.3279, peak_mhz=927
noise ss_rlow_clow_1v08_cold: nf_db=3.41
noise ss_rlow_clow_1v08_hot: nf_db=5.1283
"""


def row(name, status="ok", **figures):
    values = {figure: None for figure in crossings.FIGURES}
    values.update(figures)
    return {"name": name, "process": "tt", "res": "bcs", "cap": "bcs", "vdd": 1.08, "temp": 85, **values, "status": status}


def project():
    return {
        "kind": "models", "kit": "ihp-sg13g2",
        "library": {"cells": ["lna_load"], "schematic": "circuits/{cell}.spice"},
        "spice": {"options": "reltol=1e-4"},
        "cell": [{"name": "lna_core", "extracted": "build/extracted/lna_core_merged.spice"}],
        "bench": [
            {"name": "ac", "deck": "benches/ac.sp"},
            {"name": "loop_aux", "command": "python3 benches/loop.py", "cell": ["lna_core", "lna_bias_aux"], "minutes": 5},
        ],
    }


# Grid

def test_grid_holds_48_distinct_conditions():
    conditions = crossings.grid()
    print(f"crossings: {len(conditions)} conditions")
    assert len(conditions) == 48
    assert len({condition.name for condition in conditions}) == 48
    assert len({(c.process, c.res, c.cap, c.vdd, c.temp) for c in conditions}) == 48
    assert {c.process for c in conditions} == {"ss", "tt", "ff"}
    assert {c.res for c in conditions} == {c.cap for c in conditions} == {"bcs", "wcs"}
    assert {c.vdd for c in conditions} == {1.08, 1.32}
    assert {c.temp for c in conditions} == {-40, 85}


def test_names_follow_the_kit_corners():
    conditions = {condition.name: condition for condition in crossings.grid()}
    low = conditions["ss_rlow_clow_1v08_hot"]
    high = conditions["ff_rhigh_chigh_1v32_cold"]
    mixed = conditions["tt_rlow_chigh_1v32_hot"]
    print(f"crossings: {low}, {high}, {mixed}")
    assert (low.process, low.res, low.cap, low.vdd, low.temp) == ("ss", "bcs", "bcs", 1.08, 85)
    assert (high.process, high.res, high.cap, high.vdd, high.temp) == ("ff", "wcs", "wcs", 1.32, -40)
    assert (mixed.res, mixed.cap) == ("bcs", "wcs")


# Configuration

def test_config_copies_benches_and_sets_every_corner():
    text = crossings.config_text(project(), crossings.grid(), ["ac", "loop_aux"], "test.toml")
    written = tomllib.loads(text)
    print(f"crossings: {len(written['corner'])} corners, benches {[bench['name'] for bench in written['bench']]}")
    assert written["bench"] == project()["bench"]
    assert written["bench"][1]["cell"] == ["lna_core", "lna_bias_aux"]
    assert written["cell"] == project()["cell"]
    assert len(written["corner"]) == 48
    assert {corner["hbt"] for corner in written["corner"]} == {"typ"}
    hot = next(corner for corner in written["corner"] if corner["name"] == "ss_rlow_chigh_1v08_hot")
    assert (hot["res"], hot["cap"], hot["vdd"], hot["temp"]) == ("bcs", "wcs", 1.08, 85)


def test_missing_bench_fails():
    with pytest.raises(CrossingError, match="no bench named twotone"):
        crossings.config_text(project(), crossings.grid(), ["ac", "twotone"], "test.toml")


# Figures from the log

def test_figure_from_a_log_line():
    assert crossings.parse_figure(LOG, "noise", "ss_rlow_clow_1v08_hot", "nf_db") == 5.1283
    assert crossings.parse_figure(LOG, "noise", "ss_rlow_clow_1v08_cold", "nf_db") == 3.41
    assert crossings.parse_figure(LOG, "ac", "ss_rlow_clow_1v08_hot", "s11_max_db") == -7.3279
    assert crossings.parse_figure(LOG, "ac", "ss_rlow_clow_1v08_hot", "peak_mhz") == 927


@pytest.mark.parametrize("line", [
    "noise ss_rlow_clow_1v08_hot: nf_db=5.12.83",
    "noise ss_rlow_clow_1v08_hot: nf_db=",
    "noise ss_rlow_clow_1v08_hot: nf_db=nan",
    "noise ss_rlow_clow_1v08_hot nf_db=5.1283",
    "noise ss_rlow_clow_1v08_cold: nf_db=5.1283",
    "noise ss_rlow_clow_1v08_hot: nf=5.1283",
])
def test_garbled_or_missing_line_fails(line):
    print(f"crossings: {line}")
    with pytest.raises(CrossingError):
        crossings.parse_figure(line + "\n", "noise", "ss_rlow_clow_1v08_hot", "nf_db")


def test_two_values_for_one_figure_fail():
    log = "noise tt_rlow_clow_1v08_hot: nf_db=4.1\nnoise tt_rlow_clow_1v08_hot: nf_db=4.3\n"
    with pytest.raises(CrossingError, match="prints nf_db as"):
        crossings.parse_figure(log, "noise", "tt_rlow_clow_1v08_hot", "nf_db")


# Worst and closest

@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_right_sense_in_both_orders(order):
    rows = [
        row("first", gain_db=12.0, nf_db=4.9, iip3_dbm=8.0, pm_deg=70.0),
        row("second", gain_db=15.0, nf_db=4.2, iip3_dbm=-1.0, pm_deg=50.0),
        row("broken", status="failed", gain_db=1.0, nf_db=9.0, iip3_dbm=-20.0, pm_deg=0.0),
    ][::order]
    print(f"crossings: rows in order {[item['name'] for item in rows]}")
    assert crossings.worst(rows, "gain_db", "min") == ("first", 12.0)
    assert crossings.worst(rows, "nf_db", "max") == ("first", 4.9)
    assert crossings.worst(rows, "iip3_dbm", "min") == ("second", -1.0)
    assert crossings.worst(rows, "pm_deg", "min") == ("second", 50.0)


def test_summary_margins_have_the_right_sign():
    rows = [row("a", gain_db=12.0, nf_db=5.1, iip3_dbm=-1.0, pm_deg=44.0), row("b", gain_db=14.0, nf_db=3.0, iip3_dbm=2.0, pm_deg=60.0)]
    found = {words: (name, value, left) for words, name, value, _, left, _ in crossings.summary(rows)}
    print(f"crossings: {found}")
    assert found["Gain"] == ("a", 12.0, pytest.approx(2.0))
    assert found["Noise figure"] == ("a", 5.1, pytest.approx(-0.1))
    assert found["IIP3"] == ("a", -1.0, pytest.approx(2.0))
    assert found["Phase margin of the auxiliary bias loop"] == ("a", 44.0, pytest.approx(-1.0))


def test_summary_leaves_out_a_bench_that_did_not_run():
    rows = [row("a", gain_db=12.0, nf_db=4.0, iip3_dbm=1.0)]
    assert [words for words, *_ in crossings.summary(rows)] == ["Gain", "Noise figure", "IIP3"]


@pytest.mark.parametrize("order", [1, -1])
def test_closest_lists_least_margin_first(order):
    rows = [row("a", nf_db=4.2), row("b", nf_db=4.9), row("c", nf_db=3.0), row("d", nf_db=4.5)][::order]
    found = crossings.closest(rows, 2)["nf_db"]
    print(f"crossings: closest {found}")
    assert [name for name, _, _ in found] == ["b", "d"]
    assert found[0][2] == pytest.approx(0.1)


# Records

def test_csv_reads_back(tmp_path):
    path = tmp_path / "crossings.csv"
    rows = [row("a", gain_db=12.0, nf_db=4.0, iip3_dbm=1.0), row("b", status="failed")]
    crossings.write_csv(path, rows, "test.toml")
    back = crossings.read_csv(path)
    assert back[0]["gain_db"] == 12.0 and back[0]["pm_deg"] is None and back[1]["status"] == "failed"
    assert path.read_text().startswith("# generated by python3 -m records.crossings")


def test_garbled_or_missing_csv_fails(tmp_path):
    path = tmp_path / "crossings.csv"
    crossings.write_csv(path, [row("a", gain_db=12.0, nf_db=4.0), row("b", gain_db=13.0, nf_db=4.1)], "test.toml")
    good = path.read_text()
    path.write_text(good.replace("12.000", "12.0.0"))
    with pytest.raises(CrossingError, match="no number"):
        crossings.read_csv(path)
    path.write_text(good.replace("4.100", ""))
    with pytest.raises(CrossingError, match="no nf_db at b"):
        crossings.read_csv(path)
    with pytest.raises(CrossingError):
        crossings.read_csv(tmp_path / "none.csv")
