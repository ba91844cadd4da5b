"""Datasheet curves of the macro"""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

from tinsel import spice
from tinsel.measure import MeasureError, envelope, read_wrdata

ROOT = spice.ROOT
CONFIG = ROOT / "signoff" / "tinsel_front.toml"
MERGED = "build/extracted/lna_core_merged.spice"
FOLDER = ROOT / "build" / "datasheet"
OUT = ROOT / "doc" / "datasheet"
COMMAND = "python3 -m records.datasheet (make datasheet-curves)"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CURVE_BENCHES = ("ds_ac", "ds_noise", "ds_supply")
DECKS = {name: f"benches/{name}.sp" for name in (*CURVE_BENCHES, "ds_amax")}

# input power sweep of the stress runs, fast corner at the highest supply first
STRESS_CORNERS = ("ff_cold", "tt")
POWERS_DBM = tuple(-20.0 + 2.5 * step for step in range(11))

# The kit rates its thin-oxide devices for VGS at most 1.65 V at 125 C (SG13G2 Process
# Specification, Rev. 1.2, sections 2.1 NMOS and 2.2 PMOS). It states no separate rating for
# the other pairs, so the same 1.65 V is held against each of them. That is stricter than the
# drain-source breakdown of 2.0 V at least that the same tables give.
RATING_V = 1.65
RATING_SOURCE = "SG13G2 Process Specification Rev. 1.2, sections 2.1 NMOS and 2.2 PMOS (VGS at most 1.65 V at 125 C)"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PAIRS = (("gs", "gate-source"), ("gd", "gate-drain"), ("ds", "drain-source"), ("gb", "gate-bulk"))
GATE_PAIRS = ("gs", "gd", "gb")
SETTLE_BLOCK = 50e-9
SETTLE_TOLERANCE_V = 0.01
EMF_TOLERANCE = 0.01

# core devices are named by the extractor, so they are told apart by their gate net
CORE_ROLES = {"gmp": "M1", "gmn": "M1", "gap": "M1a", "gan": "M1a", "vcas": "M2", "enb": "pull-down", "preb": "charge leg", "vss": "dummy"}

TONE_HZ = 900e6
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:orange"}


class DatasheetError(RuntimeError):
    pass


def write_config(folder):
    """The project's configuration with the datasheet decks added as benches."""
    text = CONFIG.read_text()
    if f'extracted = "{MERGED}"' not in text:
        raise DatasheetError(f"{CONFIG.relative_to(ROOT)} does not name {MERGED} as the core's extracted netlist")
    for bench, deck in DECKS.items():
        text += f'\n[[bench]]\nname = "{bench}"\ndeck = "{deck}"\n'
    path = folder / "datasheet.toml"
    path.write_text(text)
    return path


def simulate(config, label, benches, corners, at=None):
    """One signoff sim call; the log and the folder of its runs."""
    out = FOLDER / label
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    if at:
        command += ["--at", at]
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (FOLDER / f"{label}.log").write_text(log)

    # a row missed by these figures exits 1 and still prints them; any other exit is a failure
    missed = result.returncode == 1 and re.search(r"^row \S+, missed ", log, re.MULTILINE)
    if result.returncode != 0 and not missed:
        raise DatasheetError(f"{label}: signoff sim exit {result.returncode}, see {FOLDER / label}.log")
    print(f"datasheet: {label} done in {time.monotonic() - started:.0f} s", flush=True)
    return log, out


def figures(log, bench, corner, names, at=""):
    """Figures that one run printed, all of them or an error."""
    key = f"{bench} {corner}{' ' + at if at else ''}:"
    lines = [line for line in log.splitlines() if line.startswith(key + " ")]
    if len(lines) != 1:
        raise DatasheetError(f"{bench} at {corner} {at}: {len(lines)} result lines in the log, one expected")
    values = {}
    for name in names:
        match = re.search(rf"\b{name}=([-+0-9.eE]+)(,|$)", lines[0])
        if not match:
            raise DatasheetError(f"{bench} at {corner} {at}: no {name} in '{lines[0]}'")
        values[name] = float(match.group(1))
    return values


def run_folder(out, bench, pattern):
    matches = sorted((out / "spec" / bench).glob(pattern))
    if len(matches) != 1:
        raise DatasheetError(f"{out}/spec/{bench}: {len(matches)} run folders match {pattern}, one expected")
    return matches[0]


# Small-signal curves

def small_signal(config):
    log, out = simulate(config, "curves", CURVE_BENCHES, CORNERS)
    result = {}
    for corner in CORNERS:
        ac = read_wrdata(run_folder(out, "ds_ac", corner) / "ds_ac.txt", ["gain_db", "s11_db"], scale="frequency")
        noise = read_wrdata(run_folder(out, "ds_noise", corner) / "ds_noise.txt", ["nf_db"], scale="frequency")
        supply = read_wrdata(run_folder(out, "ds_supply", corner) / "ds_supply.txt", ["psrr_db"], scale="frequency")
        result[corner] = {
            "ac": ac,
            "noise": noise,
            "supply": supply,
            **figures(log, "ds_ac", corner, ("gain_900_db", "s11_900_db")),
            **figures(log, "ds_noise", corner, ("nf_900_db",)),
            **figures(log, "ds_supply", corner, ("psrr_10mhz_db", "psrr_100mhz_db")),
        }
        result[corner].update(band_edges(ac["frequency"], ac["gain_db"], corner))
    return result


def band_edges(frequency, gain, corner):
    """Frequencies where the gain falls 1 and 3 dB below its peak, on both sides."""
    peak = int(np.argmax(gain))
    if peak in (0, len(gain) - 1):
        raise DatasheetError(f"ds_ac at {corner}: the gain peaks at the edge of the span ({frequency[peak] / 1e6:.0f} MHz)")
    edges = {"peak_db": float(gain[peak]), "peak_mhz": float(frequency[peak]) / 1e6}
    for drop in (1, 3):
        level = gain[peak] - drop
        below = np.flatnonzero(gain[:peak] < level)
        above = np.flatnonzero(gain[peak:] < level)
        if not len(below) or not len(above):
            raise DatasheetError(f"ds_ac at {corner}: the gain stays within {drop} dB of its peak to the edge of the span")
        low, high = below[-1], peak + above[0]
        edges[f"low_{drop}db_mhz"] = float(np.interp(level, gain[low:low + 2], frequency[low:low + 2])) / 1e6
        edges[f"high_{drop}db_mhz"] = float(np.interp(level, gain[high - 1:high + 1][::-1], frequency[high - 1:high + 1][::-1])) / 1e6
    return edges


# Wake-up

def wakeup(config):
    log, out = simulate(config, "wakeup", ("wakeup",), ("tt",))
    values = figures(log, "wakeup", "tt", ("t_wake_ns", "gain_db", "t_wake1_ns", "t_wake2_ns"))
    data = read_wrdata(run_folder(out, "wakeup", "tt") / "wakeup.txt", ["vod", "en"])
    stamps, amplitude = envelope(data["time"], data["vod"], TONE_HZ, 0.0, float(data["time"][-1]))
    enable = np.interp(stamps, data["time"], data["en"])
    level = (data["en"].min() + data["en"].max()) / 2
    rising = np.flatnonzero((data["en"][:-1] < level) & (data["en"][1:] >= level))
    if len(rising) != 2:
        raise DatasheetError(f"wakeup at tt: {len(rising)} rising edges of EN, two expected")
    edges = [float(np.interp(level, data["en"][index:index + 2], data["time"][index:index + 2])) for index in rising]
    return {**values, "stamps": stamps, "amplitude": amplitude, "enable": enable, "edges": edges, "data": data}


# Terminal voltages under a strong tone

def read_raw(path):
    """Vectors of a binary ngspice raw file of one real plot."""
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise DatasheetError(f"{path}: no binary section")
    header = blob[:marker].decode(errors="replace")
    counts = re.search(r"No\. Variables:\s*(\d+)", header), re.search(r"No\. Points:\s*(\d+)", header)
    if not all(counts) or "Flags: real" not in header:
        raise DatasheetError(f"{path}: not a real plot with counted variables and points")
    variables, points = (int(match.group(1)) for match in counts)
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[1], re.MULTILINE)
    if len(names) != variables or len(blob) - marker - 8 < variables * points * 8:
        raise DatasheetError(f"{path}: {len(names)} names for {variables} variables, or a truncated file")
    values = np.frombuffer(blob, dtype="<f8", count=variables * points, offset=marker + 8).reshape(points, variables)
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def logical_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def mos_devices(folder):
    """Every kit MOS device under the macro in the run's own deck: path, cell, model and d g s b nets."""
    lines = []
    for line in logical_lines(folder / "run.sp"):
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            lines += logical_lines(folder / match.group(1))
        else:
            lines.append(line)

    # collect subcircuits and top-level instances
    cells, top, current = {}, [], None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            (cells[current][1] if current else top).append((words[0], nodes[:-1], nodes[-1]))

    # flatten into ngspice's node names
    found = []

    def expand(instances, prefix, cell, ports):
        for name, nodes, master in instances:
            nets = [ports.get(node, node if not prefix or node == "0" else f"{prefix}{node}") for node in nodes]
            if master in DEVICES:
                if len(nets) != 4:
                    raise DatasheetError(f"{folder}: {prefix}{name} gives {master} {len(nets)} nodes, not d g s b")
                found.append((f"{prefix}{name}", cell, name, master, nets))
            elif master in cells:
                inner, body = cells[master]
                if len(inner) != len(nets):
                    raise DatasheetError(f"{folder}: {prefix}{name} gives {master} {len(nets)} nodes for {len(inner)} ports")
                expand(body, f"{prefix}{name}.", master, dict(zip(inner, nets)))

    expand(top, "", "", {})
    devices = [device for device in found if device[0].startswith("xdut.")]
    if not devices:
        raise DatasheetError(f"{folder}: no MOS device under xdut")
    return devices


def net_name(net):
    return "vss" if net == "0" else net.removeprefix("xdut.").removeprefix("xmacro.").removeprefix("xcore.")


def device_label(cell, name, nets):
    if cell == "lna_core":
        gate = nets[1].rsplit(".", 1)[-1]
        return f"lna_core {name.upper()} ({CORE_ROLES.get(gate, 'gate ' + gate)})"
    return f"{cell} {name.upper()}"


def stress(folder, pin_dbm):
    """Largest voltage across each terminal pair of every device, over the record and settled."""
    raw_path = folder / "ds_amax.raw"
    if not raw_path.is_file():
        raise DatasheetError(f"{raw_path}: no such file (the bench wrote no record)")
    vectors = read_raw(raw_path)
    stamps = vectors["time"]
    if stamps[-1] < 3 * SETTLE_BLOCK:
        raise DatasheetError(f"{raw_path}: the record ends at {stamps[-1] * 1e9:.1f} ns")

    # the source must carry the swept power
    expected = math.sqrt(0.2 * 10 ** (pin_dbm / 10))
    emf = float(np.max(vectors["v(sp)"]))
    if abs(emf / expected - 1) > EMF_TOLERANCE:
        raise DatasheetError(f"{raw_path}: source peak {emf:.4f} V against {expected:.4f} V for {pin_dbm:g} dBm")

    def node(net):
        if net == "0":
            return np.zeros_like(stamps)
        if f"v({net})" not in vectors:
            raise DatasheetError(f"{raw_path}: no vector v({net})")
        return vectors[f"v({net})"]

    last = stamps >= stamps[-1] - SETTLE_BLOCK
    before = (stamps >= stamps[-1] - 2 * SETTLE_BLOCK) & ~last
    rows = []
    for path, cell, name, model, nets in mos_devices(folder):
        drain, gate, source, bulk = (node(net) for net in nets)
        drain_net, source_net = nets[0], nets[2]

        # take the source as the channel end nearer its bulk on average, whatever the netlist's order
        swap = np.mean(drain) < np.mean(source) if model.endswith("nmos") else np.mean(drain) > np.mean(source)
        if swap:
            drain, source, drain_net, source_net = source, drain, source_net, drain_net
        terminals = {"d": (drain, drain_net), "g": (gate, nets[1]), "s": (source, source_net), "b": (bulk, nets[3])}
        for pair, _ in PAIRS:
            (first, first_net), (second, second_net) = terminals[pair[0]], terminals[pair[1]]
            across = np.abs(first - second)
            rows.append({
                "device": device_label(cell, name, nets), "path": path, "model": model, "pair": pair,
                "nets": f"{net_name(first_net)}/{net_name(second_net)}", "peak_v": float(across.max()),
                "peak_ns": float(stamps[int(np.argmax(across))]) * 1e9,
                "settled_v": float(across[last].max()), "before_v": float(across[before].max()),
            })

    # refuse a record that has not reached its final swing
    drift = max(rows, key=lambda row: abs(row["settled_v"] - row["before_v"]))
    if abs(drift["settled_v"] - drift["before_v"]) > SETTLE_TOLERANCE_V:
        raise DatasheetError(
            f"{raw_path}: {drift['device']} {drift['pair']} still moves from {drift['before_v']:.3f} to "
            f"{drift['settled_v']:.3f} V over the last {2 * SETTLE_BLOCK * 1e9:.0f} ns"
        )
    return rows


def stress_run(config, corner, pin_dbm):
    label = f"amax_{corner}_{pin_dbm:+.1f}dbm"
    log, out = simulate(config, label, ("ds_amax",), (corner,), at=f"pin_dbm={pin_dbm:g}")
    folder = run_folder(out, "ds_amax", f"{corner}_pin_dbm_*")
    figures(log, "ds_amax", corner, ("emf_peak_v",), at=f"pin_dbm={float(pin_dbm)}")
    rows = stress(folder, pin_dbm)

    # the record holds every node of the macro, far too large to keep
    (folder / "ds_amax.raw").unlink()
    return rows


def worst(rows, key="peak_v", pair=None, pairs=None):
    chosen = [row for row in rows if (pair is None or row["pair"] == pair) and (pairs is None or row["pair"] in pairs)]
    return max(chosen, key=lambda row: row[key])


def absolute_maximum(stress_rows, corner, pairs=None):
    """Highest swept power up to which every device stays within the rating."""
    passing = None
    for pin_dbm in POWERS_DBM:
        if worst(stress_rows[(corner, pin_dbm)], pairs=pairs)["peak_v"] > RATING_V:
            return passing, pin_dbm
        passing = pin_dbm
    return passing, None


# Results

def csv_writer(path, columns):
    handle = open(path, "w", newline="")
    handle.write(f"# {COMMAND}, extracted core, signoff sim --samples 0 -j 1, runs in {FOLDER.relative_to(ROOT)}\n")
    writer = csv.writer(handle)
    writer.writerow(columns)
    return handle, writer


def write_curves(curves):
    frequency = curves["tt"]["ac"]["frequency"]
    handle, writer = csv_writer(OUT / "gain_s11.csv", ["frequency_mhz"] + [f"{name}_{corner}" for corner in CORNERS for name in ("gain_db", "s11_db")])
    for index, value in enumerate(frequency):
        writer.writerow([f"{value / 1e6:.0f}"] + [f"{curves[corner]['ac'][name][index]:.4f}" for corner in CORNERS for name in ("gain_db", "s11_db")])
    handle.close()

    for name, bench, column in (("noise", "noise", "nf_db"), ("supply", "supply", "psrr_db")):
        frequency = curves["tt"][bench]["frequency"]
        handle, writer = csv_writer(OUT / f"{name}.csv", ["frequency_mhz"] + [f"{column}_{corner}" for corner in CORNERS])
        for index, value in enumerate(frequency):
            writer.writerow([f"{value / 1e6:.6g}"] + [f"{curves[corner][bench][column][index]:.4f}" for corner in CORNERS])
        handle.close()
    print(f"datasheet: wrote {OUT.relative_to(ROOT)}/gain_s11.csv, noise.csv and supply.csv")


def write_wakeup(wake):
    handle, writer = csv_writer(OUT / "wakeup.csv", ["time_ns", "en_v", "vod_amplitude_mv"])
    for stamp, enable, amplitude in zip(wake["stamps"], wake["enable"], wake["amplitude"]):
        writer.writerow([f"{stamp * 1e9:.2f}", f"{enable:.3f}", f"{amplitude * 1e3:.3f}"])
    handle.close()
    print(f"datasheet: wrote {OUT.relative_to(ROOT)}/wakeup.csv")


def write_stress(stress_rows):
    handle, writer = csv_writer(OUT / "amax.csv", ["corner", "pin_dbm", "pair", "peak_v", "peak_ns", "settled_v", "device", "nets", "within_rating"])
    for corner in STRESS_CORNERS:
        for pin_dbm in POWERS_DBM:
            rows = stress_rows[(corner, pin_dbm)]
            for pair, _ in PAIRS:
                row = worst(rows, pair=pair)
                writer.writerow([corner, f"{pin_dbm:g}", pair, f"{row['peak_v']:.4f}", f"{row['peak_ns']:.2f}",
                                 f"{worst(rows, 'settled_v', pair)['settled_v']:.4f}", row["device"], row["nets"],
                                 "yes" if row["peak_v"] <= RATING_V else "no"])
    handle.close()

    # every device, its largest voltage over the four pairs at each corner and power
    runs = [(corner, pin_dbm) for corner in STRESS_CORNERS for pin_dbm in POWERS_DBM]
    handle, writer = csv_writer(OUT / "amax_devices.csv", ["device", "model"] + [f"{corner}_{pin_dbm:g}dbm_v" for corner, pin_dbm in runs])
    devices = {}
    for run in runs:
        for row in stress_rows[run]:
            peaks = devices.setdefault((row["device"], row["model"]), {})
            peaks[run] = max(peaks.get(run, 0.0), row["peak_v"])
    for (device, model), peaks in devices.items():
        writer.writerow([device, model] + [f"{peaks[run]:.3f}" for run in runs])
    handle.close()
    print(f"datasheet: wrote {OUT.relative_to(ROOT)}/amax.csv and amax_devices.csv ({len(devices)} devices)")


def write_figures(curves, wake, stress_rows):
    handle, writer = csv_writer(OUT / "figures.csv", ["figure", "unit"] + list(CORNERS) + ["note"])

    def row(figure, unit, values, note=""):
        writer.writerow([figure, unit] + [values.get(corner, "") for corner in CORNERS] + [note])

    def each(key, form="{:.2f}"):
        return {corner: form.format(curves[corner][key]) for corner in CORNERS}

    row("Voltage gain at 900 MHz, matched port to loaded output", "dB", each("gain_900_db"))
    row("S11 at 900 MHz", "dB", each("s11_900_db"))
    row("Gain peak", "MHz", each("peak_mhz", "{:.0f}"), "peak of the gain from 500 MHz to 1.5 GHz")
    for drop in (1, 3):
        row(f"Lower -{drop} dB band edge of the gain", "MHz", each(f"low_{drop}db_mhz", "{:.0f}"), "below the gain peak")
        row(f"Upper -{drop} dB band edge of the gain", "MHz", each(f"high_{drop}db_mhz", "{:.0f}"), "below the gain peak")
    row("Noise figure at 900 MHz", "dB", each("nf_900_db"))
    row("Supply to differential output gain at 10 MHz", "dB", each("psrr_10mhz_db"), "no mismatch")
    row("Supply to differential output gain at 100 MHz", "dB", each("psrr_100mhz_db"), "no mismatch")
    row("Enable edge to gain within 0.5 dB of final, worse of two wakes", "ns", {"tt": f"{wake['t_wake_ns']:.1f}"})
    row("Tone gain after wake-up", "dB", {"tt": f"{wake['gain_db']:.2f}"})

    # the stress runs, each corner on its own, then the rating behind them
    for corner in STRESS_CORNERS:
        passing, failing = absolute_maximum(stress_rows, corner)
        row("Largest swept input power with every MOS device within the rating", "dBm",
            {corner: "below -20" if passing is None else f"{passing:g}"},
            "every swept power passes" if failing is None else f"exceeded at {failing:g} dBm by {limiting(stress_rows, corner, failing)}")
    for corner in STRESS_CORNERS:
        passing, failing = absolute_maximum(stress_rows, corner, GATE_PAIRS)
        row("Largest swept input power with the gate pairs alone within the rating", "dBm",
            {corner: "below -20" if passing is None else f"{passing:g}"},
            "every swept power passes" if failing is None else f"exceeded at {failing:g} dBm by {limiting(stress_rows, corner, failing, GATE_PAIRS)}")
    row("Voltage rating held against gate-source, gate-drain, drain-source and gate-bulk", "V", {corner: f"{RATING_V:g}" for corner in STRESS_CORNERS}, RATING_SOURCE)
    handle.close()
    print(f"datasheet: wrote {OUT.relative_to(ROOT)}/figures.csv")


def limiting(stress_rows, corner, pin_dbm, pairs=None):
    row = worst(stress_rows[(corner, pin_dbm)], pairs=pairs)
    name = dict(PAIRS)[row["pair"]]
    return (f"{row['device']} {name} ({row['nets']}) at {row['peak_v']:.3f} V, {row['peak_ns']:.1f} ns into the tone, "
            f"{row['settled_v']:.3f} V once settled")


# Plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, name):
    path = OUT / name
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot().close(figure)
    print(f"datasheet: wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def corner_lines(axes, curves, bench, column, scale=1e6):
    for corner in (*CORNERS[1:], "tt"):
        data = curves[corner][bench]
        width = 2.0 if corner == "tt" else 0.9
        axes.plot(data["frequency"] / scale, data[column], color=COLOURS[corner], lw=width, label=corner)


def plot_curves(curves):
    plt = pyplot()

    # gain and S11
    figure, (gain, s11) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    corner_lines(gain, curves, "ac", "gain_db")
    corner_lines(s11, curves, "ac", "s11_db")
    tt = curves["tt"]
    gain.axvspan(tt["low_3db_mhz"], tt["high_3db_mhz"], color="0.93", lw=0)
    gain.set_ylabel("gain (dB)")
    s11.set_ylabel("S11 (dB)")
    s11.set_xlabel("frequency (MHz)")
    gain.set_title("Voltage gain, matched port to loaded output, and S11 (tt band within 3 dB shaded)", fontsize=9)
    gain.legend(fontsize=7, ncol=5, frameon=False, loc="lower center")
    for axes in (gain, s11):
        axes.axvline(900, color="0.6", lw=0.6)
        axes.grid(True, lw=0.3)
        axes.tick_params(labelsize=8)
    save(figure, "gain_s11.png")

    # noise figure
    figure, axes = plt.subplots(figsize=(8, 5))
    corner_lines(axes, curves, "noise", "nf_db")
    axes.axvline(900, color="0.6", lw=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("Noise figure from a 100 ohm differential source at 290 K", fontsize=9)
    axes.legend(fontsize=8, frameon=False)
    axes.grid(True, lw=0.3)
    save(figure, "noise.png")

    # supply rejection
    figure, axes = plt.subplots(figsize=(8, 5))
    corner_lines(axes, curves, "supply", "psrr_db")
    axes.set_xscale("log")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("VDD to differential output (dB)")
    axes.set_title("Supply to differential output gain, nominal devices without mismatch", fontsize=9)
    axes.legend(fontsize=8, frameon=False)
    axes.grid(True, which="both", lw=0.3)
    save(figure, "supply.png")


def plot_wakeup(wake):
    plt = pyplot()
    figure, (enable, output) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, gridspec_kw={"height_ratios": [1, 3]})
    data = wake["data"]
    enable.plot(data["time"] * 1e9, data["en"], color="k", lw=1)
    enable.set_ylabel("EN (V)")
    output.plot(data["time"] * 1e9, data["vod"] * 1e3, color="0.8", lw=0.3, rasterized=True)
    output.plot(wake["stamps"] * 1e9, wake["amplitude"] * 1e3, color="k", lw=1.2, label="amplitude at 900 MHz")
    for number, edge in enumerate(wake["edges"], 1):
        settled = (edge * 1e9 + wake[f"t_wake{number}_ns"])
        output.axvline(settled, color="tab:red", lw=0.8, ls="--")
        output.annotate(f"{wake[f't_wake{number}_ns']:.0f} ns after EN", (settled, 0), xytext=(4, 4), textcoords="offset points", fontsize=8, color="tab:red")
    output.set_xlabel("time (ns)")
    output.set_ylabel("OUTP - OUTN (mV)")
    enable.set_title("Wake-up at tt, -30 dBm tone at 900 MHz, cold and after a 60 ns sleep", fontsize=9)
    output.legend(fontsize=8, frameon=False, loc="lower right")
    for axes in (enable, output):
        axes.tick_params(labelsize=8)
        axes.grid(True, lw=0.3)
    save(figure, "wakeup.png")


def plot_stress(stress_rows):
    plt = pyplot()
    figure, panels = plt.subplots(1, len(STRESS_CORNERS), figsize=(8, 5), sharey=True)
    powers = np.array(POWERS_DBM)
    for axes, corner in zip(panels, STRESS_CORNERS):
        for (pair, name), colour in zip(PAIRS, ("tab:blue", "tab:orange", "tab:green", "tab:purple")):
            peaks = [worst(stress_rows[(corner, pin)], pair=pair)["peak_v"] for pin in POWERS_DBM]
            settled = [worst(stress_rows[(corner, pin)], "settled_v", pair)["settled_v"] for pin in POWERS_DBM]
            axes.plot(powers, peaks, color=colour, lw=1.6, marker="o", ms=3, label=f"{name}, whole record")
            axes.plot(powers, settled, color=colour, lw=0.8, ls="--", label=f"{name}, settled tone")
        axes.axhline(RATING_V, color="tab:red", lw=1)
        axes.annotate(f"rating {RATING_V:g} V", (powers[0], RATING_V), xytext=(2, 3), textcoords="offset points", fontsize=8, color="tab:red")
        passing, _ = absolute_maximum(stress_rows, corner)
        if passing is not None:
            axes.axvline(passing, color="0.5", lw=0.8, ls=":")
        axes.set_title(f"{corner}, VDD {spice.corners()[corner]['vdd']:g} V", fontsize=9)
        axes.set_xlabel("available input power (dBm)")
        axes.grid(True, lw=0.3)
        axes.tick_params(labelsize=8)
    panels[0].set_ylabel("largest voltage across any MOS device (V)")
    panels[0].legend(fontsize=6.5, frameon=False, loc="upper left")
    save(figure, "amax.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet curves of the macro on the extracted core")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    FOLDER.mkdir(parents=True, exist_ok=True)
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        if not (ROOT / MERGED).is_file():
            raise DatasheetError(f"{MERGED} is missing; run make extract first")
        config = write_config(FOLDER)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {config.relative_to(ROOT)}, {len(STRESS_CORNERS) * len(POWERS_DBM)} stress runs and the curves", flush=True)

    # longest runs first, two signoff sim calls at a time
    started = time.monotonic()
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {pool.submit(wakeup, config): "wakeup", pool.submit(small_signal, config): "curves"}
        for corner in STRESS_CORNERS:
            for pin_dbm in POWERS_DBM[::-1]:
                jobs[pool.submit(stress_run, config, corner, pin_dbm)] = (corner, pin_dbm)
        for job in concurrent.futures.as_completed(jobs):
            try:
                results[jobs[job]] = job.result()
            except (DatasheetError, MeasureError) as error:
                print(f"datasheet: {jobs[job]}: {error}", file=sys.stderr)
                failed.append(jobs[job])
    if failed:
        print(f"datasheet: {len(failed)} of {len(jobs)} runs failed, nothing written", file=sys.stderr)
        return 1
    print(f"datasheet: every run done in {time.monotonic() - started:.0f} s", flush=True)

    curves, wake = results.pop("curves"), results.pop("wakeup")
    write_curves(curves)
    write_wakeup(wake)
    write_stress(results)
    write_figures(curves, wake, results)
    plot_curves(curves)
    plot_wakeup(wake)
    plot_stress(results)

    # print what a datasheet quotes
    tt = curves["tt"]
    print(f"datasheet: tt gain {tt['gain_900_db']:.2f} dB and S11 {tt['s11_900_db']:.2f} dB at 900 MHz")
    print(f"datasheet: tt band within 1 dB {tt['low_1db_mhz']:.0f} to {tt['high_1db_mhz']:.0f} MHz, within 3 dB {tt['low_3db_mhz']:.0f} to {tt['high_3db_mhz']:.0f} MHz")
    print(f"datasheet: tt NF {tt['nf_900_db']:.2f} dB at 900 MHz, supply gain {tt['psrr_10mhz_db']:.1f} dB at 10 MHz and {tt['psrr_100mhz_db']:.1f} dB at 100 MHz")
    print(f"datasheet: tt wake time {wake['t_wake_ns']:.1f} ns")
    for corner in STRESS_CORNERS:
        passing, failing = absolute_maximum(results, corner)
        verdict = "every swept power" if failing is None else limiting(results, corner, failing)
        print(f"datasheet: {corner} largest input within {RATING_V:g} V: {'below -20' if passing is None else f'{passing:g}'} dBm; {verdict}")
        passing, failing = absolute_maximum(results, corner, GATE_PAIRS)
        verdict = "every swept power" if failing is None else limiting(results, corner, failing, GATE_PAIRS)
        print(f"datasheet: {corner} largest input with the gate pairs alone within {RATING_V:g} V: {'below -20' if passing is None else f'{passing:g}'} dBm; {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
