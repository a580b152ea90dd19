# ---------------------------------------------------------------------------
# layout_png.py    small PNG of a GDS cell
# ---------------------------------------------------------------------------

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn from the bottom up, metals light so that the devices show
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9", 0.6),
    ((65, 20), "diff",  "#66bb6a", 0.8),
    ((65, 44), "tap",   "#2e7d32", 0.8),
    ((66, 20), "poly",  "#e53935", 0.7),
    ((67, 20), "li1",   "#8e24aa", 0.5),
    ((68, 20), "met1",  "#1e88e5", 0.25),
    ((69, 20), "met2",  "#fb8c00", 0.2),
    ((70, 20), "met3",  "#00acc1", 0.5),
    ((89, 44), "capm",  "#6d4c41", 0.6),
    ((71, 20), "met4",  "#fdd835", 0.4),
]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Render a GDS cell to a small PNG.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    options = parser.parse_args(arguments)

    library = gdstk.read_gds(options.gds)
    cells = {cell.name: cell for cell in library.top_level()}
    if options.cell not in cells:
        print(f"layout_png: no top cell {options.cell} in {options.gds}", file=sys.stderr)
        return 2
    cell = cells[options.cell]
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, axes = plt.subplots(figsize=(7, 7 * (y1 - y0) / (x1 - x0)), dpi=130)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = cell.get_polygons(layer=layer, datatype=datatype)
        if shapes:
            axes.add_collection(PolyCollection([shape.points for shape in shapes], facecolors=colour,
                                               edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{options.cell}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.savefig(options.png, bbox_inches="tight")
    return 0


if __name__ == "__main__":
    sys.exit(main())
