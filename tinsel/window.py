"""IIP3 against auxiliary gate bias"""

import argparse
import concurrent.futures
import math
import re
import shlex
import sys

import numpy as np

from tinsel import spice
from tinsel.measure import MeasureError, iip3_dbm, read_wrdata

ROOT = spice.ROOT
DECK = ROOT / "benches" / "window.sp"
CSV = ROOT / "doc" / "window.csv"
PLOT = ROOT / "doc" / "window.png"

CORNERS = ("tt", "ss_cold", "ff_cold")
VBA_ON = tuple(round(0.20 + 0.02 * step, 2) for step in range(13))
VBA_OFF = 0.0

# VBA that lna_bias_aux gives at tt (power bench, vba_v)
VBA_BIAS_TT = 0.273

F1, F2 = 880e6, 920e6
PIN_DBM = -25.0
START, STOP = 250e-9, 350e-9


class WindowError(RuntimeError):
    pass


def deck_body(vba):
    body = DECK.read_text().split("\n", 1)[1]
    pattern = re.compile(r"^\.param vba_drive=\S+$", re.MULTILINE)
    if len(pattern.findall(body)) != 1:
        raise WindowError(f"{DECK}: no single '.param vba_drive=' line to set")
    return pattern.sub(f".param vba_drive={vba:.4f}", body)


def simulate(corner, vba):
    """One two-tone run; returns a result row."""
    workdir = ROOT / "build" / "sweeps" / f"window.{corner}.vba{round(vba * 1000):03d}"
    row = {"corner": corner, "vba_v": vba, "iip3_dbm": math.nan, "fund_dbv": math.nan, "im3_dbv": math.nan}
    row["cpu_s"] = math.nan
    try:
        log = spice.run(deck_body(vba), workdir, corner)
        cpu = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
        row["cpu_s"] = float(cpu.group(1)) if cpu else math.nan
        data = read_wrdata(workdir / "window.txt", ["vod"])
        result = iip3_dbm(data["time"], data["vod"], F1, F2, PIN_DBM, START, STOP)
    except (spice.SpiceError, MeasureError, WindowError, OSError) as error:
        row["error"] = str(error)
        return row
    row["iip3_dbm"] = result.iip3_dbm
    row["fund_dbv"] = 20 * math.log10(result.fundamental)
    row["im3_dbv"] = 20 * math.log10(result.intermod)
    return row


def write_csv(rows, command):
    names = ("corner", "vba_v", "iip3_dbm", "fund_dbv", "im3_dbv", "cpu_s")
    lines = [f"# {command}", ",".join(names) + ",status"]
    for row in rows:
        values = [row["corner"], f"{row['vba_v']:.2f}"]
        values += ["" if math.isnan(row[name]) else f"{row[name]:.3f}" for name in names[2:-1]]
        values.append("" if math.isnan(row["cpu_s"]) else f"{row['cpu_s']:.1f}")
        values.append("failed: " + row["error"].replace(",", ";") if "error" in row else "ok")
        lines.append(",".join(values))
    CSV.write_text("\n".join(lines) + "\n")
    print(f"window: wrote {CSV.relative_to(ROOT)}")


def plot(rows, corners):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in corners:
        on = [row for row in rows if row["corner"] == corner and row["vba_v"] > 0]
        off = [row for row in rows if row["corner"] == corner and row["vba_v"] == 0]
        line = axes.plot([row["vba_v"] for row in on], [row["iip3_dbm"] for row in on], marker="o", ms=3, label=corner)
        if off and not math.isnan(off[0]["iip3_dbm"]):
            axes.axhline(off[0]["iip3_dbm"], color=line[0].get_color(), ls="--", lw=0.8)
    axes.axvline(VBA_BIAS_TT, color="0.5", ls=":", lw=0.8)
    axes.set_xlabel("VBA (V)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.set_title("Two tones of -25 dBm at 880 and 920 MHz; dashed, auxiliary off", fontsize=9)
    axes.legend(fontsize=8, frameon=False)
    axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=100)
    plt.close(figure)
    print(f"window: wrote {PLOT.relative_to(ROOT)} ({PLOT.stat().st_size // 1024} kB)")


def summarise(rows, corners):
    print(f"{'corner':<8} {'peak VBA V':>10} {'peak IIP3 dBm':>14} {'off IIP3 dBm':>13} {'gain dB':>8}")
    for corner in corners:
        on = [row for row in rows if row["corner"] == corner and row["vba_v"] > 0 and not math.isnan(row["iip3_dbm"])]
        off = [row for row in rows if row["corner"] == corner and row["vba_v"] == 0 and not math.isnan(row["iip3_dbm"])]
        if not on or not off:
            print(f"{corner:<8} incomplete")
            continue
        best = max(on, key=lambda row: row["iip3_dbm"])
        gain = best["iip3_dbm"] - off[0]["iip3_dbm"]
        print(f"{corner:<8} {best['vba_v']:>10.2f} {best['iip3_dbm']:>14.2f} {off[0]['iip3_dbm']:>13.2f} {gain:>8.2f}")


def main():
    parser = argparse.ArgumentParser(description="IIP3 against auxiliary gate bias at fixed main bias")
    parser.add_argument("--corner", action="append", choices=sorted(spice.corners()), help="repeat for several")
    parser.add_argument("--vba", type=float, action="append", help="auxiliary gate bias in V, repeat for several")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time, one ngspice thread each")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    corners = args.corner or list(CORNERS)
    biases = args.vba or [VBA_OFF, *VBA_ON]
    command = "python3 -m tinsel.window " + shlex.join(sys.argv[1:])

    # run every point, two at a time
    cases = [(corner, vba) for corner in corners for vba in biases]
    print(f"window: {len(cases)} two-tone runs at {', '.join(corners)}, {args.jobs} at a time")
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, corner, vba) for corner, vba in cases]
        for future in concurrent.futures.as_completed(futures):
            row = future.result()
            status = row.get("error") or f"IIP3 {row['iip3_dbm']:.2f} dBm"
            print(f"window: {row['corner']} VBA {row['vba_v']:.2f} V, {status}, {row['cpu_s']:.1f} s CPU")
            rows.append(row)
    rows.sort(key=lambda row: (corners.index(row["corner"]), row["vba_v"]))

    write_csv(rows, command)
    plot(rows, corners)
    summarise(rows, corners)
    failed = [row for row in rows if "error" in row]
    if failed:
        print(f"window: {len(failed)} of {len(rows)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
