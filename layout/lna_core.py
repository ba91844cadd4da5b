# lna_core layout
import json
import math
import os
import re
import subprocess
import sys

import gdstk

# device sizes, read off circuits/lna_gm.spice, lna_cascode.spice, lna_feedback.spice and lna_switch.spice
DEVICES = {
    "m1": ("nmos", {"w": "11.5u", "l": "0.13u", "ng": "8"}),
    "m1a": ("nmos", {"w": "36u", "l": "0.25u", "ng": "8"}),
    "m2": ("nmos", {"w": "30u", "l": "0.13u", "ng": "12"}),
    "mdbm": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "mdcas": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "mdba": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "mdg": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "mda": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "mcbm": ("pmos", {"w": "1u", "l": "1u", "ng": "1"}),
    "mccas": ("pmos", {"w": "0.3u", "l": "1u", "ng": "1"}),
    "rf": ("rppd", {"w": "2u", "l": "3.3u"}),
    "rbm": ("rppd", {"w": "1u", "l": "18.5u"}),
    "rba": ("rppd", {"w": "0.5u", "l": "38u"}),
    "cin": ("cmim", {"w": "73u", "l": "73u"}),
    "cf": ("cmim", {"w": "51.6u", "l": "51.6u"}),
    "cina": ("cmim", {"w": "36.5u", "l": "36.5u"}),
    "ptap": ("ptap1", {"w": "10u", "l": "1u"}),
    "ntap": ("ntap1", {"w": "10u", "l": "1u"}),
}

# units per half, and the dummy at each end of the transconductor array
M1_UNITS = 6
M1A_UNITS = 4
M2_UNITS = 16
DUMMY = "m1a"

# kit layers
ACTIV, GATPOLY, CONT, NWELL, MIM, POLYRES = (1, 0), (5, 0), (6, 0), (31, 0), (36, 0), (128, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126, 7: 134}
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125, 6: 133}
PIN = 2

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


class Core:
    def __init__(self, library, pcells):
        self.cell = library.new_cell("lna_core")
        self.pcells = pcells
        self.vias = {}
        self.units = []
        self.feeds = {}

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
    def port(self, name, level, box):
        layer = METAL[level]
        self.rect((layer, PIN), *box)
        x0, y0, x1, y1 = box
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=PIN))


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


class Rails:
    """Horizontal Metal3 tracks of one band, grown to reach every vertical that lands on them."""

    def __init__(self, core, tracks):
        self.core = core
        self.tracks = tracks  # net -> (y0, y1)
        self.reach = {net: [math.inf, -math.inf] for net in tracks}

    def extend(self, net, x0, x1):
        reach = self.reach[net]
        reach[0], reach[1] = min(reach[0], x0), max(reach[1], x1)

    # one Metal2 vertical from y up into the net's track
    def drop(self, net, xc, y, width=0.25):
        y0, y1 = self.tracks[net]
        self.core.rect(METAL[2], xc - width / 2, y, xc + width / 2, y1)
        count = int((y1 - y0 - 0.16 - 0.19) / 0.48) + 1
        start = (y0 + y1) / 2 - ((count - 1) * 0.48 + 0.19) / 2
        for index in range(count):
            self.core.rect(VIA[2], xc - 0.095, start + index * 0.48, xc + 0.095, start + index * 0.48 + 0.19)
        self.extend(net, xc - 0.3, xc + 0.3)
        return {"length": y0 - y, "width": width, "cuts": count}

    def draw(self):
        for net, (y0, y1) in self.tracks.items():
            x0, x1 = self.reach[net]
            if x0 < x1:
                self.core.rect(METAL[3], x0, y0, x1, y1)


def draw_mos(core, rails, name, x, y, down, up, gate, dummy=False, tie_side=-1, tap=None, lift=False):
    """One kit MOS: even stripes down onto the row's Metal1 rail, odd stripes and the gate up to the band.

    With tap set, the odd stripes land instead on a drain strap across the unit at that height, on Metal2,
    or with lift on Metal3 through a Metal2 pad each."""
    geometry = core.geometry[name]
    core.place(name, x, y)
    height = geometry["h"]
    stripes = geometry["stripes"]
    bar = (x + stripes[0][0] - 0.07, x + stripes[-1][1] + 0.07)

    unit = {"name": name, "x": x, "gate": gate, "contacts": 0, "vias": 0, "verticals": [], "sources": []}

    # gate bar in poly with three rows of contacts
    core.rect(GATPOLY, bar[0], y + height + 0.12, bar[1], y + height + 1.16)
    for finger in geometry["fingers"]:
        fx0, fx1 = x + finger[0], x + finger[1]
        core.rect(GATPOLY, fx0, y + height, fx1, y + height + 0.2)
        centre = (fx0 + fx1) / 2
        for row in (0.25, 0.59, 0.93):
            core.rect(CONT, centre - 0.08, y + height + row, centre + 0.08, y + height + row + 0.16)
            unit["contacts"] += 1
    core.rect(METAL[1], bar[0], y + height + 0.2, bar[1], y + height + 1.14)

    for index, (sx0, sx1) in enumerate(stripes):
        sx0, sx1 = x + sx0, x + sx1
        centre = (sx0 + sx1) / 2

        # even stripes, and every stripe of a dummy, down to the rail
        if dummy or index % 2 == 0:
            core.rect(METAL[1], sx0, y - 0.3, sx1, y)
            unit["sources"].append((0.3, sx1 - sx0))
        elif tap is not None:
            core.rect(METAL[1], centre - 0.145, y + tap - 0.175, centre + 0.145, y + tap + 0.175)
            core.rect(VIA[1], centre - 0.095, y + tap - 0.095, centre + 0.095, y + tap + 0.095)
            if lift:
                core.rect(METAL[2], centre - 0.15, y + tap - 0.25, centre + 0.15, y + tap + 0.25)
                core.rect(VIA[2], centre - 0.095, y + tap - 0.095, centre + 0.095, y + tap + 0.095)
        else:
            core.rect(METAL[1], centre - 0.145, y + height - 0.35, centre + 0.145, y + height)
            core.rect(VIA[1], centre - 0.095, y + height - 0.29, centre + 0.095, y + height - 0.1)
            rails.drop(up, centre, y + height - 0.34)

        # gate up from the bar over the even stripes
        if index % 2 == 0 and not dummy:
            for row in (0.40, 0.88):
                core.rect(VIA[1], centre - 0.095, y + height + row, centre + 0.095, y + height + row + 0.19)
                unit["vias"] += 1
            unit["verticals"].append(rails.drop(gate, centre, y + height + 0.35))

    # dummy gate tied to the rail beside the device
    if dummy:
        if tie_side < 0:
            core.rect(METAL[1], bar[0] - 0.5, y - 0.3, x + stripes[0][1], y + height + 1.14)
        else:
            core.rect(METAL[1], x + stripes[-1][0], y - 0.3, bar[1] + 0.5, y + height + 1.14)
    else:
        core.units.append(unit)
    return geometry["w"]


def draw_resistor(core, rails, name, x, y, left, right):
    """Kit rppd turned on its side with its body from x, each head up to the band on Metal2."""
    cell = core.pcells[name]
    heads = sorted({(round(b[0][1], 3), round(b[1][1], 3), round(b[0][0], 3), round(b[1][0], 3)) for b in
                    (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (8, 0))})

    # turn a quarter: the cell's y becomes -x, so its body from y=0 to y=l lands on x to x+l
    length = extent(cell, POLYRES)[1]
    origin_x = x + length
    core.place(name, origin_x, y, rotation=math.pi / 2)
    for (hy0, hy1, hx0, hx1), net in zip(heads, (right, left)):
        gx0, gx1 = origin_x - hy1, origin_x - hy0
        gy0, gy1 = y + hx0, y + hx1
        centre = (gx0 + gx1) / 2
        core.cuts(VIA[1], (gx0, gy0, gx1, gy1), 0.19, 0.29, 0.05)
        rails.drop(net, centre, gy0)
    return length


def vss_band(core, x0, x1, y_top, depth):
    """Wide source return under the transconductor: Metal1 rail on the substrate taps, stacked to TopMetal2."""
    rail = core.rect(METAL[1], x0, y_top - 3.0, x1, y_top)
    tap_width = core.geometry_tap
    x = x0 + 0.5
    while x + tap_width <= x1 - 0.5:
        core.place("ptap", x, y_top - 2.0)
        x += tap_width + 1.0
    upper = (x0, y_top - depth, x1, y_top - 0.2)
    core.stack((x0, y_top - 3.0, x1, y_top - 0.2), 1, 2, tag="vss_rail")
    core.stack(upper, 2, 7, tag="vss_band")
    return rail, upper


# drain strap heights in a unit; the strap that leads straight to its own cascodes rides high
STRAP_LOW = (0.15, 0.45)
STRAP_HIGH = (0.95, 1.25)


def strap_tap(side, x):
    """Height of the strap that a unit's drains land on."""
    outer = (side == "p") == (x < 0)
    low, high = STRAP_HIGH if outer else STRAP_LOW
    return (low + high) / 2


def draw_straps(core, reach, outer):
    """Both drain straps, changing height at the centre line so that the halves are mirror images.

    dp crosses in Metal2 and dn in Metal3, each over a 0.4 um jog at x = 0. Over the cascodes only
    Metal3 and Metal4 run on, so that less metal lies close over the output stripes."""
    high, low = STRAP_HIGH, STRAP_LOW
    pieces = {
        "dp": [(2, reach["p"][0], high, 0.2), (2, -0.2, low, reach["p"][1]),
               (3, outer["p"], high, -0.45), (3, 0.45, low, reach["p"][1])],
        "dn": [(2, reach["n"][0], low, -0.45), (2, 0.45, high, reach["n"][1]),
               (3, reach["n"][0], low, 0.2), (3, -0.2, high, outer["n"])],
    }
    for net, shapes in pieces.items():
        for level, x0, (y0, y1), x1 in shapes:
            core.rect(METAL[level], x0, y0, x1, y1)
        jog = 2 if net == "dp" else 3
        core.rect(METAL[jog], -0.2, low[0], 0.2, high[1])
        for (_, a0, band, a1), (_, b0, _, b1) in zip(shapes[:2], shapes[2:]):
            core.cuts(VIA[2], (max(a0, b0), band[0], min(a1, b1), band[1]), 0.19, 0.29, 0.05)

        # stack Metal4 on the Metal3 away from the jogs
        for _, x0, (y0, y1), x1 in shapes[2:]:
            x0, x1 = (x0, min(x1, -0.45)) if x0 + x1 < 0 else (max(x0, 0.45), x1)
            core.rect(METAL[4], x0, y0, x1, y1)
            core.cuts(VIA[3], (x0, y0, x1, y1), 0.19, 0.29, 0.05)


def build(library, pcells):
    core = Core(library, pcells)
    core.geometry = {name: mos_geometry(pcells[name]) for name, (kind, _) in DEVICES.items()
                     if kind in ("nmos", "pmos")}
    core.geometry_tap = extent(pcells["ptap"], ACTIV)[0]
    gap = 1.0

    # main band tracks, bottom up
    tracks = {}
    y = 5.6
    for net, width in (("gmp", 5.0), ("gmn", 5.0), ("gap", 1.0), ("gan", 1.0), ("vcas", 1.5)):
        tracks[net] = (y, y + width)
        y += width + 0.6
    rails = Rails(core, tracks)

    # transconductor array: M1a at both ends around M1, every group ABBA so both halves share a centroid
    # The right M1a group is the left one with the halves swapped, so that each drain strap ends one
    # unit in from the far end of the array, as a mirror image of the other.
    order = ([DUMMY] + ["m1a"] * M1A_UNITS + ["m1"] * (2 * M1_UNITS) + ["m1a"] * M1A_UNITS + [DUMMY])
    pattern_m1a = ["p", "n", "n", "p"] * (M1A_UNITS // 4) + ["n", "p", "p", "n"] * (M1A_UNITS // 4)
    pattern_m1 = (["p", "n", "n", "p"] * M1_UNITS)[: 2 * M1_UNITS]
    sides = ["-"] + pattern_m1a[:M1A_UNITS] + pattern_m1 + pattern_m1a[M1A_UNITS:] + ["-"]
    widths = [core.geometry[name]["w"] for name in order]
    total = sum(widths) + gap * (len(order) - 1)
    x = -total / 2
    array_left, array_right = x, -x
    m1_span = [math.inf, -math.inf]
    for index, (name, side) in enumerate(zip(order, sides)):
        if side == "-":
            draw_mos(core, rails, name, x, 0.0, "vss", None, None, dummy=True, tie_side=-1 if index == 0 else 1)
        else:
            gate = ("gm" if name == "m1" else "ga") + side
            draw_mos(core, rails, name, x, 0.0, "vss", None, gate, tap=strap_tap(side, x))
            if name == "m1":
                m1_span = [min(m1_span[0], x), max(m1_span[1], x + widths[index])]
        x += widths[index] + gap

    # source return
    vss_left, vss_right = array_left - 2.0, array_right + 2.0
    vss_rail, vss_upper = vss_band(core, vss_left, vss_right, -0.3, 15.0)

    # cascodes beside the array, each half in one row
    cascode_width = core.geometry["m2"]["w"]
    cascode_span = {}
    for side, sign in (("p", -1), ("n", 1)):
        start = array_right + 4.0
        xs = [start + i * (cascode_width + gap) for i in range(M2_UNITS)]
        for xc in xs:
            xl = xc if sign > 0 else -xc - cascode_width
            draw_mos(core, rails, "m2", xl, 0.0, "out" + side, None, "vcas", tap=strap_tap(side, xl), lift=True)
        outer = xs[-1] + cascode_width
        box = (sign * (start - 0.5), -3.3, sign * (outer + 0.5), -0.3)
        cascode_span[side] = (start, outer)

        # output rail under the cascodes, stacked to Metal5
        core.rect(METAL[1], *box)
        core.stack((box[0], -3.3, box[2], -0.5), 2, 5, tag="out" + side)
        core.cuts(VIA[1], (box[0], -3.3, box[2], -0.5), 0.19, 0.29, 0.06)
        core.port("out" + side, 5, (sign * (outer - 3.0), -3.3, sign * (outer + 0.5), -0.5))

        # substrate taps above the cascodes, tied to the source return beside the array
        tap_y = 4.2
        xt = start
        tap_width = core.geometry_tap
        while xt + tap_width <= outer:
            core.place("ptap", xt if sign > 0 else -xt - tap_width, tap_y)
            xt += tap_width + 1.0
        core.rect(METAL[1], sign * (vss_right - 1.0), tap_y + 0.03, sign * outer, tap_y + 0.97)
        core.rect(METAL[1], sign * (vss_right - 1.0), -0.3, sign * vss_right, tap_y + 0.97)

    # run the drain straps from the farthest unit of each half out to its cascodes
    reach = {side: [math.inf, -math.inf] for side in ("p", "n")}
    for unit in core.units:
        if unit["name"] == "m2":
            continue
        side = unit["gate"][-1]
        reach[side][0] = min(reach[side][0], unit["x"])
        reach[side][1] = max(reach[side][1], unit["x"] + core.geometry[unit["name"]]["w"])
    draw_straps(core, reach, {"p": -cascode_span["p"][1], "n": cascode_span["n"][1]})
    core.drain_reach, core.cascode_span = reach, cascode_span

    # feedback capacitors above the band, mirrored: Cin at the centre line, Cf beside it, Cina outside
    cap_y = tracks["gmp"][0] + 0.6
    caps = {}
    size = {name: extent(pcells[name], MIM)[0] for name in ("cin", "cf", "cina")}
    for side, sign in (("p", -1), ("n", 1)):
        cin_x = 1.6
        cf_x = cin_x + size["cin"] + 3.0
        cina_x = cf_x + size["cf"] + 7.0
        placed = {}
        for name, xm in (("cin", cin_x), ("cf", cf_x), ("cina", cina_x)):
            x0 = xm if sign > 0 else -xm - size[name]
            core.place(name, x0, cap_y)
            placed[name] = (x0, cap_y, x0 + size[name], cap_y + size[name])
        caps[side] = placed

        # bottom plates of Cin and Cf joined on Metal5
        cin, cf, cina = placed["cin"], placed["cf"], placed["cina"]
        bottom = cap_y - 0.6
        if sign > 0:
            core.rect(METAL[5], cin[2] + 0.6, bottom, cf[0] - 0.6, cf[3] + 0.6)
        else:
            core.rect(METAL[5], cf[2] + 0.6, bottom, cin[0] - 0.6, cf[3] + 0.6)

        # Cina top plate down to the gate plate through a Metal5 tongue beside Cf
        cf_outer, cina_inner = cf_x + size["cf"], cina_x
        tongue = (sign * cf_outer, bottom, sign * (cf_outer + 5.4), cina[3] - 2.0)
        ledge = (sign * (cf_outer + 1.9), cina[1] + 2.0, sign * cina_inner, cina[3] - 2.0)
        core.rect(METAL[5], *tongue)
        core.rect(METAL[6], *ledge)
        core.cuts(VIA[5], (sign * (cf_outer + 1.9), cina[1] + 2.0, sign * (cf_outer + 5.4), cina[3] - 2.0),
                  0.42, 0.42, 0.45)

        # gate plate onto the Metal3 and Metal4 gate track where it lies over the M1 units
        gate_net = "gm" + side
        gy0, gy1 = tracks[gate_net]
        edge = cin[0] - 0.6 if sign > 0 else cin[2] + 0.6
        far = m1_span[1] if sign > 0 else m1_span[0]
        overlap = (edge, gy0, far, gy1)
        core.feeds[gate_net] = {"cuts": core.cuts(VIA[4], overlap, 0.19, 0.29, 0.06),
                                "span": sorted(overlap[0::2]), "plate": cin, "track": (gy0, gy1)}

        # Cina bottom plate onto the auxiliary gate track
        aux_net = "ga" + side
        ay0, ay1 = tracks[aux_net]
        aux_box = (cina[0] + 2.0, ay0, cina[2] - 2.0, ay1)
        core.stack(aux_box, 3, 5)
        rails.extend(aux_net, min(aux_box[0], aux_box[2]), max(aux_box[0], aux_box[2]))

        # Cin top plate is the RF input port
        core.port("rfi" + side, 6, (cin[0] + 20, cin[3] - 4, cin[2] - 20, cin[3] - 1))

    # main gate tracks: Metal4 over Metal3 across the M1 units and under the Cin plates
    for side in ("p", "n"):
        net = "gm" + side
        y0, y1 = tracks[net]
        box = (m1_span[0] - 0.5, y0, m1_span[1] + 0.5, y1)
        core.stack(box, 3, 4, tag=net)
        rails.extend(net, box[0], box[2])

    # shunt feedback resistor under each output rail, its far head up to Cf on TopMetal1
    heads = [p.bounding_box() for p in pcells["rf"].polygons if (p.layer, p.datatype) == (8, 0)]
    head_low = min(box[1][1] for box in heads)
    head_high = max(box[1][1] for box in heads)
    body_width = max(box[1][0] for box in heads) + min(box[0][0] for box in heads)
    for side, sign in (("p", -1), ("n", 1)):
        cf = caps[side]["cf"]
        centre = (cf[0] + cf[2]) / 2
        origin_y = -3.0 - head_high
        core.place("rf", centre - body_width / 2, origin_y)
        pad = (centre - 1.5, origin_y - 4.0, centre + 1.5, origin_y + head_low)
        core.rect(METAL[1], *pad)
        core.stack((pad[0], pad[1], pad[2], origin_y - 0.6), 1, 6)
        core.rect(METAL[6], pad[0], pad[1], pad[2], cf[1])

    # switch row at the top edge: pull-downs, gate feeds and the charge legs
    top_y = cap_y + size["cin"] + 6.0
    top_tracks = {}
    y = top_y + 3.6
    for net in ("enb", "preb", "vbm", "vba", "vcas", "gmp", "gmn", "gap", "gan"):
        top_tracks[net] = (y, y + 1.0)
        y += 1.6
    top_rails = Rails(core, top_tracks)

    # nmos pull-downs and the gate feed resistors, from the centre line outward
    layout_p = [("mdg", "gmp"), ("mda", "gap"), ("mdbm", "vbm"), ("mdcas", "vcas"), ("mdba", "vba")]
    layout_n = [("mdg", "gmn"), ("mda", "gan")]
    nmos_span = [0.0, 0.0]
    for items, sign in ((layout_p, -1), (layout_n, 1)):
        x = 4.0
        for name, net in items:
            width = core.geometry[name]["w"]
            xl = x if sign > 0 else -x - width
            draw_mos(core, top_rails, name, xl, top_y, "vss", net, "enb")
            x += width + 2.0
        side = "p" if sign < 0 else "n"
        for name, left, right in (("rbm", "vbm", "gm" + side), ("rba", "vba", "ga" + side)):
            x += 1.0
            length = extent(pcells[name], POLYRES)[1]
            xl = x if sign > 0 else -x - length
            nets = (left, right) if sign > 0 else (right, left)
            draw_resistor(core, top_rails, name, xl, top_y, *nets)
            x += length + 2.0
        if sign < 0:
            nmos_span[0] = -x
        else:
            nmos_span[1] = x

    # top row source rail on its substrate taps
    core.rect(METAL[1], nmos_span[0], top_y - 3.3, nmos_span[1], top_y - 0.3)
    xt = nmos_span[0] + 0.5
    while xt + core.geometry_tap <= nmos_span[1] - 0.5:
        core.place("ptap", xt, top_y - 2.3)
        xt += core.geometry_tap + 1.0

    # pmos charge legs in their own well beyond the resistors
    x = nmos_span[0] - 6.0
    pmos_right = x
    for name, net in (("mcbm", "vbm"), ("mccas", "vcas")):
        width = core.geometry[name]["w"]
        x -= width
        draw_mos(core, top_rails, name, x, top_y, "vdd", net, "preb")
        x -= 2.0
    pmos_left = x
    well_left = pmos_left - 11.5
    core.rect(METAL[1], well_left, top_y - 3.3, pmos_right + 0.5, top_y - 0.3)
    core.place("ntap", well_left + 0.5, top_y - 2.3)
    core.rect(NWELL, well_left - 0.5, top_y - 3.0, pmos_right + 1.5, top_y + 3.2)
    core.port("vdd", 1, (well_left, top_y - 3.3, well_left + 3.0, top_y - 0.3))

    # vss spine from the source return up to the switch row
    spine = (-1.5, vss_upper[1], 1.5, top_y - 0.3)
    core.rect(METAL[7], *spine)
    core.stack((-1.5, top_y - 3.3, 1.5, top_y - 0.5), 1, 7)
    core.port("vss", 7, (-1.5, vss_upper[1], 1.5, vss_upper[1] + 3.0))

    # vcas spine on Metal4 beside it
    vcas_spine = (-4.0, tracks["vcas"][0], -3.0, top_tracks["vcas"][1])
    core.rect(METAL[4], *vcas_spine)
    core.cuts(VIA[3], (-4.0, tracks["vcas"][0], -3.0, tracks["vcas"][1]), 0.19, 0.29, 0.06)
    core.cuts(VIA[3], (-4.0, top_tracks["vcas"][0], -3.0, top_tracks["vcas"][1]), 0.19, 0.29, 0.06)
    rails.extend("vcas", -4.5, -2.5)
    top_rails.extend("vcas", -4.5, -2.5)

    # gate plates and Cina bottom plates up to the switch row on Metal5 tongues
    for side, sign in (("p", -1), ("n", 1)):
        cin, cina = caps[side]["cin"], caps[side]["cina"]
        for net, x0, plate_top in (("gm" + side, sign * 30.0, cin[3] + 0.6), ("ga" + side, (cina[0] + cina[2]) / 2,
                                                                             cina[3] + 0.6)):
            y0, y1 = top_tracks[net]
            box = (x0 - 1.5, plate_top - 1.0, x0 + 1.5, y1)
            core.rect(METAL[5], *box)
            core.stack((x0 - 1.5, y0, x0 + 1.5, y1), 3, 5)
            top_rails.extend(net, x0 - 1.5, x0 + 1.5)

    # bias and control ports at the left end of the switch row tracks
    left = min(reach[0] for reach in top_rails.reach.values() if reach[0] < math.inf)
    for net in ("enb", "preb", "vbm", "vba", "vcas"):
        top_rails.extend(net, left, left + 1)
        y0, y1 = top_tracks[net]
        core.port(net, 3, (left, y0, left + 3.0, y1))

    rails.draw()
    top_rails.draw()
    core.tracks, core.top_tracks = tracks, top_tracks
    core.vss_rail, core.vss_upper = vss_rail, vss_upper
    core.m1_span, core.caps = m1_span, caps
    return core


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


def wiring(core):
    """Series resistance of the source return, each input path and each drain strap, from the drawn shapes."""
    sheet, cut, contact = kit_resistances()
    print(f"wiring: sheet and cut resistances from {ITF}")
    rows = []

    # source return: stripe ends, rail cuts, then the band to the port at its centre
    sources = [stub for unit in core.units if unit["name"] in ("m1", "m1a") for stub in unit["sources"]]
    stubs = parallel([length / width * sheet[1] for length, width in sources])
    cuts = sum(cut[level] / core.vias[("vss_rail" if level == 1 else "vss_band", level)] for level in range(1, 7))
    farthest = max(abs(unit["x"]) + core.geometry[unit["name"]]["w"] for unit in core.units
                   if unit["name"] in ("m1", "m1a"))
    x0, y0, x1, y1 = core.vss_upper
    squares = farthest / (y1 - y0)
    band = squares * parallel([sheet[level] for level in range(2, 8)])
    rows.append(("vss", [
        (f"{len(sources)} source stripe ends, Metal1", stubs),
        ("Via1 to TopVia2 under the band, " + "+".join(
            str(core.vias[("vss_rail" if level == 1 else "vss_band", level)]) for level in range(1, 7)) + " cuts",
         cuts),
        (f"band, {squares:.2f} squares of Metal2 to TopMetal2 in parallel", band),
    ], 0.2))

    # each input: Cin top plate carries the port, its bottom plate feeds the gate track
    for side in ("p", "n"):
        net = "gm" + side
        feed = core.feeds[net]
        units = [unit for unit in core.units if unit["gate"] == net]
        count = len(units)
        px0, py0, px1, py1 = feed["plate"]
        ty0, ty1 = feed["track"]
        span = feed["span"]
        top_squares = (py1 - 2.5 - (py0 + py1) / 2) / (px1 - px0)
        plate_squares = ((py0 + py1) / 2 - ty1) / (span[1] - span[0])
        plate = plate_squares * sheet[5]
        via4 = cut[4] / feed["cuts"]

        # the track carries the current of every unit beyond the vias up to the farthest one
        distances = []
        for unit in units:
            centre = unit["x"] + core.geometry[unit["name"]]["w"] / 2
            distances.append(max(0.0, span[0] - centre, centre - span[1]))
        distances.sort()
        per_um = parallel([sheet[3], sheet[4]]) / (ty1 - ty0)
        track, previous = 0.0, 0.0
        for index, distance in enumerate(distances):
            track += (distance - previous) * per_um * (count - index) / count
            previous = distance

        # one unit's own stack carries its share of the current
        unit = units[0]
        stack = (parallel([cut[2] / vertical["cuts"] + vertical["length"] / vertical["width"] * sheet[2]
                           for vertical in unit["verticals"]])
                 + cut[1] / unit["vias"] + contact / unit["contacts"])
        rows.append(("rfi" + side, [
            (f"Cin top plate from the port label, {top_squares:.2f} squares of TopMetal1", top_squares * sheet[6]),
            (f"Cin bottom plate, {plate_squares:.2f} squares of Metal5", plate),
            (f"Via4 onto the gate track, {feed['cuts']} cuts", via4),
            (f"gate track, Metal3 and Metal4 {ty1 - ty0:.1f} um wide, to the farthest of {count} units", track),
            (f"unit: Via2, Metal2 risers, {unit['vias']} Via1 and {unit['contacts']} contacts, "
             f"shared by {count}", stack / count),
        ], 1.0))

    # each drain strap from its farthest transconductor unit to the first cascode, with the whole current
    width = STRAP_HIGH[1] - STRAP_HIGH[0]
    for side, sign in (("p", -1), ("n", 1)):
        far, near = sorted(core.drain_reach[side], key=lambda x: sign * x)
        inner = sign * core.cascode_span[side][0]
        array = abs(far - near) / width
        bridge = abs(inner - near) / width
        rows.append(("d" + side, [
            (f"strap over the array, {array:.0f} squares of Metal2 to Metal4 in parallel",
             array * parallel([sheet[2], sheet[3], sheet[4]])),
            (f"strap to the first cascode, {bridge:.0f} squares of Metal3 and Metal4 in parallel",
             bridge * parallel([sheet[3], sheet[4]])),
        ], None))
    return rows


def report(rows):
    worst = True
    for name, parts, limit in rows:
        total = sum(value for _, value in parts)
        print(f"wiring: {name}")
        for text, value in parts:
            print(f"wiring:   {value:7.4f} ohm  {text}")
        if limit is None:
            print(f"wiring:   {total:7.4f} ohm  total, no limit")
            continue
        verdict = "under" if total < limit else "OVER"
        print(f"wiring:   {total:7.4f} ohm  total, {verdict} the {limit} ohm limit")
        worst = worst and total < limit
    return worst


def make_pcells(path):
    """Draw the kit's PCells one at a time under the kit's Python and read them back."""
    request = path + ".json"
    with open(request, "w") as handle:
        json.dump(DEVICES, handle, indent=1)
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, os.path.join(ROOT, "layout", "pcells.py"), path, request], check=True)
    cells = gdstk.read_gds(path).cells
    return {cell.name: cell for cell in cells}


def main():
    os.makedirs(OUT, exist_ok=True)
    pcells = make_pcells(os.path.join(OUT, "lna_core_pcells.gds"))
    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    for cell in pcells.values():
        library.add(cell)
    core = build(library, pcells)
    path = os.path.join(OUT, "lna_core.gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = core.cell.bounding_box()
    print(f"lna_core: wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if not report(wiring(core)):
        sys.exit("lna_core: a wiring resistance is over its limit")


if __name__ == "__main__":
    main()
