"""Bias operating points at every corner"""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import re
import shlex
import shutil
import sys

import numpy as np

from tinsel import spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "op.sp"
CSV = ROOT / "doc" / "op.csv"
RST = ROOT / "doc" / "op.rst"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TONE_CORNER = "ss_cold"
ETONE = "25.15m"

# settled span of the run at rest, the span it is checked against, and the window sweep's tone window
REST = (2.8e-6, 3.0e-6)
DRIFT = (2.5e-6, 2.6e-6)
TONES = (250e-9, 350e-9)

# bias blocks and the instances they hold in the macro
BLOCKS = {"lna_bias_main": "xdut.xmacro.xbm", "lna_bias_aux": "xdut.xmacro.xba"}
SWITCH_GATES = {"en", "enb"}

# one half of the core
CORE_NODES = [("dp", "xdut.xmacro.xcore.dp"), ("dn", "xdut.xmacro.xcore.dn"), ("outp", "outp")]
CORE_DEVICES = [
    ("M1", "xdut.xmacro.xcore.xgm.xm1p1", "nmos"),
    ("M1a", "xdut.xmacro.xcore.xgm.xm1ap1", "nmos"),
    ("M2", "xdut.xmacro.xcore.xcas.xm2p1", "nmos"),
]


# totals of both halves, from the one unit that is probed
DERIVED = [
    ("Main current, both halves", "M1 current", 12),
    ("Auxiliary current, both halves", "M1a current", 8),
]


class OpError(RuntimeError):
    pass


def read_record(quantities, path=CSV):
    """Values at rest of the named quantities at each corner, from the operating-point record."""
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise OpError(f"{path}: cannot be read ({error})") from None
    rows = {row["quantity"]: row for row in csv.DictReader(lines)}
    result = {}
    for name in quantities:
        try:
            result[name] = {corner: float(rows[name][corner]) for corner in CORNERS}
        except (KeyError, TypeError, ValueError):
            raise OpError(f"{path}: no value of {name} at every corner") from None
    return result


def block_contents(block, snap):
    """Internal nets and the MOS devices that must saturate, from a bias block's netlist."""
    text = (snap / "circuits" / f"{block}.spice").read_text()
    match = re.search(rf"^\.subckt {block} ([^\n]*)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise OpError(f"circuits/{block}.spice: no subcircuit {block}")
    ports = set(match.group(1).lower().split())
    nets, devices = [], []
    for line in match.group(2).splitlines():
        fields = line.lower().split()
        if not fields or not fields[0].startswith("x"):
            continue
        kind = next((field for field in fields if field.startswith("sg13_lv_")), None)
        pins = fields[1:5] if kind else fields[1:3]
        for net in pins:
            if net not in ports and net not in nets and net not in ("vss", "vdd"):
                nets.append(net)
        if kind and fields[2] not in SWITCH_GATES:
            devices.append((fields[0][1:].upper(), fields[0], kind.removeprefix("sg13_lv_")))
    return nets, devices


def probes(snap):
    """Labels, ngspice vectors and kinds of every figure in the table."""
    rows = [("VBM", "v(xdut.xmacro.vbm)", "node"), ("VCAS", "v(xdut.xmacro.vcas)", "node"), ("VBA", "v(xdut.xmacro.vba)", "node")]
    rows.append(("IBIAS pin", "v(ibias)", "node"))
    rows += [(name, f"v({net})", "node") for name, net in CORE_NODES]
    devices = [(name, path, kind) for name, path, kind in CORE_DEVICES]
    for block, instance in BLOCKS.items():
        nets, own = block_contents(block, snap)
        rows += [(f"{block}.{net}", f"v({instance}.{net})", "node") for net in nets]
        devices += [(f"{block}.{name}", f"{instance}.{path}", kind) for name, path, kind in own]
    for name, path, kind in devices:
        device = f"@n.{path}.nsg13_lv_{kind}"
        rows.append((f"{name} margin", f"{device}[vsat]", "margin"))
        rows.append((f"{name} current", f"{device}[ids]", "current"))
    rows.append(("IDD", "i(vdd)", "supply"))
    return rows


def snapshot(folder):
    """Copy circuits/ and benches/ once, so that every run of a sweep reads the same blocks."""
    target = pathlib.Path(folder) / "snapshot"
    if target.exists():
        shutil.rmtree(target)
    for name in ("circuits", "benches"):
        shutil.copytree(ROOT / name, target / name)
    return target


def link(workdir, snap):
    """Point a run's circuits/ and benches/ at the snapshot, which ngspice finds before the tree."""
    workdir.mkdir(parents=True, exist_ok=True)
    for name in ("circuits", "benches"):
        path = workdir / name
        if path.is_symlink() or path.exists():
            path.unlink()
        path.symlink_to(snap / name, target_is_directory=True)


def deck_body(rows, tones, snap):
    body = (snap / "benches" / DECK.name).read_text().split("\n", 1)[1]
    vectors = " ".join(vector for _, vector, _ in rows)
    body = body.replace("* probes, written by records.op", f"save {vectors}")
    body = body.replace("wrdata op.txt probes", f"wrdata op.txt {vectors}")
    if tones:
        body = body.replace(".param etone=0", f".param etone={ETONE}")
        body = re.sub(r"^VENB .*$", "VENB enb_in 0 0", body, flags=re.MULTILINE)
        body = body.replace("tran 1n 3u", "tran 10p 350n 0 10p")
        body = body.replace("reltol=1e-4 gmin=1e-15", "reltol=1e-5 vntol=1n abstol=1e-13 gmin=1e-15")
    return body


def read_columns(path, count):
    lines = path.read_text().splitlines()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    if data.ndim != 2 or data.shape[1] != count + 1 or len(data) < 10:
        raise OpError(f"{path}: {data.shape} values, expected {count + 1} columns")
    return data[:, 0], data[:, 1:]


def simulate(corner, tones, rows, folder, snap):
    label = f"{corner} tones" if tones else corner
    workdir = folder / ("op." + corner + (".tones" if tones else ""))
    link(workdir, snap)
    spice.run(deck_body(rows, tones, snap), workdir, corner)
    time, values = read_columns(workdir / "op.txt", len(rows))
    result = {}
    if tones:
        window = (time >= TONES[0]) & (time <= TONES[1])
        if not window.any() or time[-1] < TONES[1] * 0.999:
            raise OpError(f"{label}: the run stops at {time[-1]:.3g} s")
        for (name, _, kind), column in zip(rows, values.T):
            result[name] = column[window].min() if kind == "margin" else column[window].mean()
    else:
        rest = (time >= REST[0]) & (time <= REST[1])
        early = (time >= DRIFT[0]) & (time <= DRIFT[1])
        if not rest.any() or time[-1] < REST[1] * 0.999:
            raise OpError(f"{label}: the run stops at {time[-1]:.3g} s")
        for (name, _, kind), column in zip(rows, values.T):
            result[name] = column[rest].mean()
            if kind in ("node", "margin") and abs(column[rest].mean() - column[early].mean()) > 2e-3:
                raise OpError(f"{label}: {name} still moves by more than 2 mV between 2.5 and 3 us")
    result["IDD"] = -result["IDD"]
    for name, source, count in DERIVED:
        if source in result:
            result[name] = count * result[source]
    return label, result


def unit(kind):
    return {"node": ("V", 1.0), "margin": ("mV", 1e3), "current": ("uA", 1e6), "supply": ("mA", 1e3), "total": ("mA", 1e3)}[kind]


def table(rows, results, labels):
    lines = []
    for name, _, kind in rows + [(name, None, "total") for name, _, _ in DERIVED]:
        symbol, scale = unit(kind)
        values = []
        for label in labels:
            value = results.get(label, {}).get(name, math.nan)
            digits = 3 if kind in ("node", "total") else 1
            values.append("" if math.isnan(value) else f"{value * scale:.{digits}f}")
        lines.append((name, symbol, values))
    return lines


def write_csv(lines, labels, command):
    text = [f"# generated by {command}", "quantity,unit," + ",".join(labels)]
    text += [f"{name},{symbol}," + ",".join(values) for name, symbol, values in lines]
    CSV.write_text("\n".join(text) + "\n")
    print(f"op: wrote {CSV.relative_to(ROOT)}")


def write_rst(lines, labels, command):
    headers = ["Quantity", "Unit", *labels]
    cells = [[name, symbol, *values] for name, symbol, values in lines]
    widths = [max(len(row[index]) for row in [headers, *cells]) for index in range(len(headers))]
    rule = " ".join("=" * width for width in widths)

    def format_row(row):
        return " ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    text = [
        "Bias operating points",
        "=====================",
        "",
        "The table gives every bias node, and the saturation margin and current of every device that",
        "must stay saturated, for one half of the core and both bias blocks. Margins are VDS - VDSAT",
        "(VSD - VSDSAT for PMOS) as the PSP model reports them. Each corner is read from a settled",
        "transient, averaged from 2.8 to 3 us after EN rises at 100 ns, with the RF port at rest.",
        f"The last column holds {TONE_CORNER} under two tones of -25 dBm at 880 and 920 MHz, with the",
        "least margin and the mean node voltage from 250 to 350 ns, as the window sweep reads them",
        "(gear at 10 ps). The core is its schematic, and every run reads one copy of circuits/ and",
        "benches/ taken at the start.",
        "Footers and switches, which sit in triode by design, are left out. MP2, the pull-up of the",
        "VCAS branch, runs in triode wherever VCAS is clipped by VDD, which is intended: the M1 drain",
        "then sits as high as the supply allows.",
        "",
        f"Generated by ``{command}``, which writes ``doc/op.csv`` too.",
        "",
        rule,
        format_row(headers),
        rule,
        *[format_row(row) for row in cells],
        rule,
    ]
    RST.write_text("\n".join(text) + "\n")
    print(f"op: wrote {RST.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="bias operating points at every corner")
    parser.add_argument("--corner", action="append", choices=sorted(spice.corners()), help="repeat for several")
    parser.add_argument("--no-tones", action="store_true", help="skip the run under tones")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at a time, one ngspice thread each")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "sweeps"), help="folder for the runs, given as --workdir=PATH")
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)
    options = [arg for arg in sys.argv[1:] if not arg.startswith("--workdir=")]
    command = "python3 -m records.op " + shlex.join(options)
    folder = pathlib.Path(args.workdir)
    snap = snapshot(folder)
    rows = probes(snap)

    # run each corner at rest, and the slow corner under tones
    cases = [(corner, False) for corner in corners]
    if not args.no_tones:
        cases.append((TONE_CORNER, True))
    labels = [f"{corner} tones" if tones else corner for corner, tones in cases]
    print(f"op: {len(cases)} runs, {len(rows)} figures each, {args.jobs} at a time")
    results, failed = {}, 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(simulate, corner, tones, rows, folder, snap): (corner, tones) for corner, tones in cases}
        for future in concurrent.futures.as_completed(futures):
            try:
                label, result = future.result()
            except (spice.SpiceError, OpError, OSError, ValueError) as error:
                failed += 1
                print(f"op: {futures[future]} failed: {error}", file=sys.stderr)
                continue
            results[label] = result
            worst = min((value, name) for name, value in result.items() if name.endswith("margin"))
            print(f"op: {label} done, IDD {result['IDD'] * 1e3:.2f} mA, least margin {worst[0] * 1e3:.0f} mV ({worst[1]})")

    # write the table
    lines = table(rows, results, labels)
    write_csv(lines, labels, command)
    write_rst(lines, labels, command)
    if failed:
        print(f"op: {failed} of {len(cases)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
