#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from parts import MET2, MET3, MET4, VIA2, VIA3, cut_array, label, mim, rect, snap, tap, via  # noqa: E402

SIDE = 35.0            # capm of every unit and dummy
UNITS = 8              # units along each side of the active grid
GAP_X = 1.6            # capm to capm across a column gap, leaving 1.46 from a plate to the next capm
TAB = 0.45             # met3 tab past the capm edge, over a via2 row 0.15 from capm
LINK = 0.4             # met4 from the capm edge to its top-plate strap
STRAP = 1.0            # met4 top-plate strap
STRAP_SPACE = 1.2      # FLYA strap to FLYB strap, 0.4 would add a fifth to their coupling
CHANNEL = 2 * LINK + 2 * STRAP + STRAP_SPACE   # capm to capm across a row channel
STRAP_M2 = 0.5         # met2 bottom-plate strap, wider only adds PH1 to PH2 coupling
SPINE = 2.0            # collectors on met2 and met4
DUMMY_VIA = 0.5        # met3 and met4 past the dummy capm around the shorting via3
DUMMY_VIA_LENGTH = 4.0
DUMMY_CUT = 0.2        # shorting via3 to capm, capm.5 asks 0.14
SPACE_WIDE = 0.4       # met3 and met4 next to metal wider than 3 um


def dummy(cell, x, y, side):
    """Dummy unit whose plates are shorted by a via3 row just outside its capm, on the given side."""
    mim(cell, x, y, SIDE)
    low, high = (SIDE - DUMMY_VIA_LENGTH) / 2, (SIDE + DUMMY_VIA_LENGTH) / 2
    near, far = DUMMY_CUT, DUMMY_CUT + 0.2
    stack, cuts = {
        "left": ((-DUMMY_VIA, low, 0, high), (-far, low + 0.1, -near, high - 0.1)),
        "right": ((SIDE, low, SIDE + DUMMY_VIA, high), (SIDE + near, low + 0.1, SIDE + far, high - 0.1)),
        "bottom": ((low, -DUMMY_VIA, high, 0), (low + 0.1, -far, high - 0.1, -near)),
        "top": ((low, SIDE, high, SIDE + DUMMY_VIA), (low + 0.1, SIDE + near, high - 0.1, SIDE + far)),
    }[side]
    for layer in (MET3, MET4):
        rect(cell, layer, x + stack[0], y + stack[1], x + stack[2], y + stack[3])
    cut_array(cell, VIA3, 0.2, 0.2, x + cuts[0], y + cuts[1], x + cuts[2], y + cuts[3])


def plate_tap(cell, x, y, up):
    """Bottom-plate tab with its via2 row and the met4 link, on the capm's lower or upper edge."""
    edge = y + SIDE if up else y
    sign = 1 if up else -1
    rect(cell, MET3, x - 0.14, edge, x + SIDE + 0.14, edge + sign * TAB)
    cut_array(cell, VIA2, 0.2, 0.2, x + 0.2, edge + sign * 0.15, x + SIDE - 0.2, edge + sign * 0.35)
    rect(cell, MET4, x, edge, x + SIDE, edge + sign * LINK)


def draw(cell, x, y, units=UNITS):
    pitch_x = SIDE + GAP_X
    pitch_y = SIDE + CHANNEL

    # GRID ORIGIN
    # left spine, spine to dummy via stack, then the dummy column
    dummy_x = x + SPINE + SPACE_WIDE + DUMMY_VIA
    dummy_y = y + DUMMY_VIA
    origin_x = dummy_x + pitch_x
    origin_y = dummy_y + pitch_y
    last = units - 1
    unit_x = [origin_x + column * pitch_x for column in range(units)]
    unit_y = [origin_y + row * pitch_y for row in range(units)]
    right = unit_x[last] + pitch_x + SIDE + DUMMY_VIA + SPACE_WIDE + SPINE
    top = unit_y[last] + pitch_y + SIDE + DUMMY_VIA
    axis = (x + right) / 2

    # UNITS
    # checkerboard, A units tapped below their row and B units above it
    for row in range(units):
        for column in range(units):
            mim(cell, unit_x[column], unit_y[row], SIDE)
            plate_tap(cell, unit_x[column], unit_y[row], up=(row + column) % 2 == 1)

    # DUMMY RING
    ring = range(-1, units + 1)
    for column in ring:
        for row in ring:
            if 0 <= column < units and 0 <= row < units:
                continue
            dx = origin_x + column * pitch_x
            dy = origin_y + row * pitch_y
            side = "left" if column < 0 else "right" if column == units else "bottom" if row < 0 else "top"
            dummy(cell, dx, dy, side)

    # VSS FILL
    # met3 across every gap of the ring joins the dummies into one net
    for index in range(-1, units):
        gap_x = origin_x + index * pitch_x + SIDE
        gap_y = origin_y + index * pitch_y + SIDE
        for outer in (-1, units):
            dx = origin_x + outer * pitch_x
            dy = origin_y + outer * pitch_y
            rect(cell, MET3, gap_x, dy - 0.14, gap_x + GAP_X, dy + SIDE + 0.14)
            rect(cell, MET3, dx - 0.14, gap_y, dx + SIDE + 0.14, gap_y + CHANNEL)

    # STRAPS
    # channel k runs under row k, its upper tracks serve A of row k and its lower tracks B of row k - 1
    a_end = unit_x[last] + SIDE
    b_end = unit_x[0]
    for channel in range(units + 1):
        above = origin_y + channel * pitch_y
        below = above - CHANNEL
        if channel < units:
            rect(cell, MET2, x, above - STRAP_M2, a_end + 0.14, above)
            rect(cell, MET4, x, above - LINK - STRAP, a_end, above - LINK)
        if channel > 0:
            rect(cell, MET2, b_end - 0.14, below, right, below + STRAP_M2)
            rect(cell, MET4, b_end, below + LINK, right, below + LINK + STRAP)

    # COLLECTORS
    # both spines of a layer span the same height, so the two sides stay mirror images
    a_first = origin_y - LINK - STRAP
    b_last = unit_y[last] + SIDE + STRAP_M2
    ends = {
        "PH1": ("m2", (x, y, x + SPINE, y + SPINE)),
        "PH2": ("m2", (right - SPINE, y, right, y + SPINE)),
        "FLYA": ("m4", (x, top - SPINE, x + SPINE, top)),
        "FLYB": ("m4", (right - SPINE, top - SPINE, right, top)),
        "VSS": ("m3", (axis - SPINE, y, axis + SPINE, y + SPINE)),
    }
    for spine_x in (x, right - SPINE):
        rect(cell, MET2, spine_x, y, spine_x + SPINE, b_last)
        rect(cell, MET4, spine_x, a_first, spine_x + SPINE, top)
    rect(cell, MET3, *ends["VSS"][1])

    # SUBSTRATE TIE
    # in the gap between the two middle bottom dummies, so the via2 keeps clear of their capm
    tap(cell, "ptap", axis - 0.6, y + 1.0, axis + 0.6, y + 1.45)
    via(cell, "m1", "m3", axis - 0.6, y + 0.9, axis + 0.6, y + 1.55)

    def snapped(box):
        return tuple(round(snap(value), 3) for value in box)

    return {"axis": round(snap(axis), 3), "box": snapped((x, y, right, top)),
            **{net: (metal, snapped(box)) for net, (metal, box) in ends.items()}}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("--units", type=int, default=UNITS)
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("caparray")
    drawn = draw(cell, 0.0, 0.0, args.units)
    for net in ("FLYA", "FLYB", "PH1", "PH2", "VSS"):
        metal, (x0, y0, x1, y1) = drawn[net]
        label(cell, metal, net, (x0 + x1) / 2, (y0 + y1) / 2)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(drawn)


if __name__ == "__main__":
    main()
