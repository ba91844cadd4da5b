"""Loop-gain bench tests: Tian's formula, the phase margin, the broken copy and the bench's failures"""

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_aux
from tinsel import loopgain
from tinsel.loopgain import LoopError, Run

FREQ = np.logspace(0, 10, 501)


def poles(freq, t0, *corners):
    """T0 over (1 + j f / f_k) for each corner f_k."""
    loop = np.full(len(freq), t0, dtype=complex)
    for corner in corners:
        loop /= 1 + 1j * freq / corner
    return loop


# the margin of known loop gains


def test_two_pole_margin_is_the_hand_value():
    # T0 = 1000 with poles f1 and f2 = 10 MHz, f1 chosen so that |T| = 1 at f2 exactly:
    # (1 + (f2/f1)^2) * 2 = T0^2, f2/f1 = sqrt(499999) = 707.106.
    # PM = 180 - atan(707.106) - atan(1) = 45 + atan(1/707.106) = 45.0810 deg.
    f2 = 10e6
    f1 = f2 / math.sqrt(499999)
    found = loopgain.margin(FREQ, poles(FREQ, 1000, f1, f2))
    print(f"two poles: pm {found.pm_deg:.4f} deg at {found.ugf_hz / 1e6:.4f} MHz")
    assert len(found.crossings) == 1
    assert abs(found.pm_deg - 45.0810) < 0.05, f"pm {found.pm_deg}, expected 45.081"
    assert abs(found.ugf_hz / f2 - 1) < 0.005, f"ugf {found.ugf_hz}, expected {f2}"
    assert abs(found.lf_gain_db - 60) < 1e-3


def test_three_pole_margin_is_the_hand_value():
    # T0 = 1000, f2 = f3 = 2 MHz, crossing at 1 MHz: |1 + j/2|^2 = 1.25, so sqrt(1 + (fc/f1)^2) = 800
    # and fc/f1 = 799.99937. PM = 180 - atan(799.99937) - 2 atan(0.5) = 90 + 0.07162 - 53.13010
    # = 36.9415 deg.
    fc = 1e6
    f1 = fc / math.sqrt(800**2 - 1)
    found = loopgain.margin(FREQ, poles(FREQ, 1000, f1, 2e6, 2e6))
    print(f"three poles: pm {found.pm_deg:.4f} deg at {found.ugf_hz / 1e6:.4f} MHz")
    assert abs(found.pm_deg - 36.9415) < 0.05, f"pm {found.pm_deg}, expected 36.94"
    assert abs(found.ugf_hz / fc - 1) < 0.005, f"ugf {found.ugf_hz}, expected {fc}"


def test_margin_is_judged_on_the_return_ratio_sign():
    # the same loop as a negative-feedback return ratio of the opposite sign is positive feedback
    loop = poles(FREQ, 1000, 10e3, 10e6)
    with pytest.raises(LoopError, match="positive feedback"):
        loopgain.margin(FREQ, -loop)


def test_loop_that_never_reaches_unity_fails():
    with pytest.raises(LoopError, match="never reaches unity"):
        loopgain.margin(FREQ, poles(FREQ, 0.5, 1e3, 1e6))


def test_loop_still_above_unity_at_the_top_fails():
    with pytest.raises(LoopError, match="undecidable"):
        loopgain.margin(FREQ, poles(FREQ, 1e6, 1e5))


def test_crossing_near_the_sweep_end_fails():
    freq = np.logspace(0, 7.5, 376)
    with pytest.raises(LoopError, match="widen the sweep"):
        loopgain.margin(freq, poles(freq, 1000, 10e3))


def test_several_crossings_give_the_least_margin():
    # a one-pole loop crossing at 10 MHz with a resonance at 30 MHz (Q = 5) that lifts |T| above
    # unity again, where the phase passes -180: three crossings, the least margin by the peak
    freq = np.logspace(0, 10, 2001)
    base = poles(freq, 1000, 10e3)
    f0, q = 30e6, 5
    resonance = 1 / (1 - (freq / f0) ** 2 + 1j * freq / (f0 * q))
    found = loopgain.margin(freq, base * resonance)
    margins = [crossing.margin_deg for crossing in found.crossings]
    print(f"crossings at {[round(c.freq / 1e6, 2) for c in found.crossings]} MHz, margins {margins}")
    assert len(found.crossings) == 3
    assert [crossing.falling for crossing in found.crossings] == [True, False, True]
    assert found.pm_deg == min(margins) < 0
    assert found.ugf_hz > f0, "the least margin sits at the crossing above the resonance"
    # each crossing's margin is 180 deg less the pole's and the resonance's lag at its frequency
    for crossing in found.crossings:
        x = crossing.freq / f0
        lag = math.degrees(math.atan(crossing.freq / 10e3)) + math.degrees(math.atan2(x / q, 1 - x**2))
        assert abs(crossing.margin_deg - (180 - lag)) < 0.1, f"margin {crossing.margin_deg} at {crossing.freq:.4g} Hz"


def test_coarse_phase_fails():
    freq = np.logspace(0, 10, 21)
    with pytest.raises(LoopError, match="cannot be followed"):
        loopgain.margin(freq, poles(freq, 1e4, 10, 1e3, 1e3, 1e3))


# Tian's formula on a known loop


def network_runs(freq, gm, yo, yl):
    """The two probe runs on a loop whose driver sinks gm v(g) from d, with admittance yo at d
    and yl at the gate g, solved by nodal analysis. i is ngspice's i(VINJ): VINJ g d, + at g,
    its current flowing from g through the source to d; IINJ puts its current into d."""
    runs = []
    for vinj, iinj in ((1.0, 0.0), (0.0, 1.0)):
        vd, vg, ii = [], [], []
        for g, a, b in zip(gm, yo, yl):
            # unknowns v(d), v(g), i; KCL at d: a vd + g vg - i = iinj; at g: b vg + i = 0; vg - vd = vinj
            matrix = np.array([[a, g, -1], [0, b, 1], [-1, 1, 0]], dtype=complex)
            x = np.linalg.solve(matrix, np.array([iinj, 0, vinj], dtype=complex))
            vd.append(x[0])
            vg.append(x[1])
            ii.append(x[2])
        runs.append(Run(freq, np.array(vd), np.array(vg), np.array(ii)))
    return runs


def known_loop(freq):
    """A driver with two poles in its gm, a resistive and capacitive output and a capacitive
    load on the gate side with a leak: the true loop gain is gm / (yo + yl)."""
    s = 2j * np.pi * freq
    gm = 1e-3 / ((1 + s / (2 * np.pi * 30e6)) * (1 + s / (2 * np.pi * 200e6)))
    yo = 1 / 200e3 + s * 1e-12
    yl = 1 / 1e6 + s * 0.5e-12
    return gm, yo, yl, gm / (yo + yl)


def test_tian_returns_the_known_loop_gain():
    gm, yo, yl, expected = known_loop(FREQ)
    voltage_run, current_run = network_runs(FREQ, gm, yo, yl)
    found = loopgain.tian(voltage_run, current_run)
    assert np.allclose(found, expected, rtol=1e-9, atol=0), "Tian's T must equal gm / (yo + yl)"

    # the gate side loads the driver: the voltage run alone reads gm / yo, which is wrong
    tv = loopgain.voltage_loop_gain(voltage_run)
    assert np.allclose(tv, gm / yo + yl / yo, rtol=1e-9), "Tv of this loop is (gm + yl) / yo"
    assert abs(tv[0] / expected[0] - 1) > 0.1, "the test loop must load the driver enough to tell T from Tv"

    exact, tian = loopgain.margin(FREQ, expected), loopgain.margin(FREQ, found)
    print(f"known loop: pm {exact.pm_deg:.3f} deg at {exact.ugf_hz / 1e6:.3f} MHz")
    assert abs(tian.pm_deg - exact.pm_deg) < 1e-6
    near = np.argmin(abs(FREQ - exact.ugf_hz))
    assert abs(tv[near] / expected[near] - 1) > 0.1, "at the crossing the voltage run alone is 14% off"


def test_tian_refuses_runs_without_their_sources():
    gm, yo, yl, _ = known_loop(FREQ)
    voltage_run, current_run = network_runs(FREQ, gm, yo, yl)
    with pytest.raises(LoopError, match="run 1"):
        loopgain.tian(current_run, current_run)
    with pytest.raises(LoopError, match="run 2"):
        loopgain.tian(voltage_run, voltage_run)


# the runs' files


def write_run(path, run, rows=None):
    columns = [run.freq, run.vd.real, run.vd.imag, run.vg.real, run.vg.imag, run.ii.real, run.ii.imag]
    lines = [" frequency " + " ".join(loopgain.COLUMNS)]
    for values in zip(*columns):
        lines.append(" ".join(f"{value: .9e}" for value in values))
    if rows is not None:
        lines = lines[: rows + 1]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def run_files(tmp_path):
    freq = np.logspace(3, 10, 351)
    gm, yo, yl, expected = known_loop(freq)
    voltage_run, current_run = network_runs(freq, gm, yo, yl)
    return (
        write_run(tmp_path / "loop_v.txt", voltage_run),
        write_run(tmp_path / "loop_i.txt", current_run),
        freq,
        expected,
    )


def test_files_give_the_known_margin(run_files):
    voltage_path, current_path, freq, expected = run_files
    found, _, _, loop = loopgain.margin_of_runs(voltage_path, current_path, 1e3, 1e10, 50)
    assert np.allclose(loop, expected, rtol=1e-6)
    assert abs(found.pm_deg - loopgain.margin(freq, expected).pm_deg) < 0.01


def test_garbled_field_fails(run_files):
    voltage_path, current_path, _, _ = run_files
    lines = current_path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    current_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopError, match="non-numeric"):
        loopgain.margin_of_runs(voltage_path, current_path, 1e3, 1e10, 50)


def test_file_cut_in_a_row_fails(run_files):
    voltage_path, current_path, _, _ = run_files
    text = voltage_path.read_text()
    voltage_path.write_text(text[: len(text) // 2])
    with pytest.raises(LoopError, match="short row|cut short|points"):
        loopgain.margin_of_runs(voltage_path, current_path, 1e3, 1e10, 50)


def test_file_cut_between_rows_fails(run_files, tmp_path):
    voltage_path, current_path, freq, _ = run_files
    gm, yo, yl, _ = known_loop(freq)
    _, current_run = network_runs(freq, gm, yo, yl)
    write_run(current_path, current_run, rows=300)
    with pytest.raises(LoopError, match="cut short"):
        loopgain.margin_of_runs(voltage_path, current_path, 1e3, 1e10, 50)


def test_missing_column_and_empty_file_fail(run_files):
    voltage_path, current_path, _, _ = run_files
    voltage_path.write_text(voltage_path.read_text().replace("vg_im", "vx_im", 1))
    with pytest.raises(LoopError, match="no vector"):
        loopgain.margin_of_runs(voltage_path, current_path, 1e3, 1e10, 50)
    voltage_path.write_text("")
    with pytest.raises(LoopError, match="empty"):
        loopgain.margin_of_runs(voltage_path, current_path, 1e3, 1e10, 50)


def test_non_finite_value_fails(run_files):
    voltage_path, current_path, _, _ = run_files
    lines = voltage_path.read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "nan"
    lines[100] = " ".join(fields)
    voltage_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopError, match="non-finite"):
        loopgain.margin_of_runs(voltage_path, current_path, 1e3, 1e10, 50)


# the broken copy


CELL = (ROOT / "circuits" / "lna_bias_aux.spice").read_text()


def test_broken_cell_moves_only_the_follower_gate():
    text, name = loopgain.broken_cell(CELL)
    assert name == "XMS"
    ports, _, body = loopgain.subcircuit(text, "lna_bias_aux_loop")
    assert ports == ["vbm", "vcas", "vba", "vdd", "enb", "vss", "w", "loop_gate"]
    _, _, original = loopgain.subcircuit(CELL, "lna_bias_aux")
    changed = [(old, new) for old, new in zip(original, body) if old != new]
    assert len(body) == len(original)
    assert changed == [("XMS vdd w vba vss sg13_lv_nmos w=10u l=1u ng=2", "XMS vdd loop_gate vba vss sg13_lv_nmos w=10u l=1u ng=2")]


def test_follower_is_found_by_its_connections_in_an_extracted_form():
    extracted = CELL.replace("XMS vdd w vba vss sg13_lv_nmos w=10u l=1u ng=2", "X17 vdd w vba vss sg13_lv_nmos\n+ w=10u l=1u ng=2 ad=1p as=1p")
    text, name = loopgain.broken_cell(extracted)
    assert name == "X17"
    assert "X17 vdd loop_gate vba vss sg13_lv_nmos w=10u l=1u ng=2 ad=1p as=1p" in text


def test_follower_is_found_with_its_diffusions_in_either_order():
    swapped = CELL.replace("XMS vdd w vba vss", "XMS vba w vdd vss")
    text, name = loopgain.broken_cell(swapped)
    assert name == "XMS"
    assert "XMS vba loop_gate vdd vss sg13_lv_nmos w=10u l=1u ng=2" in text


@pytest.mark.parametrize(
    "edit, cause",
    [
        (("XMS vdd w vba", "XMS vdd w2 vba"), "0 NMOS"),
        (("XRS vba vss vss", "XMS2 vdd w vba vss sg13_lv_nmos w=10u l=1u\nXRS vba vss vss"), "2 NMOS"),
        ((".subckt lna_bias_aux ", ".subckt lna_bias_other "), "0 subcircuits"),
    ],
)
def test_broken_cell_fails_without_exactly_one_follower(edit, cause):
    with pytest.raises(LoopError, match=cause):
        loopgain.broken_cell(CELL.replace(*edit))


def test_broken_macro_replaces_the_bias_aux_instance():
    text = loopgain.broken_macro((ROOT / "circuits" / "lna_macro.spice").read_text(), name="lna_macro",
                                 new_name="lna_macro_loop")
    ports, _, body = loopgain.subcircuit(text, "lna_macro_loop")
    assert ports[-2:] == ["loop_drv", "loop_gate"]
    assert "XBA vbm vcas vba VDD enable_b VSS loop_drv loop_gate lna_bias_aux_loop" in body
    assert not any("include" in line for line in body)


def test_broken_front_carries_the_broken_macro():
    text = loopgain.broken_macro((ROOT / "circuits" / "tinsel_front.spice").read_text(), cell="lna_macro",
                                 new_cell="lna_macro_loop")
    ports, _, body = loopgain.subcircuit(text, "tinsel_front_loop")
    assert ports[-2:] == ["loop_drv", "loop_gate"]
    assert "XMACRO RFIP RFIN OUTP OUTN IBIAS EN VDD VSS loop_drv loop_gate lna_macro_loop" in body


def test_template_is_filled_completely():
    text, _ = loop_aux.deck({"header": "/h.spice", "netlist": str(ROOT / "circuits" / "lna_bias_aux.spice")})
    assert "<<" not in text
    assert text.splitlines()[0].startswith("tinsel-front loop gain"), "the deck's first line is its title"
    assert text.count("ac dec 50 1000 1e+10") == 2


# the probe and its control block in ngspice, on a known loop


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_template_probe_reads_a_known_loop_in_ngspice(tmp_path):
    template = loop_aux.TEMPLATE.read_text()
    probe = template[template.index(".param vinj") :]
    probe = "\n".join(line for line in probe.splitlines() if not line.startswith(("VDD", "XREF", "VENB", "XDRV", "RSP", "RSN", "CLP", "CLN", "XDUT")))
    probe = probe.replace("<<SWEEP>>", f"dec {loop_aux.PER_DECADE} {loop_aux.START:g} {loop_aux.STOP:g}")
    deck = f"""known loop through the template's probe
.subckt known drv gate
* gm of 1 mS behind a 30 MHz and a 200 MHz pole, sinking from drv; 200 k and 1 pF at drv,
* 1 Meg and 0.5 pF at the gate; vba, vbm and vcas are there for the template's print
E1 m1 0 gate 0 1
R1 m1 m2 1k
C1 m2 0 {1 / (2 * 3.141592653589793 * 1e3 * 30e6):.12e}
E2 m3 0 m2 0 1
R2 m3 m4 1k
C2 m4 0 {1 / (2 * 3.141592653589793 * 1e3 * 200e6):.12e}
G1 drv 0 m4 0 1m
RO drv 0 200k
CO drv 0 1p
RL gate 0 1meg
CL gate 0 0.5p
RB vba 0 1k
RM vbm 0 1k
RC vcas 0 1k
.ends known
XDUT loop_drv loop_gate known
{probe}"""
    (tmp_path / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found, _, _, loop = loopgain.margin_of_runs(
        tmp_path / "loop_v.txt", tmp_path / "loop_i.txt", loop_aux.START, loop_aux.STOP, loop_aux.PER_DECADE
    )
    freq = np.logspace(3, 10, 351)
    _, _, _, expected = known_loop(freq)
    assert np.allclose(loop, expected, rtol=1e-5), "the probe's signs or run order differ from tinsel.loopgain"
    print(f"known loop in ngspice: pm {found.pm_deg:.3f} deg at {found.ugf_hz / 1e6:.3f} MHz")
    assert abs(found.pm_deg - loopgain.margin(freq, expected).pm_deg) < 0.01


# the bench's own failures


def bench(tmp_path, header, netlist):
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loop_aux.py")], cwd=ROOT, env=env, capture_output=True, text=True)


def test_bench_fails_without_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL.replace("XMS vdd w vba", "XMS vdd vdd vba"))
    result = bench(tmp_path, tmp_path / "header.spice", netlist)
    print(result.stderr)
    assert result.returncode != 0
    assert "0 NMOS devices with drain vdd, gate w and source vba" in result.stderr
    assert "pm_deg" not in result.stdout


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_bench_fails_when_ngspice_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    result = bench(tmp_path, header, netlist)
    print(result.stderr)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr or "no value" in result.stderr
    assert "pm_deg" not in result.stdout
