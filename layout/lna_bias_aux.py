# lna_bias_aux layout
import json
import math
import os
import sys

import gdstk

from draw import (CONT, GATPOLY, ITF, METAL, METAL_NAMES, NWELL, OUT, VIA, VIA_NAMES, Block, extent, gate_bar,
                  kit_resistances, make_pcells, mos_geometry, parallel, strap_stripe)

NAME = "lna_bias_aux"

# device sizes, read off circuits/lna_bias_aux.spice
# Each matched group is one kit device with a dummy finger at each end: mpa holds XMPA0 (10 fingers)
# and XMPA1 (4), mpr XMPR0 and XMPR1 (8 each), mnr XMNR0 and XMNR1 (2 each).
DEVICES = {
    "mna": ("nmos", {"w": "0.72u", "l": "0.13u", "ng": "1"}),
    "mha": ("pmos", {"w": "20u", "l": "0.13u", "ng": "4"}),
    "mpa": ("pmos", {"w": "64u", "l": "1u", "ng": "16"}),
    "mpr": ("pmos", {"w": "90u", "l": "0.5u", "ng": "18"}),
    "mnr": ("nmos", {"w": "30u", "l": "1u", "ng": "6"}),
    "m1ar": ("nmos", {"w": "36u", "l": "0.25u", "ng": "8"}),
    "m1ad": ("nmos", {"w": "9u", "l": "0.25u", "ng": "2"}),
    "m2ar": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "ms": ("nmos", {"w": "10u", "l": "1u", "ng": "2"}),
    "mwd": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "mhd": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "mpd": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "rs": ("rppd", {"w": "0.5u", "l": "77u"}),
    "cw": ("cmim", {"w": "36.5u", "l": "36.5u"}),
    "cba": ("cmim", {"w": "18u", "l": "18u"}),
    "ptap": ("ptap1", {"w": "10u", "l": "1u"}),
    "ntap": ("ntap1", {"w": "10u", "l": "1u"}),
}

# drain stripes of the matched groups, left to right, each shared by two fingers
# Both PMOS groups hold their two devices on one centroid. The turning NMOS pair has one stripe each.
MPA_DRAINS = ["pa", "w", "pa", "pa", "pa", "w", "pa"]
MPR_DRAINS = ["x", "y", "y", "x", "x", "y", "y", "x"]
MNR_DRAINS = ["y", "w"]

# largest current of each device over the five corners, from the operating-point record
# The tail resistor XRS carries the follower's current. The reader is imported beside its one use.
from op_record import largest_currents  # noqa: E402

CURRENTS_UA = largest_currents(NAME, {"m1ar": "M1AR", "mnr0": "MNR0", "mnr1": "MNR1", "mna": "MNA", "xrs": "MS"})
DROP_LIMIT_MV = 1.0

# band of Metal3 tracks between the NMOS and PMOS rows, bottom up, and the ports at its right end
TRACKS = ("vcas", "x", "vba", "y", "vbm", "w", "enb", "pa", "vdd")
# hv runs in the x track's row, left of the x track, from the header pull-down to the MPA rail
SHARED = {"hv": "x"}
PINS = ("vcas", "vba", "vbm", "enb")
TRACK, TRACK_SPACE = 1.0, 0.6

# replica column, as the core draws its M1a units
GAP = 3.0       # space between the replica and its dummies, holding the gate riser
RISER = 1.2     # gate riser, Metal2
PAD = 1.6       # Metal1 pad under the riser's landing
INSET = 0.45    # drain plate kept in from the unit's edges
RISE = 0.6      # space between the gate bar's Metal1 and the drain plate
PLATE = 1.2     # height of the drain plate under the cascode
TAP = 1.3       # length of the cascode drain stripe tapped below its gate bar

# floor plan, um
RAIL = 3.0            # source rails, Metal1
ROW_Y = 5.9           # NMOS row, above its source rail and the tail resistor
CAP_Y = 3.2
CW_X = 2.0
CBA_X = 42.5
ROW_X = 64.5
PMOS_X = 42.5
VDD_PIN = 5.4         # height of the vdd strap and its pin
RIGHT_SPACE = 1.5     # from the replica's rail to the right edge


class Band:
    """Horizontal Metal3 tracks, each grown to reach every vertical that lands on it."""

    def __init__(self, block, tracks):
        self.block = block
        self.tracks = tracks
        self.reach = {net: [math.inf, -math.inf] for net in tracks}

    def extend(self, net, x0, x1):
        reach = self.reach[net]
        reach[0], reach[1] = min(reach[0], x0), max(reach[1], x1)

    # one vertical from y into the net's track: Metal2 with Via2 from below, Metal4 with Via3 from above
    def drop(self, net, xc, y, level=2, width=0.25):
        y0, y1 = self.tracks[net]
        if y < y0:
            self.block.rect(METAL[level], xc - width / 2, y, xc + width / 2, y1)
        else:
            self.block.rect(METAL[level], xc - width / 2, y0, xc + width / 2, y)
        cut = VIA[2] if level == 2 else VIA[3]
        count = int((y1 - y0 - 0.16 - 0.19) / 0.48) + 1
        start = (y0 + y1) / 2 - ((count - 1) * 0.48 + 0.19) / 2
        for index in range(count):
            self.block.rect(cut, xc - 0.095, start + index * 0.48, xc + 0.095, start + index * 0.48 + 0.19)
        self.extend(net, xc - 0.3, xc + 0.3)

    # one wide Metal2 riser from y up into the net's track, with an array of cuts
    def riser(self, net, x0, x1, y):
        y0, y1 = self.tracks[net]
        self.block.rect(METAL[2], x0, y, x1, y1)
        self.block.cuts(VIA[2], (x0, y0, x1, y1), 0.19, 0.29, 0.06)
        self.extend(net, x0 - 0.1, x1 + 0.1)

    def draw(self, right):
        for net, row in SHARED.items():
            (a0, a1), (b0, b1) = self.reach[net], self.reach[row]
            if a0 < b1 + 0.5 and b0 < a1 + 0.5:
                sys.exit(f"{NAME}: {net} comes within 0.5 um of the {row} track in their shared row")
        for net, (y0, y1) in self.tracks.items():
            x0, x1 = self.reach[net]
            if net in PINS:
                x1 = right
            if x0 < x1:
                self.block.rect(METAL[3], x0, y0, x1, y1)


def via_pads(block, xc, y0, y1, rows):
    """Metal2 and Metal3 pads over a Via1 spot, with Via2 and Via3 stacked on it, for a Metal4 vertical."""
    for level in (2, 3):
        block.rect(METAL[level], xc - 0.145, y0, xc + 0.145, y1)
    for row in rows:
        for level in (2, 3):
            block.rect(VIA[level], xc - 0.095, row, xc + 0.095, row + 0.19)


def draw_mos(block, band, name, x, y, nets, gate, rail, flip=False, end_dummies=False, dummy=False, tie_side=-1):
    """One kit MOS: stripes on the rail net down to the rail, the other stripes and the gate out to the band.

    The band lies above an NMOS row and below a PMOS row, so a flipped device has its rail on top and
    its gate bar below, and reaches the band on Metal4. End dummies are the outer fingers, each with
    its gate tied to the rail beside it."""
    geometry = block.geometry[name]
    block.place(name, x, y)
    height = geometry["h"]
    sign = -1 if flip else 1
    edge = y if flip else y + height

    # u runs from the bar side of the active area out toward the band
    def box(layer, x0, u0, x1, u1):
        return block.rect(layer, x0, edge + sign * u0, x1, edge + sign * u1)

    def vertical(net, xc, u):
        band.drop(net, xc, edge + sign * u, level=4 if flip else 2)

    stripes = [(x + a, x + b) for a, b in geometry["stripes"]]
    fingers = [(x + a, x + b) for a, b in geometry["fingers"]]
    gated = fingers[1:-1] if end_dummies else fingers
    bar = (gated[0][0], gated[-1][1]) if end_dummies else (stripes[0][0] - 0.07, stripes[-1][1] + 0.07)

    # gate bar in poly with three rows of contacts
    box(GATPOLY, bar[0], 0.12, bar[1], 1.16)
    for fx0, fx1 in gated:
        box(GATPOLY, fx0, 0.0, fx1, 0.2)
        centre = (fx0 + fx1) / 2
        for row in (0.25, 0.59, 0.93):
            box(CONT, centre - 0.08, row, centre + 0.08, row + 0.16)
    box(METAL[1], bar[0], 0.2, bar[1], 1.14)

    # rail stripes down to the rail, the others out to their tracks
    for (sx0, sx1), net in zip(stripes, nets):
        centre = (sx0 + sx1) / 2
        if net == rail:
            box(METAL[1], sx0, -height - 0.3, sx1, -height)
            continue
        box(METAL[1], centre - 0.145, -0.35, centre + 0.145, 0.0)
        box(VIA[1], centre - 0.095, -0.29, centre + 0.095, -0.10)
        if flip:
            via_pads(block, centre, edge, edge + 0.6, [edge + 0.10])
        vertical(net, centre, -0.34)

    # gate out over the rail stripes inside the bar, or over the fingers where every stripe leaves
    if not dummy:
        spots = [(sx0 + sx1) / 2 for (sx0, sx1), net in zip(stripes, nets)
                 if net == rail and bar[0] + 0.1 <= (sx0 + sx1) / 2 <= bar[1] - 0.1]
        if not spots:
            spots = [(fx0 + fx1) / 2 for fx0, fx1 in gated]
        for centre in spots:
            for row in (0.40, 0.88):
                box(VIA[1], centre - 0.095, row, centre + 0.095, row + 0.19)
            if flip:
                via_pads(block, centre, edge - 1.14, edge - 0.33, [edge - 0.59, edge - 1.07])
            vertical(gate, centre, 0.35)

    # outer fingers tied to the rail: a poly pad each, contacted, and Metal1 down the outer side
    if end_dummies:
        for (fx0, fx1), (sx0, sx1), outward in ((fingers[0], stripes[0], -1), (fingers[-1], stripes[-1], 1)):
            centre = (fx0 + fx1) / 2
            box(GATPOLY, fx0, 0.0, fx1, 1.16)
            for row in (0.25, 0.59, 0.93):
                box(CONT, centre - 0.08, row, centre + 0.08, row + 0.16)
            if outward < 0:
                box(METAL[1], sx0 - 0.5, 0.2, centre + 0.13, 1.14)
                box(METAL[1], sx0 - 0.5, -height - 0.3, sx1, 1.14)
            else:
                box(METAL[1], centre - 0.13, 0.2, sx1 + 0.5, 1.14)
                box(METAL[1], sx0, -height - 0.3, sx1 + 0.5, 1.14)

    # a whole dummy has its gate bar tied to the rail beside it
    if dummy:
        if tie_side < 0:
            box(METAL[1], bar[0] - 0.5, -height - 0.3, stripes[0][1], 1.14)
        else:
            box(METAL[1], stripes[-1][0], -height - 0.3, bar[1] + 0.5, 1.14)
    return geometry["w"]


def array_nets(drains, rail):
    """Stripe nets of a group with a dummy finger at each end: sources and ends on the rail."""
    count = 2 * len(drains) + 3
    return [rail if index in (0, count - 1) or index % 2 else drains[(index - 2) // 2] for index in range(count)]


def draw_replica(block, band, x, y):
    """M1AR as one unit of M1a with its cascode M2AR above it, as the core draws them, and a dummy of
    M1a's fingers at each side. The gate leaves up the left gap to the vba track."""
    unit = block.geometry["m1ar"]
    width = unit["w"]
    dummy = block.geometry["m1ad"]
    for dx, side in ((x - GAP - dummy["w"], -1), (x + width + GAP, 1)):
        draw_mos(block, band, "m1ad", dx, y, ["vss"] * len(dummy["stripes"]), "vss", "vss", dummy=True,
                 tie_side=side)

    block.place("m1ar", x, y)
    top, _ = gate_bar(block, "m1ar", x, y)
    cascode_y = top + 1.14 + RISE + PLATE
    plate = (x + INSET, top + 1.14 + RISE, x + width - INSET, cascode_y)

    # sources down to the rail, drains up to the plate
    sources = []
    for index, (sx0, sx1) in enumerate(unit["stripes"]):
        sx0, sx1 = x + sx0, x + sx1
        if index % 2 == 0:
            block.rect(METAL[1], sx0, y - 0.3, sx1, y)
            sources.append((0.3, sx1 - sx0))
        else:
            strap_stripe(block, (sx0 + sx1) / 2, y, top, plate[1] + 0.3)
    block.rect(METAL[2], *plate)

    # gate through a Metal1 pad in the left gap, a Via1 landing and a Metal2 riser
    riser_x = x - GAP / 2
    pad = (riser_x - PAD / 2, top + 0.2, riser_x + PAD / 2, top + 1.14 + 2.5)
    landing = (pad[0], pad[3] - 2.0, pad[2], pad[3])
    block.rect(METAL[1], *pad)
    block.rect(METAL[1], pad[2], top + 0.2, x, top + 1.14)
    block.rect(METAL[2], *landing)
    block.cuts(VIA[1], landing, 0.19, 0.29, 0.06)
    band.riser("vba", riser_x - RISER / 2, riser_x + RISER / 2, landing[1])

    # cascode centred over the unit: source stripe onto the plate, drain stripe up to the x track
    cascode = block.geometry["m2ar"]
    cx, cy = x + width / 2 - cascode["w"] / 2, cascode_y
    block.place("m2ar", cx, cy)
    (d0, d1), (s0, s1) = cascode["stripes"]
    drain, source = cx + (d0 + d1) / 2, cx + (s0 + s1) / 2
    strap_stripe(block, source, cy, cy + cascode["h"], cy + cascode["h"])
    block.rect(METAL[2], source - 0.12, cy - 0.3, source + 0.12, cy)
    strap_stripe(block, drain, cy + cascode["h"] - TAP, cy + cascode["h"], cy + cascode["h"])
    band.drop("x", drain, cy + cascode["h"] - TAP)

    # cascode gate up to the vcas track over the source stripe
    bar, _ = gate_bar(block, "m2ar", cx, cy)
    for row in (0.40, 0.88):
        block.rect(VIA[1], source - 0.095, bar + row, source + 0.095, bar + row + 0.19)
    band.drop("vcas", source, bar + 0.35)

    block.replica = {"sources": sources, "x0": x - GAP - dummy["w"] - 0.5, "x1": x + width + GAP + dummy["w"] + 0.5}


def draw_resistor(block, centre, y):
    """XRS turned on its side with its right head centred on x = centre; returns both heads' Metal1."""
    cell = block.pcells["rs"]
    heads = sorted({(round(b[0][1], 3), round(b[1][1], 3), round(b[0][0], 3), round(b[1][0], 3)) for b in
                    (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (8, 0))})

    # turn a quarter: the cell's y becomes -x, so its lower head lands at the right end
    low, high = heads[0], heads[-1]
    origin_x = centre + (low[0] + low[1]) / 2
    block.place("rs", origin_x, y, rotation=math.pi / 2)
    return {side: (origin_x - hy1, y + hx0, origin_x - hy0, y + hx1)
            for (hy0, hy1, hx0, hx1), side in ((low, "right"), (high, "left"))}


def rail(block, x0, x1):
    """Source rail on Metal1 with substrate taps under it."""
    box = block.rect(METAL[1], x0, ROW_Y - 0.3 - RAIL, x1, ROW_Y - 0.3)
    width = extent(block.pcells["ptap"], (1, 0))[0]
    x = x0 + 0.5
    while x + width <= x1 - 0.5:
        block.place("ptap", x, ROW_Y - 0.3 - RAIL / 2 - 0.5)
        x += width + 1.0
    return box


def build(library, pcells):
    block = Block(library, pcells, NAME)
    block.geometry = {name: mos_geometry(pcells[name]) for name, (kind, _) in DEVICES.items()
                      if kind in ("nmos", "pmos")}
    block.ports = {}

    def port(net, level, box):
        block.port(net, level, box)
        block.ports[net] = [METAL[level]] + [round(value, 3) for value in box]

    # lay out the band tracks, bottom up, over the replica column
    replica_top = ROW_Y + block.geometry["m1ar"]["h"] + 1.14 + RISE + PLATE + block.geometry["m2ar"]["h"] + 1.16
    y = replica_top + 0.6
    tracks = {}
    for net in TRACKS:
        tracks[net] = (y, y + TRACK)
        y += TRACK + TRACK_SPACE
    band_top = y - TRACK_SPACE
    for net, row in SHARED.items():
        tracks[net] = tracks[row]
    band = Band(block, tracks)

    # place XCW, and XCBA under the left end of the band
    size = {name: extent(pcells[name], (36, 0))[0] for name in ("cw", "cba")}
    block.place("cw", CW_X, CAP_Y)
    block.place("cba", CBA_X, CAP_Y)
    cw = (CW_X, CAP_Y, CW_X + size["cw"], CAP_Y + size["cw"])
    cba = (CBA_X, CAP_Y, CBA_X + size["cba"], CAP_Y + size["cba"])

    # tuck the header and mirror pull-downs between XCBA and MNA
    width = block.geometry["mhd"]["w"]
    mpd_x = ROW_X - 0.7 - width
    mhd_x = mpd_x - 0.5 - width
    if mhd_x < cba[2] + 1.1:
        sys.exit(f"{NAME}: the pull-downs start at {mhd_x:.2f} um, inside the XCBA bottom plate")
    draw_mos(block, band, "mhd", mhd_x, ROW_Y, ["vss", "hv"], "enb", "vss")
    draw_mos(block, band, "mpd", mpd_x, ROW_Y, ["vss", "pa"], "enb", "vss")

    # draw the NMOS row: MNA, the turning pair, the w pull-down, the follower
    x = ROW_X
    draw_mos(block, band, "mna", x, ROW_Y, ["vss", "pa"], "vbm", "vss")
    x += block.geometry["mna"]["w"] + 2.0
    draw_mos(block, band, "mnr", x, ROW_Y, array_nets(MNR_DRAINS, "vss"), "y", "vss", end_dummies=True)
    x += block.geometry["mnr"]["w"] + 2.0
    draw_mos(block, band, "mwd", x, ROW_Y, ["vss", "w"], "enb", "vss")
    x += block.geometry["mwd"]["w"] + 2.0
    # The follower keeps vba on its outer stripes, because Magic then writes its first finger drain
    # first, and the loop gain bench looks for the NMOS from vdd to vba in the merged netlist.
    ms_x = x
    draw_mos(block, band, "ms", x, ROW_Y, ["vba", "vdd", "vba"], "w", None)
    x += block.geometry["ms"]["w"]

    # join the row's rail to both bottom plates at its left end
    general = rail(block, cba[2] + 0.8, x + 3.0)
    join = (general[0], general[1], general[0] + 2.5, general[3])
    block.stack(join, 1, 5)
    block.rect(METAL[5], cba[2], general[1], join[2], general[3])
    block.rect(METAL[5], cw[2], CAP_Y - 0.6, cba[0], CAP_Y + 1.4)
    general_stack = (general[2] - 2.5, general[1], general[2], general[3])
    block.stack(general_stack, 1, 7)

    # run XRS under the caps and the row, its right head under the follower's left source stripe
    ms_source = ms_x + sum(block.geometry["ms"]["stripes"][0]) / 2
    ends = draw_resistor(block, ms_source, 1.5)
    head = ends["right"]
    block.cuts(VIA[1], head, 0.19, 0.29, 0.05)
    block.rect(METAL[2], ms_source - 0.125, head[1], ms_source + 0.125, ROW_Y + block.geometry["ms"]["h"])

    # tie the left head to the XCW bottom plate
    left = ends["left"]
    tail = (left[0] - 1.4, left[1] - 0.47, left[2], left[3] + 0.47)
    block.stack(tail, 1, 5)
    block.rect(METAL[5], tail[0], tail[1], tail[2], CAP_Y)

    # draw the replica column on a source rail of its own, a TopMetal1 space clear of the row's stack
    replica_x = general_stack[2] + 2.2 + 0.5 + block.geometry["m1ad"]["w"] + GAP
    draw_replica(block, band, replica_x, ROW_Y)
    own = rail(block, block.replica["x0"], block.replica["x1"])
    block.stack(own, 1, 7, tag="replica")
    block.replica["rail"] = own
    right = own[2] + RIGHT_SPACE

    # join both stacks only in the vss pin
    vss_pin = (general_stack[0], 0.0, own[2], own[3])
    block.rect(METAL[7], *vss_pin)
    port("vss", 7, vss_pin)

    # draw the PMOS row above the band, flipped: rails on top, gate bars facing the band
    pmos_y = band_top + 0.6 + 1.16 + 0.1
    rail_y = pmos_y + 5.0 + 0.3
    x = PMOS_X
    draw_mos(block, band, "mha", x, pmos_y, ["hv", "vdd", "hv", "vdd", "hv"], "enb", "hv", flip=True)
    hv_left = x - 0.5
    x += block.geometry["mha"]["w"] + 2.0
    # MPA is a micron shorter than MHA and MPR, so it sits a micron higher to share their rail height.
    draw_mos(block, band, "mpa", x, pmos_y + 1.0, array_nets(MPA_DRAINS, "hv"), "pa", "hv", flip=True,
             end_dummies=True)
    x += block.geometry["mpa"]["w"]
    block.rect(METAL[1], hv_left, rail_y, x + 2.0, rail_y + RAIL)

    # take hv down to the header pull-down on Metal4, in the gap between MPA and MPR
    block.stack((x + 1.0, rail_y, x + 2.0, rail_y + RAIL), 1, 4)
    band.drop("hv", x + 1.5, rail_y + RAIL, level=4, width=0.3)
    x += 3.0
    mpr_x = x
    draw_mos(block, band, "mpr", x, pmos_y, array_nets(MPR_DRAINS, "vdd"), "x", "vdd", flip=True,
             end_dummies=True)
    x += block.geometry["mpr"]["w"]
    vdd_rail = (mpr_x - 0.5, rail_y, x + 0.5, rail_y + RAIL)
    block.rect(METAL[1], *vdd_rail)
    tap_width = extent(pcells["ntap"], (1, 0))[0]
    block.place("ntap", (vdd_rail[0] + vdd_rail[2] - tap_width) / 2, rail_y + RAIL / 2 - 0.5)
    block.stack(vdd_rail, 1, 7)

    # run the vdd strap along the top, clear of the XCW top plate, with the pin at its left end
    bottom = max(cw[3] + 0.9, rail_y + RAIL - 0.5)
    strap = block.rect(METAL[7], 0.0, bottom, vdd_rail[2], bottom + VDD_PIN)
    port("vdd", 7, (0.0, strap[1], 6.0, strap[3]))

    # take the vdd track up to the strap beside the PMOS row
    y0, y1 = tracks["vdd"]
    spine = (PMOS_X - 2.6, y0, PMOS_X - 1.6, strap[1] + 3.2)
    block.rect(METAL[4], *spine)
    block.cuts(VIA[3], (spine[0], y0, spine[2], y1), 0.19, 0.29, 0.06)
    block.stack((spine[0] - 0.75, strap[1] + 0.7, spine[2] + 0.75, strap[1] + 3.2), 4, 7)
    band.extend("vdd", spine[0] - 0.1, spine[2] + 0.1)

    # add a well tap along the spine, because MHA and the left of MPA lie over 20 um from the first (LU.a)
    side_tap = (spine[0], pmos_y - 1.0, spine[2], pmos_y - 1.0 + tap_width)
    block.place("ntap", side_tap[2], side_tap[1], rotation=math.pi / 2)
    block.stack(side_tap, 1, 4)
    block.rect(NWELL, spine[0] - 0.6, pmos_y - 1.16 - 0.5, vdd_rail[2] + 1.0, side_tap[3] + 0.5)

    # bring the XCW top plate out to the left end of the w track
    y0, y1 = tracks["w"]
    mid = (y0 + y1) / 2
    landing = (cw[2] + 1.2, mid - 1.0, cw[2] + 3.2, mid + 1.0)
    block.rect(METAL[6], cw[2] - 2.5, landing[1], landing[2], landing[3])
    block.stack(landing, 3, 6)
    band.extend("w", landing[0], landing[2])

    # bring the XCBA top plate up past its bottom plate and down to the vba track
    y0, y1 = tracks["vba"]
    island = (cba[0] + 1.5, cba[3] + 1.4, cba[0] + 4.0, cba[3] + 3.8)
    block.rect(METAL[6], island[0], cba[3] - 2.0, island[2], island[3])
    block.stack(island, 4, 6)
    block.rect(METAL[4], island[0], y0, island[2], island[3])
    block.cuts(VIA[3], (island[0], y0, island[2], y1), 0.19, 0.29, 0.06)
    band.extend("vba", island[0], island[2])

    band.draw(right)
    for net in PINS:
        y0, y1 = tracks[net]
        port(net, 3, (right - 2.0, y0, right, y1))
    return block


def vss_drop(block):
    """Resistance and drop from the vss pin to the M1AR source stripes, from the drawn shapes."""
    sheet, cut, _ = kit_resistances()
    total_ua = sum(CURRENTS_UA.values())
    own_ua = CURRENTS_UA["m1ar"]
    x0, y0, x1, y1 = block.replica["rail"]
    pieces = []

    # count the pin from its bottom edge up to the replica's stack, with every branch in it
    squares = ((y0 + y1) / 2) / (x1 - x0)
    pieces.append((f"pin, {squares:.2f} squares of {METAL_NAMES[7]} from its bottom edge, every branch",
                   squares * sheet[7], total_ua))

    # add the replica's own stack, rail and source stripe ends
    for level in range(6, 0, -1):
        count = block.vias[("replica", level)]
        pieces.append((f"{VIA_NAMES[level]}, {count} cuts over the replica's own rail", cut[level] / count, own_ua))
    squares = (RAIL / 2) / (x1 - x0)
    pieces.append((f"rail, {squares:.2f} squares of Metal1", squares * sheet[1], own_ua))
    sources = block.replica["sources"]
    stubs = parallel([length / width * sheet[1] for length, width in sources])
    pieces.append((f"{len(sources)} source stripe ends, Metal1", stubs, own_ua))
    return pieces


def wiring(block):
    print(f"wiring: sheet and cut resistances from {ITF}")
    pieces = vss_drop(block)
    ohm = sum(value for _, value, _ in pieces)
    drop = sum(value * current * 1e-3 for _, value, current in pieces)
    print("wiring: vss pin to the M1AR source stripes, with each piece's current")
    for text, value, current in pieces:
        print(f"wiring:   {value:7.4f} ohm  {current:6.1f} uA  {value * current * 1e-3:7.5f} mV  {text}")
    verdict = "under" if drop < DROP_LIMIT_MV else "OVER"
    print(f"wiring:   {ohm:7.4f} ohm  total, {drop:.5f} mV, {verdict} the {DROP_LIMIT_MV} mV limit")
    return ohm, drop, drop < DROP_LIMIT_MV


def main():
    os.makedirs(OUT, exist_ok=True)
    prefix = NAME + "_"
    drawn = make_pcells(os.path.join(OUT, NAME + "_pcells.gds"),
                        {prefix + name: device for name, device in DEVICES.items()})
    library = gdstk.Library(NAME, unit=1e-6, precision=1e-9)
    for cell in drawn.values():
        library.add(cell)
    pcells = {name: drawn[prefix + name] for name in DEVICES}
    block = build(library, pcells)
    path = os.path.join(OUT, NAME + ".gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    print(f"{NAME}: wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    placed = [reference.cell.name for reference in block.cell.references]
    print(f"{NAME}: {placed.count(prefix + 'ptap')} substrate taps and {placed.count(prefix + 'ntap')} well taps")
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        sys.exit(f"{NAME}: the cell's lower left corner is at ({x0:.3f}, {y0:.3f}), not at the origin")

    ohm, drop, held = wiring(block)
    sidecar = {"cell": NAME, "size_um": [round(x1 - x0, 3), round(y1 - y0, 3)], "ports": block.ports,
               "vss_current_ua": round(sum(CURRENTS_UA.values()), 3),
               "replicas": {"m1ar": {"ohm": round(ohm, 5), "drop_mv": round(drop, 6)}}}
    with open(os.path.join(OUT, NAME + ".json"), "w") as handle:
        json.dump(sidecar, handle, indent=1)
    print(f"{NAME}: wrote {os.path.join(OUT, NAME + '.json')}")
    if not held:
        sys.exit(f"{NAME}: the vss drop to the replica source is over its limit")


if __name__ == "__main__":
    main()
