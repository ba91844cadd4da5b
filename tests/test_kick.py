"""Kick ringing post script tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from test_measure import run_post, write_wrdata

# The ringing is a 500 MHz stand-in sampled 8 times a period, on a grid that holds every
# event, so the samples land on the crests and each window's peak-to-peak is exactly twice
# its amplitude.
FREQ = 500e6
STEP = 1 / (8 * FREQ)
RECORD = 760e-9
EVENTS = {"common": 100e-9, "supply": 400e-9, "differential": 700e-9}
EARLY_AMPLITUDE = {"vod": 0.02, "vcm": 0.05}
OFFSET = {"vod": 0.0, "vcm": 1.1}

# Five late-over-early ratios in dB, the worst (-30 dB) first in one order and last in the other
FIGURES = ("common_vod", "common_vcm", "supply_vod", "supply_vcm", "differential_vod")
RATIOS = (-30.0, -50.0, -40.0, -45.0, -38.0)


def kick_record(ratios, stop=RECORD):
    """Time, vod and vcm that ring at each event's early amplitude for 25 ns, then at the late one for 35 ns."""
    time = np.arange(round(stop / STEP) + 1) * STEP
    columns = {name: np.full_like(time, OFFSET[name]) for name in OFFSET}
    for figure, ratio in ratios.items():
        event, name = figure.rsplit("_", 1)
        since = time - EVENTS[event]
        early = EARLY_AMPLITUDE[name]
        amplitude = np.select([(since >= 0) & (since < 25e-9), (since >= 25e-9) & (since < 60e-9)],
                              [early, early * 10 ** (ratio / 20)], 0.0)
        columns[name] += amplitude * np.cos(2 * np.pi * FREQ * since)
    return {"time": time, **columns}


def post_on_record(folder, record):
    write_wrdata(folder / "kick.txt", record)
    completed, figures = run_post("kick_post.py", folder)
    print(completed.stdout + completed.stderr)
    return completed, figures


# known ratios


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_kick_post_prints_known_ratios_and_the_worst(tmp_path, order):
    values = RATIOS if order == "worst first" else RATIOS[::-1]
    ratios = dict(zip(FIGURES, values))
    completed, figures = post_on_record(tmp_path, kick_record(ratios))
    assert completed.returncode == 0, completed.stderr
    for figure, ratio in ratios.items():
        printed = figures[f"ring_{figure}_db"]
        assert abs(printed - ratio) < 0.01, f"ring_{figure}_db {printed}, expected {ratio} dB"
    assert abs(figures["ring_db"] + 30.0) < 0.01, f"ring_db {figures['ring_db']}, expected the worst, -30 dB"


def test_kick_post_reads_record_ending_at_last_window_end(tmp_path):
    ratios = dict(zip(FIGURES, RATIOS))
    completed, figures = post_on_record(tmp_path, kick_record(ratios, stop=750e-9))
    assert completed.returncode == 0, completed.stderr
    printed = figures["ring_differential_vod_db"]
    assert abs(printed - ratios["differential_vod"]) < 0.01, f"ring_differential_vod_db {printed}, expected -38 dB"


@pytest.mark.parametrize("stop_ns", [745.0, 445.0], ids=["inside last late window", "inside supply late window"])
def test_kick_post_refuses_truncated_record(tmp_path, stop_ns):
    completed, figures = post_on_record(tmp_path, kick_record(dict(zip(FIGURES, RATIOS)), stop=stop_ns * 1e-9))
    assert completed.returncode != 0, "a truncated record must fail"
    assert "truncated" in completed.stderr, f"the message must say truncated: {completed.stderr}"
    assert not figures, f"a failed run printed {figures}"


def garble(text, defect):
    lines = text.splitlines()
    middle = len(lines) // 2
    if defect == "letter in a field":
        lines[middle] = lines[middle].replace("e-0", "e-O", 1)
    elif defect == "row cut short":
        lines[-1] = lines[-1][: len(lines[-1]) // 2]
    elif defect == "NaN field":
        fields = lines[middle].split()
        lines[middle] = " ".join([fields[0], "nan", *fields[2:]])
    else:
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize(
    "defect, cause",
    [
        ("letter in a field", "non-numeric field"),
        ("row cut short", "short row"),
        ("NaN field", "non-finite value"),
        ("rows swapped", "time does not increase"),
    ],
)
def test_kick_post_refuses_garbled_record(tmp_path, defect, cause):
    write_wrdata(tmp_path / "kick.txt", kick_record(dict(zip(FIGURES, RATIOS))))
    path = tmp_path / "kick.txt"
    path.write_text(garble(path.read_text(), defect))
    completed, figures = run_post("kick_post.py", tmp_path)
    print(completed.stdout + completed.stderr)
    assert completed.returncode != 0, "a garbled record must fail"
    assert cause in completed.stderr, f"the message must name the cause ({cause}): {completed.stderr}"
    assert not figures, f"a failed run printed {figures}"
