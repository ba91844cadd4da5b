#!/usr/bin/env python3
"""Merge the fingers of the extracted core"""

# Magic writes every finger of the drawn core as a device of its own (about 570 of them),
# which made a two-tone run of the macro 3.4 times slower than the schematic. Fingers that
# share gate, bulk, length and both diffusion nets are parallel, so they are gathered back
# into devices of as many fingers as the schematic's instance of that finger width has, with
# the summed width and the junction areas and perimeters summed on the net they sit on. The
# kit's models give each instance its own outer fringe capacitance whatever its finger count,
# so one device of all the fingers would drop most of it. Every other line, the wiring
# capacitors included, is copied as it is.

import argparse
import collections
import pathlib
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:nmos|pmos))\s+(.*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text, line_number):
    result = {}
    for field in text.split():
        name, _, number = field.partition("=")
        if not number:
            raise ValueError(f"line {line_number}: parameter {field!r} has no value")
        result[name.lower()] = number
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in result:
            raise ValueError(f"line {line_number}: device has no {name}")
    return result


def finger_counts(paths):
    """Fingers per instance in the schematic, by model, length and finger width."""
    counts = []
    for path in paths:
        for line in pathlib.Path(path).read_text().splitlines():
            fields = line.split()
            if len(fields) < 6 or not fields[0].upper().startswith("X") or not fields[5].startswith("sg13_"):
                continue
            params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            ng = int(params.get("ng", "1"))
            counts.append((fields[5], value(params["l"]), value(params["w"]) / ng, ng))
    return counts


def fingers_per_device(counts, model, length, width, total):
    """Fingers per merged device: the largest schematic finger count of this size that divides the total.

    Two instances can share a finger size with different counts (a footer of 2 and one of 32 fingers),
    so the count of the whole parallel group picks between them. A group that none divides, such as
    the dummies at a row's ends, becomes one device."""
    sizes = sorted({ng for known_model, known_length, known_width, ng in counts
                    if known_model == model and abs(known_length - length) < 1e-9
                    and abs(known_width - width) <= 0.01 * known_width}, reverse=True)
    if not sizes:
        raise ValueError(f"no schematic instance of {model} with l={length * 1e6:g}u and fingers of {width * 1e6:g}u")
    return next((size for size in sizes if total % size == 0), total)


def merge(lines, counts):
    fingers = collections.OrderedDict()
    output = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not expected in Magic's netlist")
        match = MOS.match(line)
        if not match:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = parameters(rest, number)
        if params.get("ng", "1") != "1" or "m" in params:
            raise ValueError(f"line {number}: {name} already has ng or m")
        base = (model, gate, bulk, frozenset((drain, source)), params["l"], params.get("pre_layout", "0"), params["w"])
        if base not in fingers:
            fingers[base] = []
            output.append(base)
        fingers[base].append((name, drain, source, params))

    # split each parallel group into devices of the schematic's finger count
    groups = {}
    for base, members in fingers.items():
        model, length, width = base[0], value(base[4]), value(base[6])
        size = fingers_per_device(counts, model, length, width, len(members))
        groups[base] = []
        for start in range(0, len(members), size):
            chunk = members[start:start + size]
            group = {"name": chunk[0][0], "drain": chunk[0][1], "source": chunk[0][2], "width": 0.0,
                     "count": len(chunk), "area": collections.Counter(), "perimeter": collections.Counter()}
            for _, drain, source, params in chunk:
                group["width"] += value(params["w"])
                group["area"][drain] += value(params["ad"])
                group["area"][source] += value(params["as"])
                group["perimeter"][drain] += value(params["pd"])
                group["perimeter"][source] += value(params["ps"])
            groups[base].append(group)

    # write each group as one device
    text, devices = [], 0
    for item in output:
        if isinstance(item, str):
            text.append(item)
            continue
        model, gate, bulk, _, length, pre_layout = item[:6]
        for group in groups[item]:
            drain, source = group["drain"], group["source"]
            if drain == source:
                area_d = area_s = group["area"][drain] / 2
                perim_d = perim_s = group["perimeter"][drain] / 2
            else:
                area_d, area_s = group["area"][drain], group["area"][source]
                perim_d, perim_s = group["perimeter"][drain], group["perimeter"][source]
            text.append(
                f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['width'] * 1e6:.6g}u l={length} "
                f"ng={group['count']} ad={area_d * 1e12:.6g}p as={area_s * 1e12:.6g}p "
                f"pd={perim_d * 1e6:.6g}u ps={perim_s * 1e6:.6g}u pre_layout={pre_layout}"
            )
            devices += 1
    return text, sum(len(members) for members in fingers.values()), devices


def main():
    parser = argparse.ArgumentParser(description="merge parallel fingers of an extracted netlist")
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("schematics", nargs="+", help="the drawn blocks, for the fingers of each instance")
    args = parser.parse_args()

    try:
        lines = args.source.read_text().splitlines()
        text, fingers, devices = merge(lines, finger_counts(args.schematics))
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if not fingers:
        print(f"merge_fingers: {args.source} holds no transistor", file=sys.stderr)
        return 1

    # mark the file as generated
    text.insert(1, f"* fingers merged by layout/merge_fingers.py from {args.source.name}: {fingers} fingers into {devices} devices")
    args.target.write_text("\n".join(text) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices, written to {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
