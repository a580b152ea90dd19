#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ilmref.py    hard cell layout of the ilmref reference
# ---------------------------------------------------------------------------
import os
import sys

import gdstk

from drawing import (LABEL, LAYERS, PIN, PIN_SHAPE, TAP_W, box, contacts, cut, cuts, placed,
                     snap, tap_contacts, vias)
from ilmref_buffer import draw_buffer

# ---------------------------------------------------------------------------
# Pfet array, M3 M4 M5a M5b Msign
# ---------------------------------------------------------------------------

FINGER_L     = 4.0                  # gate length, along x
FINGER_W     = 5.0                  # gate width, along y
PFET_SD      = 0.29                 # diffusion between gates (licon.11 on both sides)
PFET_PAIR    = 2 * (FINGER_L + PFET_SD)
PFET_ROWS    = 27                   # 3 mod 4, so rows pair up under the gate straps
PFET_SLOTS   = 21                   # drain-sharing pairs per row
BAR          = 0.64                 # gate strap section between rows
TIE          = 0.94                 # n-tap section between rows
ENDCAP       = 0.13                 # poly.8
EDGE         = 0.18                 # diff/tap.8 and diff/tap.10
PFET_X0      = EDGE
TRACK_PITCH  = 0.86
TRACK_H      = 0.56
BUS_W        = 1.0
BUS_PITCH    = 1.5


def row_x1(slots):
    """Right end of the diffusion of a row of drain-sharing pairs and two end dummies."""
    return PFET_X0 + 2 * (PFET_SD + FINGER_L + PFET_SD) + slots * PFET_PAIR - PFET_SD


PFET_X1      = row_x1(PFET_SLOTS)
PFET_BUS_X0  = PFET_X1 + 1.0

PAIRS  = {"M5a": 218, "M3": 125, "M4": 100, "M5b": 84, "Msign": 16}
DRAIN  = {"M3": "ngate", "M4": "pgate", "M5a": "ia", "M5b": "vref", "Msign": "nsign",
          "Mt3": "nseg3", "Mt2": "nseg2", "Mt1": "nseg1", "Mt0": "nseg0", "dummy": "vdd"}
TRACKS = ["vdd", "ngate", "pgate", "ia", "vref", "nsign"]
PFET_PIN_ROW = {"pgate": 2, "ngate": 5, "vdd": 6, "nsign": 10, "ia": 12, "vref": 18}   # level with their partners

# Spare slots of the lower half, each mirrored through the centre slot.
# Rows under one gate strap hold them in the same columns.
SPARES = [(0, 0), (0, 1), (0, 20), (1, 0), (2, 0), (1, 20), (2, 20),
          (3, 0), (4, 0), (3, 20), (4, 20), (13, 0)]


def finger_plan(rows=PFET_ROWS, slots=PFET_SLOTS, pairs=PAIRS, spares=SPARES):
    """Device of every pair slot, point symmetric about the centre slot."""
    grid = [[None] * slots for _ in range(rows)]
    last_row, last_slot = rows - 1, slots - 1
    for row, slot in spares:
        grid[row][slot] = grid[last_row - row][last_slot - slot] = "dummy"

    centre = rows * slots // 2
    half = {name: count // 2 for name, count in pairs.items()}
    free = [index for index in range(centre) if grid[index // slots][index % slots] is None]
    assert len(free) == sum(half.values())
    taken = dict.fromkeys(half, 0)
    for k, index in enumerate(free):
        name = max(half, key=lambda n: half[n] * (k + 1) / len(free) - taken[n])
        taken[name] += 1
        row, slot = divmod(index, slots)
        grid[row][slot] = grid[last_row - row][last_slot - slot] = name
    assert taken == half

    # the one device with an odd pair count takes the centre slot
    odd = [name for name, count in pairs.items() if count % 2]
    assert len(odd) == 1
    grid[rows // 2][slots // 2] = odd[0]

    # pair counts and common centroids
    for name, count in pairs.items():
        taken = [(row, slot) for row in range(rows) for slot in range(slots) if grid[row][slot] == name]
        assert len(taken) == count
        assert sum(2 * row - last_row for row, _ in taken) == 0
        assert sum(2 * slot - last_slot for _, slot in taken) == 0
    return grid


def stack():
    """Rows and sections from bottom to top, mirrored about the middle row."""
    middle = PFET_ROWS // 2
    lower = ["bar", 0, "tie"]
    for row in range(1, middle, 2):
        lower += [row, "bar", row + 1, "tie"]
    upper = [item if isinstance(item, str) else PFET_ROWS - 1 - item for item in reversed(lower)]
    return lower + ["bar", middle, "bar"] + upper


def columns(plan_row):
    """Gate columns of one row as (left edge, dummy)."""
    result = [(PFET_X0 + PFET_SD, True)]
    for slot, name in enumerate(plan_row):
        left = PFET_X0 + 2 * PFET_SD + FINGER_L + slot * PFET_PAIR
        result += [(left, name == "dummy"), (left + FINGER_L + PFET_SD, name == "dummy")]
    result.append((row_x1(len(plan_row)) - PFET_SD - FINGER_L, True))
    return result


def regions(plan_row):
    """Source and drain diffusions of one row as (centre, net)."""
    nets = ["vdd", "vdd"] + [net for name in plan_row for net in (DRAIN[name], "vdd")] + ["vdd"]
    centres = [PFET_X0 + PFET_SD / 2] + [left + FINGER_L + PFET_SD / 2 for left, _ in columns(plan_row)]
    return list(zip(centres, nets))


def draw_pfet_row(cell, y, plan_row, below, above, tracks):
    box(cell, "diff", PFET_X0, y, row_x1(len(plan_row)), y + FINGER_W)

    # gate columns, through a strap section to its far side
    reach = {"bar": BAR - ENDCAP, "tie": ENDCAP}
    for left, _ in columns(plan_row):
        box(cell, "poly", left, y - reach[below], left + FINGER_L, y + FINGER_W + reach[above])

    # Strips of vdd diffusions run on into the n-tap li, which ties the well.
    # Into a gate strap only the outer strips (dummy gates) and the M4 drains
    # (diode connection) run on, to meet the li over the poly contacts.
    diffusions = regions(plan_row)
    for index, (centre, net) in enumerate(diffusions):
        ends = [y, y + FINGER_W]
        for side, kind in ((0, below), (1, above)):
            sign = 1 if side else -1
            edge = ends[side]
            if kind == "tie" and net == "vdd":
                ends[side] = edge + sign * 0.555
            elif kind == "bar" and (net == "pgate" or index in (0, len(diffusions) - 1)):
                ends[side] = edge + sign * 0.405
        box(cell, "li", centre - 0.085, ends[0], centre + 0.085, ends[1])
        cuts(cell, "licon", centre - 0.085, y + 0.08, centre + 0.085, y + FINGER_W - 0.08)
        cuts(cell, "mcon", centre - 0.085, y + 0.06, centre + 0.085, y + FINGER_W - 0.06)
        box(cell, "met1", centre - 0.13, y, centre + 0.13, y + FINGER_W)
        track = y + tracks.index(net) * TRACK_PITCH + TRACK_H / 2
        box(cell, "via1", centre - 0.075, track - 0.075, centre + 0.075, track + 0.075)


def draw_pfet_bar(cell, y, plan_row, strap_x=None):
    mid = y + BAR / 2
    x1 = row_x1(len(plan_row))
    gates = columns(plan_row)
    real = [left for left, dummy in gates if not dummy]
    box(cell, "poly", real[0], y + ENDCAP, real[-1] + FINGER_L, y + BAR - ENDCAP)

    centres = [left + FINGER_L / 2 for left, _ in gates]
    box(cell, "npc", centres[0] - 0.185, mid - 0.185, centres[-1] + 0.185, mid + 0.185)
    for centre in centres:
        box(cell, "licon", centre - 0.085, mid - 0.085, centre + 0.085, mid + 0.085)

    # li over the contacts: vdd on the dummy gates at each end, pgate between
    first, last = centres.index(real[0] + FINGER_L / 2), centres.index(real[-1] + FINGER_L / 2)
    box(cell, "li", PFET_X0 + PFET_SD / 2 - 0.085, mid - 0.085, centres[first - 1] + 0.165, mid + 0.085)
    box(cell, "li", centres[first] - 0.165, mid - 0.085, centres[last] + 0.165, mid + 0.085)
    box(cell, "li", centres[last + 1] - 0.165, mid - 0.085, x1 - PFET_SD / 2 + 0.085, mid + 0.085)

    # with no diode in its rows, the strap reaches pgate on met1 from strap_x
    if strap_x is not None:
        cuts(cell, "mcon", centres[first] - 0.085, mid - 0.085, centres[last] + 0.085, mid + 0.085)
        box(cell, "met1", strap_x, mid - 0.115, centres[last] + 0.115, mid + 0.115)


def draw_pfet_tie(cell, y, x0=PFET_X0, x1=PFET_X1, implant="nsdm"):
    box(cell, "tap", x0, y + 0.30, x1, y + 0.64)             # difftap.3
    box(cell, implant, x0 - 0.125, y + 0.15, x1 + 0.125, y + 0.79)
    box(cell, "li", x0 + 0.06, y + 0.385, x1 - 0.06, y + 0.555)
    cuts(cell, "licon", x0 + 0.14, y + 0.385, x1 - 0.14, y + 0.555, space=0.83)


def draw_pfet_rows(cell, plan, items, tracks, strap_x=None):
    """Rows, straps and ties from the bottom up, in one n-well.
    Returns the bottoms of the rows and of the gate straps."""
    heights = {"bar": BAR, "tie": TIE}
    x1 = row_x1(len(plan[0]))
    row_y, bar_y, y = {}, [], 0.0
    implant_from = 0.0
    for index, item in enumerate(items):
        if isinstance(item, int):
            row_y[item] = y
            draw_pfet_row(cell, y, plan[item], items[index - 1], items[index + 1], tracks)
            y += FINGER_W
            continue
        if item == "bar":
            neighbours = [items[i] for i in (index - 1, index + 1)
                          if 0 <= i < len(items) and isinstance(items[i], int)]
            shapes = {tuple(dummy for _, dummy in columns(plan[row])) for row in neighbours}
            assert len(shapes) == 1
            assert strap_x is not None or all("M4" in plan[row] for row in neighbours)
            draw_pfet_bar(cell, y, plan[neighbours[0]], strap_x)
            bar_y.append(y)
        else:
            draw_pfet_tie(cell, y, PFET_X0, x1)
            box(cell, "psdm", PFET_X0 - 0.125, implant_from, x1 + 0.125, y + 0.15)
            implant_from = y + 0.79
        y += heights[item]
    if items[-1] != "tie":
        box(cell, "psdm", PFET_X0 - 0.125, implant_from, x1 + 0.125, y)
    box(cell, "nwell", 0, 0, x1 + EDGE, y)
    return row_y, bar_y


def draw_pfet_tracks(cell, plan, row_y, tracks, bus_x0, bus_pitch, pin_rows, pin_x):
    """Drain and source tracks of the rows that need them, met1 buses, and pins
    at the end of a track, right of the buses or left of the rows."""
    pins = {}
    bus_x = {net: bus_x0 + i * bus_pitch for i, net in enumerate(tracks)}
    for row, base in row_y.items():
        needed = {DRAIN[name] for name in plan[row]} | {"vdd"}
        for i, net in enumerate(tracks):
            if net not in needed:
                continue
            bottom = base + i * TRACK_PITCH
            left, right = PFET_X0, bus_x[net] + BUS_W
            if pin_rows.get(net) == row:
                centre = bottom + TRACK_H / 2
                pins[net] = ("met2", box(cell, "met2", pin_x, centre - PIN / 2, pin_x + PIN, centre + PIN / 2))
                left, right = min(left, pin_x), max(right, pin_x)
            box(cell, "met2", left, bottom, right, bottom + TRACK_H)
            cuts(cell, "via1", bus_x[net] + 0.055, bottom + 0.1, bus_x[net] + BUS_W - 0.055, bottom + TRACK_H - 0.1)
    assert set(pins) == set(pin_rows)
    buses = {net: box(cell, "met1", x, min(row_y.values()), x + BUS_W, max(row_y.values()) + FINGER_W)
             for net, x in bus_x.items()}
    return pins, buses


def draw_pfets(library):
    cell = library.new_cell("ilmref_pfet_group")
    plan = finger_plan()
    row_y, _ = draw_pfet_rows(cell, plan, stack(), TRACKS)
    pin_x = PFET_BUS_X0 + len(TRACKS) * BUS_PITCH
    pins, _ = draw_pfet_tracks(cell, plan, row_y, TRACKS, PFET_BUS_X0, BUS_PITCH, PFET_PIN_ROW, pin_x)
    return cell, pins


# ---------------------------------------------------------------------------
# Core, PNP array and resistor row
# ---------------------------------------------------------------------------

PNP_NAME  = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_GDS   = "libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/" + PNP_NAME + ".gds"
PNP_SIZE  = 6.70
PNP_PITCH = 6.44                    # collector rings shared, abutted rings break difftap.3
Q2_SITE   = (1, 1)

RES_W     = 1.41                    # discrete width of res_xhigh_po
RES_GAP   = 0.48
RES_PITCH = RES_W + RES_GAP
RES_HEAD  = 2.16                    # licon.1c + li.5, the Magic "extend xpc" rule
UNIT_L    = 64.70                   # extracted l equals the drawn POLYRES length
RS_L      = 66.40
R3_L      = 28.10
R1_UNITS  = (3, 11, 19, 27)         # among the 31 units of R1 and R2
R2_COUNT  = 27
RS_COUNT  = 7

RES_TAP   = 0.60                    # poly.9 asks 0.48 from a precision resistor to tap
PNP_TAP   = 0.27                    # guard tap inside edge from the array boundary
TRACK     = 1.0
TRACK_GAP = 0.40


def ring(cell, layer, x0, y0, x1, y1, width):
    box(cell, layer, x0 - width, y0 - width, x1 + width, y0)
    box(cell, layer, x0 - width, y1, x1 + width, y1 + width)
    box(cell, layer, x0 - width, y0, x0, y1)
    box(cell, layer, x1, y0, x1 + width, y1)


def load_pnp(library):
    source = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"], "sky130A", PNP_GDS))
    unit = source[PNP_NAME]
    unit.remove(*unit.labels)
    library.add(unit)
    return unit


def draw_core(library):
    cell = library.new_cell("ilmref_core_group")
    pins = {}

    # Floorplan, x from the pin edge and y from the lower resistor bodies
    span = 2 * PNP_PITCH + PNP_SIZE
    ax, ay = 2.98, 8.0
    res_x0 = ax + span + PNP_TAP + TAP_W + RES_TAP
    track_y = [-RES_HEAD - TRACK_GAP - i * (TRACK + TRACK_GAP) for i in range(3)]
    top_track = (UNIT_L + RES_HEAD + TRACK_GAP, UNIT_L + RES_HEAD + TRACK_GAP + 0.6)

    # -----------------------------------------------------------------------
    # Resistor row
    # -----------------------------------------------------------------------

    # Row order: R3, dummy, R1/R2 interleaved, dummy, Rs, dummy
    kinds = ["R3", "D"]
    kinds += ["R1" if u in R1_UNITS else "R2" for u in range(len(R1_UNITS) + R2_COUNT)]
    kinds += ["D"] + ["Rs"] * RS_COUNT + ["D"]
    first_unit = kinds.index("R2")
    first_rs = kinds.index("Rs")
    lengths = {"R3": R3_L, "Rs": RS_L}

    def column(k):
        return res_x0 + k * RES_PITCH

    def length(k):
        if kinds[k] == "D" and kinds[k - 1] == "Rs":
            return RS_L
        return lengths.get(kinds[k], UNIT_L)

    def head(k, side):
        x = column(k)
        if side == "bottom":
            return (x, -RES_HEAD, x + RES_W, 0.0)
        return (x, length(k), x + RES_W, length(k) + RES_HEAD)

    for k in range(len(kinds)):
        x = column(k)
        top = length(k)
        box(cell, "poly", x, -RES_HEAD, x + RES_W, top + RES_HEAD)
        box(cell, "polyres", x, 0.0, x + RES_W, top)
        for side in ("bottom", "top"):
            hx0, hy0, hx1, hy1 = head(k, side)
            box(cell, "li", hx0, hy0, hx1, hy1)
            # Precision poly contacts are 0.19 x 2.0 slots (licon.1b, licon.1c)
            for offset in (0.255, 0.965):
                box(cell, "licon", hx0 + offset, hy0 + 0.08, hx0 + offset + 0.19, hy1 - 0.08)

    # Implants and markers over the whole row
    row_x1 = column(len(kinds) - 1) + RES_W
    row_y0, row_y1 = -RES_HEAD, max(UNIT_L, RS_L) + RES_HEAD
    box(cell, "urpm", res_x0 - 0.2, row_y0 - 0.2, row_x1 + 0.2, row_y1 + 0.2)
    box(cell, "npc", res_x0 - 0.095, row_y0 - 0.095, row_x1 + 0.095, row_y1 + 0.095)

    # Substrate ring around the row
    inner = (res_x0 - RES_TAP, row_y0 - RES_TAP, row_x1 + RES_TAP, row_y1 + RES_TAP)
    ring(cell, "tap", *inner, TAP_W)
    ring(cell, "li", *inner, TAP_W)
    box(cell, "psdm", inner[0] - TAP_W - 0.125, inner[1] - TAP_W - 0.125,
        inner[2] + TAP_W + 0.125, inner[3] + TAP_W + 0.125)
    tap_contacts(cell, inner[0] - TAP_W, inner[1] - TAP_W, inner[2] + TAP_W, inner[1])
    tap_contacts(cell, inner[0] - TAP_W, inner[3], inner[2] + TAP_W, inner[3] + TAP_W)
    tap_contacts(cell, inner[0] - TAP_W, inner[1], inner[0], inner[3])
    tap_contacts(cell, inner[2], inner[1], inner[2] + TAP_W, inner[3])

    # Strap helpers
    def flip(side):
        return "top" if side == "bottom" else "bottom"

    def pad(k, side):
        hx0, hy0, hx1, hy1 = head(k, side)
        contacts(cell, hx0, hy0, hx1, hy1)
        box(cell, "met1", hx0, hy0, hx1, hy1)

    def strap(k, other, side):
        hx0, hy0, _, hy1 = head(min(k, other), side)
        box(cell, "li", hx0, hy0, column(max(k, other)) + RES_W, hy1)

    def jump(k, other, side):
        for unit in (k, other):
            pad(unit, side)
            vias(cell, *head(unit, side))
        hx0, hy0, _, hy1 = head(min(k, other), side)
        box(cell, "met2", hx0, hy0, column(max(k, other)) + RES_W, hy1)

    def to_ring(k, side):
        hx0, hy0, hx1, hy1 = head(k, side)
        if side == "bottom":
            box(cell, "li", hx0, inner[1], hx1, hy0)
        else:
            box(cell, "li", hx0, hy1, hx1, inner[3])

    def to_track(k, side, y0, y1):
        pad(k, side)
        hx0, hy0, hx1, hy1 = head(k, side)
        box(cell, "met1", hx0, min(hy0, y0), hx1, max(hy1, y1))
        vias(cell, hx0, y0, hx1, y1)

    def bottom_track(level):
        return track_y[level] - TRACK, track_y[level]

    # R2, ia at the bottom of its first unit
    r2 = [k for k in range(len(kinds)) if kinds[k] == "R2"]
    side = "bottom"
    ia_y = bottom_track(0)
    to_track(r2[0], side, *ia_y)
    for k, other in zip(r2, r2[1:]):
        side = flip(side)
        (strap if other == k + 1 else jump)(k, other, side)

    # R2 has an odd unit count and ends at the top, so nb comes down to its
    # track on met1 over the last unit. Its lower head only holds li.
    assert r2[-2] == r2[-1] - 1
    side = flip(side)
    nb_y = bottom_track(1)
    to_track(r2[-1], side, *nb_y)

    # R1 from nb to vss, over the outer tracks
    r1 = [first_unit + u for u in reversed(R1_UNITS)]
    side = "bottom"
    to_track(r1[0], side, *nb_y)
    for k, other in zip(r1, r1[1:]):
        side = flip(side)
        y0, y1 = top_track if side == "top" else ia_y
        to_track(k, side, y0, y1)
        to_track(other, side, y0, y1)
        box(cell, "met2", column(min(k, other)), y0, column(max(k, other)) + RES_W, y1)
    to_ring(r1[-1], flip(side))

    # Rs, nsrc at the bottom and vss at the top
    nsrc_y = bottom_track(2)
    to_track(first_rs, "bottom", *nsrc_y)
    side = "bottom"
    for k in range(first_rs, first_rs + RS_COUNT - 1):
        side = flip(side)
        strap(k, k + 1, side)
    to_ring(first_rs + RS_COUNT - 1, flip(side))

    # Dummies on vss at both heads
    for k in range(len(kinds)):
        if kinds[k] == "D":
            to_ring(k, "bottom")
            to_ring(k, "top")

    # R3 from nb at the bottom to vref at the top
    to_track(0, "bottom", *nb_y)
    pad(0, "top")

    # Outer tracks, nb leaves by the base strip of Q2 to make room for pins
    nb_x = ax + Q2_SITE[0] * PNP_PITCH + 5.395
    box(cell, "met2", 0.0, ia_y[0], column(r2[0]) + RES_W, ia_y[1])
    box(cell, "met2", nb_x - 0.4, nb_y[0], column(r2[-1]) + RES_W, nb_y[1])
    box(cell, "met2", 0.0, nsrc_y[0], column(first_rs) + RES_W, nsrc_y[1])
    pins["ia"] = ("met2", box(cell, "met2", 0.0, ia_y[0], PIN, ia_y[0] + PIN))
    pins["nsrc"] = ("met2", box(cell, "met2", 0.0, nsrc_y[0], PIN, nsrc_y[0] + PIN))

    # -----------------------------------------------------------------------
    # PNP array
    # -----------------------------------------------------------------------

    unit = load_pnp(library)
    cell.add(gdstk.Reference(unit, (ax, ay), columns=3, rows=3,
                             spacing=(PNP_PITCH, PNP_PITCH)))

    # Guard ring, its right side is the left side of the resistor ring
    gx0, gy0 = ax - PNP_TAP - TAP_W, ay - PNP_TAP - TAP_W
    gx1, gy1 = ax + span + PNP_TAP, ay + span + PNP_TAP + TAP_W
    box(cell, "tap", gx0, gy0, gx1, gy0 + TAP_W)
    box(cell, "tap", gx0, gy1 - TAP_W, gx1, gy1)
    box(cell, "tap", gx0, gy0, gx0 + TAP_W, gy1)
    tap_contacts(cell, gx0, gy0, gx1, gy0 + TAP_W)
    tap_contacts(cell, gx0, gy1 - TAP_W, gx1, gy1)
    tap_contacts(cell, gx0, gy0 + TAP_W, gx0 + TAP_W, gy1 - TAP_W)
    # The li band also covers the outer collector ring of the array
    band = 0.3
    box(cell, "li", gx0, gy0, gx1, ay + band)
    box(cell, "li", gx0, ay + span - band, gx1, gy1)
    box(cell, "li", gx0, gy0, ax + band, gy1)
    box(cell, "li", ax + span - band, gy0, gx1, gy1)
    # PSDM overlaps the implant ring of the units, psdm.2
    implant = 0.125
    box(cell, "psdm", gx0 - implant, gy0 - implant, gx1 + implant, ay + 0.1)
    box(cell, "psdm", gx0 - implant, ay + span - 0.1, gx1 + implant, gy1 + implant)
    box(cell, "psdm", gx0 - implant, gy0, ax + 0.1, gy1)
    box(cell, "psdm", ax + span - 0.1, gy0, gx1 + implant, gy1)

    # Emitters to ia on met2
    spine = (ax + span - 1.5, ax + span - 0.3)
    for row in range(3):
        ey0 = ay + row * PNP_PITCH + 1.825
        ey1 = ey0 + 3.05
        for col in range(3):
            ex0 = ax + col * PNP_PITCH + 1.825
            vias(cell, ex0, ey0, ex0 + 3.05, ey1)
        box(cell, "met2", ax + 1.825, ey0, spine[1], ey1)
    box(cell, "met2", spine[0], ia_y[0], spine[1], ay + 2 * PNP_PITCH + 4.875)

    # Bases of Q1 on their left rings, tied above the array
    bar = (gy1 + 0.3, gy1 + 1.1)
    for col in range(3):
        bx0 = ax + col * PNP_PITCH + 0.945
        box(cell, "met1", bx0, ay + 0.945, bx0 + 0.36, bar[1])
        for row in range(3):
            if (col, row) != Q2_SITE:
                by0 = ay + row * PNP_PITCH
                contacts(cell, bx0, by0 + 1.4, bx0 + 0.36, by0 + 5.3)
    box(cell, "met1", 0.0, bar[0], column(0) + RES_W, bar[1])
    hx0, hy0, hx1, hy1 = head(0, "top")
    box(cell, "met1", hx0, min(hy0, bar[0]), hx1, max(hy1, bar[1]))
    vias(cell, 0.2, bar[0], PIN - 0.2, bar[1])
    vref_y = (bar[0] + bar[1]) / 2
    pins["vref"] = ("met2", box(cell, "met2", 0.0, vref_y - PIN / 2, PIN, vref_y + PIN / 2))

    # Base of Q2 on its right ring, down to the nb track and pin
    by0 = ay + Q2_SITE[1] * PNP_PITCH
    contacts(cell, nb_x, by0 + 1.4, nb_x + 0.36, by0 + 5.3)
    box(cell, "met1", nb_x, nb_y[0], nb_x + 0.36, by0 + 5.3)
    box(cell, "met1", nb_x - 0.4, nb_y[0], nb_x + 0.76, ay - 1.0)
    vias(cell, nb_x - 0.4, nb_y[0], nb_x + 0.76, nb_y[1])
    pin_y = ia_y[0] + PIN + 1.0
    box(cell, "met2", 0.0, pin_y, nb_x + 0.76, pin_y + PIN)
    vias(cell, nb_x - 0.4, pin_y, nb_x + 0.76, pin_y + PIN)
    pins["nb"] = ("met2", box(cell, "met2", 0.0, pin_y, PIN, pin_y + PIN))

    # vss from the guard ring
    vss_y = ay + span / 2
    box(cell, "met1", 0.0, vss_y - PIN / 2, ax + band, vss_y + PIN / 2)
    contacts(cell, gx0, vss_y - PIN / 2, ax + band, vss_y + PIN / 2)
    vias(cell, 0.2, vss_y - PIN / 2, PIN - 0.2, vss_y + PIN / 2)
    pins["vss"] = ("met2", box(cell, "met2", 0.0, vss_y - PIN / 2, PIN, vss_y + PIN / 2))
    return cell, pins


# ---------------------------------------------------------------------------
# Generator, thick-oxide pair, start-up and C1
# ---------------------------------------------------------------------------

# thick-oxide rows (M1, M2 and dummies)
GATE_L     = 8.0
GATE_W     = 8.0
PAIR_SD    = 1.0                    # shared source or drain between gates
END        = 0.35                   # diffusion past the outer gate of an island
PITCH      = GATE_L + PAIR_SD       # islands break by PAIR_SD - 2 END = 0.3 (diff/tap.15a)
TAP_GAP    = 0.40                   # mvndiff to mvpsd 0.37 (diff/tap.15b)
HEAD_TOP   = GATE_W + 0.55          # poly head holding the gate contacts
TAP_ABOVE  = GATE_W + 0.75          # next p-tap strip above a row
ROW_PITCH  = TAP_ABOVE + TAP_W + TAP_GAP
HVI_MARGIN = 0.2

RING_X0 = 2.4
PAIR_X0 = RING_X0 + TAP_W + TAP_GAP + END   # left edge of the first gate
PAIR_Y0 = HVI_MARGIN + TAP_W + TAP_GAP      # bottom of the first row

# Slot kinds: D dummy, A unit of M2, B unit of M1, with the first net of each
# M2 island. The B island holds both series stacks of M1 back to back, so
# its diffusions are vss, middle, ngate, middle, vss.
PAIR_ROWS = [
    ("DAAAAAAAAD", ["nsrc"]),
    ("DAABBBBAAD", ["nsrc", "nsrc"]),
    ("DAAAAAAAAD", ["pgate"]),
]
M1_NETS    = ["vss", None, "ngate", None, "vss"]
PAIR_SLOTS = len(PAIR_ROWS[0][0])

RING_X1 = PAIR_X0 + (PAIR_SLOTS - 1) * PITCH + GATE_L + END + TAP_GAP + TAP_W

# met2 buses over every row, relative to the row bottom
BUS = {"nsrc": (0.2, 2.2), "pgate": (3.0, 5.0), "ngate": (5.8, 7.8)}
PAIR_BUS_X0 = PAIR_X0 - END + 0.09

# met1 spines over the right dummy
LAST_GATE = PAIR_X0 + (PAIR_SLOTS - 1) * PITCH
SPINE = {"nsrc": LAST_GATE + 1.5, "pgate": LAST_GATE + 3.5, "ngate": LAST_GATE + 5.5}
SPINE_W = 0.6
PAIR_BUS_X1 = LAST_GATE + 6.3

# pins reach the left edge from these rows
PAIR_PIN_ROW = {"nsrc": 0, "pgate": 1, "ngate": 2}

# start-up pfets in one n-well
TOP_TAP = PAIR_Y0 + (len(PAIR_ROWS) - 1) * ROW_PITCH + TAP_ABOVE
HVI_TOP = TOP_TAP + TAP_W + HVI_MARGIN
NW_Y0   = HVI_TOP + 0.8                     # HVI to nwell 0.7 (hvi.5)
D0      = NW_Y0 + 1.1                       # bottom of the pfet diffusions
X6      = 8.0                               # M6 diffusion, w=35 l=10
X7      = X6 + 35.0 + 3.0                   # M7 diffusion, w=1 l=8

# MIM capacitor in the top right corner
CAP       = 22.0
CAP_X0    = RING_X1 + HVI_MARGIN - 0.14 - CAP
CAP_Y0    = NW_Y0
ISLAND_X1 = CAP_X0 - 1.4                    # unrelated met3 to capm 1.34 (capm.11)
ISLAND_X0 = ISLAND_X1 - 2.5


def row_bottom(row):
    return PAIR_Y0 + row * ROW_PITCH


def draw_pair_row(cell, row):
    kinds, first_nets = PAIR_ROWS[row]
    y = row_bottom(row)
    gate_x = [PAIR_X0 + s * PITCH for s in range(PAIR_SLOTS)]
    active = [s for s, kind in enumerate(kinds) if kind != "D"]

    # gates and heads
    for s, x in enumerate(gate_x):
        box(cell, "poly", x, y - 0.2, x + GATE_L, y + HEAD_TOP)
        cuts(cell, "licon", x + 0.1, y + 8.30, x + GATE_L - 0.1, y + 8.47, space=0.19)
        if kinds[s] == "D":
            box(cell, "li", x + 0.02, y + 8.22, x + GATE_L - 0.02, y + TAP_ABOVE + TAP_W)
    box(cell, "npc", PAIR_X0, y + 8.20, gate_x[-1] + GATE_L, y + 8.57)
    box(cell, "li", gate_x[active[0]] + 0.02, y + 8.22, gate_x[active[-1]] + GATE_L - 0.02, y + 8.55)

    # gate straps down to the ngate bus
    for s in active:
        center = gate_x[s] + GATE_L / 2
        box(cell, "met1", center - 0.2, y + 5.9, center + 0.2, y + HEAD_TOP)
        cuts(cell, "mcon", center - 0.085, y + 8.30, center + 0.085, y + 8.47)
        cuts(cell, "via1", center - 0.075, y + 6.0, center + 0.075, y + 7.6)

    # one diffusion island per run of a kind
    islands = []
    for s, kind in enumerate(kinds):
        if islands and islands[-1][0] == kind:
            islands[-1][2] = s
        else:
            islands.append([kind, s, s])

    nets = iter(first_nets)
    for kind, first, last in islands:
        left = gate_x[first] - END
        right = gate_x[last] + GATE_L + END
        box(cell, "diff", left, y, right, y + GATE_W)
        count = last - first + 1
        if kind == "A":
            start = next(nets)
            other = "pgate" if start == "nsrc" else "nsrc"
            region_nets = [start if i % 2 == 0 else other for i in range(count + 1)]
        elif kind == "B":
            region_nets = M1_NETS
        else:
            region_nets = ["vss"] * (count + 1)
        assert len(region_nets) == count + 1

        for i, net in enumerate(region_nets):
            if net is None:
                continue
            if i == 0:
                x_lo, x_hi = left, left + END
            elif i == count:
                x_lo, x_hi = right - END, right
            else:
                x_lo, x_hi = gate_x[first + i] - PAIR_SD, gate_x[first + i]
            center = (x_lo + x_hi) / 2
            cuts(cell, "licon", center - 0.085, y + 0.12, center + 0.085, y + 7.88, space=0.19)
            # vss columns drop onto the p-tap below, the M1 drain climbs into the gate bar
            li_lo, li_hi = y + 0.04, y + 7.96
            if net == "vss":
                li_lo = y - TAP_GAP - TAP_W
            elif net == "ngate":
                li_hi = y + 8.55
            box(cell, "li", center - 0.125, li_lo, center + 0.125, li_hi)
            if net in ("nsrc", "pgate"):
                box(cell, "met1", center - 0.2, y + 0.04, center + 0.2, y + 7.96)
                cuts(cell, "mcon", center - 0.085, y + 0.12, center + 0.085, y + 7.88)
                low, high = BUS[net]
                cuts(cell, "via1", center - 0.075, y + low + 0.2, center + 0.075, y + high - 0.2)

    box(cell, "nsdm", PAIR_X0 - END - 0.125, y - 0.125, gate_x[-1] + GATE_L + END + 0.125, y + GATE_W + 0.125)

    # buses and their spine vias
    for net, (low, high) in BUS.items():
        start = 0.0 if PAIR_PIN_ROW[net] == row else PAIR_BUS_X0
        box(cell, "met2", start, y + low, PAIR_BUS_X1, y + high)
        cuts(cell, "via1", SPINE[net] + 0.1, y + low + 0.2, SPINE[net] + SPINE_W - 0.1, y + high - 0.2)


def draw_pair(cell):
    for row in range(len(PAIR_ROWS)):
        draw_pair_row(cell, row)

    # p-tap ladder to vss
    strips = [row_bottom(row) - TAP_GAP - TAP_W for row in range(len(PAIR_ROWS))] + [TOP_TAP]
    for y in strips:
        for layer in ("tap", "li"):
            box(cell, layer, RING_X0, y, RING_X1, y + TAP_W)
        box(cell, "psdm", RING_X0 - 0.125, y - 0.125, RING_X1 + 0.125, y + TAP_W + 0.125)
        cuts(cell, "licon", RING_X0 + 0.12, y + 0.12, RING_X1 - 0.12, y + 0.29, space=0.19)
    for x in (RING_X0, RING_X1 - TAP_W):
        for layer in ("tap", "li"):
            box(cell, layer, x, strips[0], x + TAP_W, strips[-1] + TAP_W)
        box(cell, "psdm", x - 0.125, strips[0] - 0.125, x + TAP_W + 0.125, strips[-1] + TAP_W + 0.125)
        for below, above in zip(strips, strips[1:]):
            cuts(cell, "licon", x + 0.12, below + TAP_W + 0.3, x + 0.29, above - 0.3, space=0.19)

    box(cell, "hvi", RING_X0 - HVI_MARGIN, strips[0] - HVI_MARGIN, RING_X1 + HVI_MARGIN, HVI_TOP)

    # spines joining the rows
    top = row_bottom(len(PAIR_ROWS) - 1)
    for net, x in SPINE.items():
        high = D0 + 9.25 if net == "ngate" else top + BUS[net][1]
        box(cell, "met1", x, PAIR_Y0 + BUS["nsrc"][0], x + SPINE_W, high)

    # vss pin on the left ring
    low, high = (snap(row_bottom(0) + edge) for edge in BUS["pgate"])
    box(cell, "met2", 0.0, low, RING_X0 + 0.55, high)
    box(cell, "met1", RING_X0 - 0.1, low + 0.2, RING_X0 + TAP_W + 0.1, high - 0.2)
    cuts(cell, "mcon", RING_X0 + 0.12, low + 0.3, RING_X0 + 0.29, high - 0.3)
    cuts(cell, "via1", RING_X0 + 0.13, low + 0.3, RING_X0 + 0.28, high - 0.3)
    return {"vss": ("met2", (0.0, low, PIN, high))}


def draw_pfet_head(cell, x, y0, y1):
    """Gate contacts on the poly left of a pfet diffusion that starts at x."""
    cuts(cell, "licon", x - 0.6, y0 + 0.3, x - 0.43, y1 - 0.3, space=0.19)
    cuts(cell, "mcon", x - 0.6, y0 + 0.3, x - 0.43, y1 - 0.3)
    box(cell, "li", x - 0.68, y0 + 0.22, x - 0.35, y1 - 0.22)
    box(cell, "npc", x - 0.7, y0 + 0.2, x - 0.33, y1 - 0.2)


def draw_long_pfet(cell, x, width, length):
    """One pfet across the start-up n-well, source below and drain above the gate."""
    top = D0 + length + 0.5
    box(cell, "diff", x, D0, x + width, top + 0.5)
    box(cell, "psdm", x - 0.125, D0 - 0.125, x + width + 0.125, top + 0.625)
    box(cell, "poly", x - 0.7, D0 + 0.5, x + width + 0.2, top)
    cuts(cell, "licon", x + 0.1, D0 + 0.165, x + width - 0.1, D0 + 0.335, space=0.19)
    cuts(cell, "licon", x + 0.1, top + 0.165, x + width - 0.1, top + 0.335, space=0.19)
    cuts(cell, "mcon", x + 0.1, top + 0.165, x + width - 0.1, top + 0.335)
    cuts(cell, "via1", x + 0.2, top + 0.175, x + width - 0.2, top + 0.325)
    box(cell, "li", x + 0.02, top + 0.085, x + width - 0.02, top + 0.415)
    box(cell, "met1", x, top, x + width, top + 0.5)
    draw_pfet_head(cell, x, D0 + 0.5, top)


def draw_startup(cell):
    # n-well and its tap, vdd on li
    tap_y = NW_Y0 + 0.3
    box(cell, "nwell", RING_X0 + 0.3, NW_Y0, X7 + 2.0, D0 + 11.5)
    box(cell, "tap", RING_X0 + 0.6, tap_y, X7 + 1.5, tap_y + TAP_W)
    box(cell, "nsdm", RING_X0 + 0.475, tap_y - 0.125, X7 + 1.625, tap_y + TAP_W + 0.125)
    cuts(cell, "licon", RING_X0 + 0.72, tap_y + 0.12, X7 + 1.38, tap_y + 0.29, space=0.19)
    box(cell, "li", 0.5, tap_y, X7 + 1.4, D0 + 0.415)

    # M6 charger
    draw_long_pfet(cell, X6, 35.0, 10.0)

    # M6 gate down to the pgate bus of the top row
    bus = row_bottom(len(PAIR_ROWS) - 1) + BUS["pgate"][0]
    box(cell, "met1", X6 - 0.75, bus + 0.2, X6 - 0.28, D0 + 10.28)
    cuts(cell, "via1", X6 - 0.59, bus + 0.2, X6 - 0.44, bus + 1.8)

    # M7 low-threshold pull-up
    draw_long_pfet(cell, X7, 1.0, 8.0)
    box(cell, "lvtn", X7 - 0.18, D0 + 0.32, X7 + 1.18, D0 + 8.68)
    box(cell, "met1", X7 - 0.75, D0 + 0.72, X7 - 0.28, D0 + 11.2)
    cuts(cell, "via1", X7 - 0.59, D0 + 10.3, X7 - 0.44, D0 + 11.0)

    # ngate from M7 to its spine, nkick across the top
    box(cell, "met2", X7, D0 + 8.25, SPINE["ngate"] + SPINE_W, D0 + 9.25)
    cuts(cell, "via1", SPINE["ngate"] + 0.1, D0 + 8.45, SPINE["ngate"] + SPINE_W - 0.1, D0 + 9.05)
    box(cell, "met2", 0.0, D0 + 10.0, ISLAND_X1, D0 + 12.0)

    # vdd pin
    box(cell, "met1", 0.5, tap_y, 2.0, D0 + 0.415)
    cuts(cell, "mcon", 0.6, tap_y + 0.1, 1.9, D0 + 0.315)
    cuts(cell, "via1", 0.6, tap_y + 0.1, 1.9, D0 + 0.315)
    center = snap((tap_y + D0 + 0.415) / 2)
    return {
        "vdd":   ("met2", box(cell, "met2", 0.0, center - PIN / 2, PIN, center + PIN / 2)),
        "nkick": ("met2", (0.0, snap(D0 + 10.0), PIN, snap(D0 + 12.0))),
    }


def draw_capacitor(cell):
    x1, y1 = CAP_X0 + CAP, CAP_Y0 + CAP
    box(cell, "capm", CAP_X0, CAP_Y0, x1, y1)
    box(cell, "met3", CAP_X0 - 0.14, CAP_Y0 - 0.14, x1 + 0.14, y1 + 0.14)     # capm.3
    box(cell, "met4", CAP_X0 + 0.1, CAP_Y0 + 0.1, x1 - 0.1, y1 - 0.1)
    cuts(cell, "via3", CAP_X0 + 0.165, CAP_Y0 + 0.165, x1 - 0.165, y1 - 0.165)  # capm.4

    # bottom plate down to the top p-tap strip
    tab_x0, tab_x1 = CAP_X0 + 3.5, CAP_X0 + 7.5
    box(cell, "met3", tab_x0, TOP_TAP - 0.15, tab_x1, CAP_Y0)
    box(cell, "met2", tab_x0, TOP_TAP - 0.15, tab_x1, TOP_TAP + 0.56)
    box(cell, "met1", tab_x0, TOP_TAP, tab_x1, TOP_TAP + TAP_W)
    cuts(cell, "mcon", tab_x0 + 0.2, TOP_TAP + 0.12, tab_x1 - 0.2, TOP_TAP + 0.29)
    cuts(cell, "via1", tab_x0 + 0.2, TOP_TAP + 0.13, tab_x1 - 0.2, TOP_TAP + 0.28)
    cuts(cell, "via2", tab_x0 + 0.2, TOP_TAP + 0.105, tab_x1 - 0.2, TOP_TAP + 0.305)

    # top plate out to a met3 island on the nkick line
    low, high = D0 + 10.0, D0 + 12.0
    box(cell, "met3", ISLAND_X0, low, ISLAND_X1, high)
    box(cell, "met4", ISLAND_X0 + 1.25, low, CAP_X0 + 0.5, high)
    cuts(cell, "via2", ISLAND_X0 + 0.15, low + 0.15, ISLAND_X0 + 1.2, high - 0.15)
    cuts(cell, "via3", ISLAND_X0 + 1.4, low + 0.15, ISLAND_X1 - 0.15, high - 0.15)


def draw_generator(library):
    cell = library.new_cell("ilmref_generator_group")
    pins = {}
    pins.update(draw_pair(cell))
    pins.update(draw_startup(cell))
    draw_capacitor(cell)
    for net, row in PAIR_PIN_ROW.items():
        low, high = BUS[net]
        y = row_bottom(row)
        pins[net] = ("met2", (0.0, snap(y + low), PIN, snap(y + high)))
    return cell, pins


# ---------------------------------------------------------------------------
# Trim group, added segments, switches and sign inverter
# ---------------------------------------------------------------------------

# Segments of 16, 8, 4 and 2 fingers in three rows of five pairs, point
# symmetric about the centre pair like the array
TRIM_PAIRS  = {"Mt3": 8, "Mt2": 4, "Mt1": 2, "Mt0": 1}
TRIM_ROWS   = ["bar", 0, "tie", 1, "bar", 2, "tie"]
TRIM_TRACKS = ["vdd", "nseg3", "nseg2", "nseg1", "nseg0"]
TRIM_BUS    = 2.5                   # bus pitch, one switch over each segment bus
TRIM_LEFT   = -3.0                  # pin edge, left of the n-well
TRIM_PIN_ROW = {"vdd": 0}

# small fets, w 0.42 l 1
SMALL_W  = 0.42
SMALL_L  = 1.0
SMALL_SD = 0.29                     # ad = as = 0.12 at w 0.42
SWITCH   = {"nseg3": "trim3", "nseg2": "trim2", "nseg1": "trim1", "nseg0": "trim0"}
TRIM_LINE = {"trim4": 2.5, "trim3": 6.0, "trim2": 9.5, "trim1": 13.0, "trim0": 16.5}   # met3, rising to the right


def draw_small_fet(cell, x, y, implant, contact=True):
    """One small fet on a horizontal diffusion, gate contact above it.
    Returns the centres of the left, gate and right contacts."""
    x1 = x + 2 * SMALL_SD + SMALL_L
    gate = x + SMALL_SD + SMALL_L / 2
    box(cell, "diff", x, y, x1, y + SMALL_W)
    box(cell, implant, x - 0.125, y - 0.125, x1 + 0.125, y + SMALL_W + 0.125)
    box(cell, "poly", x + SMALL_SD, y - ENDCAP, x + SMALL_SD + SMALL_L, y + SMALL_W + 0.47)
    for centre in (x + SMALL_SD / 2, x1 - SMALL_SD / 2):
        cut(cell, "licon", centre, y + SMALL_W / 2)
    head = y + SMALL_W + 0.305                  # licon.14 from the diffusion
    if contact:
        cut(cell, "licon", gate, head)
        box(cell, "npc", gate - 0.185, head - 0.185, gate + 0.185, head + 0.185)
        box(cell, "li", gate - 0.165, head - 0.1, gate + 0.165, head + 0.1)
        cut(cell, "mcon", gate, head)
        box(cell, "met1", gate - 0.16, head - 0.145, gate + 0.16, head + 0.145)
    return (x + SMALL_SD / 2, y + SMALL_W / 2), (gate, head), (x1 - SMALL_SD / 2, y + SMALL_W / 2)


def strip(cell, x, y0, y1):
    """li over contacts centred at x, from y0 to y1 (li.5 past the cut)."""
    box(cell, "li", x - 0.085, min(y0, y1) - 0.165, x + 0.085, max(y0, y1) + 0.165)


def gate_to_met3(cell, x, y, line):
    """Via stack from a gate contact at (x, y) down to a met3 line at the bottom."""
    box(cell, "met1", x - 0.16, y - 0.145, x + 0.16, y + 0.6)
    cut(cell, "via1", x, y + 0.4)
    box(cell, "met2", x - 0.16, y + 0.24, x + 0.16, y + 0.9)
    cut(cell, "via2", x, y + 0.68)
    box(cell, "met3", x - 0.2, line, x + 0.2, y + 0.9)


def draw_trim(library):
    cell = library.new_cell("ilmref_trim_group")
    plan = finger_plan(len(TRIM_ROWS) // 2, 5, TRIM_PAIRS, [])
    strap_x = TRIM_LEFT + 0.5
    row_y, bar_y = draw_pfet_rows(cell, plan, TRIM_ROWS, TRIM_TRACKS, strap_x)
    x1 = row_x1(len(plan[0]))
    top = max(row_y.values()) + FINGER_W + TIE
    pins, buses = draw_pfet_tracks(cell, plan, row_y, TRIM_TRACKS, x1 + 1.0, TRIM_BUS,
                                   TRIM_PIN_ROW, TRIM_LEFT)
    for net in SWITCH:
        pins[net] = ("met1", buses[net])

    # pgate spine joining the strap lines, pin on it
    box(cell, "met1", strap_x, min(bar_y) + BAR / 2 - 0.115, strap_x + BUS_W, max(bar_y) + BAR / 2 + 0.115)
    pgate = (3.0, 3.0 + PIN)
    cuts(cell, "via1", strap_x, pgate[0], strap_x + BUS_W, pgate[1], margin=0.085)
    pins["pgate"] = ("met2", box(cell, "met2", TRIM_LEFT, pgate[0], TRIM_LEFT + PIN, pgate[1]))

    # -----------------------------------------------------------------------
    # Sign inverter over the top tie, pfet in the well, nfet above it
    # -----------------------------------------------------------------------

    xi, yp = 1.0, top + 0.14
    yn = yp + 1.0                               # 0.4 from the well (diff/tap.10)
    box(cell, "nwell", xi - EDGE, top - EDGE, xi + 2 * SMALL_SD + SMALL_L + EDGE, yp + SMALL_W + EDGE)
    vdd, _, out = draw_small_fet(cell, xi, yp, "psdm", contact=False)
    vss, trim4, _ = draw_small_fet(cell, xi, yn, "nsdm")
    strip(cell, vdd[0], top - TIE + 0.39, vdd[1])               # source to the tie li
    strip(cell, out[0], out[1], yn + SMALL_W / 2)               # drains
    cut(cell, "mcon", out[0], yn + SMALL_W / 2)
    gate_to_met3(cell, *trim4, TRIM_LINE["trim4"])

    # -----------------------------------------------------------------------
    # Switches, source on vref, drain on the segment
    # -----------------------------------------------------------------------

    vref_y = yn + 1.6                           # met1 line over the gate stacks
    sites = {"nsign": xi + 3.0}
    sites.update({net: buses[net][0] + BUS_W / 2 - 2 * SMALL_SD - SMALL_L + SMALL_SD / 2 for net in SWITCH})
    gates, drains = {}, {}
    for net, x in sites.items():
        source, gates[net], drains[net] = draw_small_fet(cell, x, yn, "nsdm")
        strip(cell, source[0], source[1], vref_y + 0.2)
        cut(cell, "mcon", source[0], vref_y + 0.2)
        strip(cell, drains[net][0], drains[net][1] - 0.05, drains[net][1])
        cut(cell, "mcon", *drains[net])
    right = max(drains.values())[0] + 1.0

    # segment drains down to their buses, gates down to their trim lines
    for net, trim in SWITCH.items():
        dx, dy = drains[net]
        box(cell, "met1", dx - 0.13, buses[net][3] - 0.2, dx + 0.13, dy + 0.145)
        box(cell, "met1", buses[net][0], buses[net][3] - 0.2, buses[net][2], yn - 0.3)
        gate_to_met3(cell, *gates[net], TRIM_LINE[trim])
    for trim, y in TRIM_LINE.items():
        x = trim4[0] if trim == "trim4" else gates[next(n for n, t in SWITCH.items() if t == trim)][0]
        pins[trim] = ("met3", box(cell, "met3", x - 0.2, y, right, y + 1.0))

    # sign switch: trim4n from the inverter, nsign from the pin edge
    gx, gy = gates["nsign"]
    box(cell, "met1", out[0] - 0.13, yn + SMALL_W / 2 - 0.145, out[0] + 0.13, gy + 0.145)
    box(cell, "met1", out[0] - 0.13, gy - 0.145, gx + 0.16, gy + 0.145)
    dx, dy = drains["nsign"]
    line = (yp + 0.2 - 0.3, yp + 0.2 + 0.3)
    box(cell, "met1", dx - 0.13, line[0] + 0.1, dx + 0.13, dy + 0.145)
    cut(cell, "via1", dx, (line[0] + line[1]) / 2)
    box(cell, "met2", TRIM_LEFT, line[0], dx + 0.16, line[1])
    centre = (line[0] + line[1]) / 2
    pins["nsign"] = ("met2", box(cell, "met2", TRIM_LEFT, centre - PIN / 2, TRIM_LEFT + PIN, centre + PIN / 2))

    # vref line over the switches, pin at its left end
    box(cell, "met1", TRIM_LEFT + 0.2, vref_y, right, vref_y + 0.4)
    low = centre + PIN / 2 + 0.4
    box(cell, "met1", TRIM_LEFT + 0.2, low, TRIM_LEFT + PIN - 0.2, vref_y + 0.4)
    vias(cell, TRIM_LEFT + 0.2, low, TRIM_LEFT + PIN - 0.2, vref_y + 0.4)
    pins["vref"] = ("met2", box(cell, "met2", TRIM_LEFT, low, TRIM_LEFT + PIN, low + PIN))

    # p-tap over all, the inverter source up to it, vss pin at its left end
    tie_y = vref_y + 0.4 + 0.2
    draw_pfet_tie(cell, tie_y, TRIM_LEFT + 0.2, right, "psdm")
    strip(cell, vss[0], vss[1], tie_y + 0.39)
    low = low + PIN + 0.4
    box(cell, "met1", TRIM_LEFT + 0.2, tie_y + 0.355, TRIM_LEFT + PIN - 0.2, low + PIN)
    cuts(cell, "mcon", TRIM_LEFT + 0.2, tie_y + 0.385, TRIM_LEFT + PIN - 0.2, tie_y + 0.555)
    vias(cell, TRIM_LEFT + 0.2, low, TRIM_LEFT + PIN - 0.2, low + PIN)
    pins["vss"] = ("met2", box(cell, "met2", TRIM_LEFT, low, TRIM_LEFT + PIN, low + PIN))
    return cell, pins


# ---------------------------------------------------------------------------
# Top level
# ---------------------------------------------------------------------------

STRAP_W     = 1.0                   # met3, for about 2 uA
STRAP_SPACE = 0.4
CHANNEL_GAP = 0.5                   # channel edge to the groups
STACK_GAP   = 1.5                   # between stacked groups, at least

# channel track of each strapped net, from the pfet side; nets on one track
# hold disjoint spans
STRAP_TRACK = {"ngate": 0, "ia": 0, "vdd": 1, "nsign": 1, "nsrc": 2, "vss": 3, "pgate": 4, "vref": 5}
PORT_EDGE   = {"vdd": "bottom", "vss": "bottom", "vref": "top"}
RIGHT_PORTS = ["trim4", "trim3", "trim2", "trim1", "trim0", "vref_buf"]
PROBES      = ["pgate", "ngate", "nkick", "nsrc", "ia", "nb", "nsign", "nseg3", "nseg2", "nseg1", "nseg0",
               "ntail", "n1", "ncc"]


def draw_ilmref(library):
    top = library.new_cell("ilmref")
    pfets, pfet_pins = draw_pfets(library)
    core, core_pins = draw_core(library)
    generator, generator_pins = draw_generator(library)
    trim, trim_pins = draw_trim(library)

    # floorplan: pfets on the left, core over trim over generator on the
    # right, and the buffer across the bottom on both sides of the channel
    tracks = max(STRAP_TRACK.values()) + 1
    (px0, py0), (px1, py1) = pfets.bounding_box()
    (cx0, cy0), (cx1, cy1) = core.bounding_box()
    (gx0, gy0), (gx1, gy1) = generator.bounding_box()
    (tx0, ty0), (tx1, ty1) = trim.bounding_box()
    channel_x0 = px1 - px0 + CHANNEL_GAP
    right_x = channel_x0 + tracks * STRAP_W + (tracks - 1) * STRAP_SPACE + CHANNEL_GAP
    buffer, buffer_pins = draw_buffer(library, px1 - px0, right_x)
    (bx0, by0), (bx1, by1) = buffer.bounding_box()
    base = by1 + STACK_GAP
    trim_y = base + gy1 - gy0 + STACK_GAP
    height = base + max(py1 - py0, trim_y - base + ty1 - ty0 + STACK_GAP + cy1 - cy0)
    core_y = height - (cy1 - cy0)
    width = snap(max(right_x + max(cx1 - cx0, gx1 - gx0, tx1 - tx0), bx1))

    groups = []
    for cell, pins, x, y, (x0, y0) in ((buffer, buffer_pins, 0.0, 0.0, (0.0, 0.0)),
                                       (pfets, pfet_pins, 0.0, base, (px0, py0)),
                                       (generator, generator_pins, right_x, base, (gx0, gy0)),
                                       (trim, trim_pins, right_x, trim_y, (tx0, ty0)),
                                       (core, core_pins, right_x, core_y, (cx0, cy0))):
        dx, dy = snap(x - x0), snap(y - y0)
        top.add(gdstk.Reference(cell, (dx, dy)))
        groups.append(placed(pins, dx, dy))

    # met2 stubs from the pins, via2 onto one met3 strap per net
    straps = {}
    for net, track in STRAP_TRACK.items():
        sx0 = channel_x0 + track * (STRAP_W + STRAP_SPACE)
        sx1 = sx0 + STRAP_W
        spans = []
        for pins in groups:
            if net not in pins:
                continue
            _, (x0, y0, x1, y1) = pins[net]
            box(top, "met2", min(x0, sx0), y0, max(x1, sx1), y1)
            spans.append([y0, y1])

        # stubs of one net may overlap on the strap, so their vias are merged
        spans.sort()
        merged = spans[:1]
        for y0, y1 in spans[1:]:
            if y0 <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], y1)
            else:
                merged.append([y0, y1])
        for y0, y1 in merged:
            cuts(top, "via2", sx0, y0, sx1, y1, margin=0.1)
        low, high = merged[0][0], merged[-1][1]
        if PORT_EDGE.get(net) == "bottom":
            low = 0.0
        elif PORT_EDGE.get(net) == "top":
            high = height
        straps[net] = box(top, "met3", sx0, low, sx1, high)
    for net, other in ((net, other) for net in straps for other in straps if net < other):
        if STRAP_TRACK[net] == STRAP_TRACK[other]:
            assert straps[net][3] + STRAP_SPACE <= straps[other][1] or straps[other][3] + STRAP_SPACE <= straps[net][1]

    # ports at the cell edge
    number = LAYERS["met3"][0]
    for net, edge in PORT_EDGE.items():
        x0, y0, x1, y1 = straps[net]
        y0, y1 = (y0, y0 + STRAP_W) if edge == "bottom" else (y1 - STRAP_W, y1)
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=PIN_SHAPE))
        top.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=LABEL))

    # trim lines and vref_buf out to the right edge
    for net in RIGHT_PORTS:
        _, (x0, y0, x1, y1) = next(pins[net] for pins in groups if net in pins)
        box(top, "met3", x1 - STRAP_W, y0, width, y1)
        top.add(gdstk.rectangle((width - STRAP_W, y0), (width, y1), layer=number, datatype=PIN_SHAPE))
        top.add(gdstk.Label(net, (snap(width - STRAP_W / 2), snap((y0 + y1) / 2)), layer=number, texttype=LABEL))

    # probe labels, on the strap or else on the group pin
    for net in PROBES:
        if net in straps:
            layer, (x0, y0, x1, y1) = "met3", straps[net]
        else:
            layer, (x0, y0, x1, y1) = next(pins[net] for pins in groups if net in pins)
        top.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                            layer=LAYERS[layer][0], texttype=LABEL))
    return top


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ilmref.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw_ilmref(library)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"ilmref  {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
