# lna_enable layout
import json
import math
import os
import sys

import gdstk

from draw import (ACTIV, CONT, GATPOLY, ITF, METAL, MIM, NWELL, OUT, VIA, Block, extent, kit_resistances, make_pcells,
                  mos_geometry, report)

NAME = "lna_enable"

# transistors of circuits/lna_enable.spice: kind, w, l, drain, gate, source
TRANSISTORS = {
    "m1": ("nmos", "1u", "0.13u", "enable_b", "en_in", "vss"),
    "m2": ("pmos", "2u", "0.13u", "enable_b", "en_in", "vdd"),
    "m3": ("nmos", "2u", "0.13u", "enable", "enable_b", "vss"),
    "m4": ("pmos", "4u", "0.13u", "enable", "enable_b", "vdd"),
    "m5": ("nmos", "8u", "0.13u", "en", "enable_b", "vss"),
    "m6": ("pmos", "16u", "0.13u", "en", "enable_b", "vdd"),
    "m7": ("nmos", "8u", "0.13u", "enb", "enable", "vss"),
    "m8": ("pmos", "16u", "0.13u", "enb", "enable", "vdd"),
    "m9": ("nmos", "4u", "0.13u", "delay", "enb", "vss"),
    "m10": ("pmos", "0.5u", "0.13u", "delay", "running", "enable"),
    "m11": ("nmos", "0.5u", "0.5u", "running", "delay", "vss"),
    "m12": ("pmos", "1u", "0.5u", "running", "delay", "vdd"),
    "m13": ("nmos", "0.5u", "0.13u", "expired", "running", "vss"),
    "m14": ("pmos", "1u", "0.13u", "expired", "running", "vdd"),
    "m15": ("nmos", "0.5u", "0.13u", "armed", "expired", "vss"),
    "m16": ("pmos", "1u", "0.13u", "armed", "expired", "vdd"),
    "m17": ("nmos", "2u", "0.13u", "pulse_b", "armed", "stack"),
    "m18": ("nmos", "2u", "0.13u", "stack", "enable", "vss"),
    "m19": ("pmos", "2u", "0.13u", "pulse_b", "armed", "vdd"),
    "m20": ("pmos", "2u", "0.13u", "pulse_b", "enable", "vdd"),
    "m21": ("nmos", "4u", "0.13u", "pre", "pulse_b", "vss"),
    "m22": ("pmos", "8u", "0.13u", "pre", "pulse_b", "vdd"),
    "m23": ("nmos", "1u", "0.13u", "pulse", "pulse_b", "vss"),
    "m24": ("pmos", "2u", "0.13u", "pulse", "pulse_b", "vdd"),
    "m25": ("nmos", "4u", "0.13u", "preb", "pulse", "vss"),
    "m26": ("pmos", "8u", "0.13u", "preb", "pulse", "vdd"),
}

DEVICES = {f"{NAME}_{name}": (kind, {"w": w, "l": l, "ng": "1"}) for name, (kind, w, l, *_) in TRANSISTORS.items()}
DEVICES.update({
    f"{NAME}_r1": ("rppd", {"w": "0.5u", "l": "30.5u", "b": "7"}),
    f"{NAME}_c1": ("cmim", {"w": "36.5u", "l": "36.5u"}),
    f"{NAME}_ptap": ("ptap1", {"w": "10u", "l": "1u"}),
    f"{NAME}_ntap": ("ntap1", {"w": "10u", "l": "1u"}),
})

# columns left to right, NMOS under PMOS, in the order of the signal
# The NMOS of the pulse gate's stack sit side by side, so that their shared node stays inside the row.
COLUMNS = [
    ("m1", "m2"), ("m3", "m4"), ("m9", None), (None, "m10"), ("m11", "m12"), ("m13", "m14"), ("m15", "m16"),
    ("m18", "m20"), ("m17", "m19"), ("m23", "m24"), ("m21", "m22"), ("m25", "m26"), ("m5", "m6"), ("m7", "m8"),
]

# output drivers with a wide drain strap, and the limit on each output's wiring
# The limits keep the wiring's RC into the load (0.6 pF on en and enb, 0.3 pF on pre and preb) near 3 ps,
# under 1 % of the drivers' edges.
DRIVERS = {"en": ("m5", "m6", 5.0), "enb": ("m7", "m8", 5.0), "pre": ("m21", "m22", 10.0),
           "preb": ("m25", "m26", 10.0)}
STRAP = 2.0

# limit on each driver's supply wiring, which keeps its peak current (about 2 mA into 0.6 pF) to 2 mV of bounce
SUPPLY_LIMIT = 1.0

# Metal3 tracks of the channel between the rows, bottom up, with their heights
TRACKS = [("en", 2.0), ("enable_b", 0.5), ("enable", 0.5), ("enb", 2.0), ("delay", 0.5), ("running", 0.5),
          ("pre", 1.2), ("expired", 0.5), ("armed", 0.5), ("preb", 1.2), ("pulse_b", 0.5), ("pulse", 0.5),
          ("en_in", 1.0)]
TRACK_SPACE = 0.4
RIGHT_PORTS = ("en", "enb", "pre", "preb")

GAP = 1.0         # between columns
LINE = 0.25       # Metal2 line of a gate or drain
OFFSET = 0.5      # gate contact moved out of the device where its source is a signal
RAIL_GAP = 0.3    # from a device to its supply rail
VSS_RAIL = (0.5, 4.5)
RAIL_HEIGHT = 5.2  # vdd rail, which carries the TopMetal2 pin
EDGE = 1.0        # keep-out from the cell edge
NTAP_SPACE = 2.0  # between well taps, whose buried-layer marks keep 1.5 um apart (NBL.b)


class Enable(Block):
    def __init__(self, library, pcells):
        super().__init__(library, pcells, NAME)
        self.geometry = {}
        self.tracks = {}
        self.reach = {}
        self.outputs = {}
        self.sources = {}
        self.stack_node = []
        self.strap_cuts = {}
        self.ports = {}

    # extend a track to reach x0..x1
    def extend(self, net, x0, x1):
        reach = self.reach.setdefault(net, [math.inf, -math.inf])
        reach[0], reach[1] = min(reach[0], x0), max(reach[1], x1)

    # Metal2 line over x0..x1 from y_from to its net's track, with Via2 cuts on the track
    def line(self, net, x0, x1, y_from, y_to=None):
        t0, t1 = self.tracks[net]
        if y_to is None:
            y_to = t1 if y_from < t0 else t0
        self.rect(METAL[2], x0, y_from, x1, y_to)
        count = self.cuts(VIA[2], (x0, t0, x1, t1), 0.19, 0.29, 0.03)
        self.extend(net, x0 - 0.05, x1 + 0.05)
        return count

    # pin and label of one port, kept for the sidecar
    def pin(self, name, level, box):
        self.port(name, level, box)
        self.ports[name] = [METAL[level]] + [round(value, 3) for value in box]


def gate_contact(block, x, edge, sign, geometry, gate_x):
    """Poly pad beyond the device end with one contact and a Via1 at gate_x; returns where Metal2 leaves it."""
    finger = geometry["fingers"][0]

    def span(near, far):
        return sorted((edge + sign * near, edge + sign * far))

    pad = span(0.07, 0.45)
    block.rect(GATPOLY, min(gate_x - 0.15, x + finger[0]), pad[0], x + finger[1], pad[1])
    block.rect(CONT, gate_x - 0.08, span(0.22, 0.38)[0], gate_x + 0.08, span(0.22, 0.38)[1])
    block.rect(METAL[1], gate_x - 0.17, span(0.19, 0.49)[0], gate_x + 0.17, span(0.19, 0.49)[1])
    block.rect(VIA[1], gate_x - 0.095, span(0.245, 0.435)[0], gate_x + 0.095, span(0.245, 0.435)[1])
    block.rect(METAL[2], gate_x - LINE / 2, span(0.19, 0.49)[0], gate_x + LINE / 2, span(0.19, 0.49)[1])
    return edge + sign * 0.19


def strap_stripe(block, centre, y0, y1, right=None):
    """Metal1 widened along one stripe, a column of Via1 cuts and Metal2 over it, out to right if given."""
    block.rect(METAL[1], centre - 0.11, y0, centre + 0.11, y1)
    count = block.cuts(VIA[1], (centre - 0.11, y0 + 0.04, centre + 0.11, y1 - 0.04), 0.19, 0.29, 0.01)
    block.rect(METAL[2], centre - LINE / 2, y0, right if right else centre + LINE / 2, y1)
    return count


def signal_source(name):
    return TRANSISTORS[name][5] not in ("vss", "vdd", "stack")


def draw_device(block, name, x, rail_side, row):
    """One kit MOS with its source on the left stripe, its drain on the right, its gate contacted toward the
    channel. Returns each terminal that leaves on Metal2 as net -> (x0, x1, y where the line starts)."""
    _, _, _, drain, gate, source = TRANSISTORS[name]
    geometry = block.geometry[name]
    height = geometry["h"]

    # nmos stand on the vss rail with the channel above, pmos hang from the vdd rail with the channel below
    y = rail_side if row == "n" else rail_side - height
    sign = 1 if row == "n" else -1
    edge, rail_edge = (y + height, y) if row == "n" else (y, y + height)
    block.place(f"{NAME}_{name}", x, y)
    (sx0, sx1), (dx0, dx1) = geometry["stripes"][0], geometry["stripes"][-1]
    source_x, drain_x = x + (sx0 + sx1) / 2, x + (dx0 + dx1) / 2
    terminals = {}

    # gate contact toward the channel, moved out beside the device where the source needs the left line
    gate_x = x - OFFSET if signal_source(name) else source_x
    terminals[gate] = (gate_x - LINE / 2, gate_x + LINE / 2, gate_contact(block, x, edge, sign, geometry, gate_x))

    # drain stripe strapped on Metal2, wide for the output drivers
    right = drain_x - LINE / 2 + STRAP if drain in DRIVERS else drain_x + LINE / 2
    cuts = strap_stripe(block, drain_x, y, y + height, right)
    terminals[drain] = (drain_x - LINE / 2, right, edge)
    contacts = sum(1 for p in block.pcells[f"{NAME}_{name}"].polygons if (p.layer, p.datatype) == CONT
                   and p.bounding_box()[0][0] > dx0 - 0.01 and p.bounding_box()[1][0] < dx1 + 0.01)
    block.outputs.setdefault(drain, {})[row] = {"cuts": cuts, "contacts": contacts, "height": height,
                                                "width": right - drain_x + LINE / 2, "edge": edge, "x": drain_x}

    # source onto its rail, strapped as a signal, or strapped short of the gate line for the stack node
    if source in ("vss", "vdd"):
        block.rect(METAL[1], x - 0.1, rail_edge, x + 0.3, rail_edge - sign * RAIL_GAP)
        block.sources[name] = {"x": source_x, "stub": RAIL_GAP / 0.4}
    elif source == "stack":
        strap_stripe(block, source_x, y, y + height - 0.1)
        block.stack_node.append((source_x, y, y + height - 0.1))
    else:
        strap_stripe(block, source_x, y, y + height)
        terminals[source] = (source_x - LINE / 2, source_x + LINE / 2, edge)
    if drain == "stack":
        block.stack_node.append((drain_x, y, y + height))
    return terminals, right - x


def build(library, pcells):
    block = Enable(library, pcells)
    block.geometry = {name: mos_geometry(pcells[f"{NAME}_{name}"]) for name in TRANSISTORS}
    tap_width = extent(pcells[f"{NAME}_ptap"], ACTIV)[0]

    # delay resistor above the vss rail, turned on its side with both heads at its right end
    resistor = pcells[f"{NAME}_r1"]
    cap_size = extent(pcells[f"{NAME}_c1"], MIM)[0]
    cap_x = EDGE + 1.0
    cap_plate_right = cap_x + cap_size + 0.6
    head_x = cap_plate_right + 0.5
    resistor_y = VSS_RAIL[1] + 1.2
    block.place(f"{NAME}_r1", head_x, resistor_y, rotation=math.pi / 2)
    heads = sorted({(round(b[0][1], 3), round(b[1][1], 3), round(b[0][0], 3), round(b[1][0], 3)) for b in
                    (p.bounding_box() for p in resistor.polygons if (p.layer, p.datatype) == (8, 0))})
    head_boxes = [(head_x - hy1, resistor_y + hx0, head_x - hy0, resistor_y + hx1) for hy0, hy1, hx0, hx1 in heads]
    resistor_top = resistor_y + max(b[1][0] for b in (p.bounding_box() for p in resistor.polygons))

    # MIM capacitor over the resistor
    cap_y = resistor_top + 1.0 + 0.6
    block.place(f"{NAME}_c1", cap_x, cap_y)
    cap_top = cap_y + cap_size + 0.6

    # rows and channel
    logic_left = head_x + 6.5
    y_n = VSS_RAIL[1] + RAIL_GAP
    tallest_n = max(block.geometry[n]["h"] for n, _ in COLUMNS if n)
    tallest_p = max(block.geometry[p]["h"] for _, p in COLUMNS if p)
    y = y_n + tallest_n + 0.5 + 0.5
    for net, height in TRACKS:
        block.tracks[net] = (y, y + height)
        y += height + TRACK_SPACE
    channel_top = y - TRACK_SPACE
    y_p = max(channel_top + 1.0 + tallest_p, cap_top + 1.0 - RAIL_GAP)
    vdd_rail = (y_p + RAIL_GAP, y_p + RAIL_GAP + RAIL_HEIGHT)

    # columns: each gate and drain on one Metal2 line through the channel, Via2 onto its track
    x = logic_left
    for nmos, pmos in COLUMNS:
        if any(name and signal_source(name) for name in (nmos, pmos)):
            x += OFFSET + 0.2
        placed, widths = {}, []
        for name, row, rail_side in ((nmos, "n", y_n), (pmos, "p", y_p)):
            if name:
                placed[row], width = draw_device(block, name, x, rail_side, row)
                widths.append(width)
        below, above = placed.get("n", {}), placed.get("p", {})
        for net in sorted(set(below) | set(above)):
            if net not in block.tracks:
                continue
            if net in below and net in above:
                x0, x1, start = below[net]
                count = block.line(net, x0, x1, start, above[net][2])
            else:
                count = block.line(net, *(below.get(net) or above[net]))
            if net in DRIVERS:
                block.strap_cuts[net] = count
        x += max(widths) + GAP
    right_edge = x - GAP + 2.0 + EDGE

    # stack node of the pulse gate: Metal2 bar between the two NMOS, inside the row
    (ax, ay0, ay1), (bx, by0, by1) = sorted(block.stack_node)
    block.rect(METAL[2], ax, max(ay0, by0) + 0.3, bx, min(ay1, by1) - 0.3)

    # resistor heads up to the enable and delay tracks; the lower head jogs right past the upper one's line
    lower, upper = sorted(head_boxes, key=lambda b: b[1])
    for box, net, jog in ((upper, "enable", 0.0), (lower, "delay", 1.2)):
        x0, y0, x1, y1 = box
        block.rect(METAL[1], x0, y0, x1 + jog, y1)
        centre = (x0 + x1) / 2 if not jog else x1 + jog - 0.23
        block.cuts(VIA[1], (centre - 0.15, y0, centre + 0.15, y1), 0.19, 0.29, 0.05)
        block.line(net, centre - LINE / 2, centre + LINE / 2, y0)

    # capacitor top plate onto the delay track: TopMetal1 tongue, TopVia1, Metal5 and Metal4, Via3
    t0, t1 = block.tracks["delay"]
    landing = (head_x + 2.2, (t0 + t1) / 2 - 1.0, head_x + 4.2, (t0 + t1) / 2 + 1.0)
    block.rect(METAL[6], cap_x + cap_size - 2.0, landing[1], landing[2], landing[3])
    block.stack(landing, 4, 6)
    block.cuts(VIA[3], (landing[0], t0, landing[2], t1), 0.19, 0.29, 0.05)
    block.extend("delay", landing[0], landing[2])

    # capacitor bottom plate down to the vss rail beside the resistor's far end
    tab = (cap_x - 0.6, VSS_RAIL[0], cap_x + 3.4, cap_y)
    block.rect(METAL[5], *tab)
    block.stack((tab[0], VSS_RAIL[0], tab[2], VSS_RAIL[1]), 1, 5)

    # vss rail on substrate taps, with the TopMetal2 pin near the right corner
    block.rect(METAL[1], EDGE, VSS_RAIL[0], right_edge - EDGE, VSS_RAIL[1])
    block.ptaps = 0
    xt = EDGE + 0.5
    while xt + tap_width <= right_edge - EDGE - 0.5:
        block.place(f"{NAME}_ptap", xt, (VSS_RAIL[0] + VSS_RAIL[1]) / 2 - 0.5)
        block.ptaps += 1
        xt += tap_width + 1.0
    vss_box = (right_edge - EDGE - 8.5, VSS_RAIL[0], right_edge - EDGE, VSS_RAIL[1])
    block.vss_vias = block.stack(vss_box, 1, 7)
    block.rect(METAL[7], vss_box[0], 0.0, vss_box[2], vss_box[3])
    block.pin("vss", 7, (vss_box[0], 0.0, vss_box[2], vss_box[3]))
    block.vss_box = vss_box

    # vdd rail on well taps over the pmos row, stacked to TopMetal2, which runs on to the left edge
    # TopMetal2 alone reaches the top edge, as it alone reaches the bottom edge at vss.
    rail_left = logic_left - 2.0
    rail = (rail_left, vdd_rail[0], right_edge - EDGE, vdd_rail[1])
    block.rect(METAL[1], *rail)
    block.ntaps = 0
    xt = rail_left + 0.5
    tap_y = vdd_rail[0] + 1.2
    while xt + tap_width <= rail[2] - 0.5:
        block.place(f"{NAME}_ntap", xt, tap_y)
        block.ntaps += 1
        xt += tap_width + NTAP_SPACE
    block.vdd_vias = block.stack(rail, 1, 7)
    block.rect(METAL[7], 0.0, vdd_rail[0], rail[2], vdd_rail[1] + 0.5)
    block.pin("vdd", 7, (0.0, vdd_rail[0], 5.0, vdd_rail[1] + 0.5))
    block.vdd_rail = rail
    lowest_p = min(y_p - block.geometry[p]["h"] for _, p in COLUMNS if p)
    block.rect(NWELL, rail_left - 0.5, lowest_p - 1.0, rail[2] - 0.5, tap_y + 1.0 + 0.5)

    # ports: en_in from the left edge, the outputs to the right edge
    block.extend("en_in", 0.0, 0.0)
    for net in RIGHT_PORTS:
        block.extend(net, right_edge, right_edge)
    for net, (x0, x1) in block.reach.items():
        y0, y1 = block.tracks[net]
        block.rect(METAL[3], x0, y0, x1, y1)
    y0, y1 = block.tracks["en_in"]
    block.pin("en_in", 3, (0.0, y0, 3.0, y1))
    for net in RIGHT_PORTS:
        y0, y1 = block.tracks[net]
        block.pin(net, 3, (right_edge - 3.0, y0, right_edge, y1))
    block.right_edge = right_edge
    return block


def wiring(block):
    """Series resistance of each output driver's drain to its pin and of the drivers' supplies."""
    sheet, cut, contact = kit_resistances()
    print(f"wiring: sheet and cut resistances from {ITF}")
    rows = []

    # each output: the worse of its two devices, through the drain stripe, the Metal2 strap and the Metal3 strap
    for net, (_, _, limit) in DRIVERS.items():
        t0, t1 = block.tracks[net]
        centre = (t0 + t1) / 2
        parts = None
        for row in ("n", "p"):
            device = block.outputs[net][row]
            width = device["width"]
            via_count = block.strap_cuts[net]
            stripe = contact / device["contacts"] + cut[1] / device["cuts"] + device["height"] / 3 / width * sheet[2]
            riser = abs(centre - device["edge"]) / width * sheet[2]
            strap = (block.right_edge - 1.5 - device["x"]) / (t1 - t0) * sheet[3]
            candidate = [
                (f"{'NMOS' if row == 'n' else 'PMOS'} drain stripe: {device['contacts']} contacts, "
                 f"{device['cuts']} Via1, a third of {device['height']:g} um of Metal2 {width:g} um wide", stripe),
                (f"Metal2 strap {abs(centre - device['edge']):.1f} um to the Metal3 strap", riser),
                (f"Via2 onto the Metal3 strap, {via_count} cuts", cut[2] / via_count),
                (f"Metal3 strap {t1 - t0:g} um tall to the pin", strap),
            ]
            if parts is None or sum(v for _, v in candidate) > sum(v for _, v in parts):
                parts = candidate
        rows.append((net, parts, limit))

    # supplies of the four drivers: source stub, rail, and the stack to the pin
    vss_x = (block.vss_box[0] + block.vss_box[2]) / 2
    vss_height = VSS_RAIL[1] - VSS_RAIL[0]
    names = [nmos for nmos, _, _ in DRIVERS.values()]
    worst = max(names, key=lambda name: abs(block.sources[name]["x"] - vss_x))
    distance = max(0.0, abs(block.sources[worst]["x"] - vss_x) - (block.vss_box[2] - block.vss_box[0]) / 2)
    stack = sum(cut[level] / block.vss_vias[level] for level in range(1, 7))
    rows.append(("vss", [
        (f"source stub of {worst.upper()}, {block.sources[worst]['stub']:.2f} squares of Metal1",
         block.sources[worst]["stub"] * sheet[1]),
        (f"rail, {distance:.1f} um of Metal1 {vss_height:g} um tall to the pin's stack", distance / vss_height * sheet[1]),
        ("Via1 to TopVia2 under the pin, " + "+".join(str(block.vss_vias[level]) for level in range(1, 7)) + " cuts",
         stack),
    ], SUPPLY_LIMIT))

    # vdd: the rail is stacked to TopMetal2 along its length, and a source's current is taken to climb
    # within one square of the rail at its stub
    x0, y0, x1, y1 = block.vdd_rail
    names = [pmos for _, pmos, _ in DRIVERS.values()]
    farthest = max(names, key=lambda name: block.sources[name]["x"])
    local = {level: max(1, int(block.vdd_vias[level] * (y1 - y0) / (x1 - x0))) for level in range(1, 7)}
    squares = (block.sources[farthest]["x"] - 2.5) / (y1 - y0 + 0.5)
    rows.append(("vdd", [
        (f"source stub of {farthest.upper()}, {block.sources[farthest]['stub']:.2f} squares of Metal1",
         block.sources[farthest]["stub"] * sheet[1]),
        ("Via1 to TopVia2 under one square of the rail, " + "+".join(str(local[level]) for level in range(1, 7))
         + " cuts", sum(cut[level] / local[level] for level in range(1, 7))),
        (f"TopMetal2, {squares:.1f} squares to the pin", squares * sheet[7]),
    ], SUPPLY_LIMIT))
    return rows


def main():
    os.makedirs(OUT, exist_ok=True)
    pcells = make_pcells(os.path.join(OUT, f"{NAME}_pcells.gds"), DEVICES)
    library = gdstk.Library(NAME, unit=1e-6, precision=1e-9)
    for cell in pcells.values():
        library.add(cell)
    block = build(library, pcells)
    path = os.path.join(OUT, f"{NAME}.gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    print(f"{NAME}: wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um")

    # sidecar for the macro
    ports = {name: block.ports[name] for name in ("en_in", "en", "enb", "pre", "preb", "vdd", "vss")}
    sidecar = {"cell": NAME, "size_um": [round(x1 - x0, 3), round(y1 - y0, 3)], "ports": ports}
    with open(os.path.join(OUT, f"{NAME}.json"), "w") as handle:
        json.dump(sidecar, handle, indent=1)
    if not report(wiring(block)):
        sys.exit(f"{NAME}: a wiring resistance is over its limit")


if __name__ == "__main__":
    main()
