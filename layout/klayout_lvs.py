# KLayout LVS of the drawn blocks
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs"

# element letter the kit's netlist reader expects for each model, and its count of nets
PRIMITIVES = {
    "sg13_lv_nmos": ("M", 4),
    "sg13_lv_pmos": ("M", 4),
    "sg13_hv_nmos": ("M", 4),
    "sg13_hv_pmos": ("M", 4),
    "cap_cmim": ("C", 2),
    "rppd": ("R", 3),
    "rsil": ("R", 3),
    "rhigh": ("R", 3),
}

# body nets of the kit's convention
# The deck gives every NMOS and poly resistor body the substrate and every PMOS body its n-well, each
# joined to a supply only through a tap device. The schematic ties those bodies straight to vss and
# vdd, so they are moved here, and only where they sit on exactly that supply.
SUBSTRATE, WELL = "sub!", "well"
BODIES = {
    "sg13_lv_nmos": ("vss", SUBSTRATE),
    "sg13_hv_nmos": ("vss", SUBSTRATE),
    "rppd": ("vss", SUBSTRATE),
    "rsil": ("vss", SUBSTRATE),
    "rhigh": ("vss", SUBSTRATE),
    "sg13_lv_pmos": ("vdd", WELL),
    "sg13_hv_pmos": ("vdd", WELL),
}

# drawn cells that each block's schematic leaves out by design: name, count, nets, model and parameters, reason
# A tap is written with the area and perimeter of the kit's ptap1 and ntap1 symbols, so that a tap
# missing from the layout or added to it changes the summed area that the deck compares.
DRAWN_ONLY = {
    "lna_core": [
        ("RPTAPA", 15, "vss sub!", "ptap1 A=10p P=22u", "substrate taps under the source return of the array"),
        ("RPTAPS", 13, "vss sub!", "ptap1 A=10p P=22u", "substrate taps under the source rail of the switch row"),
        ("RNTAP", 1, "vdd well", "ntap1 A=10p P=22u", "well tap of the PMOS charge legs"),
        ("MDUMMY", 2, "vss vss vss sub!", "sg13_lv_nmos w=36u l=0.25u ng=8",
         "dummy M1a unit at each end of the array, every terminal on vss"),
    ],
    "lna_bias_main": [
        ("RPTAPR", 13, "vss sub!", "ptap1 A=10p P=22u", "substrate taps under the source rail of the reference"),
        ("RPTAPF", 1, "vss sub!", "ptap1 A=10p P=22u", "substrate tap under the main replica's footer"),
        ("RPTAPC", 1, "vss sub!", "ptap1 A=4p P=10u", "substrate tap under the VCAS branch's footer"),
        ("RPTAPT", 5, "vss sub!", "ptap1 A=10p P=22u", "substrate taps under the reference row's lower tracks"),
        ("RNTAP", 20, "vdd well", "ntap1 A=10p P=22u", "well taps under both vdd rails of the PMOS mirror"),
        ("MDUMMYP", 4, "vdd vdd vdd well", "sg13_lv_pmos w=8u l=1u ng=2",
         "dummy at each end of both mirror rows, every terminal on vdd"),
        ("MDUMMYR", 2, "rf rf rf sub!", "sg13_lv_nmos w=2.87u l=0.13u ng=2",
         "dummy of M1's fingers at each side of M1r, every terminal on its source"),
    ],
    "lna_bias_aux": [
        ("RPTAPG", 2, "vss sub!", "ptap1 A=10p P=22u", "substrate taps under the source rail of the NMOS row"),
        ("RPTAPR", 1, "vss sub!", "ptap1 A=10p P=22u", "substrate tap under the replica's own source rail"),
        ("RNTAP", 2, "vdd well", "ntap1 A=10p P=22u", "well taps of the PMOS row, on its vdd rail and beside it"),
        ("MDUMMYPA", 2, "hv hv hv well", "sg13_lv_pmos w=4u l=1u ng=1",
         "dummy finger at each end of the XMPA0 and XMPA1 row, every terminal on hv"),
        ("MDUMMYPR", 2, "vdd vdd vdd well", "sg13_lv_pmos w=5u l=0.5u ng=1",
         "dummy finger at each end of the XMPR0 and XMPR1 row, every terminal on vdd"),
        ("MDUMMYNR", 2, "vss vss vss sub!", "sg13_lv_nmos w=5u l=1u ng=1",
         "dummy finger at each end of the XMNR0 and XMNR1 row, every terminal on vss"),
        ("MDUMMYAR", 2, "vss vss vss sub!", "sg13_lv_nmos w=9u l=0.25u ng=2",
         "dummy fingers of M1a's size at each side of the replica XM1AR, every terminal on vss"),
    ],
    "lna_enable": [
        ("RPTAPV", 7, "vss sub!", "ptap1 A=10p P=22u", "substrate taps under the vss rail"),
        ("RNTAPV", 3, "vdd well", "ntap1 A=10p P=22u", "well taps under the vdd rail"),
    ],
}

# A bent rppd as the kit's deck reads it: the deck takes a bent PCell's length from its head
# segment's shortest edge plus w, which is more than the PCell's l, and it gives the resistor that
# perimeter parameter. The schematic keeps the PCell's l, which the model and Magic's LVS read as
# drawn, so the reference gives the deck's reading of that one drawn PCell (w=0.5u l=30.5u b=7).
DECK_READS = {
    ("lna_enable", "xr1"): {"l": "31.52u", "ps": "0.18u"},
}

# the deck's own verdict lines, and its messages as the database text holds them
MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
MESSAGE = re.compile(r"M\(([EW]) B\('((?:[^'\\]|\\.)*)'\)\)")


def shown(path):
    return os.path.relpath(path, ROOT)


def read_lines(path, seen):
    """Lines of a netlist with its .include files read in place."""
    path = path.resolve()
    if path in seen:
        raise ValueError(f"{path} is included twice")
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            lines += read_lines(ROOT / fields[1].strip("'\""), seen)
        else:
            lines.append(line)
    return lines


def read_subckts(schematic):
    """Each subcircuit of the schematic as its ports and its element lines."""
    subckts, current = {}, None
    for number, line in enumerate(read_lines(ROOT / schematic, set()), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"line {number}: .subckt {fields[1]} inside {current}")
            current = fields[1].lower()
            subckts[current] = (fields[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("x") and current is not None:
            subckts[current][1].append((number, fields))
        else:
            raise ValueError(f"line {number}: unexpected line {line!r}")
    if current is not None:
        raise ValueError(f"{schematic} ends inside {current}")
    return subckts


# tops that are assembled from drawn blocks, each of which draws its PMOS in one n-well of its own
ASSEMBLED = {"lna_macro"}


def well_of(top, path):
    """The n-well net of a PMOS device at this instance path."""
    if top.lower() in ASSEMBLED and "." in path:
        return f"{path.split('.', 1)[0]}.{WELL}"
    return WELL


def flatten(subckts, name, nets, path, out, top):
    """The devices of one subcircuit call as CDL lines, with nets named from the top."""
    elements = subckts[name][1]
    for number, fields in elements:
        model_index = next((i for i, field in enumerate(fields) if "=" in field), len(fields)) - 1
        model = fields[model_index].lower()
        terminals = [nets.get(net.lower(), path + net.lower()) for net in fields[1:model_index]]
        if model in PRIMITIVES:
            prefix, count = PRIMITIVES[model]
            if len(terminals) != count:
                raise ValueError(f"line {number}: {fields[0]} has {len(terminals)} nets, {model} takes {count}")
            supply, body = BODIES.get(model, (None, None))
            if body and terminals[-1].lower() == supply:
                terminals[-1] = well_of(top, path) if body == WELL else body
            values = fields[model_index + 1:]
            comment = next((index for index, value in enumerate(values) if value.startswith(";")), len(values))
            values, comment = values[:comment], values[comment:]
            reads = DECK_READS.get((name, fields[0].lower()))
            if reads:
                values = [value for value in values if value.split("=")[0].lower() not in reads]
                values += [f"{key}={value}" for key, value in reads.items()]
            out.append(" ".join([prefix + path + fields[0]] + terminals + [fields[model_index]] + values + comment))
        elif model in subckts:
            if model_index != len(fields) - 1:
                raise ValueError(f"line {number}: {fields[0]} passes parameters to {model}")
            inner = subckts[model][0]
            if len(terminals) != len(inner):
                raise ValueError(f"line {number}: {fields[0]} has {len(terminals)} nets, {model} takes {len(inner)}")
            flatten(subckts, model, dict(zip((port.lower() for port in inner), terminals)), path + fields[0] + ".", out,
                    top)
        else:
            raise ValueError(f"line {number}: {fields[0]} calls {model}, which is neither a kit model nor a subcircuit")


def drawn_only(subckts, top):
    """Drawn-only cells of a top: its own list, or for an assembled top those of each block it places."""
    if top in DRAWN_ONLY:
        return DRAWN_ONLY[top]
    if top.lower() not in ASSEMBLED:
        raise ValueError(f"layout/klayout_lvs.py lists no drawn-only cells for {top}")
    cells = []
    for number, fields in subckts[top.lower()][1]:
        block = fields[-1]
        if block not in DRAWN_ONLY:
            raise ValueError(f"line {number}: {fields[0]} places {block}, which has no drawn-only list")
        inner = [port.lower() for port in subckts[block.lower()][0]]
        outer = dict(zip(inner, fields[1:-1]))
        for name, count, nets, model, reason in DRAWN_ONLY[block]:
            mapped = []
            for net in nets.split():
                if net == SUBSTRATE:
                    mapped.append(net)
                elif net == WELL:
                    mapped.append(f"{fields[0]}.{WELL}")
                elif net.lower() in outer:
                    mapped.append(outer[net.lower()])
                else:
                    mapped.append(f"{fields[0]}.{net}")
            cells.append((f"{name}_{fields[0]}_", count, " ".join(mapped), model, f"{block}: {reason}"))
    return cells


def reference(schematic, top):
    """The schematic flattened into the kit's CDL form, with the drawn cells it leaves out."""
    subckts = read_subckts(schematic)
    if top.lower() not in subckts:
        raise ValueError(f"{schematic} has no subcircuit {top}")
    extra = drawn_only(subckts, top)
    ports = subckts[top.lower()][0]
    out = [f"* written by make klayout-lvs (layout/klayout_lvs.py) from {schematic}, top {top}",
           f".subckt {top} {' '.join(ports)}"]

    # the schematic, its bodies on the kit's substrate and well nets
    flatten(subckts, top.lower(), {port.lower(): port for port in ports}, "", out, top)

    # drawn cells that the schematic leaves out
    for name, count, nets, model, reason in extra:
        out.append(f"* {reason}")
        out += [f"{name}{index} {nets} {model}" for index in range(1, count + 1)]
    out.append(f".ends {top}")
    return "\n".join(out) + "\n.end\n"


def verdict(log_path):
    """The deck's match or mismatch line, or None when the log has neither."""
    if not log_path.is_file():
        return None
    text = log_path.read_text(errors="replace")
    if MISMATCH in text:
        return "mismatch"
    if MATCH in text:
        return "match"
    return None


def counts(side):
    return ", ".join(f"{name} {count}" for name, count in sorted(side.items())) or "none"


def summary(lvsdb):
    """Unmatched nets and devices of each side, by device class, from the deck's database."""
    import klayout.db

    database = klayout.db.LayoutVsSchematic()
    database.read(str(lvsdb))
    xref = database.xref()
    lines = []
    for pair in xref.each_circuit_pair():
        layout_name = pair.first().name if pair.first() else "-"
        schematic_name = pair.second().name if pair.second() else "-"
        nets = [net for net in xref.each_net_pair(pair) if str(net.status()) != "Match"]
        layout_only, schematic_only, unequal = {}, {}, {}
        for device in xref.each_device_pair(pair):
            status = str(device.status())
            if status == "Match":
                continue
            if device.first() is None:
                side = schematic_only
            elif device.second() is None:
                side = layout_only
            else:
                side = unequal
            name = (device.first() or device.second()).device_class().name.lower()
            side[name] = side.get(name, 0) + 1
        lines.append(f"{layout_name} against {schematic_name}: {pair.status()}, {len(nets)} nets unmatched")
        lines.append(f"  devices in the layout only: {counts(layout_only)}")
        lines.append(f"  devices in the schematic only: {counts(schematic_only)}")
        lines.append(f"  devices paired with unequal parameters or nets: {counts(unequal)}")

    # the deck's errors and warnings, a port mismatch among them, which the Python API does not list
    for severity, text in MESSAGE.findall(lvsdb.read_text(errors="replace")):
        text = text.replace("\\", "")
        lines.append(f"  {'error' if severity == 'E' else 'warning'}: {text}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Run the kit's KLayout LVS deck on one drawn block")
    parser.add_argument("--gds", default="build/gds/lna_core.gds")
    parser.add_argument("--schematic", default="circuits/lna_core.spice")
    parser.add_argument("--top", default="lna_core")
    parser.add_argument("--out", default="build/klayout_lvs")
    args = parser.parse_args()

    gds = ROOT / args.gds
    out = (ROOT / args.out).resolve()
    if (ROOT / "build") not in out.parents:
        print(f"klayout-lvs: {args.top} NOT RUN: {args.out} is not a folder under build/")
        return 1
    runner = DECK / "run_lvs.py"
    for needed in (gds, runner, DECK / "sg13g2.lvs"):
        if not needed.is_file():
            print(f"klayout-lvs: {args.top} NOT RUN: {needed} is missing")
            return 1

    # start from an empty folder so that no earlier log can give the verdict
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)

    # write the reference netlist
    netlist = out / f"{args.top}.cdl"
    try:
        netlist.write_text(reference(args.schematic, args.top))
    except ValueError as error:
        print(f"klayout-lvs: {args.top} NOT RUN: {error}")
        return 1
    print(f"klayout-lvs: reference netlist {shown(netlist)}", flush=True)

    # run the kit's deck
    command = [sys.executable, str(runner), f"--layout={gds}", f"--netlist={netlist}",
               f"--run_dir={out}", f"--topcell={args.top}", "--run_mode=flat"]
    print("klayout-lvs: " + " ".join(command), flush=True)
    start = time.monotonic()
    with open(out / "run_lvs.out", "w") as transcript:
        code = subprocess.run(command, cwd=out, stdout=transcript, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start

    # summarise the cross-reference, then give the deck's own verdict
    log = out / f"{gds.stem}.log"
    lvsdb = out / f"{gds.stem}.lvsdb"
    where = f"{shown(log)}, {seconds:.0f} s"
    if code != 0:
        print(f"klayout-lvs: {args.top} NOT RUN: run_lvs.py exited with {code} ({shown(out / 'run_lvs.out')})")
        return 1
    if not lvsdb.is_file():
        print(f"klayout-lvs: {args.top} NOT RUN: the deck wrote no {shown(lvsdb)}")
        return 1
    for line in summary(lvsdb):
        print("klayout-lvs: " + line)
    print(f"klayout-lvs: view with klayout {shown(gds)} -mn {shown(lvsdb)}", flush=True)
    result = verdict(log)
    if result == "match":
        print(f"klayout-lvs: {args.top} MATCH, the kit's deck says '{MATCH}' ({where})")
        return 0
    if result == "mismatch":
        print(f"klayout-lvs: {args.top} MISMATCH, the kit's deck says '{MISMATCH}' ({where})")
        return 1
    print(f"klayout-lvs: {args.top} UNDECIDED: no match or mismatch line in {shown(log)}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
