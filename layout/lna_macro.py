# lna_macro layout
import argparse
import json
import os
import sys

import gdstk

from draw import ITF, METAL, OUT, ROOT, VIA, Block, kit_resistances, pins_of, report, snap

LEAVES = ("lna_core", "lna_bias_main", "lna_bias_aux", "lna_enable")

# left-hand column of leaves, top to bottom
COLUMN = ("lna_enable", "lna_bias_main", "lna_bias_aux")

LEAF_GAP = 16.0     # between leaves of the column, room for a vss line below each
CHANNEL = 32.0      # between the column and the core, for the bias and enable wires
SIGNAL_PITCH = 3.0  # Metal4 verticals of the channel
SIGNAL_WIDTH = 1.5
STRAP = 10.0        # VDD strap along the left edge
EDGE = 3.0          # pin depth at the boundary
VSS_DEPTH = 10.0    # VSS strap below the source-return band, out to the bottom edge
TOP_BAR = 6.0       # VDD bar above the leaves, down to the core's charge legs

# vss lines, innermost first: TopMetal2 width of each and its slot on the band's left end,
# top down, so that each line passes under the verticals of the lines inside it
# The three slots and their two spaces fill the band's 14.8 um end, and the widest line goes to the
# block with the most current.
VSS_LINES = (("lna_enable", 2.6), ("lna_bias_main", 4.0), ("lna_bias_aux", 3.8))
LINE_SPACE = 2.2

# replica sources whose drop from the band is held, and what may drop there
REPLICAS = {"lna_bias_main": ("m1r", "m1c"), "lna_bias_aux": ("m1ar",)}
REPLICA_LIMIT_MV = 3.0


def subcircuit_ports(path, name):
    for line in open(path):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    sys.exit(f"lna_macro: {path} has no subcircuit {name}")


def macro_nets():
    """Macro ports and, for each leaf, the macro net on each of its ports, from circuits/lna_macro.spice."""
    path = os.path.join(ROOT, "circuits", "lna_macro.spice")
    ports = subcircuit_ports(path, "lna_macro")
    nets = {}
    for line in open(path):
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and fields[-1] in LEAVES:
            leaf = fields[-1]
            inner = subcircuit_ports(os.path.join(ROOT, "circuits", leaf + ".spice"), leaf)
            if len(inner) != len(fields) - 2:
                sys.exit(f"lna_macro: {fields[0]} gives {leaf} {len(fields) - 2} nets for {len(inner)} ports")
            nets[leaf] = dict(zip(inner, fields[1:-1]))
    missing = set(LEAVES) - set(nets)
    if missing:
        sys.exit(f"lna_macro: circuits/lna_macro.spice does not place {' '.join(sorted(missing))}")
    return ports, nets


def read_leaf(library, folder, leaf):
    """The leaf's top cell, its kit cells renamed apart from the other leaves', and its labelled pins."""
    path = os.path.join(folder, leaf + ".gds")
    if not os.path.isfile(path):
        sys.exit(f"lna_macro: {path} is missing; run make layout-{leaf}")
    cells = gdstk.read_gds(path).cells
    top = next((cell for cell in cells if cell.name == leaf), None)
    if top is None:
        sys.exit(f"lna_macro: {path} has no cell {leaf}")
    for cell in cells:
        if cell is not top and not cell.name.startswith(leaf + "_"):
            cell.name = f"{leaf}_{cell.name}"
        library.add(cell)

    # pins: the pin-purpose shape under each pin label
    try:
        shapes = pins_of(top)
    except ValueError as error:
        sys.exit(f"lna_macro: {error}")
    pins = {}
    for name, found in shapes.items():
        if len(found) != 1:
            sys.exit(f"lna_macro: {leaf} has {len(found)} pins named {name}, not one")
        pins[name] = found[0]

    # drop the leaf's own labels, because a flat extraction of the macro would give each macro
    # port a second name (VSS and vss) and the kit's LVS deck would then see other ports
    top.remove(*top.labels)
    (x0, y0), (x1, y1) = top.bounding_box()
    return {"cell": top, "pins": pins, "box": (x0, y0, x1, y1)}


def sidecar(folder, leaf):
    path = os.path.join(folder, leaf + ".json")
    if not os.path.isfile(path):
        sys.exit(f"lna_macro: {path} is missing; run make layout-{leaf}")
    with open(path) as handle:
        return json.load(handle)


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def top_plate(core_cell, x, below):
    """Top of the highest TopMetal1 plate of the core across x that ends under y = below."""
    tops = [polygon.bounding_box()[1][1] for polygon in core_cell.get_polygons(layer=METAL[6], datatype=0)
            if polygon.bounding_box()[0][0] <= x <= polygon.bounding_box()[1][0]
            and polygon.bounding_box()[1][1] < below]
    if not tops:
        sys.exit(f"lna_macro: no TopMetal1 plate of the core across x = {x}")
    return max(tops)


def build(library, folder):
    ports, nets = macro_nets()
    leaves = {leaf: read_leaf(library, folder, leaf) for leaf in LEAVES}
    macro = Block(library, {leaf: leaves[leaf]["cell"] for leaf in LEAVES}, "lna_macro")
    core = leaves["lna_core"]
    cx0, cy0, cx1, cy1 = core["box"]

    # place the core where it was drawn, and the column to its left, right edges aligned
    placed = {"lna_core": (0.0, 0.0)}
    column_right = cx0 - CHANNEL
    y = 5.0
    for leaf in reversed(COLUMN):
        x0, y0, x1, y1 = leaves[leaf]["box"]
        placed[leaf] = (snap(column_right - x1), snap(y - y0))
        y += (y1 - y0) + LEAF_GAP
    for leaf, (dx, dy) in placed.items():
        macro.place(leaf, dx, dy)

    def pin(leaf, port):
        if port not in leaves[leaf]["pins"]:
            sys.exit(f"lna_macro: {leaf} has no pin {port}")
        level, box = leaves[leaf]["pins"][port]
        return level, moved(box, *placed[leaf])

    column_left = min(leaves[leaf]["box"][0] + placed[leaf][0] for leaf in COLUMN)
    column_top = max(leaves[leaf]["box"][3] + placed[leaf][1] for leaf in COLUMN)
    left = column_left - STRAP - 4.0
    bottom = cy0 - VSS_DEPTH
    top = max(cy1, column_top) + 4.0 + TOP_BAR + 2.0

    # channel verticals on Metal4, one for each net that two leaves share
    shared = {}
    for leaf in LEAVES:
        for port, net in nets[leaf].items():
            level, box = pin(leaf, port)
            if net in ports or level != 3:
                continue
            shared.setdefault(net, []).append((leaf, port, box))
    shared = {net: taps for net, taps in shared.items() if len(taps) > 1}
    verticals = {}
    for index, net in enumerate(sorted(shared)):
        xc = cx0 - 4.0 - index * SIGNAL_PITCH
        taps = shared[net]
        y0 = min(box[1] for _, _, box in taps)
        y1 = max(box[3] for _, _, box in taps)
        verticals[net] = macro.rect(METAL[4], xc - SIGNAL_WIDTH / 2, y0, xc + SIGNAL_WIDTH / 2, y1)
        spans = []
        for leaf, port, (x0, y0, x1, y1) in taps:
            # stub on Metal3 from the pin's edge that faces the channel
            if leaf == "lna_core":
                stub = (xc - SIGNAL_WIDTH / 2 - 0.5, y0, x0, y1)
            else:
                stub = (x1, y0, xc + SIGNAL_WIDTH / 2 + 0.5, y1)
            macro.rect(METAL[3], *stub)
            spans.append([y0, y1])

        # Via3 onto the vertical once for each run of stubs that touch, because two arrays that
        # overlap would put cuts closer than their spacing
        spans.sort()
        merged = [spans[0]]
        for y0, y1 in spans[1:]:
            if y0 <= merged[-1][1] + 0.3:
                merged[-1][1] = max(merged[-1][1], y1)
                macro.rect(METAL[3], xc - SIGNAL_WIDTH / 2 - 0.5, merged[-1][0], xc + SIGNAL_WIDTH / 2 + 0.5, y1)
            else:
                merged.append([y0, y1])
        for y0, y1 in merged:
            macro.cuts(VIA[3], (xc - SIGNAL_WIDTH / 2, y0, xc + SIGNAL_WIDTH / 2, y1), 0.19, 0.29, 0.05)
    if len(verticals) * SIGNAL_PITCH + 6.0 > CHANNEL:
        sys.exit(f"lna_macro: {len(verticals)} channel wires do not fit in {CHANNEL} um")

    # source-return band of the core: its TopMetal2 across the bottom of the core
    band = max((polygon.bounding_box() for polygon in core["cell"].get_polygons(layer=METAL[7], datatype=0)),
               key=lambda box: box[1][0] - box[0][0])
    (bx0, by0), (bx1, by1) = band

    # VSS strap: the band continued down to the bottom edge in TopMetal2, the macro's VSS pin
    macro.rect(METAL[7], bx0, bottom, bx1, by1)
    pins = {"VSS": (7, (bx0, bottom, bx1, bottom + EDGE))}

    # vss line of each leaf: down from its pin, across to the channel, down to its slot, onto the band
    lines = {}
    slot_top = by1
    for index, (leaf, width) in enumerate(VSS_LINES):
        level, (px0, py0, px1, py1) = pin(leaf, "vss")
        if level != 7:
            sys.exit(f"lna_macro: {leaf} vss pin is not on TopMetal2")
        if index == 0:
            xc = cx0 - 3.0 - width / 2
        else:
            inner = lines[VSS_LINES[index - 1][0]]
            xc = inner["x"] - inner["width"] / 2 - LINE_SPACE - width / 2
        turn = py0 - 3.0
        slot = (slot_top - width, slot_top)
        slot_top -= width + LINE_SPACE
        if slot[0] < by0:
            sys.exit("lna_macro: the vss lines do not fit on the band's end")
        pieces = [
            ("down from the pin", (px0, turn - width, px1, py0 + 0.5), "v"),
            ("across to the channel", (px0, turn - width, xc + width / 2, turn), "h"),
            ("down the channel", (xc - width / 2, slot[0], xc + width / 2, turn), "v"),
            ("onto the band", (xc - width / 2, slot[0], bx0 + 2.0, slot[1]), "h"),
        ]
        squares = []
        for text, box, direction in pieces:
            box = macro.rect(METAL[7], *box)
            length = (box[3] - box[1]) if direction == "v" else (box[2] - box[0])
            across = (box[2] - box[0]) if direction == "v" else (box[3] - box[1])
            squares.append((text, length / across))
        lines[leaf] = {"x": xc, "width": width, "squares": squares}

    # VDD strap on the left edge, joined to each leaf of the column
    macro.rect(METAL[7], left, bottom, left + STRAP, top)
    pins["VDD"] = (7, (left, bottom + 10.0, left + EDGE, bottom + 90.0))
    for leaf in COLUMN:
        level, (x0, y0, x1, y1) = pin(leaf, "vdd")
        if level != 7:
            sys.exit(f"lna_macro: {leaf} vdd pin is not on TopMetal2")
        macro.rect(METAL[7], left + STRAP - 1.0, y0, x1, y1)

    # VDD bar across the top, down onto the core's charge legs, whose vdd pin is on Metal1
    bar = (top - 2.0 - TOP_BAR, top - 2.0)
    level, (vx0, vy0, vx1, vy1) = pin("lna_core", "vdd")
    macro.rect(METAL[7], left, bar[0], vx1 + 1.5, bar[1])
    macro.rect(METAL[7], vx0 - 1.5, vy0, vx1 + 1.5, bar[1])
    macro.stack((vx0, vy0, vx1, vy1), level, 7)

    # fill the space between the bar and the top leaf's VDD rail, both VDD, over the rail's run,
    # where it is under 5 um: two TopMetal2 lines wider than 5 um that run side by side for more
    # than 50 um need 5 um between them (TM2.bR)
    _, (_, _, pin_end, rail_top) = pin(COLUMN[0], "vdd")
    shift_x, shift_y = placed[COLUMN[0]]
    rail_ends = [polygon.bounding_box()[1][0] for polygon in
                 leaves[COLUMN[0]]["cell"].get_polygons(layer=METAL[7], datatype=0)
                 if polygon.bounding_box()[1][1] + shift_y >= rail_top - 0.001]
    if not rail_ends:
        sys.exit(f"lna_macro: {COLUMN[0]} has no TopMetal2 up to its vdd pin's top edge")
    rail_end = max(rail_ends) + shift_x
    if bar[0] - rail_top < 5.0:
        macro.rect(METAL[7], left + STRAP - 1.0, rail_top, max(pin_end, rail_end), bar[0])

    # IBIAS and EN out to the left edge on Metal3
    for leaf, port in (("lna_bias_main", "ibias"), ("lna_enable", "en_in")):
        level, (x0, y0, x1, y1) = pin(leaf, port)
        macro.rect(METAL[level], left, y0, x1, y1)
        pins[nets[leaf][port]] = (level, (left, y0, left + EDGE, y1))

    # RF inputs up to the top edge: TopMetal2 from the upper Cin unit of each side
    for port in ("rfip", "rfin"):
        level, (x0, y0, x1, y1) = pin("lna_core", port)
        xc = (x0 + x1) / 2
        plate = top_plate(core["cell"], xc, cy1 - 10.0)
        landing = (xc - 5.0, plate - 12.0, xc + 5.0, plate - 2.0)
        macro.rect(METAL[7], landing[0], landing[1], landing[2], top)
        macro.cuts(VIA[6], landing, 0.9, 1.06, 0.5)
        pins[port.upper()] = (7, (xc - 5.0, top - EDGE, xc + 5.0, top))

    # outputs out to the bottom edge on Metal4, outside the Rf pad below each output port
    for port, sign in (("outp", -1), ("outn", 1)):
        level, (x0, y0, x1, y1) = pin("lna_core", port)
        outer = x0 if sign < 0 else x1
        far = outer + sign * 7.6
        macro.rect(METAL[4], outer, y0, far, y1)
        lane = (far, bottom, far - sign * 6.0, y1)
        macro.rect(METAL[4], *lane)
        pins[port.upper()] = (4, (min(lane[0], lane[2]), bottom, max(lane[0], lane[2]), bottom + EDGE))

    # macro pins
    for name in ports:
        if name not in pins:
            sys.exit(f"lna_macro: no pin drawn for {name}")
        level, box = pins[name]
        macro.port(name, level, box)

    # move the whole macro so that its lower left corner is the origin, as the LEF has it
    dx, dy = snap(-left), snap(-bottom)
    for polygon in macro.cell.polygons:
        polygon.translate(dx, dy)
    for reference in macro.cell.references:
        reference.origin = (snap(reference.origin[0] + dx), snap(reference.origin[1] + dy))
    for label in macro.cell.labels:
        label.origin = (label.origin[0] + dx, label.origin[1] + dy)

    macro.leaves, macro.lines = leaves, lines
    macro.placed = {leaf: (x + dx, y + dy) for leaf, (x, y) in placed.items()}
    macro.boundary = (0.0, 0.0, cx1 + dx, top + dy)
    return macro


def replica_drops(macro, folder):
    """VSS drop from the band to each replica source: the leaf's vss line and the leaf's own wiring."""
    sheet, _, _ = kit_resistances()
    print(f"wiring: sheet resistances from {ITF}")
    rows = []
    for leaf, names in REPLICAS.items():
        line = macro.lines[leaf]
        data = sidecar(folder, leaf)
        replicas = data.get("replicas", {})
        missing = [name for name in names if name not in replicas]
        if missing or "vss_current_ua" not in data:
            sys.exit(f"lna_macro: {leaf}'s sidecar gives no vss current or no drop for {' '.join(missing)}")
        current = data["vss_current_ua"] * 1e-6
        squares = sum(value for _, value in line["squares"])
        ohm = squares * sheet[7]
        for name in names:
            inner = replicas[name]
            parts = [(f"{text}, {value:.2f} squares of TopMetal2 {line['width']} um wide at {current * 1e6:.1f} uA",
                      value * sheet[7] * current * 1e3) for text, value in line["squares"]]
            parts.append((f"{leaf} from its vss pin to {name}'s source, {inner['ohm']:.4f} ohm",
                           inner["drop_mv"]))
            rows.append((f"{leaf}, band to the source of {name}", parts, REPLICA_LIMIT_MV))
        print(f"wiring: {leaf} vss line {squares:.1f} squares, {ohm:.4f} ohm, {current * 1e6:.1f} uA")
    return rows


def main():
    parser = argparse.ArgumentParser(description="draw the hard macro from the drawn leaves")
    parser.add_argument("--gds", default=OUT, help="folder of the leaves' GDS and sidecars, and of the macro's GDS")
    args = parser.parse_args()

    library = gdstk.Library("lna_macro", unit=1e-6, precision=1e-9)
    macro = build(library, args.gds)
    path = os.path.join(args.gds, "lna_macro.gds")
    library.write_gds(path)
    x0, y0, x1, y1 = macro.boundary
    print(f"lna_macro: wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if not report(replica_drops(macro, args.gds), unit="mV"):
        sys.exit("lna_macro: a replica's VSS drop is over its limit")


if __name__ == "__main__":
    main()
