"""Tone measurement tests"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tinsel.measure import (
    MeasureError,
    amplitude_to_dbm,
    crossings,
    dbm_to_amplitude,
    edge_time,
    envelope,
    gain_db,
    gm3,
    iip3_dbm,
    read_wrdata,
    residue,
    settle,
    settling_ns,
    tone,
)

CASES = ROOT / "tests" / "cases"
F1, F2 = 880e6, 920e6
PIN = -25.0
START, STOP = 150e-9, 250e-9


def uneven_time(stop, step, seed):
    """A time axis with steps of 0.4 to 1.6 times step, ending at stop, like ngspice's own."""
    rng = np.random.default_rng(seed)
    steps = step * (0.4 + 1.2 * rng.random(int(1.2 * stop / step) + 10))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def two_tones(time, amplitude, first=F1, second=F2):
    return amplitude * np.cos(2 * np.pi * first * time) + amplitude * np.cos(2 * np.pi * second * time)


def cubic_for_intercept(a1, iip3, sign):
    """Cubic coefficient whose extrapolated intercept is iip3 (dBm), A_ip3 = sqrt(4/3 |a1/a3|)."""
    return sign * 4.0 / 3.0 * a1 / dbm_to_amplitude(iip3) ** 2


def write_wrdata(path, columns):
    """Columns in the layout that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, data, fmt=" %.8e", header=header, comments="")


# reading ngspice output


def test_reads_ngspice_wrdata_with_let_vector():
    data = read_wrdata(CASES / "wrdata_sine.txt", ["vod", "v(a)", "v(b)"])
    assert set(data) == {"time", "vod", "v(a)", "v(b)"}, "columns must be time and the names asked for"
    assert len(data["time"]) == 258, "every data row of the ngspice case must be read"
    assert np.allclose(data["vod"], data["v(a)"] - data["v(b)"], atol=2e-8), "vod must equal v(a) - v(b) row by row"

    # sin source of 0.5 V differential: cos phase of -90 degrees
    amplitude = tone(data["time"], data["vod"], 900e6, 0.0, 4 / 900e6)
    assert abs(abs(amplitude) - 0.5) < 5e-4, f"tone amplitude {abs(amplitude):.5f} V, expected 0.5 V"
    assert abs(np.angle(amplitude) + np.pi / 2) < 0.01, f"tone phase {np.angle(amplitude):.4f} rad, expected -pi/2"


@pytest.mark.parametrize(
    "case, names, cause",
    [
        ("absent.txt", ["vod"], "no such file"),
        ("empty.txt", ["vod"], "empty file"),
        ("header_only.txt", ["vod"], "empty file"),
        ("garbled_field.txt", ["vod"], r"non-numeric field '1\.13O97239e-03'"),
        ("short_row.txt", ["vod"], "short row"),
        ("time_backwards.txt", ["vod"], "time does not increase"),
        ("wrdata_sine.txt", ["vout"], "no vector 'vout'"),
    ],
)
def test_bad_input_file_fails_naming_cause(tmp_path, case, names, cause):
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "header_only.txt").write_text(" time            vod\n")
    path = CASES / case if (CASES / case).exists() else tmp_path / case
    with pytest.raises(MeasureError, match=cause):
        read_wrdata(path, names)


# IIP3


@pytest.mark.parametrize("sign", [-1, 1], ids=["compressive", "expansive"])
def test_iip3_of_cubic_within_0p1_db_of_known_intercept(sign):
    time = uneven_time(260e-9, 1 / (960e6 * 30), seed=11)
    a1, intercept = 4.0, 5.0
    a3 = cubic_for_intercept(a1, intercept, sign)
    source = two_tones(time, dbm_to_amplitude(PIN))
    result = iip3_dbm(time, a1 * source + a3 * source**3, F1, F2, PIN, START, STOP)
    assert abs(result.iip3_dbm - intercept) < 0.1, f"IIP3 {result.iip3_dbm:.3f} dBm, known intercept {intercept} dBm"


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("im3_side", ["lower", "upper"])
@pytest.mark.parametrize("weak_side", ["lower", "upper"])
def test_iip3_counts_weaker_fundamental_and_stronger_im3_in_both_orders(order, im3_side, weak_side):
    time = uneven_time(260e-9, 1 / (960e6 * 30), seed=12)
    amplitude = dbm_to_amplitude(PIN)
    a1, a3 = 4.0, cubic_for_intercept(4.0, 5.0, -1)
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude**3
    intermod = 3 / 4 * a3 * amplitude**3

    # raise one IM3 side by half and weaken one fundamental by a tenth
    source = two_tones(time, amplitude)
    output = a1 * source + a3 * source**3
    im3_freq = {"lower": 2 * F1 - F2, "upper": 2 * F2 - F1}[im3_side]
    weak_freq = {"lower": F1, "upper": F2}[weak_side]
    output += 0.5 * intermod * np.cos(2 * np.pi * im3_freq * time)
    output -= 0.1 * fundamental * np.cos(2 * np.pi * weak_freq * time)

    first, second = (F1, F2) if order == "ascending" else (F2, F1)
    result = iip3_dbm(time, output, first, second, PIN, START, STOP)
    expected = PIN + 10 * math.log10(0.9 * abs(fundamental) / (1.5 * abs(intermod)))
    assert abs(result.intermod / abs(1.5 * intermod) - 1) < 1e-3, f"counted IM3 must be the {im3_side} side"
    assert abs(result.fundamental / abs(0.9 * fundamental) - 1) < 1e-3, f"counted fundamental must be the {weak_side} one"
    assert abs(result.iip3_dbm - expected) < 0.05, f"IIP3 {result.iip3_dbm:.3f} dBm, expected {expected:.3f} dBm"


def test_iip3_refuses_linear_output_with_no_im3():
    time = uneven_time(260e-9, 1 / (960e6 * 30), seed=13)
    with pytest.raises(MeasureError, match="IM3 is zero or at or below the floor"):
        iip3_dbm(time, 4.0 * two_tones(time, dbm_to_amplitude(PIN)), F1, F2, PIN, START, STOP)


def test_iip3_refuses_im3_under_off_grid_lines():
    time = uneven_time(260e-9, 1 / (960e6 * 30), seed=14)
    output = 4.0 * two_tones(time, dbm_to_amplitude(PIN))
    output += 1e-6 * np.cos(2 * np.pi * (2 * F1 - F2) * time)
    output += 1e-4 * np.cos(2 * np.pi * (2 * F2 - F1 + 10e6) * time)
    with pytest.raises(MeasureError, match="IM3 is zero or at or below the floor"):
        iip3_dbm(time, output, F1, F2, PIN, START, STOP)


def test_iip3_refuses_window_not_whole_periods_of_spacing():
    time = uneven_time(260e-9, 1 / (960e6 * 30), seed=15)
    with pytest.raises(MeasureError, match="periods of the tone spacing"):
        iip3_dbm(time, two_tones(time, 0.1), F1, F2, PIN, START, START + 110e-9)


def test_iip3_refuses_truncated_waveform():
    time = uneven_time(200e-9, 1 / (960e6 * 30), seed=16)
    source = two_tones(time, dbm_to_amplitude(PIN))
    with pytest.raises(MeasureError, match="truncated waveform"):
        iip3_dbm(time, 4.0 * source - 1e3 * source**3, F1, F2, PIN, START, STOP)


def test_tone_refuses_data_beginning_after_window_start():
    time = 160e-9 + uneven_time(100e-9, 1 / (900e6 * 30), seed=17)
    with pytest.raises(MeasureError, match="after the window start"):
        tone(time, np.cos(2 * np.pi * 900e6 * time), 900e6, START, STOP)


# gain, edges and settling


def test_gain_of_scaled_delayed_copy_within_0p01_db():
    time = uneven_time(260e-9, 1 / (900e6 * 25), seed=18)
    reference = 0.05 * np.cos(2 * np.pi * 900e6 * time + 0.3)
    output = 3.7 * 0.05 * np.cos(2 * np.pi * 900e6 * (time - 0.37e-9) + 0.3)
    expected = 20 * math.log10(3.7)
    gain = gain_db(time, output, reference, 900e6, START, STOP)
    assert abs(gain - expected) < 0.01, f"gain {gain:.4f} dB, expected {expected:.4f} dB"


def test_edge_time_tells_rising_from_falling():
    time = uneven_time(500e-9, 1e-9, seed=19)
    enable = np.interp(time, [0, 95e-9, 105e-9, 395e-9, 405e-9, 500e-9], [0, 0, 1.2, 1.2, 0, 0])
    rising = edge_time(time, enable, 0.6, rising=True)
    falling = edge_time(time, enable, 0.6, rising=False)
    assert abs(rising - 100e-9) < 1e-12, f"rising edge at {rising * 1e9:.4f} ns, expected 100 ns"
    assert abs(falling - 400e-9) < 1e-12, f"falling edge at {falling * 1e9:.4f} ns, expected 400 ns"
    with pytest.raises(MeasureError, match="no rising crossing"):
        edge_time(time, enable, 0.6, rising=True, after=150e-9)


def test_settling_of_exponential_envelope_within_one_period():
    freq, tau, switch_on = 900e6, 100e-9, 50e-9
    time = uneven_time(1.6e-6, 1 / (freq * 25), seed=20)
    enable = np.interp(time, [0, switch_on - 0.1e-9, switch_on + 0.1e-9, 1.6e-6], [0, 0, 1.2, 1.2])
    envelope = np.where(time > switch_on, 0.1 * (1 - np.exp(-(time - switch_on) / tau)), 0.0)
    output = envelope * np.cos(2 * np.pi * freq * time)

    # enters the band 0.5 dB below its final value at tau ln(1 / (1 - 10^(-0.5/20)))
    edge = edge_time(time, enable, 0.6)
    measured = settling_ns(time, output, freq, edge, 1.6e-6, tol_db=0.5)
    expected = tau * math.log(1 / (1 - 10 ** (-0.5 / 20))) * 1e9
    assert abs(measured - expected) < 1e9 / freq, f"settling {measured:.3f} ns, expected {expected:.3f} ns"


def test_settling_refuses_unsettled_or_absent_tone():
    freq = 900e6
    time = uneven_time(1.6e-6, 1 / (freq * 25), seed=21)
    stepped = np.where(time > 1590e-9, 0.2, 0.1) * np.cos(2 * np.pi * freq * time)
    with pytest.raises(MeasureError, match="never settles"):
        settling_ns(time, stepped, freq, 50e-9, 1.6e-6)
    with pytest.raises(MeasureError, match="final amplitude .* is zero"):
        settling_ns(time, np.zeros_like(time), freq, 50e-9, 1.6e-6)


def test_dbm_amplitude_for_matched_load():
    assert abs(dbm_to_amplitude(0.0) - 0.316228) < 1e-6, "0 dBm into 50 ohm is 0.3162 V peak at the port"
    assert abs(dbm_to_amplitude(-25.0) - 0.0177828) < 1e-7, "-25 dBm into 50 ohm is 17.78 mV peak at the port"
    assert abs(dbm_to_amplitude(-25.0, r=100.0) - 0.0251487) < 1e-7, "-25 dBm into 100 ohm is 25.15 mV peak"
    assert abs(amplitude_to_dbm(dbm_to_amplitude(-7.3)) + 7.3) < 1e-12, "dBm to amplitude and back must agree"


# refused input

# A regular grid, so that every message names a known point: index 1250 lies at 100.000 ns.
GRID = np.arange(20001) * 0.08e-9

TIME_FUNCTIONS = {
    "tone": ("signal", lambda time, signal, clean: tone(time, signal, 900e6, START, STOP)),
    "iip3_dbm": ("signal", lambda time, signal, clean: iip3_dbm(time, signal, F1, F2, PIN, START, STOP)),
    "gain_db out": ("out", lambda time, signal, clean: gain_db(time, signal, clean, 900e6, START, STOP)),
    "gain_db ref": ("ref", lambda time, signal, clean: gain_db(time, clean, signal, 900e6, START, STOP)),
    "envelope": ("signal", lambda time, signal, clean: envelope(time, signal, 900e6, START, STOP)),
    "settle": ("signal", lambda time, signal, clean: settle(time, signal, 900e6, 50e-9, 1.6e-6)),
    "settling_ns": ("signal", lambda time, signal, clean: settling_ns(time, signal, 900e6, 50e-9, 1.6e-6)),
    "crossings": ("signal", lambda time, signal, clean: crossings(time, signal, 0.0)),
    "edge_time": ("signal", lambda time, signal, clean: edge_time(time, signal, 0.0)),
}

TIME_DEFECTS = {
    "signal NaN": "{name} holds NaN at 100.000 ns (index 1250)",
    "signal infinite": "{name} holds an infinite value at 100.000 ns (index 1250)",
    "time NaN": "time holds NaN at index 1250",
    "duplicate time": "time has a duplicate point at 100.000 ns (indices 1250 and 1251)",
    "unsorted time": "time is not sorted: 100.000 ns at index 1251 follows 100.080 ns",
}


def defective(defect, scale, signal, index):
    """Copies of a scale and a signal with one defect at index."""
    scale, signal = scale.copy(), signal.copy()
    if defect == "signal NaN":
        signal[index] = math.nan
    elif defect == "signal infinite":
        signal[index] = -math.inf
    elif defect in ("time NaN", "drive NaN"):
        scale[index] = math.nan
    elif defect in ("duplicate time", "duplicate drive"):
        scale[index + 1] = scale[index]
    else:
        scale[index], scale[index + 1] = scale[index + 1], scale[index]
    return scale, signal


@pytest.mark.parametrize("defect", TIME_DEFECTS)
@pytest.mark.parametrize("function", TIME_FUNCTIONS)
def test_time_functions_refuse_bad_samples_naming_cause(function, defect):
    name, call = TIME_FUNCTIONS[function]
    clean = np.cos(2 * np.pi * 900e6 * GRID)
    time, signal = defective(defect, GRID, clean, 1250)
    with pytest.raises(MeasureError, match=re.escape(TIME_DEFECTS[defect].format(name=name))):
        call(time, signal, clean)


# A DC sweep whose index 30 lies at -0.03 V, inside the fit window.
SWEEP = np.round(np.arange(-0.06, 0.06 + 1e-9, 0.001), 6)


def sweep_current(drive):
    return 5e-3 + 0.05 * drive + 0.2 * drive**2 - 0.1 * drive**3


DRIVE_FUNCTIONS = {
    "gm3": ("current", lambda drive, current, clean: gm3(drive, current)),
    "residue sum": ("sum_current", lambda drive, current, clean: residue(drive, current, clean)),
    "residue main": ("main_current", lambda drive, current, clean: residue(drive, clean, current)),
}

DRIVE_DEFECTS = {
    "signal NaN": "{name} holds NaN at -0.03 V (index 30)",
    "drive NaN": "drive holds NaN at index 30",
    "duplicate drive": "drive has a duplicate point at -0.03 V (indices 30 and 31)",
    "unsorted drive": "drive is not sorted: -0.03 V at index 31 follows -0.029 V",
}


@pytest.mark.parametrize("defect", DRIVE_DEFECTS)
@pytest.mark.parametrize("function", DRIVE_FUNCTIONS)
def test_sweep_functions_refuse_bad_samples_naming_cause(function, defect):
    name, call = DRIVE_FUNCTIONS[function]
    clean = sweep_current(SWEEP)
    drive, current = defective(defect, SWEEP, clean, 30)
    with pytest.raises(MeasureError, match=re.escape(DRIVE_DEFECTS[defect].format(name=name))):
        call(drive, current, clean)


def test_sweep_functions_refuse_downward_sweep():
    with pytest.raises(MeasureError, match=re.escape("drive is not sorted: 0.059 V at index 1 follows 0.06 V")):
        gm3(SWEEP[::-1], sweep_current(SWEEP[::-1]))


@pytest.mark.parametrize(
    "call, message",
    [
        (lambda: amplitude_to_dbm(math.nan), "amplitude is NaN"),
        (lambda: amplitude_to_dbm(math.inf), "amplitude is infinite"),
        (lambda: dbm_to_amplitude(math.nan), "pin_dbm is NaN"),
    ],
    ids=["amplitude NaN", "amplitude infinite", "dBm NaN"],
)
def test_power_conversions_refuse_nonfinite_values(call, message):
    with pytest.raises(MeasureError, match=message):
        call()


def test_unequal_vectors_still_fail_with_their_own_message():
    with pytest.raises(MeasureError, match=re.escape("time and signal must be two equal vectors ((20001,) and (20000,))")):
        crossings(GRID, np.zeros(20000), 0.5)


# post scripts


def run_post(script, folder, *options):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    completed = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script), *options],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    figures = dict(re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.MULTILINE))
    return completed, {name: float(value) for name, value in figures.items()}


def cubic_output(time, intercept):
    source = two_tones(time, dbm_to_amplitude(PIN))
    return 4.0 * source + cubic_for_intercept(4.0, intercept, -1) * source**3


def cubic_tones(intercept):
    """Fundamental and IM3 amplitudes of cubic_output, and the IIP3 that they give with compression."""
    amplitude, a3 = dbm_to_amplitude(PIN), cubic_for_intercept(4.0, intercept, -1)
    fundamental = abs(4.0 * amplitude + 9 / 4 * a3 * amplitude**3)
    intermod = abs(3 / 4 * a3 * amplitude**3)
    return fundamental, intermod, PIN + 10 * math.log10(fundamental / intermod)


@pytest.mark.parametrize("options", [(), ("--start-ns", "250", "--stop-ns", "350")], ids=["default", "late"])
def test_twotone_post_prints_iip3_of_known_cubic(tmp_path, options):
    time = uneven_time(360e-9, 1 / (960e6 * 30), seed=22)
    write_wrdata(tmp_path / "twotone.txt", {"time": time, "vod": cubic_output(time, 2.0)})
    completed, figures = run_post("twotone_post.py", tmp_path, *options)
    assert completed.returncode == 0, completed.stderr
    assert set(figures) == {"iip3_dbm", "fund_dbv", "im3_dbv"}, f"printed figures {sorted(figures)}"
    fundamental, intermod, iip3 = cubic_tones(2.0)
    assert abs(figures["iip3_dbm"] - iip3) < 0.02, f"iip3_dbm {figures['iip3_dbm']}, expected {iip3:.3f} dBm"

    # counted tones in dBV
    fundamental, intermod = 20 * math.log10(fundamental), 20 * math.log10(intermod)
    assert abs(figures["fund_dbv"] - fundamental) < 0.01, f"fund_dbv {figures['fund_dbv']}, expected {fundamental:.3f}"
    assert abs(figures["im3_dbv"] - intermod) < 0.01, f"im3_dbv {figures['im3_dbv']}, expected {intermod:.3f}"


def test_twotone_post_fails_on_truncated_file_or_no_folder(tmp_path):
    time = uneven_time(150e-9, 1 / (960e6 * 30), seed=23)
    write_wrdata(tmp_path / "twotone.txt", {"time": time, "vod": cubic_output(time, 2.0)})
    completed, figures = run_post("twotone_post.py", tmp_path)
    assert completed.returncode != 0 and "truncated waveform" in completed.stderr, "a truncated file must fail"
    assert not figures, "a failed run must print no figure"
    completed, _ = run_post("twotone_post.py", None)
    assert completed.returncode != 0 and "SIGNOFF_DIR" in completed.stderr, "an unset SIGNOFF_DIR must fail"
    completed, _ = run_post("twotone_post.py", tmp_path / "absent")
    assert completed.returncode != 0 and "no such file" in completed.stderr, "a missing file must fail"


def test_dsgain_post_prints_difference_of_intercepts(tmp_path):
    time = uneven_time(360e-9, 1 / (960e6 * 30), seed=24)
    write_wrdata(tmp_path / "dsgain.txt", {"time": time, "vod": cubic_output(time, 4.0), "vod_off": cubic_output(time, -4.0)})
    completed, figures = run_post("dsgain_post.py", tmp_path)
    assert completed.returncode == 0, completed.stderr
    on, off = cubic_tones(4.0)[2], cubic_tones(-4.0)[2]
    assert abs(figures["iip3_on_dbm"] - on) < 0.02, f"iip3_on_dbm {figures['iip3_on_dbm']}, expected {on:.3f} dBm"
    assert abs(figures["iip3_off_dbm"] - off) < 0.02, f"iip3_off_dbm {figures['iip3_off_dbm']}, expected {off:.3f} dBm"
    gain = on - off
    assert abs(figures["ds_gain_db"] - gain) < 0.02, f"ds_gain_db {figures['ds_gain_db']}, expected {gain:.3f} dB (on minus off)"


def wakeup_waveform(time, rises, falls, taus, gain, amplitude):
    """EN edges, and an output whose envelope rises as 1 - exp(-t / tau) in each wake and is zero asleep."""
    points, levels = [0.0], [0.0]
    for edge, level in sorted([(edge, 1.2) for edge in rises] + [(edge, 0.0) for edge in falls]):
        points += [edge - 0.1e-9, edge + 0.1e-9]
        levels += [1.2 - level, level]
    enable = np.interp(time, points + [time[-1]], levels + [levels[-1]])
    envelope = np.zeros_like(time)
    for edge, end, tau in zip(rises, list(falls) + [time[-1]], taus):
        awake = (time > edge) & (time <= end)
        envelope[awake] = 1 - np.exp(-(time[awake] - edge) / tau)
    output = gain * amplitude * envelope * np.cos(2 * np.pi * 900e6 * time + 0.4)
    return enable, output, 2 * amplitude * np.cos(2 * np.pi * 900e6 * time)


def test_wakeup_post_prints_worse_wake_and_gains(tmp_path):
    time = uneven_time(3e-6, 1 / (900e6 * 20), seed=25)
    taus = (120e-9, 60e-9)
    enable, output, emf = wakeup_waveform(time, (50e-9, 1550e-9), (1490e-9,), taus, 5.0, 0.01)
    write_wrdata(tmp_path / "wakeup.txt", {"time": time, "vod": output, "vemf": emf, "en": enable})
    completed, figures = run_post("wakeup_post.py", tmp_path)
    assert completed.returncode == 0, completed.stderr

    # each wake against tau ln(1 / (1 - 10^(-0.5/20))), within one period
    expected = [tau * math.log(1 / (1 - 10 ** (-0.5 / 20))) * 1e9 for tau in taus]
    assert abs(figures["t_wake1_ns"] - expected[0]) < 1.2, f"t_wake1_ns {figures['t_wake1_ns']}, expected {expected[0]:.2f}"
    assert abs(figures["t_wake2_ns"] - expected[1]) < 1.2, f"t_wake2_ns {figures['t_wake2_ns']}, expected {expected[1]:.2f}"
    assert figures["t_wake_ns"] == max(figures["t_wake1_ns"], figures["t_wake2_ns"]), "t_wake_ns must be the worse wake"
    assert abs(figures["gain_db"] - 20 * math.log10(5.0)) < 0.01, f"gain_db {figures['gain_db']}, expected 13.98 dB"


def test_wakeup_post_fails_with_one_wake(tmp_path):
    time = uneven_time(3e-6, 1 / (900e6 * 20), seed=26)
    enable, output, emf = wakeup_waveform(time, (50e-9,), (), (120e-9,), 5.0, 0.01)
    write_wrdata(tmp_path / "wakeup.txt", {"time": time, "vod": output, "vemf": emf, "en": enable})
    completed, figures = run_post("wakeup_post.py", tmp_path)
    assert completed.returncode != 0 and "two wakes needed" in completed.stderr, "a single wake must fail"
    assert not figures, "a failed run must print no figure"
