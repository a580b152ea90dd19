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

# drawn from the bottom up
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9"),
    ((65, 20), "diff",  "#66bb6a"),
    ((65, 44), "tap",   "#2e7d32"),
    ((66, 20), "poly",  "#e53935"),
    ((67, 20), "li1",   "#8e24aa"),
    ((68, 20), "met1",  "#1e88e5"),
    ((69, 20), "met2",  "#fb8c00"),
    ((70, 20), "met3",  "#00acc1"),
    ((89, 44), "capm",  "#6d4c41"),
    ((71, 20), "met4",  "#fdd835"),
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

    figure, axes = plt.subplots(figsize=(6, 6 * (y1 - y0) / (x1 - x0)), dpi=110)
    for (layer, datatype), name, colour in LAYERS:
        shapes = cell.get_polygons(layer=layer, datatype=datatype)
        if shapes:
            axes.add_collection(PolyCollection([shape.points for shape in shapes], facecolors=colour,
                                               edgecolors="none", alpha=0.55, label=name))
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
