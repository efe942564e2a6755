# Layout plots from the GDS

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order and colours
STYLE = [
    ((64, 20), "#c8e6c9", 1.0), ((65, 20), "#66bb6a", 1.0), ((65, 44), "#2e7d32", 1.0),
    ((66, 20), "#e53935", 1.0), ((67, 20), "#8e24aa", 0.5), ((68, 20), "#1e88e5", 0.5),
    ((69, 20), "#fb8c00", 0.5), ((70, 20), "#90a4ae", 0.35), ((89, 44), "#6d4c41", 0.6),
    ((71, 20), "#fdd835", 0.45),
]


def plot(gds, png, window=None, width=12):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    if window:
        box = db.DBox(*window)
    height = width * box.height() / box.width()
    figure, axes = plt.subplots(figsize=(width, min(max(height, 2.0), 9.0)))
    for (layer, datatype), colour, alpha in STYLE:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = []
        for polygon in region.each():
            dpoly = polygon.to_dtype(layout.dbu)
            if dpoly.bbox().overlaps(box):
                polygons.append([(p.x, p.y) for p in dpoly.each_point_hull()])
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=alpha))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(top.name)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    print("wrote %s" % png)


if __name__ == "__main__":
    window = [float(v) for v in sys.argv[3].split(",")] if len(sys.argv) > 3 else None
    plot(sys.argv[1], sys.argv[2], window)
