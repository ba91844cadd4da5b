"""Window depth on test copies with one path removed"""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import re
import shlex
import shutil
import sys

from records import op, rst
from tinsel import spice
from tinsel.measure import MeasureError, iip3_dbm, read_wrdata

ROOT = spice.ROOT
CSV = ROOT / "doc" / "cancellation.csv"
RST = ROOT / "doc" / "cancellation.rst"

CORNERS = ("ss_hot", "ff_hot")
F1, F2 = 880e6, 920e6
PIN_DBM = -25.0
START, STOP = 125e-9, 175e-9


# coarse VBA grid a corner, then two refinements about the best point
GRID = {
    "tt": (0.16, 0.40),
    "ss_cold": (0.25, 0.49),
    "ss_hot": (0.16, 0.40),
    "ff_cold": (0.16, 0.40),
    "ff_hot": (0.06, 0.30),
}
COARSE_STEP = 0.03

# VBA from lna_bias_aux itself
REPLICA = -1.0
REFINE_STEPS = (0.01, 0.005)

FIELDS = ("kind", "variant", "corner", "vba_v", "iip3_dbm", "fund_dbv", "im3_dbv", "status")

# Test copies only: each replaces one path with ideal elements. None of this enters circuits/.
CMSHORT = """
* test element: a series RLC on the common mode alone, 1 ohm at f0 with a Q of 20
.subckt test_cmshort p n vss f0=1e9
ESP a vss p vss 0.5
ESN b a n vss 0.5
LB b c {20/(2*3.14159265*f0)}
CB c d {1/(20*2*3.14159265*f0)}
RB d vss 1
GP p vss d vss 1
GN n vss d vss 1
.ends test_cmshort
"""

IDEAL_CASCODE = """* test copy: ideal cascode, the drains held at their rest voltage and the current passed on
.subckt lna_cascode dp dn outp outn vcas vss
VHP dp vss {vdrain}
FP outp vss VHP -1
VHN dn vss {vdrain}
FN outn vss VHN -1
.ends lna_cascode
"""


HELD_DRAINS = """* test copy: drains held at their rest voltage, the current fed into the real cascode's source
.subckt lna_cascode dp dn outp outn vcas vss
VHP dp vss {vdrain}
FP sp vss VHP -1
VHN dn vss {vdrain}
FN sn vss VHN -1
"""


def cm_short(nodes, f0):
    """lna_core with the common mode of each node pair shorted near f0."""

    def edit(files):
        core = files["lna_core.spice"]
        lines = [f"XT{index} {p} {n} vss test_cmshort f0={f0:g}" for index, (p, n) in enumerate(nodes)]
        core = core.replace(".ends lna_core", "\n".join(lines) + "\n.ends lna_core")
        files["lna_core.spice"] = CMSHORT + core

    return edit


def ideal_cascode(files):
    files["lna_cascode.spice"] = IDEAL_CASCODE


def held_drains(files):
    text = files["lna_cascode.spice"]
    body = [line.replace(" dp vss ", " sp vss ").replace(" dn vss ", " sn vss ") for line in text.splitlines() if line.startswith("XM2")]
    if len(body) != 20:
        raise RuntimeError("lna_cascode.spice: expected 20 cascode units")
    files["lna_cascode.spice"] = HELD_DRAINS + "\n".join(body) + "\n.ends lna_cascode\n"


def cascode_width(factor):
    """Cascode units of factor times the width, at the same finger width."""

    def edit(files):
        text = files["lna_cascode.spice"]
        fingers = round(8 * factor)
        text = text.replace("w=48u l=0.13u ng=8", f"w={6 * fingers}u l=0.13u ng={fingers}")
        files["lna_cascode.spice"] = text

    return edit


def cross_coupled(coupling_um, feed_um):
    """Cascode gates fed apart through rppd and cross-coupled to the other half's drain by cap_cmim."""

    def edit(files):
        text = files["lna_cascode.spice"]
        text = text.replace("outp vcas dp vss", "outp gcp dp vss").replace("outn vcas dn vss", "outn gcn dn vss")
        parts = [
            f"XRGP vcas gcp vss rppd w=0.5u l={feed_um}u",
            f"XRGN vcas gcn vss rppd w=0.5u l={feed_um}u",
            f"XCCP gcp dn cap_cmim w={coupling_um}u l={coupling_um}u",
            f"XCCN gcn dp cap_cmim w={coupling_um}u l={coupling_um}u",
        ]
        files["lna_cascode.spice"] = text.replace(".ends lna_cascode", "\n".join(parts) + "\n.ends lna_cascode")

    return edit


def vcas_raised(step):
    """The core's cascode gates on a forced VCAS, step above the bias block's at rest (make op)."""

    def edit(files):
        core = files["lna_core.spice"]
        core = core.replace("XCAS dp dn outp outn vcas vss lna_cascode", "XCAS dp dn outp outn vcasf vss lna_cascode\nVCASF vcasf vss {vcas_rest+%g}" % step)
        files["lna_core.spice"] = core

    return edit


def drain_held(prefix):
    """One device's drains held at their rest voltage, its current fed into the real cascode node."""

    def edit(files):
        lines = []
        for line in files["lna_gm.spice"].splitlines():
            fields = line.split()
            if fields and fields[0].upper().startswith(prefix + "P"):
                fields[1] = "hp"
            elif fields and fields[0].upper().startswith(prefix + "N"):
                fields[1] = "hn"
            elif fields and fields[0].lower() == ".ends":
                lines += ["VHP hp vss {vdrain}", "FP dp vss VHP -1", "VHN hn vss {vdrain}", "FN dn vss VHN -1"]
            lines.append(" ".join(fields))
        files["lna_gm.spice"] = "\n".join(lines) + "\n"

    return edit


def feedback_open(files):
    text = files["lna_feedback.spice"]
    kept = [line for line in text.splitlines() if not re.match(r"X(RF|CF)[PN]\b", line)]
    if len(kept) != len(text.splitlines()) - 4:
        raise RuntimeError("lna_feedback.spice: expected XRFP, XRFN, XCFP and XCFN")
    files["lna_feedback.spice"] = "\n".join(kept) + "\n"


def aux_width(width, fingers, cina):
    """M1a units and the replica unit of width um in 4.5 um fingers, Cina of cina um a side."""

    def edit(files):
        files["lna_gm.spice"] = replace(files["lna_gm.spice"], "w=36u l=0.25u ng=8", f"w={width}u l=0.25u ng={fingers}", 8)
        files["lna_bias_aux.spice"] = replace(files["lna_bias_aux.spice"], "XM1AR ra vba vss vss sg13_lv_nmos w=36u l=0.25u ng=8",
                                              f"XM1AR ra vba vss vss sg13_lv_nmos w={width}u l=0.25u ng={fingers}")
        for half in ("XCAP gmp gap", "XCAN gmn gan"):
            files["lna_feedback.spice"] = replace(files["lna_feedback.spice"], f"{half} cap_cmim w=36.5u l=36.5u", f"{half} cap_cmim w={cina}u l={cina}u")

    return edit


def main_cascode_bias(device):
    """M1c of the VCAS branch resized, which raises VCAS wherever the supply leaves room."""

    def edit(files):
        files["lna_bias_main.spice"] = replace(files["lna_bias_main.spice"], "XM1C cs cs cf vss sg13_lv_nmos w=10u l=0.13u ng=4", f"XM1C cs cs cf vss sg13_lv_nmos {device}")

    return edit


def tap(width):
    def edit(files):
        files["lna_bias_aux.spice"] = replace(files["lna_bias_aux.spice"], "XMNA pa vbm vss vss sg13_lv_nmos w=0.72u", f"XMNA pa vbm vss vss sg13_lv_nmos w={width}u")

    return edit


def temperature_tap(width, upper_ohm, lower_ohm):
    """The tap in weak inversion, its gate on an rppd divider below VBM, so that its current rises with temperature."""

    def edit(files):
        new = (f"XMNA pa gt vss vss sg13_lv_nmos w={width}u l=0.13u ng=1\n"
               f"XRD1 vbm gt vss rppd w=0.5u l={upper_ohm / 520:.2f}u\nXRD2 gt vss vss rppd w=0.5u l={lower_ohm / 520:.2f}u")
        files["lna_bias_aux.spice"] = replace(files["lna_bias_aux.spice"], "XMNA pa vbm vss vss sg13_lv_nmos w=0.72u l=0.13u ng=1", new)

    return edit


def combine(*edits):
    def edit(files):
        for each in edits:
            each(files)

    return edit


def replace(text, old, new, count=1):
    if text.count(old) != count:
        raise RuntimeError(f"expected {count} of {old!r}, found {text.count(old)}")
    return text.replace(old, new)


GATES = [("gmp", "gmn"), ("gap", "gan")]
OUTPUTS = [("outp", "outn")]
DRAINS = [("dp", "dn")]

# test copies, each with one path removed or held, swept in VBA at the hot corners
TEST_COPIES = {
    "as built": None,
    "ideal cascode": ideal_cascode,
    "drains held, real cascode": held_drains,
    "M1 drains held": drain_held("XM1"),
    "M1a drains held": drain_held("XM1A"),
    "feedback open": feedback_open,
    "gates CM shorted at 40 MHz": cm_short(GATES, 40e6),
    "gates CM shorted at 1.8 GHz": cm_short(GATES, 1.8e9),
    "drains CM shorted at 40 MHz": cm_short(DRAINS, 40e6),
    "drains CM shorted at 1.8 GHz": cm_short(DRAINS, 1.8e9),
    "outputs CM shorted at 1.8 GHz": cm_short(OUTPUTS, 1.8e9),
    "VCAS forced 80 mV higher": vcas_raised(0.08),
}

# design levers, each judged at the VBA that its own lna_bias_aux sets, at every corner
ATTEMPTS = {
    "as built": None,
    "VCAS raised, M1c 5u": main_cascode_bias("w=5u l=0.13u ng=2"),
    "VCAS raised, M1c 2u at L 0.26u": main_cascode_bias("w=2u l=0.26u ng=1"),
    "cascode 2 times wider": cascode_width(2),
    "cascode gates cross-coupled, 2 pF": cross_coupled(36.5, 40),
    "M1a 1.5 times wider, same unit current": aux_width(54, 12, 44.7),
    "M1a 2 times wider, same unit current": aux_width(72, 16, 51.6),
    "M1a 1.5 times wider, same total current": combine(aux_width(54, 12, 44.7), tap(0.48)),
    "tap on VBM less 150 mV, 1.2u": temperature_tap(1.2, 38.8e3, 161e3),
    "tap on VBM less 100 mV, 1.6u": temperature_tap(1.6, 25.9e3, 174e3),
}
ATTEMPT_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
REST = {}

DECK = """* two-tone IIP3 with VBA forced
.include circuits/tinsel_front.spice
.include benches/fixture.spice
.param vba_drive={vba:.4f} vdrain={vdrain} vcas_rest={vcas} etone=25.15m

.subckt tinsel_front_vba RFIP RFIN OUTP OUTN IBIAS EN VDD VSS
XCORE RFIP RFIN OUTP OUTN vbm vcas vba VDD enable_b pre_b VSS lna_core
XBM IBIAS vbm vcas VDD enable VSS lna_bias_main
{aux_bias}
XEN EN enable enable_b pre pre_b VDD VSS lna_enable
XLD OUTP OUTN VDD VSS lna_load
.ends tinsel_front_vba

VDD vdd 0 {{vdd}}
XREF ibias vdd bench_ibias
VENB enb_in 0 0
XDRV enb_in en vdd bench_endrive
VSP1 sp1 0 sin(0 {{etone}} 880meg 0 0 0)
VSP2 sp sp1 sin(0 {{etone}} 920meg 0 0 0)
VSN1 sn1 0 sin(0 {{etone}} 880meg 0 0 180)
VSN2 sn sn1 sin(0 {{etone}} 920meg 0 0 180)
RSP sp rfip 50
RSN sn rfin 50
CLP outp 0 200f
CLN outn 0 200f
XDUT rfip rfin outp outn ibias en vdd 0 tinsel_front_vba

* the twotone bench's integration and window
.options method=trap reltol=1e-4 vntol=1n abstol=1e-13
.control
save v(outp) v(outn)
tran 25p 175n 0 25p
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata cancellation.txt vod
.endc
.end
"""


def slug(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def build_copy(name, edit, folder):
    """circuits/ and benches/ of one test copy."""
    target = folder / "copies" / slug(name)
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(ROOT / "circuits", target / "circuits")
    shutil.copytree(ROOT / "benches", target / "benches")
    if edit:
        files = {path.name: path.read_text() for path in (target / "circuits").glob("*.spice")}
        edit(files)
        for name, text in files.items():
            (target / "circuits" / name).write_text(text)
    return target


def simulate(kind, variant, corner, vba, copy, folder):
    point = "replica" if vba == REPLICA else f"vba{round(vba * 10000):04d}"
    workdir = folder / "runs" / f"{kind}.{slug(variant)}.{corner}.{point}"
    row = {"kind": kind, "variant": variant, "corner": corner, "vba_v": vba, "status": "ok"}
    row.update(iip3_dbm=math.nan, fund_dbv=math.nan, im3_dbv=math.nan)
    try:
        workdir.mkdir(parents=True, exist_ok=True)
        for name in ("circuits", "benches"):
            link = workdir / name
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to((copy / name).resolve(), target_is_directory=True)
        aux = "XBA vbm vcas vba VDD enable_b VSS lna_bias_aux" if vba == REPLICA else "VBA vba VSS {vba_drive}"
        deck = DECK.format(vba=max(vba, 0.0), vdrain=REST["dp"][corner], vcas=REST["VCAS"][corner], aux_bias=aux).split("\n", 1)[1]
        spice.run(deck, workdir, corner)
        data = read_wrdata(workdir / "cancellation.txt", ["vod"])
        result = iip3_dbm(data["time"], data["vod"], F1, F2, PIN_DBM, START, STOP)
    except (spice.SpiceError, MeasureError, OSError) as error:
        row["status"] = "failed: " + str(error).replace(",", ";")
        return row
    row["iip3_dbm"] = result.iip3_dbm
    row["fund_dbv"] = 20 * math.log10(result.fundamental)
    row["im3_dbv"] = 20 * math.log10(result.intermod)
    return row


def run_cases(cases, copies, folder, jobs, rows):
    done = {(row["kind"], row["variant"], row["corner"], round(row["vba_v"], 4)) for row in rows}
    cases = [case for case in dict.fromkeys(cases) if (case[0], case[1], case[2], round(case[3], 4)) not in done]
    if not cases:
        return
    print(f"cancellation: {len(cases)} two-tone runs, {jobs} at a time")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, kind, variant, corner, vba, copies[(kind, variant)], folder) for kind, variant, corner, vba in cases]
        for future in concurrent.futures.as_completed(futures):
            row = future.result()
            state = row["status"] if row["status"] != "ok" else f"IIP3 {row['iip3_dbm']:.2f} dBm"
            where = "replica" if row["vba_v"] == REPLICA else f"VBA {row['vba_v']:.4f} V"
            print(f"cancellation: {row['kind']}, {row['variant']}, {row['corner']}, {where}, {state}")
            rows.append(row)


def pick(rows, kind, variant, corner, vba=None):
    found = [row for row in rows if row["kind"] == kind and row["variant"] == variant and row["corner"] == corner and not math.isnan(row["iip3_dbm"])]
    if vba is None:
        swept = [row for row in found if row["vba_v"] > 0]
        return max(swept, key=lambda row: row["iip3_dbm"]) if swept else None
    found = [row for row in found if row["vba_v"] == vba]
    return found[0] if found else None


def write_csv(rows, command):
    order = {"test copy": list(TEST_COPIES), "attempt": list(ATTEMPTS)}
    lines = [f"# generated by {command}", ",".join(FIELDS)]
    for row in sorted(rows, key=lambda row: (row["kind"], order[row["kind"]].index(row["variant"]), row["corner"], row["vba_v"])):
        vba = "replica" if row["vba_v"] == REPLICA else f"{row['vba_v']:.4f}"
        values = [row["kind"], row["variant"], row["corner"], vba]
        values += ["" if math.isnan(row[name]) else f"{row[name]:.3f}" for name in ("iip3_dbm", "fund_dbv", "im3_dbv")]
        values.append(row["status"])
        lines.append(",".join(values))
    CSV.write_text("\n".join(lines) + "\n")
    print(f"cancellation: wrote {CSV.relative_to(ROOT)}")


def tables(rows, corners):
    lines = ["Window depth of each test copy, VBA forced", ""]
    header = ["Test copy", "Corner", "Grounded (dBm)", "Best (dBm)", "Best VBA (V)", "Depth (dB)"]
    body = []
    for variant in TEST_COPIES:
        for corner in corners:
            top, base = pick(rows, "test copy", variant, corner), pick(rows, "test copy", variant, corner, 0.0)
            if not top or not base:
                body.append([variant, corner, "failed", "", "", ""])
                continue
            body.append([variant, corner, f"{base['iip3_dbm']:.2f}", f"{top['iip3_dbm']:.2f}", f"{top['vba_v']:.3f}", f"{top['iip3_dbm'] - base['iip3_dbm']:.2f}"])
    lines += rst.grid(header, body)
    lines += ["", "IIP3 in dBm and IIP3 gain over the grounded auxiliary in dB of each attempt, at its own replica's VBA", ""]
    header = ["Attempt", *ATTEMPT_CORNERS]
    body = []
    for variant in ATTEMPTS:
        cells = [variant]
        for corner in ATTEMPT_CORNERS:
            at, base = pick(rows, "attempt", variant, corner, REPLICA), pick(rows, "attempt", variant, corner, 0.0)
            cells.append(f"{at['iip3_dbm']:.2f} / {at['iip3_dbm'] - base['iip3_dbm']:.2f}" if at and base else "failed")
        body.append(cells)
    lines += rst.grid(header, body)
    return lines


def main():
    parser = argparse.ArgumentParser(prog="python3 -m records.cancellation", description="window depth on test copies, and design attempts at every corner")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time, one ngspice thread each")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "cancellation"), help="folder for the runs, given as --workdir=PATH")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    corners = list(CORNERS)
    folder = pathlib.Path(args.workdir)
    command = "python3 -m records.cancellation " + shlex.join(arg for arg in sys.argv[1:] if not arg.startswith("--workdir"))

    # take the cascode node and VCAS at rest from the operating-point record, for the copies that hold them
    global REST
    try:
        REST = op.read_record(("dp", "VCAS"))
    except op.OpError as error:
        print(f"cancellation: {error}", file=sys.stderr)
        return 1

    # build each copy once
    copies = {("test copy", name): build_copy(f"test {name}", edit, folder) for name, edit in TEST_COPIES.items()}
    copies.update({("attempt", name): build_copy(f"attempt {name}", edit, folder) for name, edit in ATTEMPTS.items()})

    # sweep the test copies coarse, then refine about the best point
    rows = []
    cases = []
    for variant in TEST_COPIES:
        for corner in corners:
            low, high = GRID[corner]
            count = round((high - low) / COARSE_STEP)
            cases += [("test copy", variant, corner, 0.0)]
            cases += [("test copy", variant, corner, round(low + COARSE_STEP * step, 4)) for step in range(count + 1)]
    cases += [("attempt", variant, corner, vba) for variant in ATTEMPTS for corner in ATTEMPT_CORNERS for vba in (REPLICA, 0.0)]
    run_cases(cases, copies, folder, args.jobs, rows)
    for step in REFINE_STEPS:
        cases = []
        for variant in TEST_COPIES:
            for corner in corners:
                top = pick(rows, "test copy", variant, corner)
                if top:
                    cases += [("test copy", variant, corner, round(top["vba_v"] + sign * step, 4)) for sign in (-1, 1)]
        run_cases(cases, copies, folder, args.jobs, rows)

    write_csv(rows, command)
    lines = tables(rows, corners)
    rst.write_below_text(RST, "Cancellation at every corner", command, lines)
    print(f"cancellation: wrote {RST.relative_to(ROOT)}")
    print("\n".join(lines))
    failed = [row for row in rows if row["status"].startswith("failed")]
    if failed:
        print(f"cancellation: {len(failed)} of {len(rows)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
