"""Lever edits and figures of the lever sweep"""

import shutil
import tomllib

import pytest

from records import levers
from records.levers import Cell, Edit, LeverError, Run, Variant

FEEDBACK = """* lna_feedback
XCINP1 rfip gmp cap_cmim w=73u l=73u
XCINP2 rfip gmp cap_cmim w=73u l=73u
XRBMP vbm gmp vss rppd w=1u l=18.5u
"""

NOISE = Run("nf_worst_merged_db", "noise", "ss_rlow_clow_1v08_hot", "worst_merged", "nf_db", "NF (dB)", 3)
DSGAIN = Run("ds_gain_tt_merged_db", "dsgain", "tt", "merged", "ds_gain_db", "Gain (dB)", 3)
WAKE = Run("t_wake_ss_cold_ns", "wakeup", "ss_cold", "merged", "t_wake_ns", "Wake (ns)", 1, wake_only=True)

PROJECT = """include = "signoff/tinsel_front.limits.toml"

[library]
cells = ["lna_load"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "lna_core"
parasitics = "c"
extracted = "build/extracted/lna_core_merged.spice"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "model"
command = "python3 model/fit.py"
cell = ["lna_core", "lna_load"]

[[spec]]
name = "nf_extra"
figure = "noise.nf_db"
max = 5

[[fault]]
name = "planted"
patch = "tests/faults/planted.patch"
fails = "spec:nf_extra"
"""

LIMITS = """kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "no timing arcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 5
"""


def tree(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "layout").mkdir()
    (tmp_path / "circuits" / "lna_feedback.spice").write_text(FEEDBACK)
    (tmp_path / "layout" / "lna_core.py").write_text('    "cin": ("cmim", {"w": "73u", "l": "73u"}),\n')
    return tmp_path


# Edits

def test_edit_changes_exactly_the_intended_text():
    edit = Edit("circuits/lna_feedback.spice", "XRBMP vbm gmp vss rppd w=1u l=18.5u", "XRBMP vbm gmp vss rppd w=1u l=37u")
    changed = levers.apply(FEEDBACK, [edit], "test")
    print(f"levers: {changed.splitlines()[-1]}")
    assert changed == FEEDBACK.replace("l=18.5u", "l=37u")
    assert changed.count("l=37u") == 1 and "l=18.5u" not in changed


@pytest.mark.parametrize("old, count", [("XCINP3 rfip gmp cap_cmim w=73u l=73u", 0), ("rfip gmp cap_cmim w=73u l=73u", 2)])
def test_edit_absent_or_twice_fails(old, count):
    print(f"levers: {old!r} appears {count} times")
    with pytest.raises(LeverError, match=f"appears {count} times, not once"):
        levers.apply(FEEDBACK, [Edit("circuits/lna_feedback.spice", old, "x")], "test")


def test_edit_that_changes_nothing_fails():
    with pytest.raises(LeverError, match="changes nothing"):
        levers.apply(FEEDBACK, [Edit("circuits/lna_feedback.spice", "w=1u", "w=1u")], "test")


def test_core_edit_changes_circuit_and_layout(tmp_path):
    root = tree(tmp_path)
    variant = Variant("cin_test", "Cin", levers.cin("51.6u"))
    with pytest.raises(LeverError, match="appears 0 times"):
        levers.edit_tree(root, variant)

    # give the tree both units of the negative side as well
    path = root / "circuits" / "lna_feedback.spice"
    path.write_text(FEEDBACK + "XCINN1 rfin gmn cap_cmim w=73u l=73u\nXCINN2 rfin gmn cap_cmim w=73u l=73u\n")
    levers.edit_tree(root, variant)
    text = path.read_text()
    print(f"levers: {text.count('w=51.6u')} Cin units changed")
    assert text.count("cap_cmim w=51.6u l=51.6u") == 4 and "w=73u" not in text
    assert "XRBMP vbm gmp vss rppd w=1u l=18.5u" in text
    assert (root / "layout" / "lna_core.py").read_text() == '    "cin": ("cmim", {"w": "51.6u", "l": "51.6u"}),\n'


def test_core_edit_without_layout_fails(tmp_path):
    root = tree(tmp_path)
    variant = Variant("rbm_test", "Rbm", (Edit("circuits/lna_feedback.spice", "l=18.5u", "l=37u"),))
    with pytest.raises(LeverError, match="not the devices"):
        levers.edit_tree(root, variant)
    assert (root / "circuits" / "lna_feedback.spice").read_text() == FEEDBACK


def test_every_variant_matches_the_tree(tmp_path):
    for variant in levers.VARIANTS:
        copy = tmp_path / variant.name
        for name in ("circuits", "layout"):
            shutil.copytree(levers.ROOT / name, copy / name)
        levers.edit_tree(copy, variant)
        changed = [edit.path for edit in variant.edits if (copy / edit.path).read_text() != (levers.ROOT / edit.path).read_text()]
        print(f"levers: {variant.name}, {len(variant.edits)} edits in {sorted(set(changed))}")
        assert set(changed) == {edit.path for edit in variant.edits}
    assert levers.VARIANTS[0].name == "chosen" and levers.VARIANTS[0].edits == ()
    assert all(variant.edits for variant in levers.VARIANTS[1:])
    assert len({variant.name for variant in levers.VARIANTS}) == len(levers.VARIANTS)


# Configurations

def test_worst_configuration_has_the_extra_corner_and_no_rows():
    text = levers.worst_text(PROJECT, LIMITS, "test.toml")
    written = tomllib.loads(text)
    print(f"levers: corners {[corner['name'] for corner in written['corner']]}")
    assert "include" not in written and "spec" not in written and "fault" not in written
    assert (written["kind"], written["kit"], written["models"]) == ("models", "ihp-sg13g2", {"no_liberty": "no timing arcs"})
    assert [corner["name"] for corner in written["corner"]] == ["tt", "ss_cold", "ss_rlow_clow_1v08_hot"]
    assert written["corner"][-1] == {"name": "ss_rlow_clow_1v08_hot", "process": "ss", "vdd": 1.08, "temp": 85,
                                     "res": "bcs", "cap": "bcs", "hbt": "typ"}
    assert written["bench"] == tomllib.loads(PROJECT)["bench"]
    assert written["cell"][0]["extracted"] == levers.MERGED


def test_fingers_configuration_names_the_finger_netlist():
    text = levers.fingers_text(PROJECT, "test.toml")
    assert tomllib.loads(text)["cell"][0]["extracted"] == levers.FINGERS
    assert text.replace(levers.FINGERS, levers.MERGED) == PROJECT
    with pytest.raises(LeverError, match="does not name"):
        levers.fingers_text(text, "test.toml")


# Figures

def test_figure_from_a_good_line():
    log = "dsgain tt: iip3_on_dbm=18.569, iip3_off_dbm=11.363, ds_gain_db=7.2061\nnoise tt: nf_db=3.8\n"
    assert levers.parse_figure(log, "dsgain", "tt", "ds_gain_db") == 7.2061
    assert levers.parse_figure(log, "dsgain", "tt", "iip3_off_dbm") == 11.363
    assert levers.read_run(DSGAIN, 0, log) == Cell(7.2061)


@pytest.mark.parametrize("line", [
    "noise ss_rlow_clow_1v08_hot: nf_db=4.7.1",
    "noise ss_rlow_clow_1v08_hot: nf_db=",
    "noise ss_rlow_clow_1v08_hot: nf_db=nan",
    "noise ss_rlow_clow_1v08_hot nf_db=4.71",
    "noise ss_rlow_clow_1v08_cold: nf_db=4.71",
    "noise ss_rlow_clow_1v08_hot: nf=4.71",
    "noise ss_rlow_clow_1v08_hot: nf_db=4.71\nnoise ss_rlow_clow_1v08_hot: nf_db=4.93",
])
def test_garbled_or_missing_line_fails(line):
    print(f"levers: {line!r}")
    with pytest.raises(LeverError):
        levers.read_run(NOISE, 0, line + "\n")


def test_exit_one_counts_only_with_a_missed_row():
    log = "dsgain tt: iip3_on_dbm=17.1, iip3_off_dbm=11.9, ds_gain_db=5.2\n"
    assert levers.read_run(DSGAIN, 1, log + "row ds_gain, missed at tt: 5.2 against at least 6\n") == Cell(5.2)
    with pytest.raises(LeverError, match="exited 1"):
        levers.read_run(DSGAIN, 1, log)
    with pytest.raises(LeverError, match="exited 2"):
        levers.read_run(DSGAIN, 2, log + "row ds_gain, missed at tt\n")


def test_settling_message_is_no_wake():
    message = ("wakeup: wake 1 at 50.72 ns: envelope never settles within 0.5 dB of 0.09191: the period ending 1061.1 ns "
               "after the edge is outside, later than the 1000 ns limit")
    log = f"wakeup ss_cold: the post of bench wakeup exited with 1: {message}; see sim/wake/spec/wakeup/ss_cold/post.log\n"
    cell = levers.read_run(WAKE, 1, log)
    print(f"levers: {cell.state}: {cell.note}")
    assert cell == Cell(None, "no wake", message)


def test_other_post_failure_is_no_wake_neither_pass():
    log = "wakeup ss_cold: the post of bench wakeup exited with 1: Traceback (most recent call last):\n"
    with pytest.raises(LeverError):
        levers.read_run(WAKE, 1, log)
    assert levers.read_run(WAKE, 0, "wakeup ss_cold: t_wake_ns=314.44, gain_db=16.8\n") == Cell(314.44)
