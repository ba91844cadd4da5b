# LEF abstract of the drawn macro
import argparse
import os
import sys

import gdstk

from draw import METAL_NAMES as LAYER_NAMES
from draw import ROOT, pins_of

# direction and use of each pin of lna_macro
PINS = {
    "RFIP": ("INPUT", "ANALOG"),
    "RFIN": ("INPUT", "ANALOG"),
    "OUTP": ("OUTPUT", "ANALOG"),
    "OUTN": ("OUTPUT", "ANALOG"),
    "IBIAS": ("INPUT", "ANALOG"),
    "EN": ("INPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


def uncovered(boundary, holes):
    """The boundary less the holes, as rectangles on the grid that the holes' edges make."""
    x0, y0, x1, y1 = boundary
    xs = sorted({x0, x1, *(value for hole in holes for value in (hole[0], hole[2]) if x0 < value < x1)})
    ys = sorted({y0, y1, *(value for hole in holes for value in (hole[1], hole[3]) if y0 < value < y1)})
    rows = []
    for ya, yb in zip(ys, ys[1:]):
        row = []
        for xa, xb in zip(xs, xs[1:]):
            inside = any(h[0] <= xa and xb <= h[2] and h[1] <= ya and yb <= h[3] for h in holes)
            if inside:
                continue
            if row and row[-1][2] == xa:
                row[-1] = (row[-1][0], ya, xb, yb)
            else:
                row.append((xa, ya, xb, yb))
        rows += row
    return rows


def write(cell, path):
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    if abs(bx0) > 1e-6 or abs(by0) > 1e-6:
        sys.exit(f"lef: {cell.name} has its lower left corner at ({bx0:g}, {by0:g}), not at the origin")
    try:
        pins = pins_of(cell)
    except ValueError as error:
        sys.exit(f"lef: {error}")
    unknown = set(pins) - set(PINS)
    missing = set(PINS) - set(pins)
    if unknown or missing:
        sys.exit(f"lef: pins not in the table: {sorted(unknown)}; pins in the table not drawn: {sorted(missing)}")

    # every pin must reach the boundary, where the SoC's router can find it
    for name, shapes in pins.items():
        for level, (x0, y0, x1, y1) in shapes:
            if not (abs(x0 - bx0) < 1e-6 or abs(x1 - bx1) < 1e-6 or abs(y0 - by0) < 1e-6 or abs(y1 - by1) < 1e-6):
                sys.exit(f"lef: pin {name} on {LAYER_NAMES[level]} does not touch the boundary")

    def number(value):
        return f"{value:.3f}"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {number(bx1)} BY {number(by1)} ;", "  SYMMETRY X Y ;"]
    for name in PINS:
        direction, use = PINS[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for level, box in pins[name]:
            lines += [f"      LAYER {LAYER_NAMES[level]} ;", "        RECT " + " ".join(number(v) for v in box) + " ;"]
        lines += ["    END", f"  END {name}"]

    # obstructions: every metal level over the whole macro but its pins
    lines.append("  OBS")
    for level in sorted(LAYER_NAMES):
        holes = [box for shapes in pins.values() for shape_level, box in shapes if shape_level == level]
        lines.append(f"    LAYER {LAYER_NAMES[level]} ;")
        for box in uncovered((bx0, by0, bx1, by1), holes):
            lines.append("      RECT " + " ".join(number(v) for v in box) + " ;")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]

    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"# written by layout/lef.py from the drawn {cell.name}\n")
        handle.write("\n".join(lines))
    print(f"lef: wrote {path}, {bx1:.3f} x {by1:.3f} um, {sum(len(s) for s in pins.values())} pin shapes")


def main():
    parser = argparse.ArgumentParser(description="write the LEF abstract of the drawn macro")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "lna_macro.gds"))
    parser.add_argument("--lef", default=os.path.join(ROOT, "build", "lef", "lna_macro.lef"))
    parser.add_argument("--top", default="lna_macro")
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"lef: {args.gds} is missing; run make layout-lna_macro")
    cell = next((cell for cell in gdstk.read_gds(args.gds).top_level() if cell.name == args.top), None)
    if cell is None:
        sys.exit(f"lef: {args.gds} has no top cell {args.top}")
    write(cell, args.lef)


if __name__ == "__main__":
    main()
