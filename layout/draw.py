# Drawing primitives of the layout scripts
import fcntl
import json
import math
import os
import re
import subprocess
import tempfile

import gdstk

# kit layers
ACTIV, GATPOLY, CONT, NWELL, MIM, POLYRES = (1, 0), (5, 0), (6, 0), (31, 0), (36, 0), (128, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126, 7: 134}
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125, 6: 133}
PIN, TEXT = 2, 25

# via size, space and metal enclosure for each cut from metal n to n+1
VIA_RULE = {1: (0.19, 0.29, 0.06), 2: (0.19, 0.29, 0.06), 3: (0.19, 0.29, 0.06),
            4: (0.19, 0.29, 0.06), 5: (0.42, 0.42, 0.45), 6: (0.9, 1.06, 0.5)}

# typical sheet and cut resistances, read from the kit's interconnect file
ITF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")
METAL_NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 7: "TopMetal2"}
VIA_NAMES = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1", 6: "TopVia2"}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Block:
    """One drawn cell and the shapes added to it."""

    def __init__(self, library, pcells, name):
        self.cell = library.new_cell(name)
        self.pcells = pcells
        self.vias = {}

    # draw one rectangle
    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if isinstance(layer, int):
            layer = (layer, 0)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    # fill a box with an array of cuts, centred, and return their count
    def cuts(self, layer, box, size, space, enclosure):
        x0, x1 = sorted(box[0::2])
        y0, y1 = sorted(box[1::2])
        pitch = size + space
        counts = []
        for low, high in ((x0, x1), (y0, y1)):
            room = high - low - 2 * enclosure
            counts.append(max(0, int(math.floor((room - size) / pitch + 1e-9)) + 1) if room >= size else 0)
        nx, ny = counts
        if not nx or not ny:
            return 0
        sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
        return nx * ny

    # metal on every level from low to high over one box, with the cuts between them
    def stack(self, box, low, high, tag=None):
        counts = {}
        for level in range(low, high + 1):
            self.rect(METAL[level], *box)
        for level in range(low, high):
            size, space, enclosure = VIA_RULE[level]
            counts[level] = self.cuts(VIA[level], box, size, space, enclosure)
            if tag:
                self.vias[(tag, level)] = self.vias.get((tag, level), 0) + counts[level]
        return counts

    # place a kit cell with its lower left Activ or body corner at (x, y)
    def place(self, name, x, y, rotation=0):
        self.cell.add(gdstk.Reference(self.pcells[name], (snap(x), snap(y)), rotation=rotation))

    # port label and pin shape on one metal
    # The label goes on the text purpose as well, because the kit's KLayout LVS deck reads net names
    # from that purpose only.
    def port(self, name, level, box):
        layer = METAL[level]
        self.rect((layer, PIN), *box)
        x0, y0, x1, y1 = box
        for purpose in (PIN, TEXT):
            self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=purpose))


def extent(cell, layer):
    """Width and height of one layer's shapes in a kit cell."""
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return (max(b[1][0] for b in boxes) - min(b[0][0] for b in boxes),
            max(b[1][1] for b in boxes) - min(b[0][1] for b in boxes))


def mos_geometry(cell):
    """Stripes, fingers and size of a kit MOS cell."""
    active = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV]
    height = max(b[1][1] for b in active)
    width = max(b[1][0] for b in active)
    stripes = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in
                      (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (8, 0))
                      if b[0][1] > -0.01 and b[1][1] < height + 0.01})
    fingers = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in
                      (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == GATPOLY)})
    return {"w": width, "h": height, "stripes": stripes, "fingers": fingers}


def gate_bar(block, name, x, y, lift=0.0):
    """Poly bar across the fingers of a unit, raised by lift, with three rows of contacts and Metal1 on it."""
    geometry = block.geometry[name]
    top = y + geometry["h"]
    low = top + lift
    block.rect(GATPOLY, x, low + 0.12, x + geometry["w"], low + 1.16)
    contacts = 0
    for finger in geometry["fingers"]:
        fx0, fx1 = x + finger[0], x + finger[1]
        block.rect(GATPOLY, fx0, top, fx1, low + 0.2)
        centre = (fx0 + fx1) / 2
        for row in (0.25, 0.59, 0.93):
            block.rect(CONT, centre - 0.08, low + row, centre + 0.08, low + row + 0.16)
            contacts += 1
    block.rect(METAL[1], x, low + 0.2, x + geometry["w"], low + 1.14)
    return low, contacts


def strap_stripe(block, centre, y0, y1, top):
    """Metal1 widened along one stripe, a column of Via1 cuts and a Metal2 finger from y0 up to top."""
    block.rect(METAL[1], centre - 0.11, y0, centre + 0.11, y1)
    count = block.cuts(VIA[1], (centre - 0.11, y0 + 0.04, centre + 0.11, y1 - 0.04), 0.19, 0.29, 0.01)
    block.rect(METAL[2], centre - 0.12, y0, centre + 0.12, top)
    return count


def draw_resistor(block, tracks, name, x, y, left, right):
    """Kit rppd turned on its side with its body from x, each head up to its track on Metal2."""
    cell = block.pcells[name]
    heads = sorted({(round(b[0][1], 3), round(b[1][1], 3), round(b[0][0], 3), round(b[1][0], 3)) for b in
                    (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (8, 0))})

    # turn a quarter: the cell's y becomes -x, so its body from y=0 to y=l lands on x to x+l
    length = extent(cell, POLYRES)[1]
    origin_x = x + length
    block.place(name, origin_x, y, rotation=math.pi / 2)
    for (hy0, hy1, hx0, hx1), net in zip(heads, (right, left)):
        gx0, gx1 = origin_x - hy1, origin_x - hy0
        gy0, gy1 = y + hx0, y + hx1
        centre = (gx0 + gx1) / 2
        block.cuts(VIA[1], (gx0, gy0, gx1, gy1), 0.19, 0.29, 0.05)
        tracks.drop(net, centre, gy0)
    return length


def pins_of(cell):
    """Each labelled pin of the top cell: its metal level and the pin-purpose box under its label."""
    shapes = [polygon for polygon in cell.polygons if polygon.datatype == PIN]
    pins = {}
    for label in cell.labels:
        if label.texttype != PIN:
            continue
        x, y = label.origin
        for polygon in shapes:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if polygon.layer == label.layer and x0 <= x <= x1 and y0 <= y <= y1:
                level = next(level for level, layer in METAL.items() if layer == label.layer)
                pins.setdefault(label.text, []).append((level, (x0, y0, x1, y1)))
                break
        else:
            raise ValueError(f"{cell.name}: label {label.text} has no pin shape under it")
    return pins


def kit_resistances(path=ITF):
    """Sheet resistance of each metal, resistance of each cut and of a poly contact."""
    conductors, vias = {}, {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 2 and words[0] == "CONDUCTOR" and "RPSQ=" in line:
                conductors[words[1]] = float(re.search(r"RPSQ=([\d.eE+-]+)", line).group(1))
            elif len(words) > 2 and words[0] == "VIA" and "RPV=" in line:
                vias[words[1]] = float(re.search(r"RPV=([\d.eE+-]+)", line).group(1))
    sheet = {level: conductors[name] for level, name in METAL_NAMES.items()}
    cut = {level: vias[name] for level, name in VIA_NAMES.items()}
    return sheet, cut, vias["Cont"]


def parallel(values):
    return 1.0 / sum(1.0 / value for value in values)


def report(rows, unit="ohm"):
    """Print each sum of parts against its limit; true when every sum is under its limit."""
    worst = True
    for name, parts, limit in rows:
        total = sum(value for _, value in parts)
        print(f"wiring: {name}")
        for text, value in parts:
            print(f"wiring:   {value:7.4f} {unit}  {text}")
        if limit is None:
            print(f"wiring:   {total:7.4f} {unit}  total, no limit")
            continue
        verdict = "under" if total < limit else "OVER"
        print(f"wiring:   {total:7.4f} {unit}  total, {verdict} the {limit} {unit} limit")
        worst = worst and total < limit
    return worst


def make_pcells(path, devices):
    """Draw the kit's PCells one at a time under the kit's Python and read them back."""
    request = path + ".json"
    with open(request, "w") as handle:
        json.dump(devices, handle, indent=1)
    # Run one kit PCell step at a time on the whole machine. The kit's library writes and deletes
    # fixed-name modules in the system temporary folder as it loads, so two loads at once, even from
    # two copies of the project (signoff's faults build in parallel copies), break each other.
    python = os.environ.get("PYTHON_EXE", "python3")
    with open(os.path.join(tempfile.gettempdir(), "tinsel_front_pcells.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        subprocess.run([python, os.path.join(ROOT, "layout", "pcells.py"), path, request], check=True)
    cells = gdstk.read_gds(path).cells
    return {cell.name: cell for cell in cells}
