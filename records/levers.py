"""Joint lever sweep around the chosen design"""

import argparse
import concurrent.futures
import contextlib
import csv
import dataclasses
import datetime
import fcntl
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib

from records import crossings, rst
from tinsel import spice

ROOT = spice.ROOT
FOLDER = ROOT / "build" / "levers"
VENV = ROOT / "build" / "venv"
CSV = ROOT / "doc" / "levers.csv"
RST = ROOT / "doc" / "levers.rst"
TITLE = "Lever sweep"
COMMAND = "python3 -m records.levers (make levers)"

TREE = ("circuits", "benches", "layout", "model", "tinsel", "signoff", "doc", "Makefile")
DESIGN = ("circuits", "benches", "layout", "model", "signoff")
CONFIG = "signoff/tinsel_front.toml"
LIMITS = "signoff/tinsel_front.limits.toml"
MERGED = "build/extracted/lna_core_merged.spice"
FINGERS = "build/extracted/lna_core.spice"
LAYOUT = "layout/lna_core.py"
CORE = ("circuits/lna_gm.spice", "circuits/lna_cascode.spice", "circuits/lna_feedback.spice", "circuits/lna_switch.spice")

# Worst condition of use for the noise figure. In cornerRES and cornerCAP, bcs is the low value.
WORST = {"name": "ss_rlow_clow_1v08_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "typ"}


class LeverError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Edit:
    path: str
    old: str
    new: str


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    about: str
    edits: tuple
    wake: bool = False


@dataclasses.dataclass(frozen=True)
class Run:
    key: str
    bench: str
    corner: str
    config: str
    figure: str
    heading: str
    digits: int
    wake_only: bool = False


@dataclasses.dataclass(frozen=True)
class Cell:
    value: float | None = None
    state: str = "ok"
    note: str = ""


# Runs of each variant, longest first, so that the slow wakes start early
RUNS = (
    Run("t_wake_ss_cold_ns", "wakeup", "ss_cold", "merged", "t_wake_ns", "Wake at ss_cold (ns)", 1, wake_only=True),
    Run("ds_gain_tt_fingers_db", "dsgain", "tt", "fingers", "ds_gain_db", "IIP3 gain, fingers (dB)", 3),
    Run("ds_gain_tt_merged_db", "dsgain", "tt", "merged", "ds_gain_db", "IIP3 gain, merged (dB)", 3),
    Run("nf_worst_fingers_db", "noise", WORST["name"], "worst_fingers", "nf_db", "NF worst, fingers (dB)", 3),
    Run("nf_worst_merged_db", "noise", WORST["name"], "worst_merged", "nf_db", "NF worst, merged (dB)", 3),
    Run("idd_tt_ma", "power", "tt", "merged", "idd_ma", "IDD at tt (mA)", 3),
)
COLUMNS = ("nf_worst_merged_db", "nf_worst_fingers_db", "ds_gain_tt_merged_db", "ds_gain_tt_fingers_db", "idd_tt_ma",
           "t_wake_ss_cold_ns")
BY_KEY = {run.key: run for run in RUNS}


# Levers

def cin(unit):
    """Both Cin units of each side, in the circuit and in the layout."""
    edits = [Edit("circuits/lna_feedback.spice", f"{name} {pins} cap_cmim w=73u l=73u", f"{name} {pins} cap_cmim w={unit} l={unit}")
             for name, pins in (("XCINP1", "rfip gmp"), ("XCINP2", "rfip gmp"), ("XCINN1", "rfin gmn"), ("XCINN2", "rfin gmn"))]
    edits.append(Edit(LAYOUT, '"cin": ("cmim", {"w": "73u", "l": "73u"})', f'"cin": ("cmim", {{"w": "{unit}", "l": "{unit}"}})'))
    return tuple(edits)


def tune(side):
    return tuple(Edit("circuits/lna_load.spice", f"{name} vss cap_cmim w=40.5u l=40.5u", f"{name} vss cap_cmim w={side} l={side}")
                 for name in ("XCTP outp", "XCTN outn"))


def rbm(length):
    edits = [Edit("circuits/lna_feedback.spice", f"{name} rppd w=1u l=18.5u", f"{name} rppd w=1u l={length}")
             for name in ("XRBMP vbm gmp vss", "XRBMN vbm gmn vss")]
    edits.append(Edit(LAYOUT, '"rbm": ("rppd", {"w": "1u", "l": "18.5u"})', f'"rbm": ("rppd", {{"w": "1u", "l": "{length}"}})'))
    return tuple(edits)


# Cin keeps the tree's two units a side, each scaled to the same total area as one device of the
# old single-unit side: 51.6u for 73u, 63.2u for 89.4u and 81.65u for 115.5u.
# The levers of the bias blocks (the main mirror's diode, the reference pair, the auxiliary mirror
# and the loop capacitor) were dropped once those blocks were drawn, because their layouts draw the
# devices as interdigitated units that an edit of one size cannot rescale.
VARIANTS = (
    Variant("chosen", "The design in the tree", (), wake=True),
    Variant("cin_8p", "Cin 8 pF, two 51.6u units a side", cin("51.6u")),
    Variant("cin_12p", "Cin 12 pF, two 63.2u units a side", cin("63.2u")),
    Variant("cin_20p", "Cin 20 pF, two 81.65u units a side (each over MIM.g)", cin("81.65u"), wake=True),
    Variant("rbm_9k6", "Rbm 9.6 kohm (l=37u)", rbm("37u"), wake=True),
    Variant("tank_900", "Ctune 2.36 pF (39.7u), tank peak near 895 MHz", tune("39.7u")),
)


def apply(text, edits, name):
    """Text with each edit made, each of whose old texts must appear exactly once."""
    for edit in edits:
        if edit.old == edit.new:
            raise LeverError(f"{name}: the edit of {edit.old!r} changes nothing")
        count = text.count(edit.old)
        if count != 1:
            raise LeverError(f"{name}: {edit.old!r} appears {count} times, not once")
        text = text.replace(edit.old, edit.new)
    return text


def edit_tree(tree, variant):
    """Make a variant's edits in a copy of the tree."""
    paths = {edit.path for edit in variant.edits}
    if paths & set(CORE) and LAYOUT not in paths:
        raise LeverError(f"{variant.name} changes the core but not the devices of {LAYOUT}, so the extracted core would not follow")
    for path in dict.fromkeys(edit.path for edit in variant.edits):
        target = tree / path
        try:
            text = target.read_text()
        except OSError as error:
            raise LeverError(f"{variant.name}: {error}") from None
        target.write_text(apply(text, [edit for edit in variant.edits if edit.path == path], f"{variant.name}, {path}"))


# Configurations

def fingers_text(text, source):
    """A configuration with the core's extracted netlist set to the finger-by-finger one."""
    merged, fingers = f'extracted = "{MERGED}"', f'extracted = "{FINGERS}"'
    if text.count(merged) != 1:
        raise LeverError(f"{source} does not name {MERGED} once as the core's extracted netlist")
    return text.replace(merged, fingers)


def worst_text(text, limits_text, source):
    """The project's configuration without its include, with the locked corners and the worst condition."""
    try:
        project, limits = tomllib.loads(text), tomllib.loads(limits_text)
    except tomllib.TOMLDecodeError as error:
        raise LeverError(f"{source}: {error}") from None
    for key in ("kind", "kit", "models", "corner"):
        if key not in limits:
            raise LeverError(f"{LIMITS} gives no {key}")
    corners = limits["corner"] + [WORST]
    if len({corner["name"] for corner in corners}) != len(corners):
        raise LeverError(f"{LIMITS} already holds a corner named {WORST['name']}")

    kept = {key: value for key, value in project.items() if key not in ("include", "spec", "fault")}
    scalars = {key: value for key, value in kept.items() if not isinstance(value, (dict, list))}
    try:
        lines = [f"kind = {crossings.toml_value(limits['kind'])}", f"kit = {crossings.toml_value(limits['kit'])}"]
        lines += [f"{crossings.toml_key(key)} = {crossings.toml_value(value)}" for key, value in scalars.items()]
        lines += crossings.table_lines("[models]", limits["models"])
        for key, value in kept.items():
            if isinstance(value, dict):
                lines += crossings.table_lines(f"[{key}]", value)
            elif isinstance(value, list):
                for table in value:
                    lines += crossings.table_lines(f"[[{key}]]", table)
        for corner in corners:
            lines += crossings.table_lines("[[corner]]", corner)
    except crossings.CrossingError as error:
        raise LeverError(f"{source}: {error}") from None
    written = "\n".join(lines) + "\n"

    # read it back, so that a table lost in the copy stops the sweep here
    back = tomllib.loads(written)
    for key, value in kept.items():
        if back.get(key) != value:
            raise LeverError(f"{key} of {source} did not survive the copy")
    if back["corner"] != corners or "spec" in back or "fault" in back:
        raise LeverError(f"the corners of {source} did not come out as written")
    return written


def write_configs(tree):
    """The four configurations of a copy, as paths from the copy's root."""
    source = tree / CONFIG
    text = source.read_text()
    folder = tree / "sim"
    folder.mkdir(exist_ok=True)
    worst = worst_text(text, (tree / LIMITS).read_text(), CONFIG)
    texts = {"fingers": fingers_text(text, CONFIG), "worst_merged": worst, "worst_fingers": fingers_text(worst, "the worst-condition configuration")}
    configs = {"merged": CONFIG}
    for name, body in texts.items():
        (folder / f"{name}.toml").write_text(body)
        configs[name] = f"sim/{name}.toml"
    return configs


# Figures

def parse_figure(log, bench, corner, name):
    """One figure from the lines 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    try:
        return crossings.parse_figure(log, bench, corner, name)
    except crossings.CrossingError as error:
        raise LeverError(str(error)) from None


def no_wake(log, corner):
    """The wakeup post's own settling message at a corner, or None."""
    pattern = re.compile(rf"^wakeup {re.escape(corner)}: the post of bench wakeup exited with \d+: "
                         r"(wakeup: wake \d+ at [-0-9.]+ ns: envelope (?:never settles|drifts) .*?)(?:; see \S+)?$", re.MULTILINE)
    found = pattern.findall(log)
    return found[0] if found else None


def read_run(run, returncode, log):
    """The cell of one signoff sim: its figure, or no wake, or an error."""
    if run.bench == "wakeup":
        message = no_wake(log, run.corner)
        if message:
            return Cell(None, "no wake", message)

    # a row missed on this netlist exits 1 and still prints its figures; any other exit is a failure
    missed = returncode == 1 and re.search(r"^row \S+, missed ", log, re.MULTILINE)
    if returncode != 0 and not missed:
        raise LeverError(f"signoff sim exited {returncode}")
    return Cell(parse_figure(log, run.bench, run.corner, run.figure))


# Runs

_layout_lock = threading.Lock()


@contextlib.contextmanager
def layout_lock():
    """One layout build at a time, because the kit's PCell step breaks when two run at once."""
    with _layout_lock, open(FOLDER / "layout.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def prepare(variant):
    """A fresh copy of the tree with the variant's edits and its configurations."""
    tree = FOLDER / variant.name
    if tree.exists():
        shutil.rmtree(tree)
    tree.mkdir(parents=True)
    for name in TREE:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, tree / name)

    # link the project's venv, where the Makefile finds gdstk
    (tree / "build").mkdir()
    (tree / "build" / "venv").symlink_to(VENV)

    edit_tree(tree, variant)
    configs = write_configs(tree)
    print(f"levers: {variant.name}: copy made with {len(variant.edits)} edits", flush=True)
    return tree, configs


def build(tree, name):
    """make extract in a copy."""
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with layout_lock():
        print(f"levers: {name}: make extract", flush=True)
        started = time.monotonic()
        result = subprocess.run(["make", "--no-print-directory", "extract"], cwd=tree, env=environment, capture_output=True, text=True)
    log = tree / "extract.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LeverError(f"{name}: make extract exited {result.returncode}, see {log.relative_to(ROOT)}")
    for path in (MERGED, FINGERS):
        if not (tree / path).is_file():
            raise LeverError(f"{name}: make extract left no {path}")
    print(f"levers: {name}: extracted in {time.monotonic() - started:.0f} s", flush=True)


def simulate(tree, configs, name, run):
    command = ["signoff", "sim", configs[run.config], run.bench, "--corner", run.corner, "--samples", "0", "-j", "1",
               "--out", f"sim/{run.key}"]
    started = time.monotonic()
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    wall = time.monotonic() - started
    log = tree / "sim" / f"{run.key}.log"
    log.write_text(result.stdout + result.stderr + f"levers: signoff sim exited {result.returncode} after {wall:.0f} s\n")
    try:
        cell = read_run(run, result.returncode, result.stdout + result.stderr)
    except LeverError as error:
        raise LeverError(f"{name} {run.key}: {error}, see {log.relative_to(ROOT)}") from None
    text = cell.state if cell.value is None else f"{cell.value:.{run.digits}f}"
    print(f"levers: {name} {run.key} = {text} in {wall:.0f} s", flush=True)
    return cell


def runs_of(variant):
    return [run for run in RUNS if variant.wake or not run.wake_only]


def sweep(variants, jobs):
    """Every variant's cells: builds one at a time, simulations up to jobs at once."""
    cells = {}
    copies = {variant.name: prepare(variant) for variant in variants}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool, \
            concurrent.futures.ThreadPoolExecutor(max_workers=1) as builder:
        builds = {builder.submit(build, copies[variant.name][0], variant.name): variant for variant in variants}
        sims = {}
        for job in concurrent.futures.as_completed(builds):
            variant = builds[job]
            try:
                job.result()
            except (LeverError, OSError) as error:
                print(f"levers: {error}", file=sys.stderr, flush=True)
                for run in runs_of(variant):
                    cells[variant.name, run.key] = Cell(None, "failed", "make extract failed")
                continue
            tree, configs = copies[variant.name]
            for run in runs_of(variant):
                sims[pool.submit(simulate, tree, configs, variant.name, run)] = (variant, run)
        for job in concurrent.futures.as_completed(sims):
            variant, run = sims[job]
            try:
                cells[variant.name, run.key] = job.result()
            except (LeverError, OSError) as error:
                print(f"levers: {error}", file=sys.stderr, flush=True)
                cells[variant.name, run.key] = Cell(None, "failed", str(error))
    return cells


# Records

def shown(variant, key, cells):
    cell = cells.get((variant.name, key))
    if cell is None:
        return "not run"
    if cell.value is None:
        return cell.state
    return f"{cell.value:.{BY_KEY[key].digits}f}"


def write_csv(path, variants, cells, command, date):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command} on {date}: signoff sim of each variant's own extracted copy of the tree, one thread each\n")
        writer = csv.writer(handle)
        writer.writerow(["variant", *COLUMNS, "change"])
        for variant in variants:
            writer.writerow([variant.name, *(shown(variant, key, cells) for key in COLUMNS), variant.about])


def write_rst(path, variants, cells, command, date, source, wall):
    header = ["Variant", "Change", *(BY_KEY[key].heading for key in COLUMNS)]
    table = [[variant.name, variant.about, *(shown(variant, key, cells) for key in COLUMNS)] for variant in variants]
    lines = [f"Made with ``{command}`` on {date} from {source}, in {wall / 60:.0f} minutes of wall time.", ""]
    lines += rst.grid(header, table)
    for variant in variants:
        for key in COLUMNS:
            cell = cells.get((variant.name, key))
            if cell is not None and cell.state == "no wake":
                lines += ["", f"{variant.name} does not wake at ss_cold: {cell.note}."]
    failed = [f"{variant.name} {key}" for variant in variants for key in COLUMNS
              if (cell := cells.get((variant.name, key))) is not None and cell.state == "failed"]
    if failed:
        lines += ["", f"These runs failed: {', '.join(failed)}."]
    rst.write_below_text(path, TITLE, COMMAND, lines)


def provenance():
    """The commit of the tree, and whether its design folders differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise LeverError(f"git cannot name the tree's commit: {error}") from None
    folders = ", ".join(DESIGN[:-1]) + f" and {DESIGN[-1]}"
    return f"commit {commit}" + (f" with uncommitted changes in {folders}" if changes.strip() else "")


# Command line

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m records.levers", description="the chosen design and its levers, each on its own extracted copy")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sims at once, one thread each")
    parser.add_argument("--variants", help="these variants only, with commas between them; nothing is written to doc/")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = arguments(argv)
    started = time.monotonic()
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    command = " ".join(["python3 -m records.levers", *argv])
    try:
        if args.jobs < 1:
            raise LeverError("--jobs must be 1 or more")
        variants = list(VARIANTS)
        if args.variants:
            names = [name for name in args.variants.split(",") if name]
            unknown = sorted(set(names) - {variant.name for variant in VARIANTS})
            if unknown or not names:
                raise LeverError(f"no such variant: {', '.join(unknown) or 'none given'}")
            variants = [variant for variant in VARIANTS if variant.name in names]
        if not (VENV / "bin" / "python").exists():
            raise LeverError(f"{VENV.relative_to(ROOT)} has no python, so the copies' layout builds would lack gdstk")
        source = provenance()
        FOLDER.mkdir(parents=True, exist_ok=True)
        print(f"levers: {len(variants)} variants from {source}, {args.jobs} simulations at once", flush=True)
        cells = sweep(variants, args.jobs)
    except (LeverError, OSError) as error:
        print(f"levers: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - started

    # print the table, and write the records for a whole sweep only
    for variant in variants:
        print(f"levers: {variant.name}: " + ", ".join(f"{key}={shown(variant, key, cells)}" for key in COLUMNS))
    if not args.variants:
        write_csv(CSV, variants, cells, command, date)
        write_rst(RST, variants, cells, command, date, source, wall)
        print(f"levers: wrote {CSV.relative_to(ROOT)} and {RST.relative_to(ROOT)}")
    for (name, key), cell in sorted(cells.items()):
        if cell.state == "no wake":
            print(f"levers: {name} does not wake at ss_cold: {cell.note}")
    failed = sorted(f"{name} {key}" for (name, key), cell in cells.items() if cell.state == "failed")
    print(f"levers: {len(variants)} variants in {wall:.0f} s of wall time")
    if failed:
        print(f"levers: {len(failed)} runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
