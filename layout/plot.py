"""Picture of the slave_core layout: the whole cell and its resistor block."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

SOURCE = sys.argv[1] if len(sys.argv) > 1 else "build/gds/slave_core.gds"
TARGET = sys.argv[2] if len(sys.argv) > 2 else "doc/slave_core_layout.png"

# layer, colour and opacity, bottom first
STYLE = [
    ((1, 0), "#2e8b57", 0.7),
    ((5, 0), "#d62728", 0.7),
    ((128, 0), "#ff9896", 0.9),
    ((8, 0), "#1f77b4", 0.35),
    ((10, 0), "#9467bd", 0.35),
    ((30, 0), "#17becf", 0.5),
    ((50, 0), "#bcbd22", 0.6),
    ((67, 0), "#8c564b", 0.25),
    ((36, 0), "#e377c2", 0.3),
    ((126, 0), "#ff7f0e", 0.35),
]


def draw(axes, polygons, window, title):
    for (layer, datatype), colour, alpha in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = window
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_title(title, fontsize=10)


library = gdstk.read_gds(SOURCE)
top = library.top_level()[0]
polygons = top.get_polygons()
(x0, y0), (x1, y1) = top.bounding_box()

# resistor block: everything above the MIM array
mim_top = max(max(y for x, y in p.points) for p in polygons if (p.layer, p.datatype) == (36, 0))
block = [p for p in polygons if min(y for x, y in p.points) > mim_top]
bars = [p for p in block if (p.layer, p.datatype) == (128, 0)]
block_x0 = min(min(x for x, y in p.points) for p in bars) - 4
block_x1 = max(max(x for x, y in p.points) for p in bars) + 8

figure, (whole, zoom) = plt.subplots(1, 2, figsize=(12, 6.5), dpi=100,
                                     gridspec_kw={"width_ratios": [1, 1.1]})
draw(whole, polygons, ((x0 - 5, y0 - 5), (x1 + 5, y1 + 5)),
     f"slave_core, {x1 - x0:.1f} x {y1 - y0:.1f} um")
draw(zoom, block, ((block_x0, mim_top), (block_x1, y1 + 2)), "resistor block")
whole.set_ylabel("y (um)")
figure.tight_layout()
figure.savefig(TARGET)
