"""Time step and tolerances of the two-tone benches"""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import pathlib
import re
import shlex
import shutil
import sys

from records import rst
from tinsel import spice
from tinsel.measure import MeasureError, iip3_dbm, read_wrdata

ROOT = spice.ROOT
CSV = ROOT / "doc" / "twotone_numerics.csv"
RST = ROOT / "doc" / "twotone_numerics.rst"
FOLDER = ROOT / "build" / "h_numerics"

F1, F2 = 880e6, 920e6
PIN_DBM = -25.0
AGREE_DB = 0.2
CORNERS = ("tt", "ss_cold")
SEEDS = (1, 2)

FIELDS = (
    "setting", "bench", "corner", "start_ns", "stop_ns", "iip3_dbm", "iip3_on_dbm", "iip3_off_dbm",
    "ds_gain_db", "worst_delta_db", "cpu_s", "points", "status",
)
FIGURES = {"twotone": ("iip3_dbm",), "dsgain": ("iip3_on_dbm", "iip3_off_dbm", "ds_gain_db")}
OUTPUTS = {"twotone": ("vod",), "dsgain": ("vod", "vod_off")}


@dataclasses.dataclass(frozen=True)
class Setting:
    name: str
    step_ps: float
    stop_ns: float
    options: str
    window: tuple
    check: tuple = ()

    def tolerances(self):
        fields = dict(item.split("=") for item in self.options.split())
        return fields["method"], f"{fields['reltol']}, {fields['vntol']}, {fields['abstol']}"

    def tran(self):
        return f"tran {self.step_ps:g}p {self.stop_ns:g}n 0 {self.step_ps:g}p"


TIGHT = "method=gear reltol=1e-5 vntol=1n abstol=1e-13"
LOOSE = "method=gear reltol=1e-4 vntol=1n abstol=1e-13"
COARSE = "method=gear reltol=1e-5 vntol=1u abstol=1e-12"
TRAP = "method=trap reltol=1e-5 vntol=1n abstol=1e-13"
TRAP_LOOSE = "method=trap reltol=1e-4 vntol=1n abstol=1e-13"

# The reference is the deck before this study. Each later setting changes the step,
# the span, the method or the tolerances, and check names extra windows of the same run.
SETTINGS = (
    Setting("reference", 10, 350, TIGHT, (250, 350), ((100, 150), (125, 175), (150, 200), (150, 250), (175, 225), (300, 350))),
    Setting("5p_350n", 5, 350, TIGHT, (250, 350), ((150, 250),)),
    Setting("10p_250n", 10, 250, TIGHT, (150, 250), ((200, 250),)),
    Setting("10p_225n", 10, 225, TIGHT, (175, 225), ((200, 225),)),
    Setting("10p_200n", 10, 200, TIGHT, (150, 200), ((175, 200),)),
    Setting("10p_250n_reltol1e-4", 10, 250, LOOSE, (150, 250), ((200, 250),)),
    Setting("12.5p_250n", 12.5, 250, TIGHT, (150, 250), ((200, 250),)),
    Setting("15p_250n", 15, 250, TIGHT, (150, 250), ((200, 250),)),
    Setting("15p_250n_reltol1e-4", 15, 250, LOOSE, (150, 250), ((200, 250),)),
    Setting("20p_250n", 20, 250, TIGHT, (150, 250), ((200, 250),)),
    Setting("20p_250n_reltol1e-4", 20, 250, LOOSE, (150, 250), ((200, 250),)),
    Setting("25p_250n", 25, 250, TIGHT, (150, 250), ((200, 250),)),
    Setting("25p_250n_reltol1e-4", 25, 250, LOOSE, (150, 250), ((200, 250),)),
    Setting("25p_250n_vntol1u", 25, 250, COARSE, (150, 250), ((200, 250),)),
    Setting("25p_225n", 25, 225, TIGHT, (175, 225), ((200, 225),)),
    Setting("50p_250n", 50, 250, TIGHT, (150, 250), ((200, 250),)),
    Setting("20p_250n_trap", 20, 250, TRAP, (150, 250), ((200, 250),)),
    Setting("25p_250n_trap", 25, 250, TRAP, (150, 250), ((200, 250),)),
    Setting("25p_250n_trap_reltol1e-4", 25, 250, TRAP_LOOSE, (150, 250), ((200, 250),)),
    Setting("25p_225n_trap", 25, 225, TRAP, (175, 225), ((200, 225),)),
    Setting("25p_200n_trap", 25, 200, TRAP, (150, 200), ((175, 200),)),
    Setting("25p_200n_trap_reltol1e-4", 25, 200, TRAP_LOOSE, (150, 200), ((175, 200),)),
    Setting("25p_175n_trap_reltol1e-4", 25, 175, TRAP_LOOSE, (125, 175), ((150, 175),)),
    Setting("31.25p_250n_trap", 31.25, 250, TRAP, (150, 250), ((200, 250),)),
    Setting("40p_250n_trap", 40, 250, TRAP, (150, 250), ((200, 250),)),
    Setting("50p_250n_trap", 50, 250, TRAP, (150, 250), ((200, 250),)),
)
BY_NAME = {setting.name: setting for setting in SETTINGS}


class NumericsError(RuntimeError):
    pass


def snapshot(folder):
    """Circuits frozen for the study, with includes that point into the copy."""
    raw = folder / "snapshot"
    if not raw.is_dir():
        raw.mkdir(parents=True)
        for path in sorted((ROOT / "circuits").glob("*.spice")):
            shutil.copy2(path, raw / path.name)
        shutil.copy2(ROOT / "benches" / "fixture.spice", raw / "fixture.spice")
        print(f"numerics: copied circuits into {raw}")

    # point every project include at the copy, so that edits in circuits/ never leak in
    resolved = folder.resolve() / "resolved"
    resolved.mkdir(exist_ok=True)
    for path in sorted(raw.glob("*.spice")):
        (resolved / path.name).write_text(resolve(path.read_text(), resolved))
    return resolved


def resolve(text, resolved):
    pattern = re.compile(r"^(\.include\s+)(?:circuits|benches)/(\S+)\s*$", re.MULTILINE | re.IGNORECASE)

    def swap(match):
        target = resolved / match.group(2)
        if not target.name.endswith(".spice"):
            raise NumericsError(f"include of {match.group(2)} is not a circuit file")
        return f"{match.group(1)}{target}"

    return pattern.sub(swap, text)


def deck_body(bench, setting, resolved):
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]

    # swap the transient and options lines
    tran = re.compile(r"^tran\s.*$", re.MULTILINE)
    options = re.compile(r"^\.options\s.*$", re.MULTILINE)
    for pattern, what in ((tran, "tran"), (options, ".options")):
        if len(pattern.findall(body)) != 1:
            raise NumericsError(f"benches/{bench}.sp: no single '{what}' line to set")
    body = tran.sub(setting.tran(), body)
    body = options.sub(f".options {setting.options}", body)

    # print the CPU time, which the benches themselves leave out
    if body.count(".endc") != 1:
        raise NumericsError(f"benches/{bench}.sp: no single '.endc' line")
    body = body.replace(".endc", "rusage time\n.endc")
    return resolve(body, resolved)


def count_points(bench, workdir):
    """Accepted time points of a run, from the rows of its waveform."""
    path = workdir / f"{bench}.txt"
    if not path.is_file():
        return math.nan
    with open(path) as handle:
        return float(sum(1 for line in handle if line.strip()) - 1)


def measure(bench, path, start_ns, stop_ns):
    data = read_wrdata(path, OUTPUTS[bench])
    window = (start_ns * 1e-9, stop_ns * 1e-9)
    results = [iip3_dbm(data["time"], data[name], F1, F2, PIN_DBM, *window).iip3_dbm for name in OUTPUTS[bench]]
    if bench == "twotone":
        return {"iip3_dbm": results[0]}
    return {"iip3_on_dbm": results[0], "iip3_off_dbm": results[1], "ds_gain_db": results[0] - results[1]}


def label(corner, seed):
    return corner if seed is None else f"{corner} seed {seed}"


def simulate(bench, setting, corner, seed, folder, resolved):
    """One run; returns a row for its window and one for each check window."""
    workdir = folder / "runs" / f"{bench}.{setting.name}.{label(corner, seed).replace(' ', '_')}"
    base = {"setting": setting.name, "bench": bench, "corner": label(corner, seed), "cpu_s": math.nan, "points": math.nan}
    try:
        log = spice.run(deck_body(bench, setting, resolved), workdir, corner, mismatch=seed is not None, seed=seed)
    except (spice.SpiceError, NumericsError, OSError) as error:
        return [dict(base, start_ns=setting.window[0], stop_ns=setting.window[1], status="failed: " + str(error))]
    cpu = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    base["cpu_s"] = float(cpu.group(1)) if cpu else math.nan
    base["points"] = count_points(bench, workdir)
    rows = []
    for number, (start, stop) in enumerate((setting.window, *setting.check)):
        row = dict(base, start_ns=start, stop_ns=stop, status="ok" if number == 0 else "check window")
        if not cpu:
            row["status"] = "failed: no 'Total analysis time' in the log"
        try:
            row.update(measure(bench, workdir / f"{bench}.txt", start, stop))
        except MeasureError as error:
            row["status"] = "failed: " + str(error)
        rows.append(row)
    return rows


def compare(rows):
    """Worst figure difference of each row against the reference's own window, same bench and corner."""
    reference = {
        (row["bench"], row["corner"]): row
        for row in rows
        if row["setting"] == "reference" and row["status"] == "ok"
    }
    for row in rows:
        anchor = reference.get((row["bench"], row["corner"]))
        figures = FIGURES[row["bench"]]
        if anchor is None or any(name not in row for name in figures):
            row["worst_delta_db"] = math.nan
            continue
        row["worst_delta_db"] = max(abs(row[name] - anchor[name]) for name in figures)


def agrees(rows, name, bench):
    """True when a setting's main row lies within AGREE_DB of the reference at every corner that both ran."""
    picked = [row for row in rows if row["setting"] == name and row["bench"] == bench and row["status"] == "ok"]
    anchors = {row["corner"] for row in rows if row["setting"] == "reference" and row["bench"] == bench and row["status"] == "ok"}
    corners = {row["corner"] for row in picked}
    if not set(CORNERS) <= corners or not corners <= anchors:
        return False
    return all(row["worst_delta_db"] <= AGREE_DB for row in picked)


def text(value, digits):
    return "" if isinstance(value, float) and math.isnan(value) else f"{value:.{digits}f}"


def write_csv(rows, command):
    lines = [f"# generated by {command}", ",".join(FIELDS)]
    for row in rows:
        values = [row["setting"], row["bench"], row["corner"], f"{row['start_ns']:g}", f"{row['stop_ns']:g}"]
        values += [text(row.get(name, math.nan), 3) for name in FIELDS[5:10]]
        values.append(text(row["cpu_s"], 1))
        values.append(text(row["points"], 0))
        values.append(row["status"].replace(",", ";"))
        lines.append(",".join(values))
    CSV.write_text("\n".join(lines) + "\n")
    print(f"numerics: wrote {CSV.relative_to(ROOT)}")


def read_csv():
    lines = [line for line in CSV.read_text().splitlines() if not line.startswith("#")]
    rows = []
    for record in csv.DictReader(lines):
        row = {"setting": record["setting"], "bench": record["bench"], "corner": record["corner"], "status": record["status"]}
        row["start_ns"], row["stop_ns"] = float(record["start_ns"]), float(record["stop_ns"])
        for name in FIELDS[5:11]:
            if record[name]:
                row[name] = float(record[name])
        row["cpu_s"] = row.get("cpu_s", math.nan)
        row["points"] = float(record["points"]) if record.get("points") else math.nan
        rows.append(row)
    return rows


def write_rst(rows, chosen, command):
    def find(name, bench, corner, window=None):
        setting = BY_NAME[name]
        window = window or setting.window
        for row in rows:
            if (row["setting"], row["bench"], row["corner"]) == (name, bench, corner) and (row["start_ns"], row["stop_ns"]) == window:
                return row
        return None

    def figure(row, name, digits=2):
        if row is None:
            return ""
        if row["status"] not in ("ok", "check window"):
            return "failed"
        return text(row.get(name, math.nan), digits)

    ran = [setting for setting in SETTINGS if any(row["setting"] == setting.name for row in rows)]
    lines = [
        "Two-tone time step and span",
        "===========================",
        "",
        "The twotone and dsgain testbenches read IIP3 from one long transient over whole periods of the",
        "40 MHz tone spacing, and they take most of the CPU time of a sign-off run. The settings below",
        "were run on one frozen copy of the circuits at tt and ss_cold, and IIP3 was read with the same",
        "measurement as the post scripts. A setting agrees when every figure lies within",
        f"{AGREE_DB} dB of the reference, which is the deck as it stood before this study (gear with a",
        "maximum step of 10 ps, 350 ns, and a window from 250 to 350 ns). CPU time is ngspice's total",
        "analysis time of one run. It varies by about a fifth from run to run on a shared machine, so the",
        "count of accepted time points ranks the settings.",
        "",
    ]
    if chosen:
        setting = BY_NAME[chosen]
        method, tolerances = setting.tolerances()
        lines += [
            f"The testbenches use the setting {chosen}, the cheapest one that agrees at both corners: {method}",
            f"with a maximum step of {setting.step_ps:g} ps, reltol, vntol and abstol of {tolerances}, a",
            f"transient of {setting.stop_ns:g} ns and IIP3 read from {setting.window[0]:g} to {setting.window[1]:g} ns.",
            "If you move the window, pass it to the post scripts as ``--start-ns`` and ``--stop-ns`` in the",
            "sign-off configuration.",
            "",
        ]
    else:
        lines += ["No setting other than the reference agrees at both corners, so the testbenches keep it.", ""]
    lines += [
        "With gear the figures drift as the maximum step grows, as expected of its numerical damping,",
        "while trap holds them to a coarser step. Where the truncation check cuts some of the steps, the",
        "time grid turns uneven and IM3 rises far above its true level. Such a run shows a change of",
        "several dB together with more time points than the span divided by the step.",
        "",
    ]

    # twotone table
    header = ["Setting", "Step (ps)", "Stop (ns)", "Window (ns)", "Method", "reltol, vntol, abstol"]
    header += ["tt (dBm)", "Change (dB)", "ss_cold (dBm)", "Change (dB)", "Points", "CPU tt (s)", "CPU ss_cold (s)"]
    table = []
    for setting in ran:
        cells = [setting.name, f"{setting.step_ps:g}", f"{setting.stop_ns:g}", f"{setting.window[0]:g} to {setting.window[1]:g}", *setting.tolerances()]
        found = [find(setting.name, "twotone", corner) for corner in CORNERS]
        if not any(found):
            continue
        for row in found:
            cells += [figure(row, "iip3_dbm"), figure(row, "worst_delta_db")]
        cells.append(text(found[0]["points"], 0) if found[0] else "")
        cells += [text(row["cpu_s"], 0) if row else "" for row in found]
        table.append(cells)
    lines += ["IIP3 of the twotone testbench", "-----------------------------", ""]
    lines += rst.grid(header, table)

    # window check
    checks = [BY_NAME["reference"]] + ([BY_NAME[chosen]] if chosen else [])
    table = []
    for setting in checks:
        for window in (setting.window, *setting.check):
            cells = [setting.name, f"{window[0]:g} to {window[1]:g}"]
            cells += [figure(find(setting.name, "twotone", corner, window), "iip3_dbm", 3) for corner in CORNERS]
            table.append(cells)
    lines += [
        "",
        "Settling of the bias",
        "--------------------",
        "",
        "The tones start at 0 ns, and the gate feeds of the main and auxiliary gates (84 ns and 42 ns)",
        "set how long the bias takes to settle under them. The same runs read over other windows show",
        "how far IIP3 still moves late in the run.",
        "",
    ]
    lines += rst.grid(["Setting", "Window (ns)", *[f"IIP3 {corner} (dBm)" for corner in CORNERS]], table)

    # dsgain table
    table = []
    for setting in ran:
        for corner in CORNERS:
            row = find(setting.name, "dsgain", corner)
            if row is None:
                continue
            cells = [setting.name, corner, f"{setting.window[0]:g} to {setting.window[1]:g}"]
            cells += [figure(row, name) for name in ("iip3_on_dbm", "iip3_off_dbm", "ds_gain_db", "worst_delta_db")]
            cells.append(text(row["cpu_s"], 0))
            table.append(cells)
    if table:
        lines += ["", "Figures of the dsgain testbench", "-------------------------------", ""]
        header = ["Setting", "Corner", "Window (ns)", "On (dBm)", "Off (dBm)", "Gain (dB)", "Worst change (dB)", "CPU (s)"]
        lines += rst.grid(header, table)

    # other corners and mismatch samples
    table = []
    for row in rows:
        if row["corner"] not in CORNERS and row["status"] != "check window":
            cells = [row["setting"], row["bench"], row["corner"], figure(row, "iip3_dbm" if row["bench"] == "twotone" else "iip3_on_dbm")]
            cells += [figure(row, "worst_delta_db"), text(row["cpu_s"], 0)]
            table.append(cells)
    if table:
        lines += ["", "Other corners and mismatch samples", "----------------------------------", ""]
        lines += rst.grid(["Setting", "Testbench", "Corner", "IIP3 (dBm)", "Worst change (dB)", "CPU (s)"], table)

    lines += ["", f"The CSV beside this page holds every row, and was generated by ``{command}``."]
    RST.write_text("\n".join(lines) + "\n")
    print(f"numerics: wrote {RST.relative_to(ROOT)}")


def choose(rows):
    """Setting with the fewest time points whose twotone and dsgain rows agree at every corner.

    CPU seconds vary by a fifth from run to run on a shared machine, while the count of accepted
    time points is exact and sets the work of a run whose step stays at its maximum. A tie goes
    to the setting that lies closer to the reference."""
    benches = {row["bench"] for row in rows if row["setting"] == "reference"}
    best = None
    for setting in SETTINGS[1:]:
        if not all(agrees(rows, setting.name, bench) for bench in benches):
            continue
        picked = [row for row in rows if row["setting"] == setting.name and row["corner"] in CORNERS and row["status"] == "ok"]
        cost = (sum(row["points"] for row in picked), max(row["worst_delta_db"] for row in picked))
        if best is None or cost < best[1]:
            best = (setting.name, cost)
    return best[0] if best else None


def run_cases(cases, folder, resolved, jobs, rows):
    """Simulate (bench, setting, corner, seed) cases a few at a time, adding their rows."""
    print(f"numerics: {len(cases)} runs, {jobs} at a time")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, bench, setting, corner, seed, folder, resolved) for bench, setting, corner, seed in cases]
        for future in concurrent.futures.as_completed(futures):
            for row in future.result():
                figures = ", ".join(f"{name} {row[name]:.3f}" for name in FIGURES[row["bench"]] if name in row)
                print(
                    f"numerics: {row['bench']} {row['setting']} {row['corner']} window {row['start_ns']:g} to "
                    f"{row['stop_ns']:g} ns, {figures or row['status']}, {row['cpu_s']:.1f} s CPU"
                )
                rows.append(row)


def study(folder, resolved, jobs):
    """Every setting on twotone, the agreeing ones on dsgain, then the choice at the other corners."""
    rows = []

    # sweep every setting on the twotone testbench
    run_cases([("twotone", setting, corner, None) for setting in SETTINGS for corner in CORNERS], folder, resolved, jobs, rows)
    compare(rows)

    # repeat the agreeing settings on the dsgain testbench
    agreeing = [setting for setting in SETTINGS if setting.name == "reference" or agrees(rows, setting.name, "twotone")]
    run_cases([("dsgain", setting, corner, None) for setting in agreeing for corner in CORNERS], folder, resolved, jobs, rows)
    compare(rows)
    chosen = choose(rows)

    # check the reference and the choice at the other corners and on mismatch samples
    picks = [BY_NAME["reference"]] + ([BY_NAME[chosen]] if chosen else [])
    others = [corner for corner in spice.corners() if corner not in CORNERS]
    cases = [("twotone", setting, corner, None) for setting in picks for corner in others]
    cases += [("twotone", setting, corner, seed) for setting in picks for seed in SEEDS for corner in CORNERS]
    run_cases(cases, folder, resolved, jobs, rows)
    return rows


def main():
    parser = argparse.ArgumentParser(description="two-tone figures and CPU time against time step, span and tolerances")
    parser.add_argument("--setting", action="append", choices=list(BY_NAME), help="run only these settings; repeat for several")
    parser.add_argument("--bench", action="append", choices=sorted(FIGURES), help="with --setting; repeat for both, default twotone")
    parser.add_argument("--corner", action="append", choices=sorted(spice.corners()), help="with --setting; default tt and ss_cold")
    parser.add_argument("--seed", type=int, action="append", default=[], help="with --setting, run this mismatch sample in place of the nominal models")
    parser.add_argument("--keep", action="store_true", help="with --setting, add to the rows of doc/twotone_numerics.csv instead of starting afresh")
    parser.add_argument("--rewrite", action="store_true", help="run nothing; rewrite both documents from the rows of doc/twotone_numerics.csv")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at a time, one ngspice thread each")
    parser.add_argument("--folder", default=str(FOLDER), help="folder for the snapshot and the runs, given as --folder=PATH")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if not args.setting and (args.bench or args.corner or args.seed or args.keep):
        parser.error("--bench, --corner, --seed and --keep need --setting")
    folder = pathlib.Path(args.folder)
    options = [arg for arg in sys.argv[1:] if not arg.startswith("--folder=")]
    command = "python3 -m records.numerics " + shlex.join(options)

    # rewrite the documents alone
    if args.rewrite:
        rows = read_csv()
        command = CSV.read_text().splitlines()[0].removeprefix("# generated by ")
        return report(rows, command)

    # freeze the circuits
    resolved = snapshot(folder)
    if not args.setting:
        return report(study(folder, resolved, args.jobs), command)

    # run chosen settings, on top of the earlier rows with --keep
    names = args.setting
    benches = args.bench or ["twotone"]
    places = [(corner, seed) for seed in args.seed or [None] for corner in args.corner or CORNERS]
    rows = []
    if args.keep and CSV.exists():
        fresh = {(name, bench, label(corner, seed)) for name in names for bench in benches for corner, seed in places}
        rows = [row for row in read_csv() if (row["setting"], row["bench"], row["corner"]) not in fresh]
        command = "; ".join([CSV.read_text().splitlines()[0].removeprefix("# generated by "), command])
    cases = [(bench, BY_NAME[name], corner, seed) for bench in benches for name in names for corner, seed in places]
    run_cases(cases, folder, resolved, args.jobs, rows)
    return report(rows, command)


def report(rows, command):
    """Compare with the reference, pick the cheapest agreeing setting and write both documents."""
    order = {name: index for index, name in enumerate(BY_NAME)}
    ranks = list(spice.corners())
    rows.sort(
        key=lambda row: (
            row["bench"] != "twotone", order[row["setting"]], " seed " in row["corner"], ranks.index(row["corner"].split()[0]),
            row["corner"], row["status"] != "ok", row["start_ns"],
        )
    )
    compare(rows)
    chosen = choose(rows)
    write_csv(rows, command)
    write_rst(rows, chosen, command)
    print(f"numerics: chosen setting {chosen or 'none (reference kept)'}")
    failed = [row for row in rows if row["status"].startswith("failed")]
    if failed:
        print(f"numerics: {len(failed)} of {len(rows)} rows failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
