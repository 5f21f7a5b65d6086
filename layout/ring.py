#!/usr/bin/env python3
"""Draw badstep_ring: five DLS stages and their load fields in two folded rows, the interface and the buses."""

import argparse
import sys
from pathlib import Path

import gdstk
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dls  # noqa: E402
import loadfield  # noqa: E402
from parts import MET2, MET3, MET4, label, rect, via  # noqa: E402
from ringcell import PITCH, PIN_LENGTH, STUB, SUPPLY_STUB, TRACK_WIDTH, TRACK_Y  # noqa: E402

# FLOORPLAN
# Row 1 runs left to right above the band, row 2 right to left below it, rotated by 180 degrees.
# Each field carries the node between the stages either side of it, so every node runs one
# field's width along the band. N0 and N3 change rows at the ends through a short jog.
ROW_1 = (("stage", 0), ("field", 1), ("stage", 1), ("field", 2), ("stage", 2))
ROW_2 = (("field", 0), ("stage", 4), ("field", 4), ("stage", 3), ("field", 3))
GAP = 1.0          # band between the rows

# BUSES
# met3 lines above row 1 and below row 2, from the cells outward; the two rows' lines are joined
# by met2 risers left of the interface cell. CLK runs outermost, next to VIN alone, because beside
# K5 it coupled 12.7 fF into a node that a weak inverter holds.
SIGNALS = (*(f"TRIM{i}" for i in range(11)), *(f"K{i}" for i in range(6)))
LINES = (*SIGNALS, "VSS", "VIN", "CLK")
LINE = 0.5
RAIL = 1.0
LINE_SPACE = 0.6
BUS_GAP = 1.5      # cell edge to the first line
RISER = 0.4
RISER_PITCH = 1.2
RISER_GAP = 2.0    # interface cell to the nearest riser
STAGE_NETS = {f"D{i}": f"TRIM{i}" for i in range(5)}
FIELD_NETS = {**{f"T{i}": f"TRIM{i + 5}" for i in range(6)}, **{f"K{i}": f"K{i}" for i in range(6)}, "VSS": "VSS"}
ROW_1_ONLY = ("CLK",)   # lines that the second row does not need


def width_of(net):
    return RAIL if net in ("VIN", "VSS") else LINE


def bus_lines(edge, direction, nets):
    """y of each line, from the cells' edge outward; direction is +1 above row 1, -1 below row 2."""
    lines = {}
    y = edge + direction * BUS_GAP
    for net in nets:
        width = width_of(net)
        lines[net] = y + direction * width / 2
        y += direction * (width + LINE_SPACE)
    return lines, y


def drop(cell, net, x, edge, line_y, stub_width):
    """met2 stub from a cell's top edge out to its bus line, with a via2 on the line."""
    line_width = width_of(net)
    rect(cell, MET2, x - stub_width / 2, min(edge, line_y), x + stub_width / 2, max(edge, line_y))
    via(cell, "m2", "m3", x - max(stub_width, 0.4) / 2, line_y - line_width / 2,
        x + max(stub_width, 0.4) / 2, line_y + line_width / 2)


def ring(cell, library):
    """Ring with its left end at the interface cell; returns the pin boxes of the ring's ports."""
    stage, stage_pins = dls.stage(library)
    height = stage_pins["height"]
    field, field_pins = loadfield.field(library, height)
    interface, interface_pins = loadfield.interface(library, height)
    top, bottom = GAP / 2 + height, -GAP / 2 - height
    upper, upper_end = bus_lines(top, 1, LINES)
    lower, lower_end = bus_lines(bottom, -1, [net for net in LINES if net not in ROW_1_ONLY])
    used = {net: [] for net in LINES}

    # CELLS AND THEIR STUBS
    kinds = {"stage": (stage, stage_pins["stubs"], STAGE_NETS), "field": (field, field_pins["stubs"], FIELD_NETS)}
    for row, (order, y, lines, edge) in enumerate(((ROW_1, GAP / 2, upper, top), (ROW_2, -GAP / 2, lower, bottom))):
        for column, (kind, _) in enumerate(order):
            drawn, stubs, rename = kinds[kind]
            if row == 0:
                cell.add(gdstk.Reference(drawn, (column * PITCH, y)))
            else:
                cell.add(gdstk.Reference(drawn, ((column + 1) * PITCH, y), rotation=np.pi))
            for net, x in stubs.items():
                net = rename.get(net, net)
                gx = column * PITCH + x if row == 0 else (column + 1) * PITCH - x
                drop(cell, net, gx, edge, lines[net], SUPPLY_STUB if net in ("VIN", "VSS") else STUB)
                used[net].append(gx)

    # INTERFACE CELL, left of the first stage
    io_width = interface_pins["width"]
    cell.add(gdstk.Reference(interface, (-io_width, GAP / 2)))
    for net, x in interface_pins["stubs"].items():
        drop(cell, net, x - io_width, top, upper[net], SUPPLY_STUB if net in ("VIN", "VSS") else STUB)
        used[net].append(x - io_width)

    # NODE JOGS: N0 at the left end, N3 at the right end
    for x in (0.0, 5 * PITCH - PIN_LENGTH):
        rect(cell, MET4, x, -GAP / 2 - TRACK_Y - TRACK_WIDTH / 2, x + PIN_LENGTH, GAP / 2 + TRACK_Y + TRACK_WIDTH / 2)

    # RISERS joining the rows' lines, left of the interface cell
    left = -io_width - RISER_GAP
    risers = {}
    for index, net in enumerate(LINES):
        x = left - index * RISER_PITCH - RISER / 2
        risers[net] = x
        used[net].append(x)
        if net in ROW_1_ONLY:
            continue
        rect(cell, MET2, x - RISER / 2, lower[net], x + RISER / 2, upper[net])
        for line_y in (upper[net], lower[net]):
            via(cell, "m2", "m3", x - 0.2, line_y - width_of(net) / 2, x + 0.2, line_y + width_of(net) / 2)

    # LINES, from the risers to their last stub
    right = 5 * PITCH
    for net in LINES:
        span = used[net]
        x0, x1 = min(span) - 0.2, max(span) + 0.2
        for line_y in (upper[net],) if net in ROW_1_ONLY else (upper[net], lower[net]):
            rect(cell, MET3, x0, line_y - width_of(net) / 2, min(x1, right), line_y + width_of(net) / 2)

    pins = {net: (risers[net], upper[net]) for net in ("VIN", "VSS", "CLK", *(f"TRIM{i}" for i in range(11)))}
    box = (min(risers.values()) - 1.0, lower_end, right, upper_end)
    return {"pins": pins, "lines": (upper, lower), "stubs": used, "box": box, "height": height}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/badstep_ring.gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("badstep_ring")
    drawn = ring(cell, library)
    for net, (x, y) in drawn["pins"].items():
        label(cell, "m3", net, x, y)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))


if __name__ == "__main__":
    main()
