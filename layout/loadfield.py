#!/usr/bin/env python3
"""Draw the ring's load field and its interface cell in the ring cell's frame."""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from parts import (CAPM, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY,  # noqa: E402
                   PSDM, VIA1, VIA2, VIA3, label, rect, snap, tap, via)
from ringcell import (MARGIN, PIN_LENGTH, PITCH, STUB, STUB_PITCH, SUPPLY_STUB, TRACK_WIDTH, TRACK_Y,  # noqa: E402
                      WELL_MARGIN)

# LOAD UNITS
# capm w (along x, as Magic extracts it) and l, and the width of the plate switch XS
UNITS = ((3.76, 3.76, 0.42), (7.37, 3.76, 0.42), (7.37, 7.37, 0.42), (14.59, 7.37, 0.42),
         (14.59, 14.59, 0.84), (29.03, 14.59, 1.68))
ENCLOSE = 0.14                # met3 past capm
CAPM_TO_M3 = 1.34             # capm to met3 of any other net (capm.11)
CAPM_GAP = 1.48               # capm to capm of two units
CONTACT = 0.14                # capm edge to a via3 on it
REACH = CONTACT + 0.2 + 0.065  # capm edge to the end of the met4 on that via3
BRIDGE = 0.33                 # met4 from one top plate to another or to a node stack
LANDING = 0.09 + 0.2 + 0.065  # met3 edge of a node stack to the end of the met4 on its via3
BASE_Y = MARGIN + ENCLOSE     # unit 5 on the band edge

# Top plates joined across the gaps: lower unit, upper unit, x of the met4
LINKS = ((5, 4, 8.0), (4, 3, 8.0), (3, 0, 2.72), (5, 2, 20.6), (2, 1, 20.6))

# Switch groups: left unit, right unit. The left unit's plate reaches its group from the
# side, and the right unit's plate and top plate from below.
GROUPS = ((2, 5), (4, 1), (0, 3))
GROUP_CLEAR = 3.6             # left unit's capm to the N strip, to keep the stubs off that plate

# SWITCH GROUP
# One diffusion, mirrored about the N strip: VSS, XS, plate, XP, N, XP, plate, XS, VSS
END = 0.29                    # contacted strip at either end and the N strip
SHARED = 0.36                 # plate strip
PASS_L = 0.5
SWITCH_L = 0.8
NARROW = 0.42
HEAD = 0.2                    # diffusion to the gate licon
STEP = 0.08                   # XP poly to the wider diffusion of XS
TAP_GAP = 0.3
TAP = 0.6
RISER = 0.3
RAIL = 1.0
RAIL_GAP = 0.4
PASS = (END / 2, END / 2 + PASS_L)                 # from the N strip's centre
PLATE = (PASS[1], PASS[1] + SHARED)
SWITCH = (PLATE[1], PLATE[1] + SWITCH_L)
OUTER = SWITCH[1] + END
PASS_STUB = 0.6
SWITCH_STUB = 1.8


def column(cell, x, y, height, lift=True):
    """Licon and li over a diffusion strip of the given height from its licon's left edge x, lifted to met1 if asked."""
    count = max(1, int((height - 0.12 - 0.17) // 0.34) + 1)
    span = (count - 1) * 0.34 + 0.17
    start = y + (height - span) / 2
    mcount = max(1, int((span - 0.17) // 0.36) + 1)
    mspan = (mcount - 1) * 0.36 + 0.17
    mstart = y + (height - mspan) / 2
    for k in range(count):
        rect(cell, LICON, x, start + k * 0.34, x + 0.17, start + k * 0.34 + 0.17)
    rect(cell, LI, x, min(start, mstart) - 0.08, x + 0.17, max(start + span, mstart + mspan) + 0.08)
    if lift:
        for k in range(mcount):
            rect(cell, MCON, x, mstart + k * 0.36, x + 0.17, mstart + k * 0.36 + 0.17)
        rect(cell, MET1, x - 0.03, mstart - 0.06, x + 0.2, mstart + mspan + 0.06)


def gate_head(cell, x0, x1, top, stub_x):
    """Poly licon above a gate ending at top, lifted to a met1 pad with a via1 at stub_x; returns the via's y."""
    centre = (x0 + x1) / 2
    lx, ly = centre - 0.085, top + HEAD
    rect(cell, POLY, x0, top, x1, ly + 0.25)
    rect(cell, LICON, lx, ly, lx + 0.17, ly + 0.17)
    rect(cell, NPC, lx - 0.1, ly - 0.1, lx + 0.27, ly + 0.27)
    rect(cell, LI, lx, ly - 0.08, lx + 0.17, ly + 0.25)
    rect(cell, MCON, lx, ly, lx + 0.17, ly + 0.17)
    rect(cell, MET1, min(lx - 0.03, stub_x - 0.2), ly - 0.06, max(lx + 0.2, stub_x + 0.2), ly + 0.45)
    via(cell, "m1", "m2", stub_x - 0.2, ly + 0.05, stub_x + 0.2, ly + 0.45)
    return ly + 0.25


def switch_group(cell, x, y, pair):
    """XS and XP of the two units in pair, sharing the N strip centred at x, diffusion bottom at y.

    XS may be wider than XP, and then the diffusion steps up inside the plate strip. Both gates
    of a side take their contacts above that side's XS, so that the XP pad clears the plate strip.
    The N strip is lifted to met4 and each plate strip to met3, all over the diffusion's lowest 0.42.
    """
    tall = max(UNITS[unit][2] for unit in pair)
    rail_y = y + tall + HEAD + 0.45 + RAIL_GAP
    drawn = {"plates": {}, "stubs": {}, "rail": rail_y}

    # DIFFUSION AND MARKERS
    rect(cell, DIFF, x - OUTER, y, x + OUTER, y + NARROW)
    rect(cell, NSDM, x - OUTER - 0.125, y - 0.125, x + OUTER + 0.125, y + tall + 0.125)
    rect(cell, LVTN, x - OUTER - 0.18, y - 0.18, x + OUTER + 0.18, y + tall + 0.18)
    column(cell, x - 0.085, y, NARROW)

    for side, unit in zip((-1, 1), pair):
        width = UNITS[unit][2]

        def span(a, b):
            return sorted((x + side * a, x + side * b))

        if width > NARROW:
            x0, x1 = span(PASS[1] + STEP, OUTER)
            rect(cell, DIFF, x0, y, x1, y + width)
        column(cell, x + side * (PLATE[0] + 0.205) - 0.085, y, width)
        column(cell, x + side * (OUTER - 0.145) - 0.085, y, width, lift=side > 0)

        # gates, both contacted above this side's XS
        top = y + width
        for (a, b), key, offset in ((PASS, "K", PASS_STUB), (SWITCH, "T", SWITCH_STUB)):
            x0, x1 = span(a, b)
            rect(cell, POLY, x0, y - 0.13, x1, top)
            stub_x = x + side * offset
            drawn["stubs"][f"{key}{unit}"] = (stub_x, gate_head(cell, x0, x1, top, stub_x))

        drawn["plates"][unit] = stack(cell, x + side * (PLATE[0] + 0.205), y, "m3")

    drawn["node"] = stack(cell, x, y, "m4")

    # VSS: the left strip rises in li to the rail, the right one joins a substrate tap
    left = x - OUTER + 0.06
    rect(cell, LI, left, y + 0.1, left + 0.17, rail_y + RAIL / 2 + 0.085)
    rect(cell, MCON, left, rail_y + RAIL / 2 - 0.085, left + 0.17, rail_y + RAIL / 2 + 0.085)
    tap_x = x + OUTER + TAP_GAP
    tap_met = tap(cell, "ptap", tap_x, y, tap_x + TAP, y + NARROW)
    rect(cell, MET1, x + OUTER - 0.26, tap_met[1], tap_met[2], tap_met[3])
    drawn["riser"] = (tap_x + TAP / 2, tap_met[1])
    drawn["rail_left"] = left - 0.065
    rect(cell, MET1, drawn["rail_left"], rail_y, drawn["riser"][0] + RISER / 2, rail_y + RAIL)
    return drawn


def stack(cell, x, y, upper):
    """Vias from the met1 of a strip centred at x up to upper (m3 or m4), over the diffusion's lowest 0.42 from y.

    met1 and met2 keep to the vias' enclosures and met3 is 0.5 square for its least area. The via3
    sits at the met3's lower edge, so that the met4 reaching it from below can end LANDING above that edge.
    Returns the met3 box.
    """
    rect(cell, MET1, x - 0.13, y + 0.05, x + 0.13, y + 0.37)
    rect(cell, VIA1, x - 0.075, y + 0.135, x + 0.075, y + 0.285)
    rect(cell, MET2, x - 0.14, y, x + 0.14, y + 0.42)
    rect(cell, VIA2, x - 0.1, y + 0.11, x + 0.1, y + 0.31)
    box = (x - 0.25, y - 0.04, x + 0.25, y + 0.46)
    rect(cell, MET3, *box)
    if upper == "m4":
        rect(cell, VIA3, x - 0.1, box[1] + 0.09, x + 0.1, box[1] + 0.29)
    return box


def plate(cell, box):
    x0, y0, x1, y1 = box
    rect(cell, CAPM, x0, y0, x1, y1)
    rect(cell, MET3, x0 - ENCLOSE, y0 - ENCLOSE, x1 + ENCLOSE, y1 + ENCLOSE)


def contact(cell, x, edge, inward):
    """via3 on a capm at x, CONTACT inside its edge; inward is +1 for a bottom edge, -1 for a top edge."""
    y = edge + inward * CONTACT
    rect(cell, VIA3, x - 0.1, y, x + 0.1, y + inward * 0.2)
    return edge + inward * REACH


def field_layout():
    """capm box of every unit."""
    corners = {5: ((PITCH - UNITS[5][0]) / 2, BASE_Y)}
    left = MARGIN + ENCLOSE
    row = BASE_Y + UNITS[5][1] + CAPM_GAP
    corners[4] = (left, row)
    corners[3] = (left, row + UNITS[4][1] + CAPM_GAP)
    corners[0] = (left, corners[3][1] + UNITS[3][1] + CAPM_GAP)
    right = left + UNITS[4][0] + CAPM_GAP
    corners[2] = (right, row)
    corners[1] = (right, row + UNITS[2][1] + CAPM_GAP)
    return {unit: (snap(x), snap(y), snap(x + UNITS[unit][0]), snap(y + UNITS[unit][1]))
            for unit, (x, y) in corners.items()}


def field(library, height):
    cell = library.new_cell("load_field_cell")
    boxes = field_layout()
    for box in boxes.values():
        plate(cell, box)

    # NODE
    # The node crosses the cell on unit 5's capm, with met4 only from either edge onto it. Magic
    # charges every met4 edge about 37 aF/um to the substrate, whatever lies under it. A met4 strip
    # along the plate would add 1.4 fF to VSS, so met4 is kept to short links.
    base = boxes[5]
    for x0, x1 in ((0, base[0] + REACH), (base[2] - REACH, PITCH)):
        rect(cell, MET4, x0, TRACK_Y - TRACK_WIDTH / 2, x1, TRACK_Y + TRACK_WIDTH / 2)
    for x in (base[0] + CONTACT, base[2] - CONTACT - 0.2):
        rect(cell, VIA3, x, base[1] + CONTACT, x + 0.2, base[1] + CONTACT + 0.2)
    for lower, upper, x in LINKS:
        y0 = contact(cell, x, boxes[lower][3], -1)
        y1 = contact(cell, x, boxes[upper][1], 1)
        rect(cell, MET4, x - BRIDGE / 2, y0, x + BRIDGE / 2, y1)

    # SWITCH GROUPS
    stubs = {}
    groups = []
    for pair in GROUPS:
        side, below = (boxes[unit] for unit in pair)
        x = side[2] + GROUP_CLEAR
        drawn = switch_group(cell, x, below[3] + CAPM_TO_M3 + 0.04, pair)
        groups.append(drawn)

        # plates: the left unit from its side, the right one from below
        px0, py0, px1, py1 = drawn["plates"][pair[0]]
        rect(cell, MET3, side[2], py0, px1, py1)
        px0, py0, px1, py1 = drawn["plates"][pair[1]]
        rect(cell, MET3, px0, below[3], px1, py1)

        # node stack, from the unit below
        landing = drawn["node"][1] + LANDING
        rect(cell, MET4, x - BRIDGE / 2, contact(cell, x, below[3], -1), x + BRIDGE / 2, landing)

        for net, (stub_x, stub_y) in drawn["stubs"].items():
            rect(cell, MET2, stub_x - STUB / 2, stub_y, stub_x + STUB / 2, height)
            stubs[net] = stub_x

    # VSS RAIL AND STUB
    # every group's tap rises to the highest group's rail, and the VSS stub leaves it beside that group's tap
    top = max(groups, key=lambda drawn: drawn["rail"])
    rail_y = top["rail"]
    rail_right = max(drawn["riser"][0] for drawn in groups) + RISER / 2
    rect(cell, MET1, top["rail_left"], rail_y, rail_right, rail_y + RAIL)
    for drawn in groups:
        riser_x, riser_y = drawn["riser"]
        rect(cell, MET1, riser_x - RISER / 2, riser_y, riser_x + RISER / 2, rail_y + RAIL)
    supply_x = top["riser"][0] + 0.5
    via(cell, "m1", "m2", supply_x - SUPPLY_STUB / 2, rail_y, supply_x + SUPPLY_STUB / 2, rail_y + RAIL)
    rect(cell, MET2, supply_x - SUPPLY_STUB / 2, rail_y, supply_x + SUPPLY_STUB / 2, height)
    stubs["VSS"] = supply_x

    return cell, {"stubs": {net: round(x, 3) for net, x in stubs.items()}}


# INTERFACE
# Inverters stand as columns, NMOS below and PMOS above with their gates across the
# diffusion, VSS strips on a rail at the bottom and VIN strips on a rail at the top.
# A column's gate contacts sit on one side and its output leaves on the other.
BITS = 6
TAP_Y = 0.85                  # p-tap under the VSS rail
NMOS_Y = TAP_Y + 0.42 + 0.27
PMOS_Y = NMOS_Y + 2 * END + SWITCH_L + 0.34 + 0.18
PIN_Y = NMOS_Y + 2 * END + SWITCH_L + 0.23   # output and input pads, between the rows
BIT_PITCH = 2.4               # two stubs a column
LOAD_P = (0.42, 4.0)          # load-bit inverter, w and l
LOAD_N = (0.42, 0.8)
FIRST_P = (0.42, 0.8)         # XI1, driven by N0
FIRST_N = (0.42, 0.15)
SECOND_P = (0.84, 0.8)        # XI2, driving CLK
SECOND_N = (1.0, 0.15)
SUPPLY_X = {"VSS": 1.6, "VIN": 3.0}


def strip(cell, x0, x1, y):
    """Contacted source or drain strip across a vertical diffusion from x0 to x1; returns its met1 box."""
    width = x1 - x0
    count = max(1, int((width - 0.12 - 0.17) // 0.34) + 1)
    span = (count - 1) * 0.34 + 0.17
    start = x0 + (width - span) / 2
    mcount = max(1, int((span - 0.17) // 0.36) + 1)
    mspan = (mcount - 1) * 0.36 + 0.17
    mstart = x0 + (width - mspan) / 2
    ly = y + 0.06
    for k in range(count):
        rect(cell, LICON, start + k * 0.34, ly, start + k * 0.34 + 0.17, ly + 0.17)
    for k in range(mcount):
        rect(cell, MCON, mstart + k * 0.36, ly, mstart + k * 0.36 + 0.17, ly + 0.17)
    rect(cell, LI, min(start, mstart) - 0.08, ly, max(start + span, mstart + mspan) + 0.08, ly + 0.17)
    box = (mstart - 0.06, ly - 0.03, mstart + mspan + 0.06, ly + 0.2)
    rect(cell, MET1, *box)
    return box


def inverter(cell, edge, side, nmos, pmos):
    """One inverter column whose diffusions share the edge x, gate contacts beyond it on the given side.

    side is -1 for contacts on the left and +1 for the right. Returns the gate li's centre x, the
    output bar on met1 and the met1 boxes of the VSS and VIN strips.
    """
    def span(u0, u1):
        return sorted((edge + side * u0, edge + side * u1))

    head = edge + side * 0.335
    heads = []
    strips = {}
    for kind, (w, l), y in (("nfet", nmos, NMOS_Y), ("pfet", pmos, PMOS_Y)):
        x0, x1 = span(-w, 0)
        rect(cell, DIFF, x0, y, x1, y + 2 * END + l)
        gate = y + END
        gx0, gx1 = span(-w - 0.13, 0.13)
        rect(cell, POLY, gx0, gate, gx1, gate + l)
        centre = gate + l / 2
        hx0, hx1 = span(0.13, 0.5)
        rect(cell, POLY, hx0, centre - max(l, 0.33) / 2, hx1, centre + max(l, 0.33) / 2)
        rect(cell, LICON, head - 0.085, centre - 0.085, head + 0.085, centre + 0.085)
        rect(cell, NPC, head - 0.185, centre - 0.185, head + 0.185, centre + 0.185)
        heads.append(centre)
        source, drain = (y, gate + l) if kind == "nfet" else (gate + l, y)
        strips[kind] = (strip(cell, x0, x1, source), strip(cell, x0, x1, drain))

    # gate li from the NMOS contact to the PMOS contact
    rect(cell, LI, head - 0.085, heads[0] - 0.165, head + 0.085, heads[1] + 0.165)

    # output bar over the drains
    low, high = strips["nfet"][1], strips["pfet"][1]
    bar = (max(low[0], high[0]), low[1], min(low[2], high[2]), high[3])
    rect(cell, MET1, *bar)
    return {"head": head, "bar": bar, "vss": strips["nfet"][0], "vin": strips["pfet"][0]}


def pad(cell, x, y, on_li=False):
    """met1 pad with a via1 up to a met2 stub at x, and an mcon down to li if asked."""
    if on_li:
        rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    via(cell, "m1", "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def interface(library, height):
    cell = library.new_cell("ring_io_cell")
    stubs = dict(SUPPLY_X)

    # LOAD-BIT INVERTERS
    trim_start = SUPPLY_X["VIN"] + STUB_PITCH
    columns = []
    for bit in range(BITS):
        trim_x = trim_start + bit * BIT_PITCH
        drawn = inverter(cell, trim_x + 0.335, -1, LOAD_N, LOAD_P)
        pad(cell, trim_x, PIN_Y, on_li=True)
        out_x = trim_x + STUB_PITCH
        pad(cell, out_x, PIN_Y)
        rect(cell, MET1, drawn["bar"][0], PIN_Y - 0.2, out_x, PIN_Y + 0.2)
        stubs[f"TRIM{5 + bit}"] = trim_x
        stubs[f"K{bit}"] = out_x
        columns.append(drawn)

    # OUTPUT INTERFACE
    # XI2 and XI1 both keep their gate contacts on the right, so S1 runs from XI1's bar
    # straight onto XI2's gate li, and N0 drops onto XI1's gate li next to the pin.
    # CLK keeps two pitches from K5, since the two stubs run side by side up the whole cell
    clock_x = stubs[f"K{BITS - 1}"] + 2 * STUB_PITCH
    xi2_edge = clock_x + 0.3 + SECOND_N[0]
    xi2 = inverter(cell, xi2_edge, 1, SECOND_N, SECOND_P)
    pad(cell, clock_x, PIN_Y)
    rect(cell, MET1, clock_x, PIN_Y - 0.2, xi2["bar"][2], PIN_Y + 0.2)
    stubs["CLK"] = clock_x
    xi1_edge = xi2_edge + 0.85 + FIRST_N[0]   # XI2's gate contact to XI1's endcap keeps poly.2
    xi1 = inverter(cell, xi1_edge, 1, FIRST_N, FIRST_P)
    rect(cell, MCON, xi2["head"] - 0.085, PIN_Y - 0.085, xi2["head"] + 0.085, PIN_Y + 0.085)
    rect(cell, MET1, xi2["head"] - 0.115, PIN_Y - 0.2, xi1["bar"][2], PIN_Y + 0.2)
    columns += [xi2, xi1]

    # N0 FROM THE PIN
    node_x = xi1["head"]
    node_y = NMOS_Y + END + 0.4
    rect(cell, MCON, node_x - 0.085, node_y - 0.085, node_x + 0.085, node_y + 0.085)
    via(cell, "m1", "m4", node_x - 0.25, node_y - 0.25, node_x + 0.25, node_y + 0.25)
    width = snap(node_x + 0.25 + MARGIN + 0.05)
    rect(cell, MET4, node_x - 0.25, TRACK_Y - TRACK_WIDTH / 2, node_x + 0.25, node_y + 0.25)
    rect(cell, MET4, node_x - 0.25, TRACK_Y - TRACK_WIDTH / 2, width, TRACK_Y + TRACK_WIDTH / 2)

    # MARKERS
    diff_left = trim_start + 0.335
    diff_right = xi1_edge
    top = PMOS_Y + 2 * END + LOAD_P[1]
    n_top = NMOS_Y + 2 * END + LOAD_N[1]
    rect(cell, NSDM, diff_left - 0.125, NMOS_Y - 0.125, diff_right + 0.125, n_top + 0.125)
    rect(cell, PSDM, diff_left - 0.125, PMOS_Y - 0.125, diff_right + 0.125, top + 0.125)
    rect(cell, LVTN, diff_left - 0.18, NMOS_Y - 0.18, diff_right + 0.18, top + 0.18)

    # RAILS, TAPS AND WELL
    left, right = WELL_MARGIN, width - WELL_MARGIN
    tap_top = top + 0.27 + 0.42
    rect(cell, NWELL, left, PMOS_Y - 0.18, right, tap_top + 0.18)
    low = tap(cell, "ptap", MARGIN + 0.15, TAP_Y, width - MARGIN - 0.15, TAP_Y + 0.42)
    high = tap(cell, "ntap", left + 0.18, top + 0.27, right - 0.18, tap_top)
    vss_rail = (left, low[1], width - MARGIN - 0.15, max(drawn["vss"][3] for drawn in columns))
    vin_rail = (left, max(drawn["vin"][1] for drawn in columns), width - MARGIN - 0.15, high[3])
    rect(cell, MET1, *vss_rail)
    rect(cell, MET1, *vin_rail)
    for drawn in columns:
        x0, y0, x1, _ = drawn["vin"]
        if y0 < vin_rail[1]:
            rect(cell, MET1, x0, y0, x1, vin_rail[1])

    # STUBS
    for net, x in stubs.items():
        if net in SUPPLY_X:
            rail = vss_rail if net == "VSS" else vin_rail
            half = SUPPLY_STUB / 2
            via(cell, "m1", "m2", x - half, rail[1], x + half, rail[3])
            rect(cell, MET2, x - half, rail[1], x + half, height)
        else:
            rect(cell, MET2, x - STUB / 2, PIN_Y, x + STUB / 2, height)

    return cell, {"width": width, "stubs": {net: round(x, 3) for net, x in stubs.items()}}


def wrap(library, inner, name, height, pins, track=None):
    """Top cell for signoff: the cell and a label on a patch of metal at every port."""
    top = library.new_cell(name)
    top.add(gdstk.Reference(inner))
    for net, x in pins["stubs"].items():
        half = (SUPPLY_STUB if net in ("VIN", "VSS") else STUB) / 2
        rect(top, MET2, x - half, height - 0.4, x + half, height)
        label(top, "m2", net, x, height - 0.2)
    if track is not None:
        net, x0, x1 = track
        rect(top, MET4, x0, TRACK_Y - TRACK_WIDTH / 2, x1, TRACK_Y + TRACK_WIDTH / 2)
        label(top, "m4", net, (x0 + x1) / 2, TRACK_Y)
    return top


def main():
    parser = argparse.ArgumentParser(description="Draw the load field or the interface cell in a labelled top cell.")
    parser.add_argument("--part", choices=("field", "interface"), default="field")
    parser.add_argument("--height", type=float, default=120.0)
    parser.add_argument("--out", default="build/gds/load_field.gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    if args.part == "field":
        inner, pins = field(library, args.height)
        wrap(library, inner, "load_field", args.height, pins, ("N", 0, PIN_LENGTH))
    if args.part == "interface":
        inner, pins = interface(library, args.height)
        wrap(library, inner, "ring_io", args.height, pins, ("N0", pins["width"] - PIN_LENGTH, pins["width"]))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(pins)


if __name__ == "__main__":
    main()
