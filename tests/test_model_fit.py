"""Model fit tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit

X0, Y0, X_RANGE, Y_RANGE = 0.76, 0.53, 0.05, 0.05

# Taylor coefficients g_pq of a made-up device, with the x^4 and x^5 terms of a strong one
KNOWN = {(0, 0): 4.8e-3, (1, 0): 30e-3, (2, 0): 0.1, (3, 0): -0.15, (0, 1): 2e-3, (0, 2): -2.4e-3,
         (0, 3): 12e-3, (1, 1): 9.8e-3, (2, 1): 36e-3, (1, 2): -23e-3, (4, 0): -1.9, (5, 0): 10.7}


def current(x, y):
    return sum(value * x**p * y**q / (math.factorial(p) * math.factorial(q)) for (p, q), value in KNOWN.items())


def write_sweep(path, order="x_outer", drop=0, garble=False, y_range=Y_RANGE):
    """A DC sweep in the layout that the sweep deck's wrdata writes: x, i(VX), i(VY), v(ny)."""
    xs = X0 + np.linspace(-X_RANGE, X_RANGE, fit.POINTS)
    ys = Y0 + np.linspace(-y_range, y_range, fit.POINTS)
    grid = [(x, y) for y in ys for x in xs] if order == "x_outer" else [(x, y) for x in xs for y in ys]
    rows = [f" {x:.10e}  {0.0:.10e}  {-current(x - X0, y - Y0):.10e}  {y:.10e}" for x, y in grid]
    rows = rows[: len(rows) - drop]
    if garble:
        rows[10] = rows[10].replace("e-0", "x-0", 1)
    path.write_text(" v-sweep  i(vx)  i(vy)  v(ny)\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("order", ["x_outer", "y_outer"])
def test_taylor_returns_known_coefficients_in_both_orders(tmp_path, order):
    print(f"fitting a known series written {order}")
    path = write_sweep(tmp_path / "sweep.txt", order)
    found, residue = fit.taylor(path, X0, Y0, X_RANGE, Y_RANGE, 2, fit.GATE_TERMS)
    assert residue < 1e-12, f"a polynomial of degree 5 must fit exactly, residue {residue:.3e} A"
    for term, value in KNOWN.items():
        assert abs(found[term] / value - 1) < 1e-4, f"g{term} {found[term]:.6e}, known {value:.6e}"


def test_taylor_scales_each_drive_by_its_own_range(tmp_path):
    print("fitting a sweep whose second drive spans five times the first")
    path = write_sweep(tmp_path / "sweep.txt", y_range=5 * Y_RANGE)
    found, _ = fit.taylor(path, X0, Y0, X_RANGE, 5 * Y_RANGE, 2, fit.GATE_TERMS)
    assert abs(found[(3, 0)] / KNOWN[(3, 0)] - 1) < 1e-4, "a third derivative must carry 3! / x_range^3"
    assert abs(found[(0, 3)] / KNOWN[(0, 3)] - 1) < 1e-4, "a third derivative must carry 3! / y_range^3"
    assert abs(found[(1, 2)] / KNOWN[(1, 2)] - 1) < 1e-4, "a cross term must carry p! q! / (x_range^p y_range^q)"


@pytest.mark.parametrize(
    "case, cause",
    [("short", "rows of 4 finite columns"), ("garbled", "unreadable sweep"), ("narrow", "spans")],
)
def test_taylor_refuses_bad_sweep(tmp_path, case, cause):
    print(f"refusing a {case} sweep")
    path = write_sweep(tmp_path / "sweep.txt", drop=5 if case == "short" else 0, garble=case == "garbled")
    x_range = 2 * X_RANGE if case == "narrow" else X_RANGE
    with pytest.raises(fit.FitError, match=cause):
        fit.taylor(path, X0, Y0, x_range, Y_RANGE, 2, fit.GATE_TERMS)


def write_wake(folder, tau, stop, rise=True):
    """Supply current of a first-order start-up 100 ns after EN rises, in the wake deck's layout."""
    time = np.arange(0, stop, 1e-9)
    edge = 100.5e-9
    enable = np.where(time > edge, 1.2, 0.0) if rise else np.zeros_like(time)
    supply = np.where(time > edge, 10e-3 * (1 - np.exp(-(time - edge) / tau)), 0.0) + 1e-6
    rows = [f" {t:.10e}  {-i:.10e}  {e:.10e}" for t, i, e in zip(time, supply, enable)]
    (folder / "wake.txt").write_text(" time  i(vdd)  v(en)\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("tau", [60e-9, 130e-9])
def test_wake_tau_of_exponential_within_two_percent(tmp_path, tau):
    print(f"fitting a start-up of {tau * 1e9:.0f} ns")
    write_wake(tmp_path, tau, 1.6e-6)
    found, settled = fit.wake_tau(tmp_path)
    assert abs(found / tau - 1) < 0.02, f"tau {found * 1e9:.1f} ns, known {tau * 1e9:.0f} ns"
    assert abs(settled - tau * math.log(1 / fit.GAIN_BAND)) < 2e-9, "settling must be where the band is entered"


@pytest.mark.parametrize("case, cause", [("short", "not settled"), ("no_edge", "EN never rises")])
def test_wake_tau_refuses_bad_record(tmp_path, case, cause):
    print(f"refusing a wake record: {case}")
    write_wake(tmp_path, 130e-9, 0.6e-6 if case == "short" else 1.6e-6, rise=case != "no_edge")
    with pytest.raises(fit.FitError, match=cause):
        fit.wake_tau(tmp_path)


@pytest.mark.parametrize("log, cause", [("other = 1.0\n", "no value of cdp"), ("cdp = nan\n", "cdp is nan")])
def test_printed_refuses_missing_or_nan(log, cause):
    with pytest.raises(fit.FitError, match=cause):
        fit.printed(log, "cdp")
