"""Results table by corner"""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "tinsel_front.toml"
LIMITS = ROOT / "signoff" / "tinsel_front.limits.toml"


class TableError(RuntimeError):
    pass


def rows_and_corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    with open(CONFIG, "rb") as handle:
        own = tomllib.load(handle)
    corners = [corner["name"] for corner in limits["corner"]]
    return limits["spec"] + own.get("spec", []), corners


def worst(values, row):
    """The value nearest its limit, or past it."""
    if "min" in row:
        return min(values)
    return max(values)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def build(values_path):
    rows, corners = rows_and_corners()
    try:
        with open(values_path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise TableError(f"{values_path}: no such file") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise TableError(f"{values_path}: no row, where and value columns")

    # gather each row's values by corner, mismatch samples together
    found = {}
    for record in records:
        corner = record["where"].split()[0]
        if corner not in corners:
            raise TableError(f"{values_path}: unknown corner in '{record['where']}'")
        try:
            value = float(record["value"])
        except ValueError:
            raise TableError(f"{values_path}: value '{record['value']}' of row {record['row']} is no number") from None
        if math.isnan(value):
            raise TableError(f"{values_path}: row {record['row']} is nan at {record['where']}")
        sampled = bool(re.search(r"\bsample\b", record["where"]))
        found.setdefault(record["row"], {}).setdefault(corner, []).append((value, sampled))

    # one line a row, worst sample at each corner
    head = ["Row", "Limit", "Unit", *corners]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        cells = [row.get("about", row["name"]), limit_text(row), row.get("unit", "")]
        for corner in corners:
            entries = found.get(row["name"], {}).get(corner)
            if not entries:
                cells.append("")
                continue
            value = worst([value for value, _ in entries], row)
            samples = sum(1 for _, sampled in entries if sampled)
            cells.append(f"{value:.4g}" + (f" ({samples} samples)" if samples else ""))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="results by corner from a signoff run's values.csv")
    parser.add_argument("values", nargs="?", default=str(ROOT / "build" / "signoff" / "tinsel_front" / "spec" / "values.csv"))
    args = parser.parse_args()
    try:
        print(build(args.values), end="")
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
