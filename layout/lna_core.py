# lna_core layout
import math
import os
import sys

import gdstk

from draw import (ACTIV, CONT, GATPOLY, ITF, METAL, MIM, NWELL, OUT, POLYRES, VIA, Block, draw_resistor, extent,
                  gate_bar, kit_resistances, make_pcells, mos_geometry, parallel, report, strap_stripe)

# device sizes, read off circuits/lna_gm.spice, lna_cascode.spice, lna_feedback.spice and lna_switch.spice
DEVICES = {
    "m1": ("nmos", {"w": "11.48u", "l": "0.13u", "ng": "8"}),
    "m1a": ("nmos", {"w": "36u", "l": "0.25u", "ng": "8"}),
    "m2": ("nmos", {"w": "48u", "l": "0.13u", "ng": "8"}),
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
DUMMY = "m1a"

# column pitch and wire widths of the array with its cascodes
GAP = 3.0       # space between units, holding one gate riser
RISER = 1.2     # gate riser beside each unit, Metal2
PAD = 1.6       # Metal1 under it from the gate bar up beside the cascode
INSET = 0.45    # drain plate kept in from the unit's edges, away from the gate risers
RISE = 0.6      # space between the gate bar's Metal1 and the drain plate above it
BUS = 1.5       # each drain bus, Metal3 and Metal4
OUT_BUS = 1.0   # each output bus, kept narrow and apart to hold down the coupling between the outputs
OUT_SPACE = 2.0
M1_LIFT = 1.0   # M1 gate bar raised so that each drain stripe holds five Via1 cuts
TAP = 1.3       # length of the cascode drain stripes tapped below the cascode gate bar
JOG = 1.0       # width of the jog where two buses change places

class Core(Block):
    def __init__(self, library, pcells):
        super().__init__(library, pcells, "lna_core")
        self.units = []
        self.columns = []
        self.feeds = {}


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

    # one wide Metal2 riser from y up into the net's track, with an array of cuts
    def riser(self, net, x0, x1, y):
        y0, y1 = self.tracks[net]
        self.core.rect(METAL[2], x0, y, x1, y1)
        count = self.core.cuts(VIA[2], (x0, y0, x1, y1), 0.19, 0.29, 0.06)
        self.extend(net, x0 - 0.1, x1 + 0.1)
        return {"length": (y0 + y1) / 2 - y, "width": x1 - x0, "cuts": count}

    def draw(self):
        for net, (y0, y1) in self.tracks.items():
            x0, x1 = self.reach[net]
            if x0 < x1:
                self.core.rect(METAL[3], x0, y0, x1, y1)


def draw_mos(core, rails, name, x, y, down, up, gate, dummy=False, tie_side=-1):
    """One kit MOS: even stripes down onto the row's Metal1 rail, odd stripes and the gate up to the band."""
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


def bus_level(pair, net, x):
    """Track of one net of a bus pair at x: the first net runs low left of the centre line and high right of it."""
    first, _, low, high = pair
    return (low if x < 0 else high) if net == first else (high if x < 0 else low)


def draw_pair(core, pair, reach):
    """Two Metal3 and Metal4 buses that change places at the centre line, so that they are mirror images.

    The first net jogs on Metal3 and the second on Metal4, each dropping the other metal near the jog."""
    first, second, low, high = pair
    for net, jog, other in ((first, 3, 4), (second, 4, 3)):
        left, right = reach[net]
        y_left, y_right = bus_level(pair, net, -1), bus_level(pair, net, 1)
        core.rect(METAL[jog], left, y_left[0], JOG / 2, y_left[1])
        core.rect(METAL[jog], -JOG / 2, min(low[0], high[0]), JOG / 2, max(low[1], high[1]))
        core.rect(METAL[jog], -JOG / 2, y_right[0], right, y_right[1])
        for x0, x1, (y0, y1) in ((left, -JOG / 2 - 0.4, y_left), (JOG / 2 + 0.4, right, y_right)):
            core.rect(METAL[other], x0, y0, x1, y1)
            core.cuts(VIA[3], (x0, y0, x1, y1), 0.19, 0.29, 0.05)


def draw_column(core, rails, name, x, side, levels):
    """One transconductor unit with the cascode unit of its own half right above it.

    The unit's sources go down to the rail. Its drain stripes rise on Metal2 over the gate bar to a plate
    that carries them straight into the cascode's source stripes and, through Via2, onto the drain bus of
    the half. The gate leaves through a Metal1 pad and a Metal2 riser in the gap on the outer side."""
    geometry = core.geometry[name]
    width = geometry["w"]
    core.place(name, x, 0.0)
    lift = M1_LIFT if name == "m1" else 0.0
    bar, contacts = gate_bar(core, name, x, 0.0, lift)
    gate = ("gm" if name == "m1" else "ga") + side
    centre = x + width / 2
    plate = (x + INSET, bar + 1.14 + RISE, x + width - INSET, levels["cascode"])

    # sources down to the rail, drains up to the plate
    sources, drain_cuts, fingers = [], 0, []
    for index, (sx0, sx1) in enumerate(geometry["stripes"]):
        sx0, sx1 = x + sx0, x + sx1
        if index % 2 == 0:
            core.rect(METAL[1], sx0, -0.3, sx1, 0.0)
            sources.append((0.3, sx1 - sx0))
        else:
            drain_cuts += strap_stripe(core, (sx0 + sx1) / 2, 0.0, bar, plate[1] + 0.3)
            fingers.append(plate[1] - bar / 2)

    # plate onto the drain bus of this half
    core.rect(METAL[2], *plate)
    bus = bus_level(levels["drain"], "d" + side, centre)
    bus_cuts = core.cuts(VIA[2], (plate[0], bus[0], plate[2], bus[1]), 0.19, 0.29, 0.06)

    # gate up the outer gap: Metal1 past the drain buses, then Via1 beside the cascode and a Metal2 riser
    # The riser starts above the drain buses and plates, because Metal2 beside them couples the drain
    # to the gate.
    riser_x = x - GAP / 2 if centre < 0 else x + width + GAP / 2
    pad = (riser_x - PAD / 2, bar + 0.2, riser_x + PAD / 2, levels["pad"])
    landing = (pad[0], pad[3] - 2.5, pad[2], pad[3])
    core.rect(METAL[1], *pad)
    core.rect(METAL[1], min(pad[2], x), bar + 0.2, max(pad[0], x + width), bar + 1.14)
    core.rect(METAL[2], *landing)
    pad_cuts = core.cuts(VIA[1], landing, 0.19, 0.29, 0.06)
    riser = rails.riser(gate, riser_x - RISER / 2, riser_x + RISER / 2, landing[1])
    pad_squares = ((landing[1] + landing[3]) / 2 - (bar + 0.67)) / PAD

    # cascode of the same half, centred over the unit
    cascode = core.geometry["m2"]
    cx, cy = centre - cascode["w"] / 2, levels["cascode"]
    core.place("m2", cx, cy)
    gate_bar(core, "m2", cx, cy, 0.0)
    out = bus_level(levels["out"], "out" + side, centre)
    cascode_cuts = 0
    for index, (sx0, sx1) in enumerate(cascode["stripes"]):
        stripe = cx + (sx0 + sx1) / 2
        if index % 2:
            cascode_cuts += strap_stripe(core, stripe, cy, cy + cascode["h"], cy + cascode["h"])
            core.rect(METAL[2], stripe - 0.12, cy - 0.3, stripe + 0.12, cy)
        else:
            strap_stripe(core, stripe, cy + cascode["h"] - TAP, cy + cascode["h"], out[1])
            core.cuts(VIA[2], (stripe - 0.12, out[0] + 0.04, stripe + 0.12, out[1] - 0.04), 0.19, 0.29, 0.01)

    core.units.append({"name": name, "x": x, "gate": gate, "sources": sources, "contacts": contacts,
                       "bar": width / 0.94, "pad_cuts": pad_cuts, "pad": pad_squares, "riser": riser})
    core.columns.append({"side": side, "x": centre, "name": name, "plate": plate, "drain_cuts": drain_cuts,
                         "fingers": fingers, "bus_cuts": bus_cuts, "bus": bus,
                         "cascode_cuts": cascode_cuts, "cascode_stripes": (len(cascode["stripes"]) - 1) // 2,
                         "cascode_height": cascode["h"]})


def build(library, pcells):
    core = Core(library, pcells)
    core.geometry = {name: mos_geometry(pcells[name]) for name, (kind, _) in DEVICES.items()
                     if kind in ("nmos", "pmos")}
    core.geometry_tap = extent(pcells["ptap"], ACTIV)[0]

    # levels above the array, bottom up: drain buses, cascode row, output buses, then the gate band
    bar_metal = max(core.geometry[name]["h"] + lift for name, lift in (("m1", M1_LIFT), ("m1a", 0.0))) + 1.14
    drain_low = (bar_metal + 0.55, bar_metal + 0.55 + BUS)
    drain_high = (drain_low[1] + 0.4, drain_low[1] + 0.4 + BUS)
    cascode_y = drain_high[1] + 0.6
    vcas_bar = (cascode_y + core.geometry["m2"]["h"] + 0.2, cascode_y + core.geometry["m2"]["h"] + 1.14)
    out_low = (vcas_bar[1] + 0.45, vcas_bar[1] + 0.45 + OUT_BUS)
    out_high = (out_low[1] + OUT_SPACE, out_low[1] + OUT_SPACE + OUT_BUS)
    levels = {"drain": ("dp", "dn", drain_low, drain_high), "out": ("outn", "outp", out_low, out_high),
              "pad": cascode_y + 3.0, "cascode": cascode_y}

    # gate band tracks, bottom up
    tracks = {}
    y = out_high[1] + 0.6
    for net, width in (("gmp", 5.0), ("gmn", 5.0), ("gap", 1.0), ("gan", 1.0), ("vcas", 1.5)):
        tracks[net] = (y, y + width)
        y += width + 0.6
    rails = Rails(core, tracks)

    # transconductor array: M1a at both ends around M1, both halves on one centroid
    # Every unit on one side of the centre line has its mirror image on the other side in the other half,
    # so the drain, gate and output wiring of the halves are mirror images as well.
    order = ([DUMMY] + ["m1a"] * M1A_UNITS + ["m1"] * (2 * M1_UNITS) + ["m1a"] * M1A_UNITS + [DUMMY])
    pattern_m1a = ["p", "n", "n", "p"] * (M1A_UNITS // 4) + ["n", "p", "p", "n"] * (M1A_UNITS // 4)
    pattern_m1 = ["p", "n", "p", "n", "n", "n", "p", "p", "p", "n", "p", "n"]
    sides = ["-"] + pattern_m1a[:M1A_UNITS] + pattern_m1 + pattern_m1a[M1A_UNITS:] + ["-"]
    widths = [core.geometry[name]["w"] for name in order]
    total = sum(widths) + GAP * (len(order) - 1)
    x = -total / 2
    array_left, array_right = x, -x
    m1_span = [math.inf, -math.inf]
    for index, (name, side) in enumerate(zip(order, sides)):
        if side == "-":
            draw_mos(core, rails, name, x, 0.0, "vss", None, None, dummy=True, tie_side=-1 if index == 0 else 1)
        else:
            draw_column(core, rails, name, x, side, levels)
            if name == "m1":
                m1_span = [min(m1_span[0], x), max(m1_span[1], x + widths[index])]
        x += widths[index] + GAP

    # source return
    vss_left, vss_right = array_left - 2.0, array_right + 2.0
    vss_rail, vss_upper = vss_band(core, vss_left, vss_right, -0.3, 15.0)

    # drain buses across the array, each half joined from its first plate to its last
    drain_reach = {}
    for net in ("dp", "dn"):
        plates = [column["plate"] for column in core.columns if "d" + column["side"] == net]
        drain_reach[net] = (min(plate[0] for plate in plates), max(plate[2] for plate in plates))
    draw_pair(core, levels["drain"], drain_reach)

    # cascode gate bar along the whole row, up to the vcas track at both ends
    ends = ((array_left - GAP / 2 - RISER / 2, array_left - GAP / 2 + RISER / 2),
            (array_right + GAP / 2 - RISER / 2, array_right + GAP / 2 + RISER / 2))
    core.rect(METAL[1], ends[0][0], vcas_bar[0], ends[1][1], vcas_bar[1])
    for x0, x1 in ends:
        core.cuts(VIA[1], (x0, vcas_bar[0], x1, vcas_bar[1]), 0.19, 0.29, 0.06)
        rails.riser("vcas", x0, x1, vcas_bar[0])
    cascode_span = (min(column["x"] for column in core.columns) - core.geometry["m2"]["w"] / 2,
                    max(column["x"] for column in core.columns) + core.geometry["m2"]["w"] / 2)
    core.levels = levels

    # feedback capacitors above the band, mirrored: Cin at the centre line, Cf beside it, Cina outside
    # Cin is two units stacked, because one MIM device may not pass 5625 um2 (MIM.g)
    cap_y = tracks["gmp"][0] + 0.6
    cin_pitch = None
    caps = {}
    size = {name: extent(pcells[name], MIM)[0] for name in ("cin", "cf", "cina")}
    # Cf, and the Rf and output port below it, must sit beyond the end of the source-return band,
    # so a Cin narrower than the 73 um unit keeps the unit's slot
    slot = max(73.0, size["cin"])
    for side, sign in (("p", -1), ("n", 1)):
        cin_x = 1.6
        cf_x = cin_x + slot + 3.0
        cina_x = cf_x + size["cf"] + 7.0
        placed = {}
        for name, xm in (("cin", cin_x), ("cf", cf_x), ("cina", cina_x)):
            x0 = xm if sign > 0 else -xm - size[name]
            core.place(name, x0, cap_y)
            placed[name] = (x0, cap_y, x0 + size[name], cap_y + size[name])
        cin_pitch = size["cin"] + 3.0
        x0 = cin_x if sign > 0 else -cin_x - size["cin"]
        core.place("cin", x0, cap_y + cin_pitch)
        placed["cin_upper"] = (x0, cap_y + cin_pitch, x0 + size["cin"], cap_y + cin_pitch + size["cin"])
        caps[side] = placed

        # second Cin unit on both plates: Metal5 below, TopMetal1 above
        cin, upper = placed["cin"], placed["cin_upper"]
        core.rect(METAL[5], cin[0] - 0.6, cin[3], cin[2] + 0.6, upper[1])
        core.rect(METAL[6], cin[0] + 2.0, cin[3] - 4.0, cin[2] - 2.0, upper[1] + 4.0)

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
        box = (m1_span[0] - GAP - 0.1, y0, m1_span[1] + GAP + 0.1, y1)
        core.stack(box, 3, 4, tag=net)
        rails.extend(net, box[0], box[2])

    # shunt feedback resistor under each output pad, its far head up to Cf on TopMetal1
    heads = [p.bounding_box() for p in pcells["rf"].polygons if (p.layer, p.datatype) == (8, 0)]
    head_low = min(box[1][1] for box in heads)
    head_high = max(box[1][1] for box in heads)
    body_width = max(box[1][0] for box in heads) + min(box[0][0] for box in heads)
    rf_centres = {}
    for side, sign in (("p", -1), ("n", 1)):
        cf = caps[side]["cf"]
        centre = (cf[0] + cf[2]) / 2
        origin_y = -3.0 - head_high
        core.place("rf", centre - body_width / 2, origin_y)
        pad = (centre - 1.5, origin_y - 4.0, centre + 1.5, origin_y + head_low)
        core.rect(METAL[1], *pad)
        core.stack((pad[0], pad[1], pad[2], origin_y - 0.6), 1, 6)
        core.rect(METAL[6], pad[0], pad[1], pad[2], cf[1])
        rf_centres[side] = centre

    # output buses over the cascodes, each out to the top head of its own Rf and the port there
    out_pair = levels["out"]
    draw_pair(core, out_pair, {"outp": (rf_centres["p"] - 1.5, cascode_span[1]),
                               "outn": (cascode_span[0], rf_centres["n"] + 1.5)})
    for side, sign in (("p", -1), ("n", 1)):
        centre = rf_centres[side]
        bottom = bus_level(out_pair, "out" + side, sign)[0]
        core.stack((centre - 3.0, -3.3, centre + 3.0, -0.3), 1, 4)
        core.stack((centre - 1.5, -0.3, centre + 1.5, bottom), 3, 4)
        core.port("out" + side, 4, (centre - 3.0, -3.3, centre + 3.0, -0.3))

    # switch row at the top edge: pull-downs, gate feeds and the charge legs
    top_y = cap_y + cin_pitch + size["cin"] + 6.0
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
        cin, cina = caps[side]["cin_upper"], caps[side]["cina"]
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


def wiring(core):
    """Series resistance of the source return, each input path and each drain net, from the drawn shapes."""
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

        # one unit's own stack carries its share of the current; the longest riser is taken
        def stack(unit):
            riser = unit["riser"]
            return (contact / unit["contacts"] + (unit["bar"] / 3 + unit["pad"]) * sheet[1]
                    + cut[1] / unit["pad_cuts"] + riser["length"] / riser["width"] * sheet[2]
                    + cut[2] / riser["cuts"])
        unit = max(units, key=stack)
        riser = unit["riser"]
        rows.append(("rfi" + side, [
            (f"Cin top plate from the port label, {top_squares:.2f} squares of TopMetal1", top_squares * sheet[6]),
            (f"Cin bottom plate, {plate_squares:.2f} squares of Metal5", plate),
            (f"Via4 onto the gate track, {feed['cuts']} cuts", via4),
            (f"gate track, Metal3 and Metal4 {ty1 - ty0:.1f} um wide, to the farthest of {count} units", track),
            (f"unit: {unit['contacts']} contacts, a third of the bar, {unit['pad']:.1f} squares of Metal1, "
             f"{unit['pad_cuts']} Via1, "
             f"{riser['length'] / riser['width']:.1f} squares of Metal2 riser and {riser['cuts']} Via2, "
             f"shared by {count}", stack(unit) / count),
        ], 1.0))

    # each drain net is a tree: every unit feeds its plate, every cascode draws from it, the bus joins them
    # The cascodes draw equal shares. The units feed either the M1 units alone or every unit alike,
    # and the worse of the two is taken. The figure is the dissipated power over the square of the current.
    bus_per_um = parallel([sheet[3], sheet[4]]) / BUS
    levels = core.levels["drain"]
    jog = (max(levels[2][1], levels[3][1]) - min(levels[2][0], levels[3][0])) / JOG * sheet[3]
    for side in ("p", "n"):
        columns = sorted((column for column in core.columns if column["side"] == side), key=lambda c: c["x"])
        count = len(columns)
        mains = sum(1 for column in columns if column["name"] == "m1")
        up, down, tap = [], [], []
        for column in columns:
            x0, y0, x1, y1 = column["plate"]
            up.append(cut[1] / column["drain_cuts"]
                      + parallel([length / 0.24 * sheet[2] for length in column["fingers"]])
                      + (y1 - y0) / (x1 - x0) * sheet[2])
            down.append(cut[1] / column["cascode_cuts"]
                        + column["cascode_height"] / 3 / 0.24 * sheet[2] / column["cascode_stripes"])
            tap.append(cut[2] / column["bus_cuts"])
        segments = [abs(right["x"] - left["x"]) * bus_per_um + (jog if left["x"] < 0 < right["x"] else 0.0)
                    for left, right in zip(columns, columns[1:])]

        worst = None
        for case, feed in (("M1 units only", [1.0 / mains if c["name"] == "m1" else 0.0 for c in columns]),
                           ("every unit alike", [1.0 / count] * count)):
            draw = 1.0 / count
            parts = {"up": sum(f * f * r for f, r in zip(feed, up)),
                     "down": sum(draw * draw * r for r in down),
                     "tap": sum((f - draw) ** 2 * r for f, r in zip(feed, tap))}
            flow, bus = 0.0, 0.0
            for f, r in zip(feed, segments):
                flow += f - draw
                bus += flow * flow * r
            parts["bus"] = bus
            if worst is None or sum(parts.values()) > sum(worst[1].values()):
                worst = (case, parts)
        case, parts = worst
        units = {name: sum(1 for c in columns if c["name"] == name) for name in ("m1", "m1a")}
        rows.append(("d" + side, [
            (f"{units['m1']} M1 and {units['m1a']} M1a units: Via1 on the drain stripes, Metal2 fingers "
             f"and plate, current into the {case}", parts["up"]),
            (f"{count} cascodes: Via1 and Metal2 along the source stripes", parts["down"]),
            ("Via2 between the plates and the bus", parts["tap"]),
            (f"bus, Metal3 and Metal4 {BUS} um wide, {columns[-1]['x'] - columns[0]['x']:.0f} um "
             f"with a jog of {jog:.2f} ohm", parts["bus"]),
        ], 0.3))
    return rows


def main():
    os.makedirs(OUT, exist_ok=True)
    pcells = make_pcells(os.path.join(OUT, "lna_core_pcells.gds"), DEVICES)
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
