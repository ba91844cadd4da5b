"""Shortest benches at the crossings of the corner ranges"""

import argparse
import concurrent.futures
import csv
import pathlib
import re
import subprocess
import sys
import tomllib

from tinsel import rst, spice

ROOT = spice.ROOT
CONFIG = ROOT / "signoff" / "tinsel_front.toml"
CSV = ROOT / "doc" / "crossings.csv"
RST = ROOT / "doc" / "crossings.rst"
BENCHES = ("ac", "noise", "twotone")
FIGURES = (("ac", "gain_db"), ("ac", "s11_max_db"), ("ac", "peak_mhz"), ("noise", "nf_db"), ("twotone", "iip3_dbm"))

# Each crossing pairs a process corner with the supply or passive corner that the locked
# corners pair with the other process, and is run at both ends of the temperature range.
CROSSINGS = (
    ("ss_lowpass", "ss", 1.08, "bcs", "slow transistors, low passives, low supply"),
    ("ff_highpass", "ff", 1.32, "wcs", "fast transistors, high passives, high supply"),
    ("ss_highsupply", "ss", 1.32, "wcs", "slow transistors at high supply, high passives"),
    ("ff_lowsupply", "ff", 1.08, "bcs", "fast transistors at low supply, low passives"),
)
TEMPS = (-40, 85)


class CrossingError(RuntimeError):
    pass


def corners():
    for name, process, vdd, passives, about in CROSSINGS:
        for temp in TEMPS:
            label = f"{name}_{'cold' if temp < 0 else 'hot'}"
            yield label, process, vdd, passives, temp, about


def write_config(folder):
    """The project's configuration with the crossings as its only corners and no rows."""
    with open(CONFIG, "rb") as handle:
        project = tomllib.load(handle)
    lines = ['kind = "models"', 'kit = "ihp-sg13g2"', 'name = "crossings"', "", "[models]"]
    lines.append(f'no_liberty = "{project.get("models", {}).get("no_liberty", "design runs")}"')
    lines += ["", "[library]"]
    library = project["library"]
    lines.append("cells = [" + ", ".join(f'"{cell}"' for cell in library["cells"]) + "]")
    lines.append(f'schematic = "{library["schematic"]}"')
    for cell in project.get("cell", []):
        lines += ["", "[[cell]]"] + [f'{key} = "{value}"' for key, value in cell.items()]
    lines += ["", "[spice]", f'options = "{project["spice"]["options"]}"']
    for bench in project["bench"]:
        if bench["name"] in BENCHES:
            lines += ["", "[[bench]]"] + [f'{key} = "{value}"' for key, value in bench.items()]
    for label, process, vdd, passives, temp, _ in corners():
        lines += ["", "[[corner]]", f'name = "{label}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        lines += [f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(config, label, folder):
    out = folder / label
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner", label, "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{label}.log").write_text(log)
    figures = {}
    for bench, name in FIGURES:
        match = re.search(rf"^{bench} {label}: .*\b{name}=([-+0-9.eE]+)", log, re.MULTILINE)
        figures[(bench, name)] = float(match.group(1)) if match else None
    missing = [f"{bench}.{name}" for (bench, name), value in figures.items() if value is None]
    if result.returncode != 0 or missing:
        raise CrossingError(f"{label}: no {', '.join(missing) or 'figures'} (exit {result.returncode}), see {folder / label}.log")
    print(f"crossings: {label} done", flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description="ac, noise and twotone at the crossings of the corner ranges")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    config = write_config(folder)
    print(f"crossings: {config.relative_to(ROOT)} with {len(CROSSINGS) * len(TEMPS)} corners", flush=True)

    # run every crossing, one signoff sim each
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {pool.submit(simulate, config, label, folder): label for label, *_ in corners()}
        for job in concurrent.futures.as_completed(jobs):
            try:
                results[jobs[job]] = job.result()
            except CrossingError as error:
                print(f"crossings: {error}", file=sys.stderr)
                failed.append(jobs[job])

    # write what ran, and what failed
    with open(CSV, "w", newline="") as handle:
        handle.write("# python3 -m tinsel.crossings (make crossings), extracted core, signoff sim of each crossing\n")
        writer = csv.writer(handle)
        writer.writerow(["crossing", "process", "vdd", "passives", "temp"] + [name for _, name in FIGURES] + ["status"])
        for label, process, vdd, passives, temp, _ in corners():
            figures = results.get(label)
            values = [f"{figures[key]:.3f}" for key in FIGURES] if figures else [""] * len(FIGURES)
            writer.writerow([label, process, vdd, passives, temp] + values + ["ok" if figures else "failed"])
    print(f"crossings: wrote {CSV.relative_to(ROOT)}")
    write_table(results)
    return 1 if failed else 0


def write_table(results):
    """The crossings as an rst table, below the text of the record."""
    header = ["Crossing", "Process", "VDD (V)", "Passives", "Temp (C)", "Gain (dB)", "S11 (dB)", "Peak (MHz)", "NF (dB)", "IIP3 (dBm)"]
    rows = []
    for label, process, vdd, passives, temp, _ in corners():
        figures = results.get(label)
        values = [f"{figures[key]:.2f}" if key[1] != "peak_mhz" else f"{figures[key]:.0f}" for key in FIGURES] if figures else ["failed"] * len(FIGURES)
        rows.append([label, process, f"{vdd:g}", passives, str(temp)] + values)
    rst.write_below_text(RST, "Crossings", "python3 -m tinsel.crossings (make crossings)", rst.grid(header, rows))
    print(f"crossings: wrote {RST.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
