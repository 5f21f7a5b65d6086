#!/usr/bin/env python3
"""Assemble badstep: the core with the ring below it, joined by CLK and the supplies, pins at the edges."""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
import ring  # noqa: E402
from parts import MET1, MET2, MET3, MET4, label, rect, via  # noqa: E402

CLEAR = 3.0        # core's lowest shape to the ring's outermost line
STRAP = 1.0        # met2 straps from the ring's lines up into the core
VIN_STRAPS = (-150.0, -20.0)   # under the ring's VIN line, clear of the CLK riser
VSS_X = 100.0      # right of the clock generator, below the array, where the ring's VSS line is carried
CLK_X = -100.0     # left of the clock generator
VOUT_X = 6.0       # on the doubler's VOUT track, clear of the flying-node collectors
EDGE_PIN = 1.0     # length of a line's end labelled as a pin
EDGE_PINS = ("VIN", "VSS", *(f"TRIM{i}" for i in range(11)))


def macro(cell, library):
    core_cell = library.new_cell("badstep_core")
    array, below, above = core.core(core_cell, labels=False)
    ring_cell = library.new_cell("badstep_ring")
    drawn = ring.ring(ring_cell, library)

    # PLACEMENT: ring below the core, its risers on the core's left edge
    (core_x0, core_y0), (_, core_y1) = core_cell.bounding_box()
    rx0, _, _, ry1 = drawn["box"]
    dx, dy = core_x0 - rx0, core_y0 - CLEAR - ry1
    cell.add(gdstk.Reference(core_cell, (0, 0)))
    cell.add(gdstk.Reference(ring_cell, (dx, dy)))
    upper = {net: y + dy for net, y in drawn["lines"][0].items()}

    # VIN: the ring's line up into the clock generator's rail
    vin_rail = below["vin_rail"]
    for x in VIN_STRAPS:
        rect(cell, MET2, x - STRAP / 2, upper["VIN"], x + STRAP / 2, vin_rail[3])
        via(cell, "m1", "m2", x - STRAP / 2, vin_rail[1], x + STRAP / 2, vin_rail[3])
        via(cell, "m2", "m3", x - STRAP / 2, upper["VIN"] - ring.RAIL / 2, x + STRAP / 2, upper["VIN"] + ring.RAIL / 2)

    # VSS: the ring's line out past the clock generator, up its right side into its top rail
    vss_rail = below["vss_rail"]
    vss_end = max(drawn["stubs"]["VSS"]) + dx
    rect(cell, MET3, vss_end, upper["VSS"] - ring.RAIL / 2, VSS_X + STRAP / 2, upper["VSS"] + ring.RAIL / 2)
    rect(cell, MET2, VSS_X - STRAP / 2, upper["VSS"], VSS_X + STRAP / 2, vss_rail[3])
    via(cell, "m2", "m3", VSS_X - STRAP / 2, upper["VSS"] - ring.RAIL / 2, VSS_X + STRAP / 2, upper["VSS"] + ring.RAIL / 2)
    via(cell, "m1", "m2", VSS_X - STRAP / 2, vss_rail[1], VSS_X + STRAP / 2, vss_rail[3])
    rect(cell, MET1, vss_rail[2], vss_rail[1], VSS_X + STRAP / 2, vss_rail[3])

    # CLK: the ring's outermost line out to the left of the clock generator, up, and along its CLK track
    clk_y, track_y = upper["CLK"], below["track_y"]["CLK"]
    clk_start = drawn["pins"]["CLK"][0] + dx
    clk_x = CLK_X
    rect(cell, MET3, clk_start, clk_y - ring.LINE / 2, clk_x + 0.2, clk_y + ring.LINE / 2)
    rect(cell, MET2, clk_x - 0.2, clk_y, clk_x + 0.2, track_y)
    for y in (clk_y, track_y):
        via(cell, "m2", "m3", clk_x - 0.2, y - ring.LINE / 2, clk_x + 0.2, y + ring.LINE / 2)
    tap_x = below["ends"]["CLK"][0]
    rect(cell, MET3, clk_x - 0.2, track_y - core.TRACK_WIDTH / 2, tap_x, track_y + core.TRACK_WIDTH / 2)

    # VOUT: met4 from the doubler's output track to the top edge
    vout_y = above["track_y"]["VOUT"]
    via(cell, "m3", "m4", VOUT_X - 0.25, vout_y - 0.25, VOUT_X + 0.25, vout_y + 0.25)
    top = core_y1 + 0.5
    rect(cell, MET4, VOUT_X - 0.3, vout_y - 0.25, VOUT_X + 0.3, top)

    # PINS: supplies and trim lines out to the left edge, VOUT at the top
    edge = rx0 + dx
    for net in EDGE_PINS:
        x, _ = drawn["pins"][net]
        width = ring.width_of(net)
        rect(cell, MET3, edge, upper[net] - width / 2, x + dx, upper[net] + width / 2)
        label(cell, "m3", net, edge + EDGE_PIN / 2, upper[net])
    label(cell, "m4", "VOUT", VOUT_X, top - 0.3)
    return {"box": (edge, drawn["box"][1] + dy, core_cell.bounding_box()[1][0], top)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/badstep.gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    macro(library.new_cell("badstep"), library)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))


if __name__ == "__main__":
    main()
