# ---------------------------------------------------------------------------
# drawing.py    shapes and cuts shared by the layout scripts
# ---------------------------------------------------------------------------
import gdstk

# ---------------------------------------------------------------------------
# Layers and cuts
# ---------------------------------------------------------------------------

GRID = 0.005

LAYERS = {
    "nwell":   (64, 20),  "diff":  (65, 20),  "tap":   (65, 44),  "poly":  (66, 20),
    "polyres": (66, 13),  "licon": (66, 44),  "li":    (67, 20),  "mcon":  (67, 44),
    "met1":    (68, 20),  "via1":  (68, 44),  "met2":  (69, 20),  "via2":  (69, 44),
    "met3":    (70, 20),  "via3":  (70, 44),  "met4":  (71, 20),  "hvi":   (75, 20),
    "urpm":    (79, 20),  "capm":  (89, 44),  "nsdm":  (93, 44),  "psdm":  (94, 20),
    "npc":     (95, 20),  "lvtn":  (125, 44),
}
LABEL     = 5                       # datatype of metal text
PIN_SHAPE = 16                      # datatype of metal pins

# size and spacing of each cut
CUTS = {
    "licon": (0.17, 0.17),
    "mcon":  (0.17, 0.19),
    "via1":  (0.15, 0.17),
    "via2":  (0.20, 0.20),
    "via3":  (0.20, 0.20),
}

PIN   = 2.0                         # side of a group pin on met2
TAP_W = 0.41


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    corners = (snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle(corners[:2], corners[2:], *LAYERS[layer]))
    return corners


def cuts(cell, layer, x0, y0, x1, y1, margin=0.0, space=None):
    """Fill a box, less a margin, with a centred array of cuts on the grid."""
    size = round(CUTS[layer][0] / GRID)
    pitch = size + round((space or CUTS[layer][1]) / GRID)
    lows = [round((value + margin) / GRID) for value in (x0, y0)]
    highs = [round((value - margin) / GRID) for value in (x1, y1)]
    counts = [max(1, (high - low - size) // pitch + 1) for low, high in zip(lows, highs)]
    starts = [low + (high - low - size - (count - 1) * pitch) // 2
              for low, high, count in zip(lows, highs, counts)]
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = (starts[0] + i * pitch) * GRID
            y = (starts[1] + j * pitch) * GRID
            box(cell, layer, x, y, x + size * GRID, y + size * GRID)


def placed(pins, dx, dy):
    return {net: (layer, (snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)))
            for net, (layer, (x0, y0, x1, y1)) in pins.items()}


def contacts(cell, x0, y0, x1, y1):
    cuts(cell, "mcon", x0, y0, x1, y1, margin=0.06)


def vias(cell, x0, y0, x1, y1):
    cuts(cell, "via1", x0, y0, x1, y1, margin=0.085)


def tap_contacts(cell, x0, y0, x1, y1):
    # licon.5a keeps 0.12 of tap around each licon
    cuts(cell, "licon", x0, y0, x1, y1, margin=0.12, space=0.34)


def cut(cell, layer, x, y):
    half = CUTS[layer][0] / 2
    return box(cell, layer, x - half, y - half, x + half, y + half)
