"""Plot of the drawn core from build/gds, one panel a block."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

BLOCKS = ["coupling_cap", "lttc", "strongarm", "sink_array", "lock_range"]

# layer, colour, drawn from the bottom up
STYLE = [
    ((31, 0), "#d8d0a0"), ((1, 0), "#3a9a3a"), ((14, 0), "#e0a040"), ((5, 0), "#d03030"),
    ((8, 0), "#3050c0"), ((10, 0), "#a040c0"), ((30, 0), "#30a0a0"), ((50, 0), "#c06090"),
    ((67, 0), "#808080"), ((36, 0), "#404040"), ((126, 0), "#b09060"),
]


def panel(axis, path, name):
    library = gdstk.read_gds(path)
    cell = library.top_level()[0]
    polygons = cell.get_polygons()
    for layer, colour in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        if shapes:
            axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axis.set_xlim(x0 - 1, x1 + 1)
    axis.set_ylim(y0 - 1, y1 + 1)
    axis.set_aspect("equal")
    axis.set_title(f"{name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=8)
    axis.tick_params(labelsize=6)


def main(folder, out, names):
    figure, axes = plt.subplots(len(names), 1, figsize=(7, 2.2 * len(names)))
    for axis, name in zip(axes if len(names) > 1 else [axes], names):
        panel(axis, f"{folder}/{name}.gds", name)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3:] or BLOCKS)
