# layout plot of one drawn cell
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layers drawn, bottom up, with their colours
LAYERS = [
    ((31, 0), "NWell", "#d9d9a0"),
    ((1, 0), "Activ", "#3aa655"),
    ((5, 0), "GatPoly", "#c0392b"),
    ((128, 0), "PolyRes", "#8e44ad"),
    ((8, 0), "Metal1", "#2e86c1"),
    ((10, 0), "Metal2", "#e67e22"),
    ((30, 0), "Metal3", "#16a085"),
    ((50, 0), "Metal4", "#7f8c8d"),
    ((67, 0), "Metal5", "#a569bd"),
    ((36, 0), "MIM", "#f1c40f"),
    ((126, 0), "TopMetal1", "#5d6d7e"),
    ((134, 0), "TopMetal2", "#34495e"),
]


def main():
    source, target = sys.argv[1], sys.argv[2]
    name = sys.argv[3] if len(sys.argv) > 3 else "lna_core"
    library = gdstk.read_gds(source)
    top = next((cell for cell in library.top_level() if cell.name == name), None)
    if top is None:
        sys.exit(f"plot_layout: {source} has no top cell {name}")

    # flatten once and sort polygons by layer
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(9, 4.2), dpi=100)
    for key, name, colour in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45,
                                               label=name))

    # port names
    for label in (label for label in top.labels if label.texttype == 2):
        axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center", color="black")

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_layout: wrote {target}")


if __name__ == "__main__":
    main()
