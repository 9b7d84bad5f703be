#!/usr/bin/env python3
"""Layout picture of a GDS cell"""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order, bottom first: layer, datatype, colour, opacity
LAYERS = [
    (64, 18, "#9be7a8", 0.35, "dnwell"),
    (64, 20, "#c8c86e", 0.35, "nwell"),
    (65, 20, "#2f9e44", 0.8, "diff"),
    (65, 44, "#5c940d", 0.8, "tap"),
    (66, 20, "#e03131", 0.8, "poly"),
    (67, 20, "#7950f2", 0.45, "li1"),
    (68, 20, "#1c7ed6", 0.45, "met1"),
    (69, 20, "#e8590c", 0.4, "met2"),
    (70, 20, "#12b886", 0.35, "met3"),
    (89, 44, "#495057", 0.35, "capm"),
    (71, 20, "#f08c00", 0.3, "met4"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args()

    # read the top cell and group its polygons by layer
    library = gdstk.read_gds(args.gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    print(f"plot_layout: {top.name}, {len(polygons)} polygons", flush=True)

    # draw each layer as one collection
    figure, axes = plt.subplots(figsize=(12, 6.5))
    for layer, datatype, colour, alpha, name in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))

    # port labels
    for label in top.labels:
        if label.texttype == 5:
            axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(top.name)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png, dpi=args.dpi)
    print(f"plot_layout: wrote {args.png}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
