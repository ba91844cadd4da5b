# lna_bias_main layout
import json
import math
import os
import sys

import gdstk

from draw import (ACTIV, CONT, GATPOLY, ITF, METAL, MIM, NWELL, OUT, VIA, VIA_RULE, Block, draw_resistor,
                  extent, gate_bar, kit_resistances, make_pcells, mos_geometry, parallel, report, snap, strap_stripe)
from op_record import largest_currents

NAME = "lna_bias_main"

# kit cells, read off circuits/lna_bias_main.spice; the mirror and the pairs are drawn in units
DEVICES = {
    "mp_leg": ("pmos", {"w": "24u", "l": "1u", "ng": "6"}),
    "mp_diode": ("pmos", {"w": "22.89u", "l": "1u", "ng": "6"}),
    "mp_dummy": ("pmos", {"w": "8u", "l": "1u", "ng": "2"}),
    "mic": ("nmos", {"w": "32u", "l": "0.13u", "ng": "8"}),
    "mi": ("nmos", {"w": "9u", "l": "0.13u", "ng": "3"}),
    "mf": ("nmos", {"w": "10u", "l": "0.13u", "ng": "2"}),
    "mfr": ("nmos", {"w": "160u", "l": "0.13u", "ng": "32"}),
    "m1r": ("nmos", {"w": "5.74u", "l": "0.13u", "ng": "4"}),
    "m1r_dummy": ("nmos", {"w": "2.87u", "l": "0.13u", "ng": "2"}),
    "m2r": ("nmos", {"w": "40u", "l": "0.13u", "ng": "16"}),
    "mc": ("nmos", {"w": "10u", "l": "0.13u", "ng": "4"}),
    "ri": ("rppd", {"w": "1u", "l": "3.9u"}),
    "cap": ("cmim", {"w": "36.5u", "l": "36.5u"}),
    "ptap": ("ptap1", {"w": "10u", "l": "1u"}),
    "ptap_mfc": ("ptap1", {"w": "4u", "l": "1u"}),   # 1 um inside each end of MFC's 6 um rail
    "ntap": ("ntap1", {"w": "10u", "l": "1u"}),
}

# PMOS mirror: MP0 and MP2 in units of the 3.815 um diode finger, the legs in 4 um fingers
# Both rows are symmetric about the centre line and hold two units of every device, so each
# device has its centroid at the middle of the array.
MIRROR_UNIT = {"mp0": "mp_diode", "mp1a": "mp_leg", "mp1b": "mp_leg", "mp1c": "mp_leg", "mp1d": "mp_leg",
               "mp2": "mp_diode"}
MIRROR_DRAIN = {"mp0": "pg", "mp1a": "vbm", "mp1b": "vbm", "mp1c": "vbm", "mp1d": "vbm", "mp2": "vcas"}
ROW_LOW = ["mp0", "mp1a", "mp1b", "mp1c", "mp1d", "mp2"]
ROW_HIGH = ["mp1c", "mp1d", "mp2", "mp0", "mp1a", "mp1b"]

# reference pairs in common centroid, each with its unit cell and the order of its units
# Nets are those of the even stripes, the odd stripes and the gate.
PAIR_NETS = {"mi": ("si", "di", "ni"), "mn": ("sn", "dn", "ni"),
             "mic": ("di", "ni", "ibias"), "mnc": ("dn", "pg", "ibias")}
PAIRS = [("mi", ["mi", "mn", "mn", "mi"]), ("mic", ["mic", "mnc", "mnc", "mic", "mnc", "mic", "mic", "mnc"])]

# largest footer current over the five corners, from the operating-point record, uA
# Each footer carries the current of the device above it.
FOOTER_UA = largest_currents(NAME, {"mfr": "M1R", "mfc": "M1C", "mfi": "MI", "mfn": "MN"})
DROP_LIMIT_MV = 1.5

TRACK = 1.0     # Metal3 track height
PITCH = 1.6     # track pitch
GAP = 1.0       # space between units of one row
LIFT = 1.0      # M1r gate bar raised as in the core, so that each drain stripe holds five Via1 cuts
RISE = 0.6      # space between a gate bar's Metal1 and the plate above it
TAP = 1.3       # length of the cascode drain stripes tapped below the cascode gate bar
RAIL = (1.5, 5.5)   # vss rails, stacked to TopMetal2
PIN_WIDTH = 10.0
NTAP_SPACE = 2.0    # between well taps, so that their buried n layers keep 1.5 um apart (NBL.b)
TIE_SPACE = 1.0     # Metal1 of the substrate-tie strip clear of the reference footers beside it


class Tracks:
    """Horizontal Metal3 tracks, each grown to reach every vertical that lands on it."""

    def __init__(self, block, tracks):
        self.block = block
        self.tracks = tracks
        self.reach = {net: [math.inf, -math.inf] for net in tracks}

    def extend(self, net, x0, x1):
        reach = self.reach[net]
        reach[0], reach[1] = min(reach[0], x0), max(reach[1], x1)

    # one Metal2 vertical from y to the net's track, from below or from above, with cuts in the track
    def drop(self, net, xc, y, width=0.25):
        y0, y1 = self.tracks[net]
        self.block.rect(METAL[2], xc - width / 2, y, xc + width / 2, y1 if y < y0 else y0)
        count = int((y1 - y0 - 0.16 - 0.19) / 0.48) + 1
        start = (y0 + y1) / 2 - ((count - 1) * 0.48 + 0.19) / 2
        for index in range(count):
            self.block.rect(VIA[2], xc - 0.095, start + index * 0.48, xc + 0.095, start + index * 0.48 + 0.19)
        self.extend(net, xc - 0.3, xc + 0.3)

    def draw(self):
        for net, (y0, y1) in self.tracks.items():
            x0, x1 = self.reach[net]
            if x0 < x1:
                self.block.rect(METAL[3], x0, y0, x1, y1)


def stack_tracks(y, nets, pitch=PITCH):
    """Tracks of one band from y upward, in the order given."""
    tracks = {}
    for net in nets:
        tracks[net] = (y, y + TRACK)
        y += pitch
    return tracks


def join(block, x0, x1, pieces):
    """Metal4 vertical over Metal3 tracks, with Via3 cuts in each track it meets."""
    y0 = min(tracks.tracks[net][0] for tracks, net in pieces)
    y1 = max(tracks.tracks[net][1] for tracks, net in pieces)
    block.rect(METAL[4], x0, y0, x1, y1)
    for tracks, net in pieces:
        ty0, ty1 = tracks.tracks[net]
        block.cuts(VIA[3], (x0, ty0, x1, ty1), 0.19, 0.29, 0.06)
        tracks.extend(net, x0 - 0.2, x1 + 0.2)


def place(block, name, x, base, flip=False):
    """Kit cell with its Activ from base upward, or turned over so that it ends at base."""
    if flip:
        block.cell.add(gdstk.Reference(block.pcells[name], (snap(x), snap(base)), x_reflection=True))
    else:
        block.place(name, x, base)


def draw_unit(block, name, x, base, top, drain, gate, source=None, flip=False, dummy=False, tie_side=-1):
    """One kit MOS: even stripes to the rail at base (or down to a track), odd stripes and the gate away from it.

    drain, gate and source are (tracks, net) pairs; source None puts the even stripes on the Metal1
    rail that ends 0.3 um short of base. top is the row's tallest unit, where the gate bar begins.
    A flipped unit faces the other way, with its rail above and its gate bar below. The source stubs
    on the rail are returned as (length, width) pairs."""
    geometry = block.geometry[name]
    sign = -1 if flip else 1
    height = geometry["h"]
    stripes = geometry["stripes"]

    def at(offset):
        return base + sign * offset

    place(block, name, x, base, flip)
    sources = []

    # draw the gate bar in poly with three rows of contacts
    bar = (x + stripes[0][0] - 0.07, x + stripes[-1][1] + 0.07)
    block.rect(GATPOLY, bar[0], at(top + 0.12), bar[1], at(top + 1.16))
    for fx0, fx1 in geometry["fingers"]:
        block.rect(GATPOLY, x + fx0, at(height), x + fx1, at(top + 0.2))
        centre = x + (fx0 + fx1) / 2
        for row in (0.25, 0.59, 0.93):
            block.rect(CONT, centre - 0.08, at(top + row), centre + 0.08, at(top + row + 0.16))
    block.rect(METAL[1], bar[0], at(top + 0.2), bar[1], at(top + 1.14))

    for index, (sx0, sx1) in enumerate(stripes):
        sx0, sx1 = x + sx0, x + sx1
        centre = (sx0 + sx1) / 2

        # take even stripes, and every stripe of a dummy, to the rail or down to their track
        if dummy or index % 2 == 0:
            if source is None:
                block.rect(METAL[1], sx0, at(-0.3), sx1, at(0.0))
                sources.append((0.3, sx1 - sx0))
            else:
                block.rect(METAL[1], centre - 0.145, at(0.0), centre + 0.145, at(0.35))
                block.rect(VIA[1], centre - 0.095, at(0.1), centre + 0.095, at(0.29))
                source[0].drop(source[1], centre, at(0.34))
        else:
            block.rect(METAL[1], centre - 0.145, at(height - 0.35), centre + 0.145, at(height))
            block.rect(VIA[1], centre - 0.095, at(height - 0.29), centre + 0.095, at(height - 0.1))
            drain[0].drop(drain[1], centre, at(height - 0.34))

        # lift the gate over the even stripes
        if index % 2 == 0 and not dummy:
            for row in (0.40, 0.88):
                block.rect(VIA[1], centre - 0.095, at(top + row), centre + 0.095, at(top + row + 0.19))
            gate[0].drop(gate[1], centre, at(top + 0.35))

    # tie a dummy gate to the rail beside the device
    if dummy:
        if tie_side < 0:
            block.rect(METAL[1], bar[0] - 0.5, at(-0.3), x + stripes[0][1], at(top + 1.14))
        else:
            block.rect(METAL[1], x + stripes[-1][0], at(-0.3), bar[1] + 0.5, at(top + 1.14))
    return sources


def draw_cascode(block, tracks, lower, upper, centre, base, cascode_y, lift, drain_net, gate_net):
    """A unit with its cascode right above it, as the core draws M1 under M2.

    The unit's sources go down to the rail below it and its drain stripes rise on Metal2 over its
    gate bar to a plate that carries them straight into the cascode's source stripes. The cascode's
    drains and gate go up to their tracks. The unit's gate bar is returned for the caller to wire."""
    geometry = block.geometry[lower]
    x = centre - geometry["w"] / 2
    block.place(lower, x, base)
    bar, _ = gate_bar(block, lower, x, base, lift)

    cascode = block.geometry[upper]
    cx = centre - cascode["w"] / 2
    plate = (cx, bar + 1.14 + RISE, cx + cascode["w"], cascode_y)
    block.rect(METAL[2], *plate)

    # take sources down to the rail, drains up to the plate
    for index, (sx0, sx1) in enumerate(geometry["stripes"]):
        sx0, sx1 = x + sx0, x + sx1
        if index % 2 == 0:
            block.rect(METAL[1], sx0, base - 0.3, sx1, base)
        else:
            strap_stripe(block, (sx0 + sx1) / 2, base, bar, plate[1] + 0.3)

    # drop the cascode sources into the plate, raise its drains and gate
    block.place(upper, cx, cascode_y)
    gate_bar(block, upper, cx, cascode_y, 0.0)
    height = cascode["h"]
    for index, (sx0, sx1) in enumerate(cascode["stripes"]):
        stripe = cx + (sx0 + sx1) / 2
        if index % 2:
            strap_stripe(block, stripe, cascode_y, cascode_y + height, cascode_y + height)
            block.rect(METAL[2], stripe - 0.12, cascode_y - 0.3, stripe + 0.12, cascode_y)
            for row in (0.40, 0.88):
                block.rect(VIA[1], stripe - 0.095, cascode_y + height + row, stripe + 0.095,
                           cascode_y + height + row + 0.19)
            tracks.drop(gate_net, stripe, cascode_y + height + 0.35)
        else:
            strap_stripe(block, stripe, cascode_y + height - TAP, cascode_y + height, cascode_y + height)
            tracks.drop(drain_net, stripe, cascode_y + height - TAP, width=0.24)
    return {"x": x, "bar": bar, "plate": plate}


def vss_rail(block, x0, x1, tap, name):
    """Metal1 source rail on its substrate taps, stacked up to TopMetal1 with TopVia2 cuts for the band above."""
    box = (x0, RAIL[0], x1, RAIL[1])
    block.rect(METAL[1], *box)
    # the taps 1 um apart, centred on the rail and along its upper edge, nearest the devices above
    tap_width, tap_height = extent(block.pcells[tap], ACTIV)
    count = int((x1 - x0) // (tap_width + 1.0))
    if count < 1:
        sys.exit(f"{NAME}: the {name} rail is too short for one {tap}")
    x = (x0 + x1) / 2 - (count * (tap_width + 1.0) - 1.0) / 2
    for _ in range(count):
        block.place(tap, x, RAIL[1] - 0.5 - tap_height)
        x += tap_width + 1.0
    block.stack(box, 1, 6, tag=name)
    size, space, enclosure = VIA_RULE[6]
    block.vias[(name, 6)] = block.cuts(VIA[6], box, size, space, enclosure)
    return box, count


class Landing:
    """A Metal1 rail that Metal2 verticals reach from below through Via1 cuts."""

    def __init__(self, block, rail):
        self.block = block
        self.rail = rail

    def drop(self, net, xc, y, width=0.25):
        y0, y1 = self.rail
        self.block.rect(METAL[2], xc - width / 2, y, xc + width / 2, y1)
        self.block.cuts(VIA[1], (xc - width / 2, y0, xc + width / 2, y1), 0.19, 0.29, 0.01)


def draw_footer(block, tracks, name, centre, base, top, rail):
    """A footer on its vss rail: gate to the enable track, drain stripes up to the Metal1 rail above."""
    geometry = block.geometry[name]
    x = centre - geometry["w"] / 2
    landing = Landing(block, rail)
    return draw_unit(block, name, x, base, top, (landing, "rail"), (tracks, "en"))


def build(library, pcells):
    block = Block(library, pcells, NAME)
    block.geometry = {name: mos_geometry(pcells[name]) for name, (kind, _) in DEVICES.items()
                      if kind in ("nmos", "pmos")}
    geometry = block.geometry
    info = {"taps": {"ptap": 0, "ntap": 0}}

    # stack the levels from the bottom: vss rails, footer row, enable track
    footer_base = RAIL[1] + 0.3
    footer_top = geometry["mf"]["h"]
    bar_top = footer_base + footer_top + 1.14
    low = Tracks(block, stack_tracks(bar_top + 0.5, ["en", "si", "sn", "di", "dn"]))

    # put the reference row over its tracks, with more tracks above
    pair_base = low.tracks["dn"][1] + 0.5
    pair_top = max(geometry[name]["h"] for name in ("mi", "mic"))
    high = Tracks(block, stack_tracks(pair_base + pair_top + 1.14 + 0.5, ["di", "dn", "ni", "pg", "ibias"]))

    # raise the replica footers' drains to a Metal1 rail above the enable track
    en_top = low.tracks["en"][1]
    source_rail = (en_top + 0.5, en_top + 1.5)
    replica_base = source_rail[1] + 0.3
    bars = max(geometry["m1r"]["h"] + LIFT, geometry["mc"]["h"]) + 1.14
    cascode_y = replica_base + bars + RISE + 1.0
    cascode_top = cascode_y + geometry["m2r"]["h"] + 1.14
    replica = Tracks(block, stack_tracks(cascode_top + 0.5, ["vbm", "vcas"], pitch=3.0))

    # plan x: reference, both capacitors, vss pin, VCAS branch, main replica
    cap_size = extent(pcells["cap"], MIM)[0]
    cap_x = [68.0, 68.0 + cap_size + 2.5]
    ref_end = cap_x[1] + cap_size + 5.0
    pin = (ref_end, ref_end + PIN_WIDTH)
    mfc_rail = (pin[1], pin[1] + 6.0)
    mfr_width = geometry["mfr"]["w"]
    mfr_rail = (mfc_rail[1] + 2.0, mfc_rail[1] + 2.0 + mfr_width + 1.4)
    vcas_centre = (mfc_rail[0] + mfc_rail[1]) / 2
    main_centre = (mfr_rail[0] + mfr_rail[1]) / 2
    width = mfr_rail[1] + 1.0

    # lay one vss rail for the reference and the capacitors, one for each replica footer
    # The stacks meet only in the TopMetal2 band, with the pin between the reference and the
    # replicas, so that no reference current flows in a replica's path.
    ref_box, taps = vss_rail(block, 1.5, ref_end, "ptap", "vss_ref")
    info["taps"]["ptap"] += taps
    mfc_box, taps = vss_rail(block, *mfc_rail, "ptap_mfc", "vss_mfc")
    info["taps"]["ptap"] += taps
    mfr_box, taps = vss_rail(block, *mfr_rail, "ptap", "vss_mfr")
    info["taps"]["ptap"] += taps
    block.rect(METAL[7], 1.5, RAIL[0], mfr_rail[1], RAIL[1])
    block.rect(METAL[7], pin[0], 0.0, pin[1], RAIL[1])
    info["stacks"] = {"ref": ref_box, "mfc": mfc_box, "mfr": mfr_box}
    info["pin"] = (pin[0], 0.0, pin[1], RAIL[1])

    # place the reference footers
    x = 2.5
    footers = {}
    for name, net in (("mfi", "si"), ("mfn", "sn")):
        footers[name] = draw_unit(block, "mf", x, footer_base, footer_top, (low, net), (low, "en"))
        x += geometry["mf"]["w"] + GAP
    footer_end = x

    # turn the IBIAS resistor on its side beside the pairs
    draw_resistor(block, high, "ri", 3.2, pair_base + 1.0, "ibias", "ni")

    # draw MI with MN, then MIC with MNC
    x = 9.0
    for unit, order in PAIRS:
        for device in order:
            source, drain, gate = PAIR_NETS[device]
            draw_unit(block, unit, x, pair_base, pair_top, (high, drain), (high, gate), source=(low, source))
            x += geometry[unit]["w"] + GAP
        x += 0.5
    pair_end = x

    # tie the substrate in a row of taps under the lower tracks, Metal1 down to the reference rail
    # beside the footers, so that the reference row's upper edge lies 7.7 um from a tap rather than
    # 19.3 um from the rail's (every part of N+Activ outside NWell within 20 um of a tie, LU.b).
    # Only Metal2 verticals cross the strip, and only Metal3 tracks lie over it.
    tie_x0 = footer_end + TIE_SPACE
    tie_y = low.tracks["sn"][0]
    tap_width = extent(pcells["ptap"], ACTIV)[0]
    xt = tie_x0
    while xt + tap_width <= pair_end:
        block.place("ptap", xt, tie_y)
        xt += tap_width + 1.0
        info["taps"]["ptap"] += 1
    block.rect(METAL[1], tie_x0, tie_y, xt - 1.0, tie_y + 1.0)
    block.rect(METAL[1], tie_x0, RAIL[1] - 0.5, tie_x0 + 1.0, tie_y + 1.0)

    # join MI drain and MIC source at the end of the row
    for index, net in enumerate(("di", "dn")):
        x0 = pair_end + 0.5 + index * 1.8
        join(block, x0, x0 + 1.0, [(low, net), (high, net)])

    # build the VCAS branch, M2c over M1c over MFC
    footers["mfc"] = draw_footer(block, low, "mf", vcas_centre, footer_base, footer_top, source_rail)
    block.rect(METAL[1], vcas_centre - geometry["mc"]["w"] / 2 - 0.3, source_rail[0],
               vcas_centre + geometry["mc"]["w"] / 2 + 0.3, source_rail[1])
    vcas = draw_cascode(block, replica, "mc", "mc", vcas_centre, replica_base, cascode_y, 0.0, "vcas", "vcas")

    # tie the M1c gate up into its drain plate
    mc = geometry["mc"]
    for sx0, sx1 in mc["stripes"][0::2]:
        stripe = vcas["x"] + (sx0 + sx1) / 2
        for row in (0.40, 0.88):
            block.rect(VIA[1], stripe - 0.095, vcas["bar"] + row, stripe + 0.095, vcas["bar"] + row + 0.19)
        block.rect(METAL[2], stripe - 0.125, vcas["bar"] + 0.35, stripe + 0.125, vcas["plate"][1] + 0.3)

    # build the main replica, M2r over M1r over MFR, with dummies of M1's fingers
    footers["mfr"] = draw_footer(block, low, "mfr", main_centre, footer_base, footer_top, source_rail)
    m1r = geometry["m1r"]
    dummy = geometry["m1r_dummy"]
    block.rect(METAL[1], main_centre - mfr_width / 2, source_rail[0], main_centre + mfr_width / 2, source_rail[1])
    main = draw_cascode(block, replica, "m1r", "m2r", main_centre, replica_base, cascode_y, LIFT, "vbm", "vcas")
    left_dummy = main["x"] - GAP - dummy["w"]
    right_dummy = main["x"] + m1r["w"] + GAP
    draw_unit(block, "m1r_dummy", left_dummy, replica_base, dummy["h"], None, None, dummy=True, tie_side=-1)
    draw_unit(block, "m1r_dummy", right_dummy, replica_base, dummy["h"], None, None, dummy=True, tie_side=1)

    # route the M1r gate over the left dummy and up beside M2r to VBM
    # The strip keeps to the upper part of the raised bar, because the dummy's own bar lies just below it.
    strip = (main["bar"] + 0.75, main["bar"] + 1.14)
    riser = min(left_dummy, main["plate"][0]) - 1.5
    block.rect(METAL[1], riser - 0.4, strip[0], main["x"] + 0.1, strip[1])
    landing = (riser - 0.4, strip[1] - 1.0, riser + 0.4, strip[1])
    block.rect(METAL[1], *landing)
    block.cuts(VIA[1], landing, 0.19, 0.29, 0.06)
    replica.drop("vbm", riser, landing[1], width=0.8)

    # place the decoupling capacitors, bottom plates onto the reference rail
    cap_y = RAIL[1] + 2.0
    caps = {}
    for net, x0 in zip(("vbm", "vcas"), cap_x):
        block.place("cap", x0, cap_y)
        block.rect(METAL[5], x0 - 0.6, RAIL[0], x0 + cap_size + 0.6, cap_y)
        caps[net] = (x0, cap_y, x0 + cap_size, cap_y + cap_size)

    # stack the mirror: vdd rail, row, tracks, tracks, row turned over, vdd rail
    cap_top = cap_y + cap_size + 0.6
    rail_low = (cap_top + 2.5, cap_top + 5.5)
    row_low = rail_low[1] + 0.3
    mirror_top = geometry["mp_leg"]["h"]
    mirror_low = Tracks(block, stack_tracks(row_low + mirror_top + 1.14 + 0.5, ["pg", "vbm", "vcas"]))
    mirror_high = Tracks(block, stack_tracks(mirror_low.tracks["vcas"][1] + 0.6, ["vcas", "vbm", "pg"]))
    row_high = mirror_high.tracks["pg"][1] + 0.5 + 1.14 + mirror_top
    rail_high = (row_high + 0.3, row_high + 4.0)

    mirror_x = 10.0
    for rows, base, flip, tracks, rail in ((ROW_LOW, row_low, False, mirror_low, rail_low),
                                           (ROW_HIGH, row_high, True, mirror_high, rail_high)):
        order = rows + rows[::-1]
        x = mirror_x
        draw_unit(block, "mp_dummy", x, base, mirror_top, None, None, flip=flip, dummy=True, tie_side=-1)
        x += geometry["mp_dummy"]["w"] + GAP
        for device in order:
            unit = MIRROR_UNIT[device]
            draw_unit(block, unit, x, base, mirror_top, (tracks, MIRROR_DRAIN[device]), (tracks, "pg"), flip=flip)
            x += geometry[unit]["w"] + GAP
        draw_unit(block, "mp_dummy", x, base, mirror_top, None, None, flip=flip, dummy=True, tie_side=1)
        mirror_end = x + geometry["mp_dummy"]["w"]

        # lay the vdd rail on its well taps, Metal1 to Metal3, from the vdd strap at the left edge
        # Its cuts start clear of the strap's own, so that the two arrays do not overlap. Metal3 stays
        # 1 um inside the top edge, which only the pins may reach on Metal3 and above.
        upper = (1.0, rail[0], mirror_end + 0.5, rail[1] - (1.0 if flip else 0.0))
        for level in (1, 2):
            block.rect(METAL[level], 1.0, rail[0], mirror_end + 0.5, rail[1])
        block.rect(METAL[3], *upper)
        block.cuts(VIA[1], (5.5, rail[0], mirror_end + 0.5, rail[1]), 0.19, 0.29, 0.06)
        block.cuts(VIA[2], (5.5,) + upper[1:], 0.19, 0.29, 0.06)
        tap_width = extent(pcells["ntap"], ACTIV)[0]
        xt = mirror_x
        while xt + tap_width <= mirror_end:
            block.place("ntap", xt, rail[0] + 1.0)
            xt += tap_width + NTAP_SPACE
            info["taps"]["ntap"] += 1

    # cover both rows and their taps with one well
    well = (mirror_x - 1.0, rail_low[0] + 0.5, mirror_end + 1.0, rail_high[0] + 2.5)
    block.rect(NWELL, *well)

    # join both rails in a vdd strap at the left edge, up to TopMetal2
    strap = (1.0, rail_low[0], 5.0, rail_high[1] - 1.0)
    block.stack(strap, 1, 6)
    size, space, enclosure = VIA_RULE[6]
    block.cuts(VIA[6], strap, size, space, enclosure)
    vdd_pin = (0.0,) + strap[1:]
    block.rect(METAL[7], *vdd_pin)

    # bring each top plate up on TopMetal1 to its lower mirror track
    for net, (x0, y0, x1, y1) in caps.items():
        centre = (x0 + x1) / 2
        ty0, ty1 = mirror_low.tracks[net]
        landing = (centre - 1.25, (ty0 + ty1) / 2 - 1.25, centre + 1.25, (ty0 + ty1) / 2 + 1.25)
        block.rect(METAL[6], centre - 1.5, y1 - 1.0, centre + 1.5, landing[3])
        for level in (4, 5):
            block.rect(METAL[level], *landing)
        size, space, enclosure = VIA_RULE[5]
        block.cuts(VIA[5], landing, size, space, enclosure)
        block.cuts(VIA[4], landing, 0.19, 0.29, 0.06)
        block.cuts(VIA[3], (landing[0], ty0, landing[2], ty1), 0.19, 0.29, 0.06)
        mirror_low.extend(net, landing[0] - 0.1, landing[2] + 0.1)

    # join the mirror gate to MNC at the left, the outputs to the replicas at the right
    join(block, 7.0, 8.0, [(high, "pg"), (mirror_low, "pg"), (mirror_high, "pg")])
    outputs = pin[0] + 1.5
    join(block, outputs, outputs + 1.0, [(replica, "vcas"), (mirror_low, "vcas"), (mirror_high, "vcas")])
    join(block, outputs + 2.5, outputs + 3.5, [(replica, "vbm"), (mirror_low, "vbm"), (mirror_high, "vbm")])

    # label the ports: ibias at the left edge, the outputs and en at the right
    high.extend("ibias", 0.0, 3.0)
    for net, tracks in (("en", low), ("vbm", replica), ("vcas", replica)):
        tracks.extend(net, width - 3.0, width)
    for tracks in (low, high, replica, mirror_low, mirror_high):
        tracks.draw()
    y0, y1 = high.tracks["ibias"]
    ports = {"ibias": (3, (0.0, y0, 3.0, y1))}
    for net, tracks in (("vbm", replica), ("vcas", replica), ("en", low)):
        y0, y1 = tracks.tracks[net]
        ports[net] = (3, (width - 3.0, y0, width, y1))
    ports["vdd"] = (7, vdd_pin)
    ports["vss"] = (7, info["pin"])
    for net, (level, box) in ports.items():
        block.port(net, level, box)

    block.footers = footers
    block.info = info
    block.ports = ports
    block.size = (width, rail_high[1])
    return block


def stack_resistance(block, cut, tag):
    counts = [block.vias[(tag, level)] for level in range(1, 7)]
    return sum(cut[level] / count for level, count in zip(range(1, 7), counts)), counts


def wiring(block):
    """Drop from the vss pin to the source of each replica's footer, piece by piece, at the largest currents."""
    sheet, cut, _ = kit_resistances()
    print(f"wiring: sheet and cut resistances from {ITF}")
    info = block.info
    band = RAIL[1] - RAIL[0]
    pin_centre = (info["pin"][0] + info["pin"][2]) / 2
    centre = {name: (box[0] + box[2]) / 2 for name, box in info["stacks"].items()}
    both = FOOTER_UA["mfc"] + FOOTER_UA["mfr"]

    # sum the pieces; the first TopMetal2 piece carries both replica currents
    shared = abs(centre["mfc"] - pin_centre) / band
    onward = abs(centre["mfr"] - centre["mfc"]) / band
    rows, replicas = [], {}
    for replica, footer, tag in (("m1r", "mfr", "vss_mfr"), ("m1c", "mfc", "vss_mfc")):
        current = FOOTER_UA[footer]
        stack, counts = stack_resistance(block, cut, tag)
        stubs = parallel([length / width * sheet[1] for length, width in block.footers[footer]])
        pieces = [(f"TopMetal2 from the pin centre to the MFC stack, {shared:.2f} squares", shared * sheet[7], both)]
        if footer == "mfr":
            pieces.append((f"TopMetal2 on to the MFR stack, {onward:.2f} squares", onward * sheet[7], current))
        pieces.append((f"Via1 to TopVia2 under {footer.upper()}, " + "+".join(str(count) for count in counts)
                       + " cuts", stack, current))
        pieces.append((f"{len(block.footers[footer])} source stripe ends of {footer.upper()}, Metal1", stubs, current))
        parts = [(f"{ohm:.4f} ohm at {ua:.1f} uA, {text}", ohm * ua * 1e-3) for text, ohm, ua in pieces]
        rows.append((f"{replica}, vss pin to the source of {footer.upper()}", parts, DROP_LIMIT_MV))
        replicas[replica] = {"ohm": round(sum(ohm for _, ohm, _ in pieces), 5),
                             "drop_mv": round(sum(value for _, value in parts), 5)}
    return report(rows, unit="mV"), replicas


def main():
    os.makedirs(OUT, exist_ok=True)
    prefix = NAME + "_"
    drawn = make_pcells(os.path.join(OUT, f"{NAME}_pcells.gds"),
                        {prefix + name: device for name, device in DEVICES.items()})
    pcells = {name[len(prefix):]: cell for name, cell in drawn.items()}
    library = gdstk.Library(NAME, unit=1e-6, precision=1e-9)
    for cell in pcells.values():
        library.add(cell)
    block = build(library, pcells)
    path = os.path.join(OUT, f"{NAME}.gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    print(f"{NAME}: wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um, "
          f"{block.info['taps']['ptap']} substrate and {block.info['taps']['ntap']} well taps")

    passed, replicas = wiring(block)

    # write the sidecar for the macro
    sidecar = {"cell": NAME, "size_um": [round(x1 - x0, 3), round(y1 - y0, 3)],
               "ports": {net: [METAL[level]] + [round(value, 3) for value in box]
                         for net, (level, box) in block.ports.items()},
               "vss_current_ua": round(sum(FOOTER_UA.values()), 1), "replicas": replicas}
    with open(os.path.join(OUT, f"{NAME}.json"), "w") as handle:
        json.dump(sidecar, handle, indent=1)
    if not passed:
        sys.exit(f"{NAME}: a replica's vss drop is over its limit")


if __name__ == "__main__":
    main()
