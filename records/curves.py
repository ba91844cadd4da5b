"""gm'' curves of the transconductor"""

import argparse
import pathlib
import re
import shlex
import sys

import numpy as np

from tinsel import spice
from tinsel.gmid import TableError, derivatives

ROOT = spice.ROOT
DECK = ROOT / "benches" / "curves.sp"
CSV = ROOT / "doc" / "curves.csv"
PLOT = ROOT / "doc" / "curves.png"

# gate biases that the bias blocks give at tt (power bench, vbm_v and vba_v)
VBM = 0.777
VBA = 0.273
VDRAIN = 0.5

SPAN = 0.2
WINDOW = 0.03
FIT_HALF_WIDTH = 0.01


def deck_body(vbm, vba, vdrain):
    """The sweep deck without its title, at the given biases."""
    lines = DECK.read_text().split("\n", 1)[1]
    pattern = re.compile(r"^\.param vbm=\S+ vba=\S+ vdrain=\S+$", re.MULTILINE)
    if len(pattern.findall(lines)) != 1:
        raise TableError(f"{DECK}: no single '.param vbm= vba= vdrain=' line to set")
    return pattern.sub(f".param vbm={vbm:g} vba={vba:g} vdrain={vdrain:g}", lines)


def sweep(corner, vbm, vba, vdrain):
    """Drain currents of M1, M1a and both against the common gate offset."""
    workdir = ROOT / "build" / "sweeps" / f"curves.{corner}"
    print(f"curves: sweeping lna_gm at {corner}, VBM {vbm:g} V, VBA {vba:g} V, drain {vdrain:g} V")
    spice.run(deck_body(vbm, vba, vdrain), workdir, corner)
    path = workdir / "curves.txt"
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no sweep")
    data = np.loadtxt(path.read_text().splitlines()[1:], ndmin=2)
    if data.shape[1] != 4 or len(data) < 400:
        raise TableError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected 461 of 4")

    # source currents flow into the drains, so flip their sign
    offset = data[:, 0]
    currents = {"main": -data[:, 1], "aux": -data[:, 2], "sum": -data[:, 3]}
    return offset, currents


def analyse(offset, currents):
    """gm and gm'' of each device over the plotted span."""
    inside = np.abs(offset) <= SPAN + 1e-9
    result = {"v": offset[inside]}
    for name, current in currents.items():
        fit = derivatives(offset, current, FIT_HALF_WIDTH)
        result[f"id_{name}"] = current[inside]
        result[f"gm_{name}"] = fit[1][inside]
        result[f"gm2_{name}"] = fit[3][inside]
    return result


def residual_ratio(result):
    near = np.abs(result["v"]) <= WINDOW + 1e-9
    main = np.max(np.abs(result["gm2_main"][near]))
    total = np.max(np.abs(result["gm2_sum"][near]))
    if not main > 0:
        raise TableError(f"M1 has no gm'' within {WINDOW * 1e3:g} mV of its bias")
    return total / main


def write_csv(result, vbm, vba, command):
    columns = [
        ("v_v", result["v"], "%.4f"),
        ("vgs_main_v", result["v"] + vbm, "%.4f"),
        ("vgs_aux_v", result["v"] + vba, "%.4f"),
    ]
    for name in ("main", "aux", "sum"):
        columns += [
            (f"id_{name}_ma", result[f"id_{name}"] * 1e3, "%.6g"),
            (f"gm_{name}_ms", result[f"gm_{name}"] * 1e3, "%.6g"),
            (f"gm2_{name}_a_v3", result[f"gm2_{name}"], "%.6g"),
        ]
    lines = [f"# {command}", ",".join(name for name, _, _ in columns)]
    for row in range(len(result["v"])):
        lines.append(",".join(form % values[row] for _, values, form in columns))
    CSV.write_text("\n".join(lines) + "\n")
    print(f"curves: wrote {CSV.relative_to(ROOT)}")


def plot(result, vbm, vba, corner, ratio):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    offset = result["v"] * 1e3
    axes.axvspan(-WINDOW * 1e3, WINDOW * 1e3, color="0.92", lw=0)
    axes.axhline(0, color="0.6", lw=0.6)
    axes.plot(offset, result["gm2_main"], label=f"M1, gate at {vbm:g} V + v")
    axes.plot(offset, result["gm2_aux"], label=f"M1a, gate at {vba:g} V + v")
    axes.plot(offset, result["gm2_sum"], color="k", lw=1.6, label="M1 + M1a")
    axes.set_xlabel("gate offset v (mV)")
    axes.set_ylabel("gm'' (A/V$^3$)")
    axes.set_title(f"lna_gm positive half at {corner}, drain at {VDRAIN:g} V, residual {ratio:.2f}", fontsize=9)
    axes.legend(fontsize=8, frameon=False)
    axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=100)
    plt.close(figure)
    print(f"curves: wrote {PLOT.relative_to(ROOT)} ({PLOT.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description="gm'' of M1, M1a and their sum against gate voltage")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vbm", type=float, default=VBM, help="main gate bias, V")
    parser.add_argument("--vba", type=float, default=VBA, help="auxiliary gate bias, V")
    args = parser.parse_args()
    command = "python3 -m records.curves " + shlex.join(sys.argv[1:])

    try:
        offset, currents = sweep(args.corner, args.vbm, args.vba, VDRAIN)
        result = analyse(offset, currents)
        ratio = residual_ratio(result)
    except (TableError, spice.SpiceError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    # check that the two copies add up to the whole cell
    parts = result["id_main"] + result["id_aux"]
    mismatch = np.max(np.abs(result["id_sum"] - parts)) / np.max(result["id_sum"])
    centre = int(np.argmin(np.abs(result["v"])))
    peak = int(np.argmax(result["gm2_aux"]))
    print(f"curves: at the bias, M1 {result['id_main'][centre] * 1e3:.3f} mA, M1a {result['id_aux'][centre] * 1e6:.1f} uA")
    print(
        f"curves: gm'' at the bias, M1 {result['gm2_main'][centre]:.4f}, M1a {result['gm2_aux'][centre]:.4f}, "
        f"sum {result['gm2_sum'][centre]:.4f} A/V3"
    )
    print(f"curves: M1a gm'' peaks at {result['gm2_aux'][peak]:.4f} A/V3 with its gate at {args.vba + result['v'][peak]:.3f} V")
    print(f"curves: whole cell against the sum of its parts, {mismatch:.1e} of the peak current")
    print(f"curves: residual ratio within {WINDOW * 1e3:g} mV = {ratio:.3f}")

    write_csv(result, args.vbm, args.vba, command)
    plot(result, args.vbm, args.vba, args.corner, ratio)
    return 0


if __name__ == "__main__":
    sys.exit(main())
