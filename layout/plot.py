#!/usr/bin/env python3
"""Render a GDS cell to a small PNG, one colour a layer."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype: colour, opacity, name; drawn bottom up
LAYERS = (
    ((64, 18), "#b0b0ff", 0.25, "deep n-well"),
    ((64, 20), "#6060ff", 0.20, "n-well"),
    ((65, 20), "#20a020", 0.60, "diffusion"),
    ((65, 44), "#a0a020", 0.60, "tap"),
    ((66, 20), "#d02020", 0.60, "poly"),
    ((67, 20), "#c060c0", 0.35, "li1"),
    ((68, 20), "#4080ff", 0.35, "met1"),
    ((69, 20), "#ff80c0", 0.35, "met2"),
    ((70, 20), "#40c0c0", 0.30, "met3"),
    ((89, 44), "#ffb000", 0.35, "capm"),
    ((71, 20), "#8040ff", 0.25, "met4"),
)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--zoom", type=float, nargs=4, action="append", default=[], metavar=("X0", "Y0", "X1", "Y1"),
                        help="a further panel of this window")
    parser.add_argument("--inches", type=float, default=5.0)
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cell = next(c for c in library.top_level() if args.cell in (None, c.name))
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    windows = [(x0, y0, x1, y1)] + args.zoom
    figure, panels = plt.subplots(1, len(windows), figsize=(args.inches * len(windows), args.inches), squeeze=False)
    for axes, (wx0, wy0, wx1, wy1) in zip(panels[0], windows):
        for (layer, datatype), colour, alpha, name in LAYERS:
            shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
            if shapes:
                axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha,
                                                   label=name))
        axes.set_xlim(wx0, wx1)
        axes.set_ylim(wy0, wy1)
        axes.set_aspect("equal")
        axes.set_xlabel("x (um)")
        axes.set_ylabel("y (um)")
    panels[0][-1].legend(loc="upper right", fontsize=6, framealpha=0.8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    main()
