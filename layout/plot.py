#!/usr/bin/env python3
"""Picture of the drawn stage-1 core for the documents."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# bottom up, so the upper metals stay visible
LAYERS = [
    ((64, 20), "nwell", "#d8d8a0", 0.5),
    ((65, 20), "diff", "#2e9d44", 0.8),
    ((65, 44), "tap", "#7fbf7f", 0.8),
    ((66, 20), "poly", "#d03030", 0.8),
    ((67, 20), "li1", "#8a5a9e", 0.4),
    ((68, 20), "met1", "#3050d0", 0.5),
    ((69, 20), "met2", "#c060c0", 0.5),
    ((70, 20), "met3", "#30a0b0", 0.45),
    ((89, 44), "capm", "#e09030", 0.5),
]


def main(gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(7, 6 * (y1 - y0) / (x1 - x0)), dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
