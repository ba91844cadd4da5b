"""Benches over the grid of conditions of use"""

import argparse
import concurrent.futures
import csv
import dataclasses
import itertools
import json
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

from records import rst
from tinsel import spice

ROOT = spice.ROOT
CONFIG = ROOT / "signoff" / "tinsel_front.toml"
COMMAND = "python3 -m records.crossings (make crossings)"
TITLE = "Crossings"

# Kit corner and its tag in the condition's name. In cornerRES and cornerCAP, bcs is the low value.
PROCESSES = ("ss", "tt", "ff")
RES = (("bcs", "rlow"), ("wcs", "rhigh"))
CAP = (("bcs", "clow"), ("wcs", "chigh"))
SUPPLIES = ((1.08, "1v08"), (1.32, "1v32"))
TEMPS = ((-40, "cold"), (85, "hot"))

BENCHES = {
    "ac": ("gain_db", "s11_max_db", "peak_mhz"),
    "noise": ("nf_db",),
    "twotone": ("iip3_dbm",),
    "loop_aux": ("pm_deg", "ugf_mhz"),
}
FIGURES = tuple(name for names in BENCHES.values() for name in names)
FIELDS = ("name", "process", "res", "cap", "vdd", "temp", *FIGURES, "status")

# figure, sense, limit, unit, words for the summary
LIMITS = (
    ("gain_db", "min", 10.0, "dB", "Gain"),
    ("nf_db", "max", 5.0, "dB", "Noise figure"),
    ("iip3_dbm", "min", -3.0, "dBm", "IIP3"),
    ("pm_deg", "min", 45.0, "deg", "Phase margin of the auxiliary bias loop"),
)

HEADINGS = {
    "gain_db": "Gain (dB)", "s11_max_db": "S11 (dB)", "peak_mhz": "Peak (MHz)", "nf_db": "NF (dB)",
    "iip3_dbm": "IIP3 (dBm)", "pm_deg": "PM (deg)", "ugf_mhz": "UGF (MHz)",
}
DIGITS = {"peak_mhz": 0, "pm_deg": 1}


class CrossingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Condition:
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: int


def grid():
    conditions = []
    for process, (res, res_tag), (cap, cap_tag), (vdd, vdd_tag), (temp, temp_tag) in itertools.product(
            PROCESSES, RES, CAP, SUPPLIES, TEMPS):
        name = f"{process}_{res_tag}_{cap_tag}_{vdd_tag}_{temp_tag}"
        conditions.append(Condition(name, process, res, cap, vdd, temp))
    return conditions


# Configuration

def load(path, root):
    """A configuration with its included files added in."""
    try:
        with open(path, "rb") as handle:
            own = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None
    includes = own.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load(root / include, root).items():
            add(merged, key, value)
    for key, value in own.items():
        add(merged, key, value)
    return merged


def add(merged, key, value):
    if key not in merged:
        merged[key] = value
    elif isinstance(value, list) and isinstance(merged[key], list):
        merged[key] = merged[key] + value
    elif isinstance(value, dict) and isinstance(merged[key], dict):
        merged[key] = {**merged[key], **value}
    else:
        merged[key] = value


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} as TOML")


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def table_lines(header, table):
    return ["", header] + [f"{toml_key(key)} = {toml_value(value)}" for key, value in table.items()]


def config_text(project, conditions, benches, source):
    """The project's cells, spice options and the chosen benches, with the conditions as the only corners."""
    present = {bench["name"]: bench for bench in project.get("bench", [])}
    missing = [name for name in benches if name not in present]
    if missing:
        raise CrossingError(f"{source} has no bench named {', '.join(missing)}")
    for key in ("kind", "kit", "library"):
        if key not in project:
            raise CrossingError(f"{source} and its included files give no {key}")

    lines = [f"kind = {toml_value(project['kind'])}", f"kit = {toml_value(project['kit'])}", 'name = "crossings"']
    for key in ("vars", "models", "library", "spice"):
        if key in project:
            lines += table_lines(f"[{key}]", project[key])
    for cell in project.get("cell", []):
        lines += table_lines("[[cell]]", cell)
    for name in benches:
        lines += table_lines("[[bench]]", present[name])
    for condition in conditions:
        corner = {"name": condition.name, "process": condition.process, "vdd": condition.vdd, "temp": condition.temp,
                  "res": condition.res, "cap": condition.cap, "hbt": "typ"}
        lines += table_lines("[[corner]]", corner)
    text = "\n".join(lines) + "\n"

    # read it back, so that a value lost in the copy stops the run here
    written = tomllib.loads(text)
    if written["bench"] != [present[name] for name in benches] or written.get("cell", []) != project.get("cell", []):
        raise CrossingError(f"the benches or cells of {source} did not survive the copy")
    return text


# Runs

def parse_figure(log, bench, condition, name):
    """One figure from the lines that signoff sim prints for a bench at a corner."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(condition)}: (.*)$", re.MULTILINE)
    texts = []
    for line in pattern.findall(log):
        for field in line.split():
            key, equals, text = field.partition("=")
            if key == name and equals:
                texts.append(text.rstrip(","))
    if not texts:
        raise CrossingError(f"no {name} in the {bench} lines of {condition}")
    if len(set(texts)) > 1:
        raise CrossingError(f"{bench} {condition} prints {name} as {', '.join(texts)}")
    try:
        value = float(texts[0])
    except ValueError:
        raise CrossingError(f"{bench} {condition}: {name}={texts[0]} is no number") from None
    if not math.isfinite(value):
        raise CrossingError(f"{bench} {condition}: {name} is {texts[0]}")
    return value


def shown(path, root):
    path = path.resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def simulate(config, condition, benches, root, folder):
    out = folder / condition.name
    command = ["signoff", "sim", shown(config, root), *benches, "--corner", condition.name,
               "--samples", "0", "-j", "1", "--out", shown(out, root)]
    started = time.monotonic()
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    wall = time.monotonic() - started
    log_path = folder / f"{condition.name}.log"
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrossingError(f"{condition.name}: signoff sim exited {result.returncode}, see {log_path}")
    try:
        figures = {name: parse_figure(result.stdout, bench, condition.name, name) for bench in benches for name in BENCHES[bench]}
    except CrossingError as error:
        raise CrossingError(f"{error}, see {log_path}") from None
    print(f"crossings: {condition.name} done in {wall:.0f} s", flush=True)
    return figures, wall


# Records

def rows_of(conditions, results):
    rows = []
    for condition in conditions:
        row = dataclasses.asdict(condition)
        figures = results.get(condition.name)
        row.update({name: (figures or {}).get(name) for name in FIGURES})
        row["status"] = "ok" if figures is not None else "failed"
        rows.append(row)
    return rows


def margin(value, sense, limit):
    return value - limit if sense == "min" else limit - value


def worst(rows, figure, sense):
    """The condition of least margin for one figure, over the rows that ran."""
    values = [(row[figure], row["name"]) for row in rows if row["status"] == "ok" and row.get(figure) is not None]
    if not values:
        return None
    value, name = (min if sense == "min" else max)(values, key=lambda item: item[0])
    return name, value


def summary(rows):
    lines = []
    for figure, sense, limit, unit, words in LIMITS:
        found = worst(rows, figure, sense)
        if found is None:
            continue
        name, value = found
        lines.append((words, name, value, f"at {'least' if sense == 'min' else 'most'} {limit:g} {unit}", margin(value, sense, limit), unit))
    return lines


def closest(rows, count):
    """The count conditions of least margin for each figure with a limit."""
    found = {}
    for figure, sense, limit, _, _ in LIMITS:
        ran = [row for row in rows if row["status"] == "ok" and row.get(figure) is not None]
        ran.sort(key=lambda row: margin(row[figure], sense, limit))
        found[figure] = [(row["name"], row[figure], margin(row[figure], sense, limit)) for row in ran[:count]]
    return found


def cell(figure, value):
    return "" if value is None else f"{value:.{DIGITS.get(figure, 2)}f}"


def write_csv(path, rows, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {COMMAND}: signoff sim of {source} at each condition, one thread each\n")
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for row in rows:
            values = ["" if row[name] is None else f"{row[name]:.3f}" for name in FIGURES]
            writer.writerow([row["name"], row["process"], row["res"], row["cap"], f"{row['vdd']:.2f}", row["temp"], *values, row["status"]])


def read_csv(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise CrossingError(f"{path}: {error}") from None
    if not lines or not lines[0].startswith("#"):
        raise CrossingError(f"{path}: no comment line naming its generator")
    records = list(csv.reader(lines[1:]))
    if not records or tuple(records[0]) != FIELDS:
        raise CrossingError(f"{path}: the columns are not {', '.join(FIELDS)}")
    rows = []
    for record in records[1:]:
        if len(record) != len(FIELDS):
            raise CrossingError(f"{path}: row {record[:1]} has {len(record)} fields, not {len(FIELDS)}")
        row = dict(zip(FIELDS, record))
        if row["status"] not in ("ok", "failed"):
            raise CrossingError(f"{path}: {row['name']} has status '{row['status']}'")
        for name in FIGURES:
            try:
                row[name] = float(row[name]) if row[name] else None
            except ValueError:
                raise CrossingError(f"{path}: {row['name']} has {name} '{row[name]}', no number") from None
        rows.append(row)

    # check that each figure is in every row that ran or in none, since a bench runs everywhere or nowhere
    ran = [row for row in rows if row["status"] == "ok"]
    for name in FIGURES:
        holes = [row["name"] for row in ran if row[name] is None]
        if holes and len(holes) != len(ran):
            raise CrossingError(f"{path}: no {name} at {', '.join(holes)}")
    return rows


def write_rst(path, rows, figures, text_from):
    header = ["Condition", "Process", "Res", "Cap", "VDD (V)", "Temp (C)", *(HEADINGS[name] for name in FIGURES)]
    table = []
    for row in rows:
        values = ["failed" if row["status"] != "ok" and name in figures else cell(name, row[name]) for name in FIGURES]
        table.append([row["name"], row["process"], row["res"], row["cap"], f"{row['vdd']:.2f}", str(row["temp"]), *values])
    worst_rows = [[words, limit, name, f"{value:.2f} {unit}", f"{left:+.2f} {unit}"] for words, name, value, limit, left, unit in summary(rows)]

    lines = []
    if worst_rows:
        lines += rst.grid(["Figure", "Limit", "Worst condition", "Value", "Margin"], worst_rows) + [""]
    failed = [row["name"] for row in rows if row["status"] != "ok"]
    if failed:
        lines += [f"These conditions failed and are left out of the worst cases: {', '.join(failed)}.", ""]
    lines += rst.grid(header, table)

    # start a record outside doc/ from the text above the table in doc/
    if not path.exists() and text_from.exists() and text_from.resolve() != path.resolve():
        path.write_text(text_from.read_text().split(rst.MARK, 1)[0])
    rst.write_below_text(path, TITLE, COMMAND, lines)


def print_closest(path, count):
    rows = read_csv(path)
    for figure, sense, limit, unit, words in LIMITS:
        found = closest(rows, count)[figure]
        print(f"{words} ({figure}), at {'least' if sense == 'min' else 'most'} {limit:g} {unit}:")
        if not found:
            print("  not in this record")
        width = max((len(name) for name, _, _ in found), default=0)
        for name, value, left in found:
            print(f"  {name.ljust(width)}  {value:8.3f}  margin {left:+.3f} {unit}")
    failed = [row["name"] for row in rows if row["status"] != "ok"]
    if failed:
        raise CrossingError(f"{path}: {', '.join(failed)} failed, so the lists above leave them out")


# Command line

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m records.crossings", description="ac, noise, twotone and loop_aux at every condition of use")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sims at once, one condition and one thread each")
    parser.add_argument("--benches", default=",".join(BENCHES), help=f"benches with commas between them, from {', '.join(BENCHES)}")
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG,
                        help="configuration to take the cells and benches from; its tree is the one above its signoff/ folder")
    parser.add_argument("--out", type=pathlib.Path, help="run folder, which then takes the CSV and rst record in place of doc/")
    parser.add_argument("--no-write", action="store_true", help="write no CSV or rst record")
    parser.add_argument("--conditions", help="these conditions only, with commas between them")
    parser.add_argument("--closest", type=pathlib.Path, metavar="CSV", help="print the conditions nearest each limit in a record, and run nothing")
    parser.add_argument("--count", type=int, default=3, help="conditions to list for each limit with --closest")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        if args.closest:
            print_closest(args.closest, args.count)
            return 0
        return run(args)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


def run(args):
    if args.jobs < 1:
        raise CrossingError("--jobs must be 1 or more")
    benches = list(dict.fromkeys(name for name in args.benches.split(",") if name))
    unknown = [name for name in benches if name not in BENCHES]
    if unknown or not benches:
        raise CrossingError(f"no such bench here: {', '.join(unknown) or 'none given'}; choose from {', '.join(BENCHES)}")

    # find the tree above the configuration's signoff/ folder
    source = args.config.resolve()
    if source.parent.name != "signoff":
        raise CrossingError(f"{args.config} is not in a signoff/ folder, so its tree is unknown")
    root = source.parent.parent

    conditions = grid()
    if args.conditions:
        names = [name for name in args.conditions.split(",") if name]
        known = {condition.name for condition in conditions}
        if set(names) - known:
            raise CrossingError(f"no such condition: {', '.join(sorted(set(names) - known))}")
        conditions = [condition for condition in conditions if condition.name in names]

    # keep partial runs out of doc/
    doc = root / "doc"
    writing = not args.no_write
    if writing and args.out is None and (len(conditions) != len(grid()) or set(benches) != set(BENCHES)):
        raise CrossingError("only the whole grid with every bench is written to doc/; give --out or --no-write")
    folder = (args.out or root / "build" / "crossings").resolve()
    records = folder if args.out else doc

    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    config.write_text(config_text(load(source, root), conditions, benches, shown(source, root)))
    print(f"crossings: {shown(config, root)} with {len(conditions)} conditions and {', '.join(benches)}", flush=True)

    # run every condition, one signoff sim each
    results, walls, failures = {}, {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {pool.submit(simulate, config, condition, benches, root, folder): condition for condition in conditions}
        for job in concurrent.futures.as_completed(jobs):
            name = jobs[job].name
            try:
                results[name], walls[name] = job.result()
            except (CrossingError, OSError) as error:
                print(f"crossings: {error}", file=sys.stderr, flush=True)
                failures.append(name)
    if walls:
        print(f"crossings: {min(walls.values()):.0f} to {max(walls.values()):.0f} s a condition")

    # write what ran, and what failed
    rows = rows_of(conditions, results)
    if writing:
        csv_path, rst_path = records / "crossings.csv", records / "crossings.rst"
        write_csv(csv_path, rows, shown(source, root))
        write_rst(rst_path, rows, [name for bench in benches for name in BENCHES[bench]], doc / "crossings.rst")
        print(f"crossings: wrote {shown(csv_path, root)} and {shown(rst_path, root)}")
    for words, name, value, limit, left, unit in summary(rows):
        print(f"crossings: {words}, {limit}: worst {value:.2f} {unit} at {name}, margin {left:+.2f} {unit}")
    if failures:
        raise CrossingError(f"{len(failures)} of {len(conditions)} conditions failed: {', '.join(sorted(failures))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
