"""gm'' residue fits and the residue post script"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from test_measure import run_post, write_wrdata
from tinsel.measure import MeasureError, gm3, residue

DRIVE = np.arange(-0.06, 0.06 + 1e-9, 0.001)


def transfer(drive, gm3_value, gm=0.05):
    """A DC transfer with a known third derivative at zero, and a fifth-order term to disturb the fit."""
    return 5e-3 + gm * drive + 0.2 * drive**2 + gm3_value / 6 * drive**3 + 40.0 * drive**5


@pytest.mark.parametrize("value", [-0.45, 0.78], ids=["negative", "positive"])
def test_gm3_of_known_polynomial_within_one_percent(value):
    measured = gm3(DRIVE, transfer(DRIVE, value))
    assert measured == pytest.approx(value, rel=0.01), f"gm'' {measured}, expected {value}"


def test_residue_ratio_of_sum_over_main_not_swapped():
    result = residue(DRIVE, transfer(DRIVE, 0.2), transfer(DRIVE, -0.8))
    assert result.ratio == pytest.approx(0.25, rel=0.01), f"ratio {result.ratio}, expected 0.25 (sum over main)"


def test_gm3_refuses_sweep_short_of_window():
    with pytest.raises(MeasureError, match="short of"):
        gm3(DRIVE[DRIVE < 0.02], transfer(DRIVE[DRIVE < 0.02], -0.45))


def test_residue_refuses_main_without_gm3():
    flat = 5e-3 + 0.05 * DRIVE
    with pytest.raises(MeasureError, match="undefined"):
        residue(DRIVE, transfer(DRIVE, 0.2), flat)


def test_residue_post_prints_ratio(tmp_path):
    write_wrdata(tmp_path / "residue.txt",
                 {"v-sweep": DRIVE, "isum": transfer(DRIVE, 0.3), "imain": transfer(DRIVE, -0.6)})
    completed, figures = run_post("residue_post.py", tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert figures["residue_ratio"] == pytest.approx(0.5, rel=0.01), f"printed {figures}"


def test_residue_post_fails_on_missing_column(tmp_path):
    write_wrdata(tmp_path / "residue.txt", {"v-sweep": DRIVE, "isum": transfer(DRIVE, 0.3)})
    completed, figures = run_post("residue_post.py", tmp_path)
    assert completed.returncode != 0 and "imain" in completed.stderr, completed.stderr
    assert not figures, f"printed {figures} from a broken file"
