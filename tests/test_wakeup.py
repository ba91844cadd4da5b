"""Wake-up measurement tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_wakeup_cases as cases
from test_measure import run_post
from tinsel.measure import MeasureError, read_wrdata, settle

STAND_IN = ("--freq", "50e6")
PERIOD_NS = 1e9 / cases.FREQ


def post_on_case(name, *options):
    completed, figures = run_post("wakeup_post.py", CASES, "--file", f"{name}.txt", *STAND_IN, *options)
    print(completed.stdout + completed.stderr)
    return completed, figures


# cases of the project's own


def test_cases_match_their_generator():
    for name, columns in cases.cases().items():
        print(f"test_wakeup: comparing {name}.txt with its generator")
        stored = read_wrdata(CASES / f"{name}.txt", ["vod", "vemf", "en"])
        assert list(stored) == list(columns), f"{name}.txt has columns {list(stored)}"
        for key, column in columns.items():
            assert stored[key].shape == column.shape, f"{name}.txt has {len(stored[key])} rows, expected {len(column)}"
            assert np.allclose(stored[key], column, rtol=1e-7, atol=1e-12), f"{name}.txt column {key} differs"


def test_known_settling_of_each_wake():
    completed, figures = post_on_case("wakeup_pass")
    assert completed.returncode == 0, completed.stderr

    # The envelope is read once a period and stamped at the period's end, which puts the
    # reading within half a period of the exact time, so allow 0.6 of a period.
    expected = [cases.settling_time(tau) * 1e9 for tau in (100e-9, 60e-9)]
    for number, value in enumerate(expected, 1):
        measured = figures[f"t_wake{number}_ns"]
        assert abs(measured - value) < 0.6 * PERIOD_NS, f"t_wake{number}_ns {measured}, expected {value:.1f}"
    assert figures["t_wake_ns"] == figures["t_wake1_ns"], "t_wake_ns must be the slower first wake"
    assert abs(figures["gain1_db"] - 20 * math.log10(5.0)) < 0.01, f"gain1_db {figures['gain1_db']}, expected 13.98"
    assert abs(figures["gain_db"] - 20 * math.log10(4.0)) < 0.01, f"gain_db {figures['gain_db']}, expected 12.04"


@pytest.mark.parametrize(
    "case, wake, cause",
    [
        ("wakeup_slow_tail", 1, "drifts by"),
        ("wakeup_late", 2, "drifts by"),
        ("wakeup_step", 1, "drifts by"),
    ],
)
def test_unsettled_wake_fails(case, wake, cause):
    completed, figures = post_on_case(case)
    assert completed.returncode != 0, f"{case} must fail"
    assert f"wake {wake} at" in completed.stderr and cause in completed.stderr, f"message: {completed.stderr}"
    assert not figures, "a failed run must print no figure"


def test_truncated_file_fails():
    completed, figures = post_on_case("wakeup_truncated")
    assert completed.returncode != 0 and "truncated file" in completed.stderr, f"message: {completed.stderr}"
    assert not figures, "a failed run must print no figure"

    # the short wake fails on its own, even where the record's end is not known
    completed, figures = post_on_case("wakeup_truncated", "--record-ns", "2600")
    assert completed.returncode != 0, "a wake that cannot hold the flat span must fail"
    assert "wake 2 at" in completed.stderr and "record too short" in completed.stderr, f"message: {completed.stderr}"
    assert not figures, "a failed run must print no figure"


# worse wake and worse gain


@pytest.mark.parametrize("slower", [1, 2], ids=["slower_first", "slower_second"])
@pytest.mark.parametrize("weaker", [1, 2], ids=["weaker_first", "weaker_second"])
def test_post_picks_slower_wake_and_weaker_gain(tmp_path, slower, weaker):
    taus = (150e-9, 60e-9) if slower == 1 else (60e-9, 150e-9)
    gains = (4.0, 5.0) if weaker == 1 else (5.0, 4.0)
    columns = cases.two_wakes(cases.rising(taus[0]), cases.rising(taus[1]), gains)
    cases.write(tmp_path / "wakeup.txt", columns)
    completed, figures = run_post("wakeup_post.py", tmp_path, *STAND_IN)
    assert completed.returncode == 0, completed.stderr

    expected = cases.settling_time(150e-9) * 1e9
    assert abs(figures["t_wake_ns"] - expected) < 0.6 * PERIOD_NS, f"t_wake_ns {figures['t_wake_ns']}, expected {expected:.1f}"
    assert figures["t_wake_ns"] == figures[f"t_wake{slower}_ns"], f"t_wake_ns must come from wake {slower}"
    assert abs(figures["gain_db"] - 20 * math.log10(4.0)) < 0.01, f"gain_db {figures['gain_db']}, expected 12.04"
    assert figures["gain_db"] == figures[f"gain{weaker}_db"], f"gain_db must come from wake {weaker}"


# flatness bound


@pytest.mark.parametrize("tau", [0.4e-6, 1e-6, 2e-6, 3.5e-6])
@pytest.mark.parametrize("sign", [-1, 1], ids=["from_below", "from_above"])
def test_tail_outside_band_at_limit_is_refused(tau, sign):
    band = 1 - 10 ** (-0.5 / 20) if sign < 0 else 10 ** (0.5 / 20) - 1
    columns = cases.waveform([(cases.RISES[0], None, 1.0, lambda since: 1 + sign * 1.01 * band * np.exp(-(since - 1e-6) / tau))])
    edge, stop = cases.RISES[0], cases.RISES[0] + 1.4e-6
    print(f"test_wakeup: tail of {tau * 1e9:g} ns, {'below' if sign < 0 else 'above'} the band at the limit")
    with pytest.raises(MeasureError, match="drifts by|never settles"):
        settle(columns["time"], columns["vod"], cases.FREQ, edge, stop)


def test_settle_refuses_record_short_of_limit_and_span():
    columns = cases.two_wakes(cases.rising(60e-9), cases.rising(60e-9))
    edge = cases.RISES[0]
    with pytest.raises(MeasureError, match="record too short"):
        settle(columns["time"], columns["vod"], cases.FREQ, edge, edge + 1.39e-6)
