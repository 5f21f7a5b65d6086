"""Drawing helpers for the Badstep core's own devices: MOS fingers, MIM units, contacts and wires."""

from dataclasses import dataclass

import gdstk

# LAYERS (GDS layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
DNWELL = (64, 18)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)

METAL = {"li": LI, "m1": MET1, "m2": MET2, "m3": MET3, "m4": MET4}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
STACK = ("li", "m1", "m2", "m3", "m4")

GRID = 0.005

# CUTS: layer, size, spacing, lower enclosure, upper enclosure (one opposite pair gets the larger value)
CUTS = {
    ("li", "m1"): (MCON, 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    ("m1", "m2"): (VIA1, 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    ("m2", "m3"): (VIA2, 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    ("m3", "m4"): (VIA3, 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, metal, text, x, y):
    """Port label on drawn metal."""
    layer, datatype = LABEL[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=datatype))


def cut_array(cell, layer, size, space, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) // pitch + 1 + 1e-9))
    ny = max(1, int((y1 - y0 - size) // pitch + 1 + 1e-9))
    sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def via(cell, lower, upper, x0, y0, x1, y1):
    """Cuts and metal from `lower` up to `upper` over a box that every metal covers.

    The box must be at least one cut plus the larger enclosure on each side; each metal
    is drawn over the whole box, so the larger enclosure holds on all four sides.
    """
    start, stop = STACK.index(lower), STACK.index(upper)
    for index in range(start, stop):
        below, above = STACK[index], STACK[index + 1]
        layer, size, space, enclose_low, enclose_high = CUTS[(below, above)]
        margin = max(enclose_low[1], enclose_high[1])
        if x1 - x0 < size + 2 * margin - 1e-9 or y1 - y0 < size + 2 * margin - 1e-9:
            raise ValueError(f"via {below}-{above} box too small: {x1 - x0:.3f} x {y1 - y0:.3f}")
        cut_array(cell, layer, size, space, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
    for metal in STACK[start:stop + 1]:
        rect(cell, METAL[metal], x0, y0, x1, y1)


def wire(cell, metal, points, width):
    """Straight Manhattan wire through the given points, square ends half a width past each end."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points[:-1], points[1:]):
        if xa != xb and ya != yb:
            raise ValueError("wires run horizontally or vertically")
        rect(cell, METAL[metal], min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


# MOS
SD = 0.29          # contacted source or drain strip: 0.055 + 0.17 licon + 0.065
ENDCAP = 0.13      # poly past diff
GATE_GAP = 0.30    # diff edge to the gate bar, poly.4 and the bar's licon to diff
BAR = 0.45         # gate bar, a poly licon with 0.14 of poly around it
PAD = 0.40         # met1 gate pad, room for a via1 with its 0.085 enclosure
BUS_GAP = 0.30     # met1 column end to the bus of the other terminal


@dataclass
class Mos:
    """Terminal boxes of a drawn device on met1, in the parent's coordinates (x0, y0, x1, y1)."""
    source: tuple
    drain: tuple
    gate: tuple
    box: tuple
    diff: tuple


def mos(cell, x, y, kind, w, l, nf, bus=0.5, flip=False, mirror=False):
    """Multi-finger lvt MOS with its diffusion from (x, y), gates vertical.

    Strips alternate source and drain from the left, starting with a source, each a licon
    column under li and a met1 column. Sources run up to a met1 bus above the device and
    drains down past the poly gate bar to a bus below it. The bar is strapped in li and
    lifted to a met1 pad at its left end. With flip the device is mirrored top to bottom,
    and with mirror left to right about x.
    """
    finger = w / nf
    if finger < 0.42 - 1e-9:
        raise ValueError("finger narrower than the kit's 0.42 um")
    if kind == "pfet" and l < 0.35 - 1e-9:
        raise ValueError("pfet_01v8_lvt needs l >= 0.35")
    pitch = snap(l + SD)
    width = snap(nf * pitch + SD)
    height = snap(finger)
    sign = -1 if flip else 1
    side = -1 if mirror else 1

    def absolute(x0, y0, x1, y1):
        ya, yb = sorted((y + sign * y0, y + sign * y1))
        xa, xb = sorted((x + side * x0, x + side * x1))
        return (xa, ya, xb, yb)

    def box(layer, *corners):
        rect(cell, layer, *absolute(*corners))

    # DIFFUSION AND MARKERS
    box(DIFF, 0, 0, width, height)
    box(NSDM if kind == "nfet" else PSDM, -0.125, -0.125, width + 0.125, height + 0.125)
    bar_top = -GATE_GAP
    bar_bottom = bar_top - BAR
    box(LVTN, -PAD - 0.48, bar_bottom - 0.18, width + 0.18, height + ENDCAP + 0.18)

    # GATES AND BAR
    for index in range(nf):
        gx = SD + index * pitch
        box(POLY, gx, bar_bottom, gx + l, height + ENDCAP)
    box(POLY, -PAD - 0.3, bar_bottom, width, bar_top)
    licon_y0 = bar_bottom + 0.14
    count = int((width + PAD + 0.3 - 0.16 - 0.17) // 0.34) + 1
    for k in range(count):
        lx = -PAD - 0.3 + 0.08 + k * 0.34
        box(LICON, lx, licon_y0, lx + 0.17, licon_y0 + 0.17)
    box(NPC, -PAD - 0.4, licon_y0 - 0.1, width + 0.1, licon_y0 + 0.27)
    box(LI, -PAD - 0.3 + 0.08, licon_y0 - 0.08, width, licon_y0 + 0.25)
    pad_x0 = -PAD - 0.3
    gate_pad = (pad_x0, bar_bottom + 0.225 - PAD / 2, pad_x0 + PAD, bar_bottom + 0.225 + PAD / 2)
    mx = pad_x0 + (PAD - 0.17) / 2
    box(LI, pad_x0, gate_pad[1] + 0.06, pad_x0 + PAD, gate_pad[3] - 0.06)
    box(MCON, mx, bar_bottom + 0.14, mx + 0.17, bar_bottom + 0.31)
    box(MET1, *gate_pad)

    # SOURCE AND DRAIN COLUMNS
    count = max(1, int((height - 0.12 - 0.17) // 0.34) + 1)
    span = (count - 1) * 0.34 + 0.17
    start = (height - span) / 2
    mcount = max(1, int((span - 0.17) // 0.36) + 1)
    mspan = (mcount - 1) * 0.36 + 0.17
    mstart = (height - mspan) / 2
    source_bus = (0, height + BUS_GAP, width, height + BUS_GAP + bus)
    drain_bus = (0, bar_bottom - BUS_GAP - bus, width, bar_bottom - BUS_GAP)
    for index in range(nf + 1):
        cx = index * pitch + (SD - 0.17) / 2
        for k in range(count):
            box(LICON, cx, start + k * 0.34, cx + 0.17, start + k * 0.34 + 0.17)
        box(LI, cx, min(start, mstart) - 0.08, cx + 0.17, max(start + span, mstart + mspan) + 0.08)
        for k in range(mcount):
            box(MCON, cx, mstart + k * 0.36, cx + 0.17, mstart + k * 0.36 + 0.17)
        if index % 2 == 0:
            box(MET1, cx - 0.03, mstart - 0.06, cx + 0.2, source_bus[3])
        else:
            box(MET1, cx - 0.03, drain_bus[1], cx + 0.2, mstart + mspan + 0.06)
    box(MET1, *source_bus)
    box(MET1, *drain_bus)

    return Mos(source=absolute(*source_bus), drain=absolute(*drain_bus), gate=absolute(*gate_pad),
               box=absolute(pad_x0, drain_bus[1], width, source_bus[3]), diff=absolute(0, 0, width, height))


def tap(cell, kind, x0, y0, x1, y1):
    """Contacted tap strip on met1: p-tap on the substrate or a p-well, n-tap in an n-well.

    Returns the met1 box. The strip must be at least 0.41 high for licon.7's 0.12.
    """
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, PSDM if kind == "ptap" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cy = (y0 + y1) / 2
    cut_array(cell, LICON, 0.17, 0.17, x0 + 0.12, cy - 0.085, x1 - 0.12, cy + 0.085)
    rect(cell, LI, x0 + 0.04, cy - 0.165, x1 - 0.04, cy + 0.165)
    cut_array(cell, MCON, 0.17, 0.19, x0 + 0.12, cy - 0.085, x1 - 0.12, cy + 0.085)
    met = (x0 + 0.06, cy - 0.145, x1 - 0.06, cy + 0.145)
    rect(cell, MET1, *met)
    return met


# MIM
MIM_VIA_EDGE = 0.14 + 0.06   # capm enclosure of via3, rounded up


def mim(cell, x, y, side, contacts=8):
    """cap_mim_m3_1 unit of side x side from its capm corner (x, y).

    The bottom plate is met3 0.14 past capm; the top plate is met4 over capm, reached through
    a row of via3 along the capm's upper edge. Returns the capm box.
    """
    rect(cell, CAPM, x, y, x + side, y + side)
    rect(cell, MET3, x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    rect(cell, MET4, x, y, x + side, y + side)
    pitch = (side - 2 * MIM_VIA_EDGE - 0.2) / max(contacts - 1, 1)
    vy = y + side - MIM_VIA_EDGE - 0.2
    for k in range(contacts):
        vx = x + MIM_VIA_EDGE + k * pitch
        rect(cell, VIA3, vx, vy, vx + 0.2, vy + 0.2)
    return (x, y, x + side, y + side)
