"""gm/ID tables and sizing"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

from tinsel import spice

ROOT = spice.ROOT
TABLES = ROOT / "build" / "tables"
CIRCUITS = ROOT / "circuits"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS = (0.13, 0.25, 0.5, 1.0)
WIDTH = 10.0
FINGERS = 4
VDS = 0.5
VGS_STOP = 1.2
VGS_STEP = 0.005

# The local fit spans 11 points of 5 mV. Narrower windows follow the
# subthreshold exponential better but print noise starts to show in gm''.
FIT_HALF_WIDTH = 0.025
FIT_DEGREE = 5

COLUMNS = (
    ("vgs_v", "VGS (V)"),
    ("id_ua_um", "ID (uA/um)"),
    ("gm_us_um", "gm (uS/um)"),
    ("gm_id_v", "gm/ID (1/V)"),
    ("gds_us_um", "gds (uS/um)"),
    ("gm1_ua_v2_um", "gm' (uA/V2/um)"),
    ("gm2_ua_v3_um", "gm'' (uA/V3/um)"),
    ("cgg_ff_um", "Cgg (fF/um)"),
)

# reference current into IBIAS
IBIAS = 100e-6


class TableError(RuntimeError):
    pass


def derivatives(x, y, half_width, degree=FIT_DEGREE, order=3):
    """Value and derivatives up to order at every x, from a local polynomial fit."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise TableError(f"x and y must be two equal vectors ({x.shape} and {y.shape})")
    if np.any(np.diff(x) <= 0):
        raise TableError("x must increase")
    step = float(np.median(np.diff(x)))
    reach = max(int(round(half_width / step)), (degree + 1) // 2)
    count = 2 * reach + 1
    if len(x) < count:
        raise TableError(f"{len(x)} points, fewer than the {count} of one fit window")

    # Fit each window in scaled units, so the normal equations stay well conditioned,
    # and slide the window inward at the ends rather than shrink it.
    result = np.zeros((order + 1, len(x)))
    factorials = np.array([math.factorial(k) for k in range(order + 1)])
    for index in range(len(x)):
        low = min(max(index - reach, 0), len(x) - count)
        span = slice(low, low + count)
        offset = (x[span] - x[index]) / half_width
        coefficients = np.polynomial.polynomial.polyfit(offset, y[span], degree)
        result[:, index] = coefficients[: order + 1] * factorials / half_width ** np.arange(order + 1)
    return result


def _sweep_deck(device_lengths):
    # Tighten reltol, because the PSP model has internal nodes and the default leaves
    # steps of a part in 1e3 in ID, which gm'' turns into spikes. An abstol below
    # 1e-13 A stops the operating point from converging.
    lines = [
        ".options reltol=1e-6 abstol=1e-13",
        "VGN gn 0 0",
        "EGP gp 0 gn 0 -1",
    ]
    saves = []
    for index, (device, length) in enumerate(device_lengths):
        sign = 1 if device.endswith("nmos") else -1
        gate = "gn" if sign > 0 else "gp"
        inner = f"n.x{index}.n{device}"
        lines.append(f"VD{index} d{index} 0 {sign * VDS}")
        lines.append(f"X{index} d{index} {gate} 0 0 {device} w={WIDTH}u l={length}u ng={FINGERS}")
        saves.append(f"i(vd{index})")
        saves += [f"@{inner}[{name}]" for name in ("gm", "gds", "cgg", "cgsol", "cgdol")]
    lines += [
        ".control",
        "save " + " ".join(saves),
        f"dc VGN 0 {VGS_STOP} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", len(saves) // len(device_lengths)


def _read_columns(path, count):
    try:
        text = path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: ngspice wrote no sweep") from None
    data = np.loadtxt(text[1:], ndmin=2)
    if data.shape[1] != count + 1:
        raise TableError(f"{path}: {data.shape[1]} columns, expected {count + 1}")
    expected = round(VGS_STOP / VGS_STEP) + 1
    if data.shape[0] != expected:
        raise TableError(f"{path}: {data.shape[0]} sweep points, expected {expected}")
    return data


def table_path(device, length, corner):
    return TABLES / f"{device}_l{length:g}_{corner}.csv"


def build(corner="tt", workdir=None):
    """Sweep every device and length at one corner and write the tables."""
    pairs = [(device, length) for device in DEVICES for length in LENGTHS]
    workdir = pathlib.Path(workdir or ROOT / "build" / "sweeps" / f"gmid.{corner}")
    deck, per_device = _sweep_deck(pairs)
    print(f"gmid: sweeping {len(pairs)} devices at {corner} in {workdir}")
    spice.run(deck, workdir, corner)
    data = _read_columns(workdir / "sweep.txt", per_device * len(pairs))

    TABLES.mkdir(parents=True, exist_ok=True)
    paths = []
    vgs = data[:, 0]
    for index, (device, length) in enumerate(pairs):
        block = data[:, 1 + per_device * index : 1 + per_device * (index + 1)]
        current, gm, gds, cgg, cgsol, cgdol = block.T

        # the PMOS source sits at 0 V, so take magnitudes
        current = np.abs(current)
        gm = np.abs(gm)
        gds = np.abs(gds)
        fit = derivatives(vgs, current, FIT_HALF_WIDTH)
        columns = {
            "vgs_v": vgs,
            "id_ua_um": current / WIDTH * 1e6,
            "gm_us_um": gm / WIDTH * 1e6,
            "gm_id_v": gm / current,
            "gds_us_um": gds / WIDTH * 1e6,
            "gm1_ua_v2_um": fit[2] / WIDTH * 1e6,
            "gm2_ua_v3_um": fit[3] / WIDTH * 1e6,
            "cgg_ff_um": (cgg + cgsol + cgdol) / WIDTH * 1e15,
        }
        path = table_path(device, length, corner)
        title = (
            f"# {device} L {length:g} um, W {WIDTH:g} um in {FINGERS} fingers, "
            f"|VDS| {VDS:g} V, VSB 0, {corner}; python3 -m tinsel.gmid tables --corner {corner}"
        )
        header = ",".join(name for name, _ in COLUMNS)
        rows = np.column_stack([columns[name] for name, _ in COLUMNS])
        body = "\n".join(",".join(f"{value:.9g}" for value in row) for row in rows)
        path.write_text(f"{title}\n{header}\n{body}\n")
        paths.append(path)
        print(f"gmid: wrote {path.relative_to(ROOT)}")
    return paths


def load(device, length, corner="tt"):
    """One table as a dict of columns."""
    path = table_path(device, length, corner)
    if not path.is_file():
        raise TableError(f"{path}: no table (make tables, or python3 -m tinsel.gmid tables --corner {corner})")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    header = lines[0].split(",")
    if header != [name for name, _ in COLUMNS]:
        raise TableError(f"{path}: columns {header} are not the table's")
    data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    return {name: data[:, column] for column, name in enumerate(header)}


def _check_rising(table):
    density = table["id_ua_um"]
    falls = np.flatnonzero(np.diff(density) <= 0)
    if len(falls) or density[0] <= 0:
        where = table["vgs_v"][falls[0] + 1] if len(falls) else table["vgs_v"][0]
        raise TableError(f"drain current does not rise at VGS {where:.3f} V")


def at_density(table, density):
    """Every column of a table at a drain current density in uA/um."""
    _check_rising(table)
    log_density = np.log(table["id_ua_um"])
    if not density > 0 or not log_density[0] <= math.log(density) <= log_density[-1]:
        span = f"{table['id_ua_um'][0]:.3g} to {table['id_ua_um'][-1]:.3g}"
        raise TableError(f"{density:.4g} uA/um lies outside the table ({span} uA/um)")
    target = math.log(density)
    return {name: float(np.interp(target, log_density, column)) for name, column in table.items()}


def vgs_at(density, device, length, corner="tt"):
    """Gate voltage at a drain current density in uA/um."""
    return at_density(load(device, length, corner), density)["vgs_v"]


def width_for(current, gm_id, device, length, corner="tt"):
    """Width in um that carries current (A) at a given gm/ID, from strong inversion down to the gm/ID peak."""
    table = load(device, length, corner)
    peak = int(np.argmax(table["gm_id_v"]))
    gm_id_branch = table["gm_id_v"][peak:][::-1]
    density_branch = table["id_ua_um"][peak:][::-1]
    if not gm_id_branch[0] <= gm_id <= gm_id_branch[-1]:
        raise TableError(f"gm/ID {gm_id:g} lies outside {gm_id_branch[0]:.3g} to {gm_id_branch[-1]:.3g} for {device} L {length:g}")
    if np.any(np.diff(gm_id_branch) <= 0):
        raise TableError(f"gm/ID of {device} L {length:g} is not monotonic above its peak")
    density = float(np.exp(np.interp(gm_id, gm_id_branch, np.log(density_branch))))
    return current / (density * 1e-6)


# sizes in the circuits


def _instances(cell):
    """MOS instances of a cell, with their comment block, as dicts."""
    path = CIRCUITS / f"{cell}.spice"
    if not path.is_file():
        raise TableError(f"{path}: no such cell")
    # a comment block holds for every instance below it up to the next blank line
    result = []
    comment = []
    fresh = False
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if not stripped:
            comment = []
            continue
        if stripped.startswith("*"):
            comment = (comment if fresh else []) + [stripped.lstrip("* ")]
            fresh = True
            continue
        fresh = False
        fields = stripped.split(";")[0].split()
        model = next((field for field in fields if field in DEVICES), None)
        if fields[0].upper().startswith("X") and model:
            values = dict(re.findall(r"(\w+)=([\w.]+)", stripped.split(";")[0]))
            result.append(
                {
                    "name": fields[0],
                    "model": model,
                    "w": _microns(values["w"]),
                    "l": _microns(values["l"]),
                    "ng": int(values.get("ng", 1)),
                    "comment": " ".join(comment),
                }
            )
    return result


def _microns(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if not match:
        raise TableError(f"size {text!r} is not in um")
    return float(match.group(1))


def _group(cell, pattern):
    found = [item for item in _instances(cell) if re.fullmatch(pattern, item["name"], re.IGNORECASE)]
    if not found:
        raise TableError(f"no instance matching {pattern} in {cell}")
    lengths = {item["l"] for item in found}
    fingers = {item["w"] / item["ng"] for item in found}
    if len(lengths) != 1 or len({item["model"] for item in found}) != 1:
        raise TableError(f"{cell} {pattern}: units of more than one device or length")
    return {
        "cell": cell,
        "model": found[0]["model"],
        "w": sum(item["w"] for item in found),
        "l": lengths.pop(),
        "finger": sorted(fingers),
        "units": len(found),
        "comment": found[0]["comment"],
    }


def design_points():
    """Sizes and currents of the devices that set the core's operating point."""
    def width(cell, name):
        return _group(cell, name)["w"]

    # currents from IBIAS and the drawn width ratios
    replica = IBIAS * width("lna_bias_main", "XMN") / width("lna_bias_main", "XMI")
    replica *= width("lna_bias_main", r"XMP1\w*") / width("lna_bias_main", "XMP0")
    main = replica * width("lna_gm", r"XM1P\d+") / width("lna_bias_main", "XM1R")
    tap = replica * width("lna_bias_aux", "XMNA") / width("lna_bias_main", "XM1R")
    aux_replica = tap * width("lna_bias_aux", "XMPA1") / width("lna_bias_aux", "XMPA0")
    aux = aux_replica * width("lna_gm", r"XM1AP\d+") / width("lna_bias_aux", "XM1AR")

    points = [
        ("M1", _group("lna_gm", r"XM1P\d+"), main),
        ("M1a", _group("lna_gm", r"XM1AP\d+"), aux),
        ("M2", _group("lna_cascode", r"XM2P\d+"), main + aux),
        ("M1r", _group("lna_bias_main", "XM1R"), replica),
        ("PMOS mirror", _group("lna_bias_main", "XMP0"), IBIAS),
        ("M1a replica", _group("lna_bias_aux", "XM1AR"), aux_replica),
        ("M1 tap", _group("lna_bias_aux", "XMNA"), tap),
    ]
    return points


def sizes(corner="tt"):
    """Operating point behind each size, from the tables."""
    points = design_points()
    missing = [
        (group["model"], group["l"]) for _, group, _ in points if not table_path(group["model"], group["l"], corner).is_file()
    ]
    if missing:
        print(f"gmid: no tables at {corner} yet, building them")
        build(corner)

    print(f"gmid: operating points at {corner}, |VDS| {VDS:g} V and VSB 0, table fingers {WIDTH / FINGERS:g} um")
    head = f"{'device':<12} {'cell':<14} {'W um':>8} {'L um':>5} {'finger um':>10} {'ID':>10} {'uA/um':>8} {'VGS V':>7} {'gm/ID':>6} {'gm mS':>8} {'gm2 mA/V3':>11} {'Cgg fF':>8}"
    print(head)
    rows = []
    for name, group, current in points:
        table = load(group["model"], group["l"], corner)
        density = current / group["w"] * 1e6
        row = at_density(table, density)
        fingers = "/".join(f"{value:g}" for value in group["finger"])
        shown = f"{current * 1e3:.3f} mA" if current >= 1e-3 else f"{current * 1e6:.2f} uA"
        print(
            f"{name:<12} {group['cell']:<14} {group['w']:>8g} {group['l']:>5g} {fingers:>10} {shown:>10} {density:>8.4g} "
            f"{row['vgs_v']:>7.3f} {row['gm_id_v']:>6.2f} {row['gm_us_um'] * group['w'] * 1e-3:>8.3f} "
            f"{row['gm2_ua_v3_um'] * group['w'] * 1e-3:>11.2f} {row['cgg_ff_um'] * group['w']:>8.1f}"
        )
        rows.append((name, group, current, row))

    # show each group's own comment beside the table
    print()
    for name, group, _, _ in rows:
        print(f"{name} ({group['cell']}): {group['comment']}")
    return rows


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("command", choices=["tables", "sizes"])
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        if args.command == "tables":
            build(args.corner)
        else:
            sizes(args.corner)
    except (TableError, spice.SpiceError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
