#!/usr/bin/env python3
"""Draw one DLS ring stage (dls_inv) in the ring cell's frame."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcell  # noqa: E402
from parts import (DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM,  # noqa: E402
                   TAP, cut_array, label, mos, rect, snap, tap, via)

HVI = (75, 20)

# DEVICES
# name, kind, w, l, fingers, drain, gate, source, as in circuits/dls_inv.spice; the pfet's body is
# VIN and every other body is VSS
DEVICES = (
    ("XPU", "pfet", 0.63, 0.8, 1, "H", "A", "VIN"),
    ("XHD", "native", 4, 0.9, 1, "H", "Y", "Y"),
    ("XPD", "nfet", 2, 0.15, 1, "Y", "A", "F"),
    ("XFA", "native", 8.4, 25, 8, "F", "VSS", "M"),
    ("XFB", "native", 8.4, 25, 8, "M", "VSS", "VSS"),
    ("XE0", "nfet", 0.42, 0.8, 1, "F", "D0", "G0"),
    ("XF0A", "native", 2.1, 25, 2, "G0", "VSS", "M0"),
    ("XF0B", "native", 2.1, 25, 2, "M0", "VSS", "VSS"),
    ("XE1", "nfet", 0.42, 0.8, 1, "F", "D1", "G1"),
    ("XF1A", "native", 4.2, 25, 4, "G1", "VSS", "M1"),
    ("XF1B", "native", 4.2, 25, 4, "M1", "VSS", "VSS"),
    ("XE2", "nfet", 0.42, 0.8, 1, "F", "D2", "G2"),
    ("XF2A", "native", 8.4, 25, 8, "G2", "VSS", "M2"),
    ("XF2B", "native", 8.4, 25, 8, "M2", "VSS", "VSS"),
    ("XE3", "nfet", 0.42, 0.8, 1, "F", "D3", "G3"),
    ("XF3A", "native", 16.8, 25, 16, "G3", "VSS", "M3"),
    ("XF3B", "native", 16.8, 25, 16, "M3", "VSS", "VSS"),
    ("XE4", "nfet", 0.42, 0.8, 1, "F", "D4", "G4"),
    ("XF4A", "native", 33.6, 25, 32, "G4", "VSS", "M4"),
    ("XF4B", "native", 33.6, 25, 32, "M4", "VSS", "VSS"),
)

# FOOTER TIERS, bottom to top: each leg part is its upper native, lower native, enable and stripe count
# Tiers 1 and 2 face each other across the first channel, tiers 3 and 4 across the second. The 32-unit
# leg is split over tiers 1 and 2, and its two parts are joined at their drain and mid rows.
TIERS = (
    (("XF4A", "XF4B", "XE4", 18),),
    (("XF4A", "XF4B", None, 14), ("XF1A", "XF1B", "XE1", 4)),
    (("XF3A", "XF3B", "XE3", 16), ("XF0A", "XF0B", "XE0", 2)),
    (("XFA", "XFB", None, 8), ("XF2A", "XF2B", "XE2", 8)),
)


@dataclass
class Device:
    name: str
    kind: str
    w: float
    l: float
    fingers: int
    drain: str
    gate: str
    source: str


@dataclass
class Part:
    upper: Device
    lower: Device
    enable: str | None
    stripes: int


def devices():
    return {row[0]: Device(*row) for row in DEVICES}


def tiers(table):
    """Leg parts of every tier, checked so that every finger of a footer native is drawn once."""
    drawn = [[Part(table[upper], table[lower], enable, stripes) for upper, lower, enable, stripes in tier]
             for tier in TIERS]
    counts = {}
    for part in (part for tier in drawn for part in tier):
        counts[part.upper.name] = counts.get(part.upper.name, 0) + part.stripes
    for part in (part for tier in drawn for part in tier):
        if counts[part.upper.name] != part.upper.fingers or part.lower.fingers != part.upper.fingers:
            raise ValueError(f"{part.upper.name} and {part.lower.name} are drawn with "
                             f"{counts[part.upper.name]} stripes")
    return drawn


# THIN-OXIDE DEVICES
FINGER_MAX = 2.0       # wider lvt devices are split into fingers of at most this
PAD_LEFT = 0.7         # mos() puts the gate pad this far left of the diffusion
BUS = 0.5              # mos() bus width
BAR_SPAN = 1.05        # mos(): diffusion edge to the far side of the gate bar, then 0.3 to the drain bus


def fingers(device):
    return max(device.fingers, math.ceil(device.w / FINGER_MAX - 1e-9))


def mos_width(device):
    return snap(fingers(device) * snap(device.l + 0.29) + 0.29)


# NATIVE STRIPES
END = 0.29             # contacted S/D row at a stripe end
MID = 0.30             # contacted S/D row between the two gates
STRIPE_GAP = 0.30      # mv diff spacing (diff/tap.15a)
TAP_WIDTH = 0.41       # p-tap column, licon.7 across it
TAP_GAP = 0.62         # stripe to tap column, room for the gate contacts
GATE_CONTACT = 0.21    # poly licon to a stripe, 0.19 (licon.14)
GROUP = 16             # stripes between tap columns, so every S/D row is within 15 um of a tap (LU.2)
IMPLANT = 0.125
MARKER = 0.30          # hvi and lvtn past diff and tap
HVI_CLEAR = 0.75       # hvi to hvi or to an n-well, 0.7 (hvi.5)


def tap_column(cell, x, y0, y1, left, right):
    """Vertical p-tap whose li strap reaches the gate contacts on each side that has stripes.

    Magic counts the p-tap as p-diffusion for the poly contacts, so they keep 0.235 from it
    (licon.9 + psdm.5a) as well as 0.19 from the stripes.
    """
    rect(cell, TAP, x, y0, x + TAP_WIDTH, y1)
    rect(cell, PSDM, x - IMPLANT, y0 - IMPLANT, x + TAP_WIDTH + IMPLANT, y1 + IMPLANT)
    cut_array(cell, LICON, 0.17, 0.17, x + 0.12, y0 + 0.12, x + 0.29, y1 - 0.12)
    li_left = x - TAP_GAP + GATE_CONTACT if left else x + 0.12
    li_right = x + TAP_WIDTH + TAP_GAP - GATE_CONTACT if right else x + 0.29
    rect(cell, LI, li_left, y0, li_right, y1)
    return li_left, li_right


def tier_length(parts):
    return snap(END + parts[0].lower.l + MID + parts[0].upper.l + END)


def tier_width(parts):
    count = sum(part.stripes for part in parts)
    finger = parts[0].upper.w / parts[0].upper.fingers
    groups = math.ceil(count / GROUP)
    return snap((groups + 1) * TAP_WIDTH + 2 * groups * TAP_GAP + count * finger + (count - groups) * STRIPE_GAP)


def band(cell, x0, base, parts, direction):
    """Native stripes of the given leg parts from x0, VSS row at y = base and drain row toward direction.

    A stripe is one finger of its leg's upper and lower native: drain row, upper gate, mid row,
    lower gate and VSS row. The gates of a group of stripes are two poly sheets, tied at both
    ends to the tap columns that separate the groups.
    """
    finger = snap(parts[0].upper.w / parts[0].upper.fingers)
    for part in parts:
        top, bottom = part.upper, part.lower
        if abs(top.w / top.fingers - finger) > 1e-6 or abs(bottom.w / bottom.fingers - finger) > 1e-6:
            raise ValueError(f"{top.name} and {bottom.name} must share stripes of w = {finger}")
        if top.source != bottom.drain or bottom.source != "VSS" or top.gate != "VSS" or bottom.gate != "VSS":
            raise ValueError(f"{top.name} over {bottom.name} is not a stack on VSS")
        if abs(top.l - parts[0].upper.l) > 1e-6 or abs(bottom.l - parts[0].lower.l) > 1e-6:
            raise ValueError("the natives of a tier share their gate sheets, so their l must agree")
    mid = END + parts[0].lower.l
    total = tier_length(parts)

    def y(v):
        return base + direction * v

    def box(layer, xa, va, xb, vb):
        rect(cell, layer, xa, y(va), xb, y(vb))

    def absolute(xa, va, xb, vb):
        ya, yb = sorted((y(va), y(vb)))
        return (xa, ya, xb, yb)

    def cuts(layer, size, space, xa, va, xb, vb):
        ya, yb = sorted((y(va), y(vb)))
        cut_array(cell, layer, size, space, xa, ya, xb, yb)

    # PLACEMENT
    order = [index for index, part in enumerate(parts) for _ in range(part.stripes)]
    groups = math.ceil(len(order) / GROUP)
    sizes = [len(order) // groups + (1 if k < len(order) % groups else 0) for k in range(groups)]
    stripes, spans, taps = [], [], []
    x = x0
    for size in sizes:
        taps.append(x)
        x += TAP_WIDTH + TAP_GAP
        start = x
        for _ in range(size):
            stripes.append((x, order[len(stripes)]))
            x += finger + STRIPE_GAP
        x -= STRIPE_GAP
        spans.append((start, x))
        x += TAP_GAP
    taps.append(x)
    right = x + TAP_WIDTH

    # STRIPES AND CONTACT ROWS
    rows = (END / 2, mid + MID / 2, total - END / 2)
    for sx, _ in stripes:
        box(DIFF, sx, 0, sx + finger, total)
        for row in rows:
            cuts(LICON, 0.17, 0.17, sx + 0.06, row - 0.085, sx + finger - 0.06, row + 0.085)
            box(LI, sx + 0.02, row - 0.085, sx + finger - 0.02, row + 0.085)
            cuts(MCON, 0.17, 0.19, sx + 0.06, row - 0.085, sx + finger - 0.06, row + 0.085)

    # GATE SHEETS
    for start, stop in spans:
        box(NSDM, start - IMPLANT, -IMPLANT, stop + IMPLANT, total + IMPLANT)
        for va, vb in ((END, mid), (mid + MID, total - END)):
            box(POLY, start - TAP_GAP + 0.06, va, stop + TAP_GAP - 0.06, vb)
            for cx in (start - GATE_CONTACT - 0.17, stop + GATE_CONTACT):
                cuts(LICON, 0.17, 0.17, cx, va + 0.3, cx + 0.17, vb - 0.3)
                box(NPC, cx - 0.1, va + 0.2, cx + 0.27, vb - 0.2)

    # TAP COLUMNS
    ya, yb = sorted((y(0), y(total)))
    for index, tx in enumerate(taps):
        li_left, li_right = tap_column(cell, tx, ya, yb, index > 0, index < len(taps) - 1)
        cuts(MCON, 0.17, 0.19, li_left, rows[0] - 0.085, li_right, rows[0] + 0.085)

    # MARKERS
    for layer in (HVI, LVTN):
        box(layer, x0 - MARKER, -MARKER, right + MARKER, total + MARKER)

    # BUSES: VSS across the tier, mid and drain rows per part
    vss = absolute(x0, -0.24, right, 0.26)
    rect(cell, MET1, *vss)
    buses = []
    for index, part in enumerate(parts):
        xs = [sx for sx, leg in stripes if leg == index]
        xa, xb = xs[0] + 0.02, xs[-1] + finger - 0.02
        middle = absolute(xa, rows[1] - 0.2, xb, rows[1] + 0.2)
        drain = absolute(xa, total - 0.26, xb, total + 0.24)
        rect(cell, MET1, *middle)
        rect(cell, MET1, *drain)
        buses.append({"part": part, "net": part.upper.drain, "box": drain, "mid": middle})
    return {"buses": buses, "vss": vss, "edge": y(total)}


# HEAD
# The three devices are drawn as single fingers with bare contacted strips, so that A and Y carry
# no bus, bar or pad beyond what their gates and strips need.
HEAD_LEFT = 16.6       # the A gate line, placed so that A and Y carry about the same wire
HEAD_ROW = 1.6         # bottom of the pull-down's diffusion, with A's gate contact and stack below it
NODE_WIRE = 0.3        # met4 of A and Y between the pins and the head
SD = 0.29              # contacted source or drain strip
ENDCAP = 0.13
WELL_SPACE = 0.34      # n-well to the pull-down's diffusion
WELL_ENCLOSURE = 0.18
TAP_SPACE = 0.27       # pull-up's diffusion to its well tap
HEADER_CONTACT = 0.19  # the header's gate licon to its diffusion (licon.14)
BODY_TAP = 2.3         # pull-down's diffusion to the p-tap beside it
F_OFFSET = 1.8         # F riser left of the A gate line, well clear of the VIN riser beside it


def strip(cell, x0, y0, x1, y1):
    """Licons along a source or drain strip under an li strap; returns the strap."""
    cut_array(cell, LICON, 0.17, 0.17, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    if x1 - x0 > y1 - y0:
        strap = (x0 - 0.02, y0 + 0.06, x1 + 0.02, y0 + 0.23)
    else:
        strap = (x0 + 0.06, y0 - 0.02, x0 + 0.23, y1 + 0.02)
    rect(cell, LI, *strap)
    return strap


def stack(cell, x0, y0, x1, y1):
    """Stacked vias from met1 to met4 on a 0.4 wide box.

    Met1 and met2 cover only the upper 0.4 of the box, and met3 and met4 all of it for met3's least area.
    """
    via(cell, "m1", "m2", x0, y1 - 0.4, x1, y1)
    via(cell, "m2", "m3", x0, y1 - 0.4, x1, y1)
    via(cell, "m3", "m4", x0, y0, x1, y1)


def head(cell, table):
    """Pull-down at the band edge, pull-up above it on the same gate line, header beside them.

    A is contacted under the pull-down. The header lies across, its source strip level with the
    pull-down's drain strip and its drain strip joined to the pull-up's, so that no two head nets cross.
    """
    pull_up, header, pull_down = table["XPU"], table["XHD"], table["XPD"]
    if (pull_up.drain, pull_up.gate, pull_up.source) != ("H", "A", "VIN") \
            or (header.drain, header.gate, header.source) != ("H", "Y", "Y") \
            or (pull_down.drain, pull_down.gate) != ("Y", "A"):
        raise ValueError("the head is drawn for XPU H A VIN, XHD H Y Y and XPD Y A F")
    if pull_up.fingers != 1 or header.fingers != 1 or pull_down.fingers != 1:
        raise ValueError("the head is drawn for single-finger devices")
    pin = (ringcell.TRACK_Y - ringcell.TRACK_WIDTH / 2, ringcell.TRACK_Y + ringcell.TRACK_WIDTH / 2)
    wire = (ringcell.TRACK_Y - NODE_WIRE / 2, ringcell.TRACK_Y + NODE_WIRE / 2)
    gate, low = HEAD_LEFT, HEAD_ROW

    # PULL-DOWN
    top = snap(low + pull_down.w)
    right = snap(gate + pull_down.l + SD)
    rect(cell, DIFF, gate - SD, low, right, top)
    rect(cell, NSDM, gate - SD - IMPLANT, low - IMPLANT, right + IMPLANT, top + IMPLANT)
    source = strip(cell, gate - SD, low, gate, top)
    drain = strip(cell, right - SD, low, right, top)

    # BODY TAP
    # A wide pull-down lifts the footer's taps out of reach of the head, so the head has a p-tap of its own.
    tap_x = snap(gate - SD - BODY_TAP)
    rect(cell, TAP, tap_x - TAP_WIDTH, low, tap_x, top)
    rect(cell, PSDM, tap_x - TAP_WIDTH - IMPLANT, low - IMPLANT, tap_x + IMPLANT, top + IMPLANT)
    cut_array(cell, LICON, 0.17, 0.17, tap_x - TAP_WIDTH + 0.12, low + 0.12, tap_x - 0.12, top - 0.12)
    rect(cell, LI, tap_x - TAP_WIDTH + 0.12, low + 0.04, tap_x - 0.12, top - 0.04)

    # A CONTACT AND STACK UNDER THE GATE
    centre = snap(gate + pull_down.l / 2)
    neck = max(pull_down.l, 0.27) / 2
    rect(cell, POLY, gate, low - 0.61, gate + pull_down.l, top + 0.15)
    rect(cell, POLY, centre - neck, low - 0.61, centre + neck, low - 0.14)
    rect(cell, LICON, centre - 0.085, low - 0.53, centre + 0.085, low - 0.36)
    rect(cell, NPC, centre - 0.185, low - 0.63, centre + 0.185, low - 0.26)
    rect(cell, LI, centre - 0.085, low - 0.61, centre + 0.085, low - 0.28)
    rect(cell, MCON, centre - 0.085, low - 0.53, centre + 0.085, low - 0.36)
    a_stack = (centre - 0.2, low - 0.9, centre + 0.2, low - 0.3)
    stack(cell, *a_stack)

    # PULL-UP IN ITS WELL
    up_low = snap(top + WELL_SPACE + WELL_ENCLOSURE)
    up_top = snap(up_low + pull_up.w)
    up_right = snap(gate + pull_up.l + SD)
    rect(cell, DIFF, gate - SD, up_low, up_right, up_top)
    rect(cell, PSDM, gate - SD - IMPLANT, up_low - IMPLANT, up_right + IMPLANT, up_top + IMPLANT)
    vin_strip = strip(cell, gate - SD, up_low, gate, up_top)
    h_strip = strip(cell, up_right - SD, up_low, up_right, up_top)
    rect(cell, POLY, gate, top + 0.15, gate + pull_up.l, up_top + ENDCAP)
    body = tap(cell, "ntap", gate - SD, up_top + TAP_SPACE, up_right, up_top + TAP_SPACE + 0.41)
    rect(cell, LI, vin_strip[0], vin_strip[3] - 0.1, vin_strip[2], body[1])
    well = (gate - SD - WELL_ENCLOSURE, top + WELL_SPACE, up_right + WELL_ENCLOSURE,
            up_top + TAP_SPACE + 0.41 + WELL_ENCLOSURE)
    rect(cell, NWELL, *well)
    rect(cell, LVTN, gate - SD - MARKER, low - MARKER, max(right, up_right) + MARKER, up_top + MARKER)

    # HEADER, SOURCE STRIP DOWN AND ITS GATE CONTACT ON THE RIGHT
    x = snap(max(right + 1.6, well[2] + HVI_CLEAR + MARKER + 0.05))
    length = snap(SD + header.l + SD)
    far = snap(x + header.w)
    rect(cell, DIFF, x, low, far, low + length)
    rect(cell, NSDM, x - IMPLANT, low - IMPLANT, far + IMPLANT, low + length + IMPLANT)
    y_strip = strip(cell, x, low, far, low + SD)
    top_strip = strip(cell, x, low + length - SD, far, low + length)
    middle = snap(low + SD + header.l / 2)
    contact = snap(far + HEADER_CONTACT)
    rect(cell, POLY, x - ENDCAP, low + SD, contact + 0.25, low + SD + header.l)
    rect(cell, LICON, contact, middle - 0.085, contact + 0.17, middle + 0.085)
    rect(cell, NPC, contact - 0.1, middle - 0.185, contact + 0.27, middle + 0.185)
    rect(cell, LI, contact, y_strip[1], contact + 0.17, middle + 0.165)
    rect(cell, LI, y_strip[2], y_strip[1], contact + 0.17, y_strip[3])
    hvi = (x - MARKER, low - MARKER, contact + 0.25 + MARKER, low + length + MARKER)
    rect(cell, HVI, *hvi)
    rect(cell, LVTN, *hvi)

    # Y FROM THE PULL-DOWN'S DRAIN TO THE HEADER, AND ITS STACK
    rect(cell, LI, drain[0], y_strip[1], y_strip[0] + 0.1, y_strip[3])
    rect(cell, MCON, far - 0.285, y_strip[1], far - 0.115, y_strip[3])
    y_stack = (far - 0.4, low - 0.34, far, low + 0.26)
    stack(cell, *y_stack)

    # H FROM THE PULL-UP'S DRAIN, DOWN THE HEADER'S LEFT SIDE
    riser = snap(x - 0.5)
    rect(cell, LI, h_strip[0], up_low + 0.1, riser + 0.17, up_low + 0.27)
    rect(cell, LI, riser, min(up_low + 0.1, top_strip[1]), riser + 0.17, max(up_low + 0.27, top_strip[3]))
    rect(cell, LI, riser, top_strip[1], top_strip[0] + 0.1, top_strip[3])

    # A AND Y ON MET4
    edge = ringcell.PITCH
    rect(cell, MET4, 0, pin[0], ringcell.PIN_LENGTH, pin[1])
    rect(cell, MET4, ringcell.PIN_LENGTH, wire[0], a_stack[2], wire[1])
    rect(cell, MET4, y_stack[0], wire[0], y_stack[2], y_stack[1])
    rect(cell, MET4, y_stack[0], wire[0], edge - ringcell.PIN_LENGTH, wire[1])
    rect(cell, MET4, edge - ringcell.PIN_LENGTH, pin[0], edge, pin[1])

    # RISER FEET: F beside the pull-down's source, VIN on the well tap
    f_y = snap((low + top) / 2 - 0.16)
    rect(cell, MCON, source[0], f_y + 0.075, source[2], f_y + 0.245)
    f_x = snap(gate - F_OFFSET)
    rect(cell, MET1, f_x - 0.2, f_y, gate - 0.03, f_y + 0.32)
    via(cell, "m1", "m2", f_x - 0.2, f_y, f_x + 0.2, f_y + 0.32)
    half = ringcell.SUPPLY_STUB / 2
    vin_x = snap(gate + 0.55)
    tap_y = snap((body[1] + body[3]) / 2)
    via(cell, "m1", "m2", vin_x - half, tap_y - 0.16, vin_x + half, tap_y + 0.16)

    claims = [(box[0], box[2], box[1], box[3]) for box in (a_stack, y_stack)]
    return {"top": max(body[3], hvi[3]), "hvi_top": hvi[3], "well_top": well[3],
            "f": (f_x, f_y), "vin": (vin_x, tap_y - 0.16), "claims": claims}


# CHANNELS
# The enables of the lower tier are flipped, so both rows turn their drains to the F track between them.
RISE = 0.36            # leg bus to the enable's source bus
CLEAR = 0.3            # between met2 shapes, and between the lvtn of two enables
STUB_GAP = ringcell.STUB_PITCH - ringcell.STUB    # between two stubs that reach the top edge
TIER_GAP = 0.65        # tiers 2 and 3 back to back, implants 0.38 apart (nsdm.1, psdm.1)


def channel_rows(edge, finger):
    """Diffusion edges of the two enable rows, the F track and the upper tier's edge above a lower tier."""
    row_one = snap(edge + 0.24 + RISE + BUS + 0.3 + finger)
    f_track = (snap(row_one + BAR_SPAN), snap(row_one + BAR_SPAN + 2 * BUS + 0.3))
    row_two = snap(f_track[1] + BAR_SPAN)
    top = snap(row_two + finger + 0.3 + BUS + RISE + 0.24)
    return row_one, f_track, row_two, top


class Metal2:
    """Met2 shapes that run through tiers and channels, kept apart."""

    def __init__(self):
        self.taken = []

    def free(self, x0, x1, y0, y1, stub=False):
        for a, b, c, d, other in self.taken:
            gap = STUB_GAP if stub and other else CLEAR
            if x1 + gap > a and b + gap > x0 and y1 + CLEAR > c and d + CLEAR > y0:
                return False
        return True

    def claim(self, x0, x1, y0, y1, stub=False):
        self.taken.append((x0, x1, y0, y1, stub))

    def find(self, low, high, width, prefer, y0, y1, stub=False):
        """Left edge of a free column of the given width inside [low, high], nearest to prefer."""
        steps = int((high - low - width) / 0.05 + 1e-6) + 1
        for x in sorted((snap(low + step * 0.05) for step in range(max(steps, 0))), key=lambda x: abs(x - prefer)):
            if self.free(x, x + width, y0, y1, stub):
                self.claim(x, x + width, y0, y1, stub)
                return x
        raise RuntimeError(f"no free met2 column of {width:.2f} in [{low:.2f}, {high:.2f}]")


def enable_place(enable, bus, row, flipped, placed, metal2, f_net, height):
    """Left edge of an enable over its leg bus where its lvtn, gate stub and F via are clear."""
    x0, _, x1, _ = bus["box"]
    width = mos_width(enable)
    reach = PAD_LEFT + 0.28                        # lvtn past the gate pad, and 0.1 more
    for left in sorted((snap(x0 + step * 0.05) for step in range(int((x1 - x0 - width) / 0.05 + 1e-6) + 1)),
                       key=lambda x: abs(x - x0)):
        if any(left - reach < b + CLEAR and a < left + width + 0.28 + CLEAR for a, b in placed):
            continue
        probe = mos(gdstk.Cell("probe"), left, row, "nfet", enable.w, enable.l, fingers(enable), flip=flipped)
        stub_x = snap((probe.gate[0] + probe.gate[2]) / 2)
        shapes = [(stub_x - ringcell.STUB / 2, stub_x + ringcell.STUB / 2, probe.gate[1], height, True)]
        for terminal, net in (("drain", enable.drain), ("source", enable.source)):
            tx0, ty0, tx1, ty1 = getattr(probe, terminal)
            if net == f_net:
                shapes.append((tx1 - 0.4, tx1, ty0, ty1, False))
        if all(metal2.free(*shape) for shape in shapes):
            placed.append((left - reach, left + width + 0.28))
            for shape in shapes:
                metal2.claim(*shape)
            return left
    raise RuntimeError(f"no room for {enable.name} over its leg bus")


# STAGE
def stage(library):
    """The stage cell and its pins: height and the x of each top-edge stub."""
    table = devices()
    parts = tiers(table)
    cell = library.new_cell("dls_stage")
    margin, half = ringcell.MARGIN, ringcell.SUPPLY_STUB / 2
    f_net = table["XPD"].source

    # HEAD
    feet = head(cell, table)

    # TIERS AND CHANNELS
    enables = [table[part.enable] for tier in parts for part in tier if part.enable]
    finger = max(snap(enable.w / fingers(enable)) for enable in enables)
    room = (margin + MARKER, ringcell.PITCH - margin - MARKER)
    widths = [tier_width(tier) for tier in parts]
    if max(widths) > room[1] - room[0]:
        raise ValueError(f"a footer tier of {max(widths):.2f} um does not fit the pitch")
    lefts = [snap((sum(room) - width) / 2) for width in widths]
    base = snap(max(feet["top"] + 0.3 + 0.24, feet["hvi_top"] + HVI_CLEAR + MARKER,
                    feet["well_top"] + HVI_CLEAR + MARKER))
    first = band(cell, lefts[0], base, parts[0], 1)
    lower_channel = channel_rows(first["edge"], finger)
    base = snap(lower_channel[3] + tier_length(parts[1]))
    second = band(cell, lefts[1], base, parts[1], -1)
    third = band(cell, lefts[2], snap(base + TIER_GAP), parts[2], 1)
    upper_channel = channel_rows(third["edge"], finger)
    base = snap(upper_channel[3] + tier_length(parts[3]))
    fourth = band(cell, lefts[3], base, parts[3], -1)
    height = snap(base + MARKER + margin)
    drawn = (first, second, third, fourth)
    channels = ((lower_channel, first, second), (upper_channel, third, fourth))

    # HEAD RISERS
    metal2 = Metal2()
    for claim in feet["claims"]:
        metal2.claim(*claim)
    vin_x, vin_y = feet["vin"]
    metal2.claim(vin_x - half, vin_x + half, vin_y, height, True)
    rect(cell, MET2, vin_x - half, vin_y, vin_x + half, height)
    f_x, f_y = feet["f"]
    metal2.claim(f_x - 0.2, f_x + 0.2, f_y, upper_channel[1][1])
    rect(cell, MET2, f_x - 0.2, f_y, f_x + 0.2, upper_channel[1][1])

    # VSS ROWS AND STUB
    bridge = (max(second["vss"][0], third["vss"][0]), second["vss"][1],
              min(second["vss"][2], third["vss"][2]), third["vss"][3])
    rect(cell, MET1, *bridge)
    for layer in (HVI, LVTN):
        rect(cell, layer, bridge[0] - MARKER, bridge[1], bridge[2] + MARKER, bridge[3])
    rows = (first["vss"], bridge, fourth["vss"])
    low = max(tier["vss"][0] for tier in drawn)
    high = min(tier["vss"][2] for tier in drawn)
    vss_x = metal2.find(low, high, 2 * half, low, rows[0][1], height, True) + half
    for row in rows:
        via(cell, "m1", "m2", vss_x - half, row[1], vss_x + half, row[3])
    rect(cell, MET2, vss_x - half, rows[0][1], vss_x + half, height)
    stubs = {"VIN": vin_x, "VSS": vss_x}

    # SPLIT LEGS, joined at their drain and mid rows across the channel between them
    pieces = {}
    for index, tier in enumerate(drawn):
        for bus in tier["buses"]:
            pieces.setdefault(bus["part"].upper.name, []).append((index, bus))
    for name, found in pieces.items():
        if len(found) == 1:
            continue
        if len(found) != 2 or found[0][0] % 2 or found[1][0] != found[0][0] + 1:
            raise ValueError(f"{name} may be split only over the two tiers of one channel")
        below, above = found[0][1], found[1][1]
        for key in ("box", "mid"):
            a, b = below[key], above[key]
            x0, x1 = max(a[0], b[0]), min(a[2], b[2])
            x = metal2.find(x0, x1, 0.4, (x0 + x1) / 2 - 0.2, a[1], b[3])
            via(cell, "m1", "m2", x, a[1], x + 0.4, a[3])
            via(cell, "m1", "m2", x, b[1], x + 0.4, b[3])
            rect(cell, MET2, x, a[1], x + 0.4, b[3])

    # ENABLES, LEG BUSES AND THE F TRACKS
    for (row_one, f_track, row_two, _), lower, upper in channels:
        f_ends = [f_x - 0.2, f_x + 0.2]
        via(cell, "m2", "m3", f_x - 0.2, f_track[0], f_x + 0.2, f_track[1])
        placed = {True: [], False: []}
        for bus, flipped in [(bus, True) for bus in lower["buses"]] + [(bus, False) for bus in upper["buses"]]:
            x0, y0, x1, y1 = bus["box"]
            if bus["part"].enable:
                enable = table[bus["part"].enable]
                row = row_one if flipped else row_two
                left = enable_place(enable, bus, row, flipped, placed[flipped], metal2, f_net, height)
                device = mos(cell, left, row, "nfet", enable.w, enable.l, fingers(enable), flip=flipped)
                for terminal, net in (("drain", enable.drain), ("source", enable.source)):
                    tx0, ty0, tx1, ty1 = getattr(device, terminal)
                    if net == f_net:
                        via(cell, "m1", "m3", tx1 - 0.4, ty0, tx1, ty1)
                        f_ends += [tx1 - 0.4, tx1]
                    elif net == bus["net"]:
                        low, high = max(tx0, x0), min(tx1, x1)
                        if high - low < 0.3:
                            raise RuntimeError(f"{enable.name} overlaps its leg bus by {high - low:.2f} only")
                        rect(cell, MET1, low, min(ty1, y1), high, max(ty0, y0))
                gx0, gy0, gx1, gy1 = device.gate
                via(cell, "m1", "m2", gx0, gy0, gx1, gy1)
                stub_x = snap((gx0 + gx1) / 2)
                rect(cell, MET2, stub_x - ringcell.STUB / 2, gy0, stub_x + ringcell.STUB / 2, height)
                stubs[enable.gate] = stub_x
            if bus["net"] == f_net:
                landing = (f_track[0], f_track[0] + 0.5) if flipped else (f_track[1] - 0.5, f_track[1])
                ya, yb = min(y0, landing[0]), max(y1, landing[1])
                jog = metal2.find(x0, x1, 0.4, (x0 + x1) / 2 - 0.2, ya, yb)
                via(cell, "m1", "m2", jog, y0, jog + 0.4, y1)
                via(cell, "m2", "m3", jog, landing[0], jog + 0.4, landing[1])
                rect(cell, MET2, jog, ya, jog + 0.4, yb)
                f_ends += [jog, jog + 0.4]
        rect(cell, MET3, min(f_ends), f_track[0], max(f_ends), f_track[1])

    places = sorted(stubs.values())
    if any(b - a < ringcell.STUB_PITCH for a, b in zip(places, places[1:])):
        raise RuntimeError(f"stubs closer than {ringcell.STUB_PITCH} um: {stubs}")
    return cell, {"height": height, "stubs": stubs}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/dls_inv.gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell, pins = stage(library)

    # TEST TOP CELL WITH PORT LABELS
    top = library.new_cell("dls_inv")
    top.add(gdstk.Reference(cell))
    label(top, "m4", "A", ringcell.PIN_LENGTH / 2, ringcell.TRACK_Y)
    label(top, "m4", "Y", ringcell.PITCH - ringcell.PIN_LENGTH / 2, ringcell.TRACK_Y)
    for net, x in pins["stubs"].items():
        label(top, "m2", net, x, pins["height"] - 0.2)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    stubs = ", ".join(f"{net} {x:.3f}" for net, x in sorted(pins["stubs"].items(), key=lambda item: item[1]))
    print(f"dls_stage: height {pins['height']:.3f} um, stubs at {stubs}")


if __name__ == "__main__":
    main()
