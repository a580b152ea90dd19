# ---------------------------------------------------------------------------
# ilmref_buffer.py    layout of the vref buffer, below the reference
# ---------------------------------------------------------------------------
from drawing import PIN, TAP_W, box, contacts, cut, cuts, tap_contacts

# ---------------------------------------------------------------------------
# Common sizes
# ---------------------------------------------------------------------------

SD       = 0.29                     # thin-oxide diffusion between gates
ENDCAP   = 0.13
EDGE     = 0.18                     # n-well around diffusion and tap
TAP_GAP  = 0.30                     # thin-oxide diffusion to tap
BAR      = 0.85                     # gate strap section beside a row
LINE     = 0.5                      # met1 lines across the channel
BUS_W    = 0.6
BUS_STEP = 1.0

# ---------------------------------------------------------------------------
# Input pair, right of the channel
# ---------------------------------------------------------------------------

PAIR_L     = 4.0
PAIR_W     = 18.75
PAIR_ROWS  = 4
PAIR_SLOTS = 10                     # drain-sharing pairs per row, checkerboard
PAIR_GATE  = {"inp": "vref", "inn": "vref_buf"}
PAIR_DRAIN = {"inp": "n1", "inn": "nmir"}
PAIR_TRACK = {"ntail": 3.0, "n1": 8.0, "nmir": 13.0}   # above the row bottom
TRACK_H    = 0.6

# ---------------------------------------------------------------------------
# Mirror load, left of the channel, thick oxide
# ---------------------------------------------------------------------------

LOAD_L     = 8.0
LOAD_W     = 25.0
LOAD_SD    = 1.0
LOAD_SLOTS = 8
LOAD_GAP   = 0.40                   # mvndiff to mvpsd 0.37
LOAD_HEAD  = 0.75                   # diffusion to tap past a dummy gate head
LOAD_STRAP = 1.2                    # diffusion to tap past a gate strap
VSS_Y      = 5.0
LOAD_DRAIN = {"la": "nmir", "lb": "n1"}
LOAD_TRACK = {"nmir": 10.0, "n1": 14.0}
HVI_MARGIN = 0.2

# ---------------------------------------------------------------------------
# Output stage, Rz and Cc over the load
# ---------------------------------------------------------------------------

OUT_W    = 10.0
OUT_X0   = 72.0
STRIP_Y  = 60.0                     # diffusion bottom of the output stage
TAIL_X0  = 150.0
SRC_X0   = 173.74
BIAS_W   = 25.0

RZ_W     = 0.35
RZ_L     = 50.0
RZ_GAP   = 0.48
RZ_HEAD  = 2.16
RZ_X0    = 12.0
RZ_Y0    = 58.0

CC       = 50.0
CC_X0    = 3.0
CC_Y0    = 2.2
ISLAND   = (CC_X0 + 2.0, CC_Y0 + CC + 1.4, CC_X0 + 5.0, CC_Y0 + CC + 3.8)

# met1 lines across the channel, from the bottom
CROSSING = ["nmir", "n1", "ntail", "vref_buf"]


def crossing_y(net):
    return 0.3 + CROSSING.index(net) * BUS_STEP


def via_stack(cell, x, y, top):
    """Cuts from met1 up to top (met2 or met3) at one point."""
    cut(cell, "via1", x, y)
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    if top == "met3":
        cut(cell, "via2", x, y)
        box(cell, "met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def strip(cell, x, y0, y1, li=None, metal=True, half=0.085):
    """Contacts down a diffusion strip centred at x, li optionally run on to other ends."""
    low, high = li or (y0, y1)
    box(cell, "li", x - half, low, x + half, high)
    cuts(cell, "licon", x - 0.085, y0 + 0.08, x + 0.085, y1 - 0.08)
    if metal:
        cuts(cell, "mcon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)
        box(cell, "met1", x - half - 0.045, y0, x + half + 0.045, y1)


def track_via(cell, x, bottom):
    cut(cell, "via1", x, bottom + TRACK_H / 2)


def tap_strip(cell, x0, y0, x1, y1, implant):
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "li", x0, y0, x1, y1)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    tap_contacts(cell, x0, y0, x1, y1)


def gate_bar(cell, x0, x1, y, centres):
    """Poly strap from x0 to x1 at y, contacted at the centres, met1 over it."""
    box(cell, "poly", x0, y, x1, y + 0.38)
    mid = y + 0.19
    box(cell, "npc", min(centres) - 0.185, mid - 0.185, max(centres) + 0.185, mid + 0.185)
    box(cell, "li", min(centres) - 0.165, mid - 0.085, max(centres) + 0.165, mid + 0.085)
    box(cell, "met1", min(centres) - 0.145, mid - 0.115, max(centres) + 0.145, mid + 0.115)
    for x in centres:
        cut(cell, "licon", x, mid)
        cut(cell, "mcon", x, mid)
    return mid


def thin_row(cell, x, y, length, width, count):
    """Diffusion of count gates of one length; returns gate and region centres."""
    pitch = length + SD
    box(cell, "diff", x, y, x + SD + count * pitch, y + width)
    gates = [x + SD + k * pitch + length / 2 for k in range(count)]
    regions = [x + SD / 2 + i * pitch for i in range(count + 1)]
    return gates, regions


# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------

def pair_device(row, slot):
    return "inp" if (row + slot) % 2 == 0 else "inn"


def draw_pair(cell, x0, pins, vdd):
    """Four rows of ten pairs in an n-well on vdd, inp gates strapped to
    a spine on the left and inn gates to one on the right."""
    buses = {"ntail": x0 + 1.0, "n1": x0 + 2.0, "nmir": x0 + 3.0}
    spine = {"inp": x0 + 4.0}
    well_x0 = x0 + 5.0
    tap_x0 = well_x0 + EDGE
    diff_x0 = tap_x0 + TAP_W + TAP_GAP
    gates = 2 * PAIR_SLOTS + 2
    diff_x1 = diff_x0 + SD + gates * (PAIR_L + SD)
    tap_x1 = diff_x1 + TAP_GAP + TAP_W
    well_x1 = tap_x1 + EDGE
    spine["inn"] = well_x1 + 0.4

    well_y0 = 4.0
    tap_y0 = well_y0 + EDGE
    first = tap_y0 + TAP_W + TAP_GAP + BAR
    row_pitch = PAIR_W + 2 * BAR + 2 * TAP_GAP + TAP_W
    last_top = first + (PAIR_ROWS - 1) * row_pitch + PAIR_W
    tap_y1 = last_top + BAR + TAP_GAP + TAP_W
    well_y1 = tap_y1 + EDGE

    # n-well and its tap ring
    box(cell, "nwell", well_x0, well_y0, well_x1, well_y1)
    tap_strip(cell, tap_x0, tap_y0, tap_x1, tap_y0 + TAP_W, "nsdm")
    tap_strip(cell, tap_x0, tap_y1 - TAP_W, tap_x1, tap_y1, "nsdm")
    tap_strip(cell, tap_x0, tap_y0 + TAP_W, tap_x0 + TAP_W, tap_y1 - TAP_W, "nsdm")
    tap_strip(cell, tap_x1 - TAP_W, tap_y0 + TAP_W, tap_x1, tap_y1 - TAP_W, "nsdm")

    bar_lines = {"inp": [], "inn": []}
    track_ends = {net: [] for net in PAIR_TRACK}
    for row in range(PAIR_ROWS):
        y = first + row * row_pitch
        top = y + PAIR_W
        gate_x, region_x = thin_row(cell, diff_x0, y, PAIR_L, PAIR_W, gates)
        box(cell, "psdm", diff_x0 - 0.125, y - 0.125, diff_x1 + 0.125, top + 0.125)
        if row < PAIR_ROWS - 1:
            tie = top + BAR + TAP_GAP
            tap_strip(cell, tap_x0 + TAP_W, tie, tap_x1 - TAP_W, tie + TAP_W, "nsdm")
        down, up = ("inp", "inn") if row % 2 == 0 else ("inn", "inp")
        owner = [None] + [pair_device(row, k // 2) for k in range(2 * PAIR_SLOTS)] + [None]

        # gates: each device down to its own strap, dummies contacted below
        for x, name in zip(gate_x, owner):
            low = y - BAR + 0.13 if name in (down, None) else y - ENDCAP
            high = top + BAR - 0.13 if name not in (down, None) else top + ENDCAP
            box(cell, "poly", x - PAIR_L / 2, low, x + PAIR_L / 2, high)
        bar_x0, bar_x1 = gate_x[1] - PAIR_L / 2, gate_x[-2] + PAIR_L / 2
        for name, bar_y in ((down, y - BAR + 0.13), (up, top + BAR - 0.51)):
            centres = [x for x, n in zip(gate_x, owner) if n == name]
            mid = gate_bar(cell, bar_x0, bar_x1, bar_y, centres)
            bar_lines[name].append((mid, centres))

        # dummies to the outer diffusions
        mid = y - BAR + 0.32
        for gate, region in ((gate_x[0], region_x[0]), (gate_x[-1], region_x[-1])):
            cut(cell, "licon", gate, mid)
            box(cell, "npc", gate - 0.185, mid - 0.185, gate + 0.185, mid + 0.185)
            box(cell, "li", min(gate, region) - 0.165, mid - 0.085, max(gate, region) + 0.165, mid + 0.085)

        # sources and drains onto the row tracks
        nets = ["ntail" if i % 2 or i in (0, gates) else PAIR_DRAIN[owner[i]] for i in range(gates + 1)]
        for i, (x, net) in enumerate(zip(region_x, nets)):
            li = (mid - 0.085, top) if i in (0, len(region_x) - 1) else None
            strip(cell, x, y, top, li)
            track_via(cell, x, y + PAIR_TRACK[net])
            track_ends[net].append(x)
        for net, bottom in PAIR_TRACK.items():
            box(cell, "met2", buses[net], y + bottom, max(track_ends[net]) + 0.2, y + bottom + TRACK_H)
            cut(cell, "via1", buses[net] + BUS_W / 2, y + bottom + TRACK_H / 2)
            track_ends[net] = []

    # gate straps out to their spines
    for name, lines in bar_lines.items():
        for mid, centres in lines:
            if name == "inp":
                box(cell, "met1", spine["inp"], mid - 0.115, max(centres) + 0.145, mid + 0.115)
            else:
                box(cell, "met1", min(centres) - 0.145, mid - 0.115, spine["inn"] + BUS_W, mid + 0.115)
    top_line = max(mid for lines in bar_lines.values() for mid, _ in lines) + 0.115

    # well tap on the left of the ring up to the vdd line from the channel
    box(cell, "met2", x0, vdd - 0.3, tap_x0 + TAP_W, vdd + 0.3)
    box(cell, "met1", tap_x0, vdd - 0.3, tap_x0 + TAP_W, vdd + 0.3)
    contacts(cell, tap_x0, vdd - 0.3, tap_x0 + TAP_W, vdd + 0.3)
    cut(cell, "via1", tap_x0 + TAP_W / 2, vdd)

    # buses down to the lines from the channel, vref pin on the inp spine
    row_top = first + (PAIR_ROWS - 1) * row_pitch
    for net, x in buses.items():
        box(cell, "met1", x, crossing_y(net), x + BUS_W, row_top + PAIR_TRACK[net] + TRACK_H)
        box(cell, "met1", x0 - 0.5, crossing_y(net), x + BUS_W, crossing_y(net) + LINE)
    vref = (4.4, 4.4 + PIN)
    box(cell, "met1", spine["inp"], vref[0], spine["inp"] + BUS_W, top_line)
    cuts(cell, "via1", spine["inp"], vref[0], spine["inp"] + BUS_W, vref[1], margin=0.085)
    box(cell, "met2", x0, vref[0], spine["inp"] + BUS_W, vref[1])
    pins["vref"] = ("met2", (x0, vref[0], x0 + PIN, vref[1]))

    # vref_buf up to met3 at the channel, across to the inn spine and out to the edge
    y = crossing_y("vref_buf") + LINE / 2
    box(cell, "met1", x0 - 0.5, y - LINE / 2, x0 + 0.6, y + LINE / 2)
    via_stack(cell, x0 + 0.3, y, "met3")
    box(cell, "met1", spine["inn"], y - 0.16, spine["inn"] + BUS_W, top_line)
    via_stack(cell, spine["inn"] + BUS_W / 2, y, "met3")
    right = spine["inn"] + BUS_W + 0.5
    box(cell, "met3", x0 + 0.1, y - 0.5, right, y + 0.5)
    pins["vref_buf"] = ("met3", (right - 1.0, y - 0.5, right, y + 0.5))
    return well_y1


# ---------------------------------------------------------------------------
# Mirror load
# ---------------------------------------------------------------------------

def draw_load(cell, buses):
    """Two rows of eight pairs, checkerboard, each row strapped on its outer
    side. The p-tap between the rows takes the sources and the dummies."""
    ring_x0 = ring_y0 = HVI_MARGIN
    diff_x0 = ring_x0 + TAP_W + LOAD_GAP
    gates = 2 * LOAD_SLOTS + 2
    pitch = LOAD_L + LOAD_SD
    diff_x1 = diff_x0 + LOAD_SD + gates * pitch
    ring_x1 = diff_x1 + LOAD_GAP + TAP_W
    rows = [ring_y0 + TAP_W + LOAD_STRAP]
    middle = rows[0] + LOAD_W + LOAD_HEAD
    rows.append(middle + TAP_W + LOAD_HEAD)
    ring_y1 = rows[1] + LOAD_W + LOAD_STRAP + TAP_W

    # p-tap ring, tap between the rows and the thick-oxide marker
    for x0, y0, x1, y1 in ((ring_x0, ring_y0, ring_x1, ring_y0 + TAP_W),
                           (ring_x0 + TAP_W, middle, ring_x1 - TAP_W, middle + TAP_W),
                           (ring_x0, ring_y1 - TAP_W, ring_x1, ring_y1),
                           (ring_x0, ring_y0 + TAP_W, ring_x0 + TAP_W, ring_y1 - TAP_W),
                           (ring_x1 - TAP_W, ring_y0 + TAP_W, ring_x1, ring_y1 - TAP_W)):
        tap_strip(cell, x0, y0, x1, y1, "psdm")
    box(cell, "hvi", ring_x0 - HVI_MARGIN, ring_y0 - HVI_MARGIN, ring_x1 + HVI_MARGIN, ring_y1 + HVI_MARGIN)

    gate_x = [diff_x0 + LOAD_SD + k * pitch for k in range(gates)]
    region_x = [diff_x0 + LOAD_SD / 2 + i * pitch for i in range(gates + 1)]
    centres = [x + LOAD_L / 2 for x in gate_x[1:-1]]
    for row, y in enumerate(rows):
        top = y + LOAD_W
        inner = row == 0
        box(cell, "diff", diff_x0, y, diff_x1, top)
        box(cell, "nsdm", diff_x0 - 0.125, y - 0.125, diff_x1 + 0.125, top + 0.125)

        # strap on the outer side, met1 over it to the nmir bus (diode)
        strap = (y - 0.8, y - 0.2) if inner else (top + 0.2, top + 0.8)
        mid = (strap[0] + strap[1]) / 2
        box(cell, "poly", gate_x[1], strap[0], gate_x[-2] + LOAD_L, strap[1])
        box(cell, "npc", centres[0] - 0.185, mid - 0.185, centres[-1] + 0.185, mid + 0.185)
        box(cell, "li", centres[0] - 0.165, mid - 0.085, centres[-1] + 0.165, mid + 0.085)
        for x in centres:
            cut(cell, "licon", x, mid)
            cut(cell, "mcon", x, mid)
        box(cell, "met1", centres[0] - 0.145, mid - 0.115, buses["nmir"] + BUS_W, mid + 0.115)

        # real gates into the strap, dummies with a head towards the middle tap
        for k, x in enumerate(gate_x):
            if 0 < k < gates - 1:
                low, high = (strap[0], top + 0.2) if inner else (y - 0.2, strap[1])
                box(cell, "poly", x, low, x + LOAD_L, high)
                continue
            low, high = (y - 0.2, top + 0.55) if inner else (y - 0.55, top + 0.2)
            box(cell, "poly", x, low, x + LOAD_L, high)
            head = top + 0.385 if inner else y - 0.385
            cut(cell, "licon", x + LOAD_L / 2, head)
            box(cell, "npc", x + LOAD_L / 2 - 0.185, head - 0.185, x + LOAD_L / 2 + 0.185, head + 0.185)
            low, high = (head - 0.165, middle + TAP_W) if inner else (middle, head + 0.165)
            box(cell, "li", x + LOAD_L / 2 - 0.125, low, x + LOAD_L / 2 + 0.125, high)

        # sources onto the middle tap, drains up to their tracks
        ends = {net: [] for net in LOAD_TRACK}
        for i, x in enumerate(region_x):
            if i % 2 or i in (0, gates):
                li = (y + 0.04, middle + TAP_W) if inner else (middle, top - 0.04)
                strip(cell, x, y, top, li, metal=False, half=0.125)
                continue
            net = LOAD_DRAIN["la" if (row + (i - 2) // 2) % 2 == 0 else "lb"]
            strip(cell, x, y, top, (y + 0.04, top - 0.04), half=0.125)
            track_via(cell, x, y + LOAD_TRACK[net])
            ends[net].append(x)
        for net, bottom in LOAD_TRACK.items():
            box(cell, "met2", min(ends[net]) - 0.2, y + bottom, buses[net] + BUS_W, y + bottom + TRACK_H)
            cut(cell, "via1", buses[net] + BUS_W / 2, y + bottom + TRACK_H / 2)

    # vss from the right side of the ring
    low = VSS_Y
    box(cell, "met1", ring_x1 - TAP_W, low, ring_x1, low + PIN)
    cuts(cell, "mcon", ring_x1 - TAP_W, low, ring_x1, low + PIN, margin=0.12)
    cuts(cell, "via1", ring_x1 - TAP_W, low, ring_x1, low + PIN, margin=0.13)
    return ring_x1, ring_y1, mid + 0.115


# ---------------------------------------------------------------------------
# Whole buffer
# ---------------------------------------------------------------------------

def draw_buffer(library, left_x1, right_x0):
    """Load, output stage, Rz and Cc left of the channel (x up to left_x1),
    the input pair right of it (from right_x0). Met1 lines cross the channel."""
    cell = library.new_cell("ilmref_buffer_group")
    pins = {}
    pin_x = left_x1 - PIN
    buses = {net: pin_x - 0.6 - (len(CROSSING) - CROSSING.index(net)) * BUS_STEP for net in CROSSING}

    # -----------------------------------------------------------------------
    # Load and pins
    # -----------------------------------------------------------------------

    ring_x1, ring_y1, nmir_top = draw_load(cell, buses)
    box(cell, "met2", ring_x1 - TAP_W, VSS_Y, left_x1, VSS_Y + PIN)
    pins["vss"] = ("met2", (pin_x, VSS_Y, left_x1, VSS_Y + PIN))

    # -----------------------------------------------------------------------
    # Output nfet, gate strap below, sources up to a p-tap
    # -----------------------------------------------------------------------

    gate_x, region_x = thin_row(cell, OUT_X0, STRIP_Y, 1.0, OUT_W, 12)
    top = STRIP_Y + OUT_W
    out_x1 = region_x[-1] + SD / 2
    box(cell, "nsdm", OUT_X0 - 0.125, STRIP_Y - 0.125, out_x1 + 0.125, top + 0.125)
    for x in gate_x:
        box(cell, "poly", x - 0.5, STRIP_Y - 0.72, x + 0.5, top + ENDCAP)
    out_gate = gate_bar(cell, gate_x[0] - 0.5, gate_x[-1] + 0.5, STRIP_Y - 0.72, gate_x)
    tap_y = top + TAP_GAP
    tap_strip(cell, OUT_X0, tap_y, out_x1, tap_y + TAP_W, "psdm")
    for i, x in enumerate(region_x):
        if i % 2 == 0:
            strip(cell, x, STRIP_Y, top, (STRIP_Y + 0.04, tap_y + TAP_W), metal=False)
        else:
            strip(cell, x, STRIP_Y, top)
            track_via(cell, x, 64.0)
    out_drains = region_x[1]

    # its p-tap down to the load ring on met1
    x = OUT_X0 - 1.5
    box(cell, "li", x, tap_y, OUT_X0 + 0.5, tap_y + TAP_W)
    box(cell, "met1", x, ring_y1 - TAP_W, x + 0.4, tap_y + TAP_W)
    cuts(cell, "mcon", x, tap_y, x + 0.4, tap_y + TAP_W, margin=0.06)
    box(cell, "li", x, ring_y1 - TAP_W, x + 0.4, ring_y1)
    cuts(cell, "mcon", x, ring_y1 - TAP_W, x + 0.4, ring_y1, margin=0.06)

    # -----------------------------------------------------------------------
    # Tail and output source in a vdd n-well, gates on one strap above
    # -----------------------------------------------------------------------

    top = STRIP_Y + BIAS_W
    tail_gates, tail_regions = thin_row(cell, TAIL_X0, STRIP_Y, 4.0, BIAS_W, 5)
    src_gates, src_regions = thin_row(cell, SRC_X0, STRIP_Y, 1.0, BIAS_W, 12)
    well_x1 = src_regions[-1] + SD / 2 + EDGE
    tap_y = STRIP_Y - TAP_GAP - TAP_W
    upper = top + 0.72 + TAP_GAP
    box(cell, "nwell", TAIL_X0 - EDGE, tap_y - EDGE, well_x1, upper + TAP_W + EDGE)
    box(cell, "psdm", TAIL_X0 - 0.125, STRIP_Y - 0.125, well_x1 - EDGE + 0.125, top + 0.125)
    tap_strip(cell, TAIL_X0, tap_y, well_x1 - EDGE, tap_y + TAP_W, "nsdm")
    tap_strip(cell, TAIL_X0, upper, well_x1 - EDGE, upper + TAP_W, "nsdm")
    for centres, length in ((tail_gates, 4.0), (src_gates, 1.0)):
        for x in centres:
            box(cell, "poly", x - length / 2, STRIP_Y - ENDCAP, x + length / 2, top + 0.72)
    pgate = gate_bar(cell, tail_gates[0] - 2.0, src_gates[-1] + 0.5, top + 0.34, tail_gates + src_gates)
    for regions, drain in ((tail_regions, ("ntail", 66.0)), (src_regions, ("vref_buf", 64.0))):
        for i, x in enumerate(regions):
            if i % 2 == 0:
                strip(cell, x, STRIP_Y, top, (tap_y, top - 0.04), metal=False)
            else:
                strip(cell, x, STRIP_Y, top)
                track_via(cell, x, drain[1])

    # bias tracks and pins
    box(cell, "met2", tail_regions[1] - 0.2, 66.0, buses["ntail"] + BUS_W, 66.0 + TRACK_H)
    cut(cell, "via1", buses["ntail"] + BUS_W / 2, 66.0 + TRACK_H / 2)
    box(cell, "met2", out_drains - 0.2, 64.0, buses["vref_buf"] + BUS_W, 64.0 + TRACK_H)
    cut(cell, "via1", buses["vref_buf"] + BUS_W / 2, 64.0 + TRACK_H / 2)
    box(cell, "met1", src_gates[-1] - 0.115, pgate - 0.115, pin_x + 0.6, pgate + 0.115)
    box(cell, "met1", pin_x + 0.1, pgate - 0.3, pin_x + 0.6, pgate + 0.3)
    cut(cell, "via1", pin_x + 0.35, pgate)
    pins["pgate"] = ("met2", box(cell, "met2", pin_x, pgate - PIN / 2, left_x1, pgate + PIN / 2))
    vdd = tap_y + TAP_W / 2
    x = well_x1 - EDGE - 0.6
    cuts(cell, "mcon", x, tap_y, x + 0.5, tap_y + TAP_W, margin=0.06)
    box(cell, "met1", x, tap_y, x + 0.5, tap_y + TAP_W)
    cut(cell, "via1", x + 0.25, vdd)
    box(cell, "met2", x, vdd - 0.3, right_x0, vdd + 0.3)
    pins["vdd"] = ("met2", box(cell, "met2", pin_x, vdd - PIN / 2, left_x1, vdd + PIN / 2))

    # -----------------------------------------------------------------------
    # Rz, four units folded, n1 and ncc at the left heads
    # -----------------------------------------------------------------------

    pitch = RZ_W + RZ_GAP
    x1 = RZ_X0 + 2 * RZ_HEAD + RZ_L
    heads = {"left": (RZ_X0, RZ_X0 + RZ_HEAD), "right": (x1 - RZ_HEAD, x1)}
    for unit in range(4):
        y = RZ_Y0 + unit * pitch
        box(cell, "poly", RZ_X0, y, x1, y + RZ_W)
        box(cell, "polyres", RZ_X0 + RZ_HEAD, y, x1 - RZ_HEAD, y + RZ_W)
        for hx0, hx1 in heads.values():
            box(cell, "li", hx0, y, hx1, y + RZ_W)
            box(cell, "licon", hx0 + 0.08, y + 0.08, hx1 - 0.08, y + RZ_W - 0.08)
    y1 = RZ_Y0 + 3 * pitch + RZ_W
    box(cell, "urpm", RZ_X0 - 0.2, RZ_Y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box(cell, "npc", RZ_X0 - 0.095, RZ_Y0 - 0.095, x1 + 0.095, y1 + 0.095)
    box(cell, "psdm", RZ_X0 - 0.11, RZ_Y0 - 0.11, x1 + 0.11, y1 + 0.11)
    for side, unit in (("right", 0), ("left", 1), ("right", 2)):
        hx0, hx1 = heads[side]
        box(cell, "li", hx0, RZ_Y0 + unit * pitch, hx1, RZ_Y0 + (unit + 1) * pitch + RZ_W)

    hx0, hx1 = heads["left"]
    ends = {}
    for net, unit in (("n1", 0), ("ncc", 3)):
        y = RZ_Y0 + unit * pitch
        box(cell, "met1", hx0, y, hx1, y + RZ_W)
        cuts(cell, "mcon", hx0, y, hx1, y + RZ_W, margin=0.06)
        cut(cell, "via1", hx0 + 0.5, y + RZ_W / 2)
        ends[net] = y + RZ_W / 2

    # n1 along the bottom to the output gate and its bus
    y = ends["n1"]
    box(cell, "met2", hx0 + 0.2, y - 0.3, buses["n1"] + BUS_W, y + 0.3)
    cut(cell, "via1", buses["n1"] + BUS_W / 2, y)
    box(cell, "met1", gate_x[0] - 0.3, y - 0.3, gate_x[0] + 0.3, out_gate + 0.115)
    cut(cell, "via1", gate_x[0], y)
    pins["n1"] = ("met2", (hx0 + 0.2, y - 0.3, hx0 + 2.2, y + 0.3))

    # -----------------------------------------------------------------------
    # Cc over the load, met3 plate on vref_buf, met4 plate on ncc
    # -----------------------------------------------------------------------

    cx1, cy1 = CC_X0 + CC, CC_Y0 + CC
    box(cell, "capm", CC_X0, CC_Y0, cx1, cy1)
    box(cell, "met3", CC_X0 - 0.14, CC_Y0 - 0.14, cx1 + 0.14, cy1 + 0.14)
    box(cell, "met4", CC_X0 + 0.1, CC_Y0 + 0.1, cx1 - 0.1, cy1 - 0.1)
    cuts(cell, "via3", CC_X0 + 0.165, CC_Y0 + 0.165, cx1 - 0.165, cy1 - 0.165)

    # bottom plate across the load to the vref_buf bus
    low = 20.0
    bus = buses["vref_buf"] + BUS_W / 2
    box(cell, "met3", cx1, low, bus + 0.3, low + 1.0)
    cuts(cell, "via2", bus - 0.3, low, bus + 0.3, low + 1.0, margin=0.1)
    box(cell, "met2", bus - 0.3, low, bus + 0.3, low + 1.0)
    cuts(cell, "via1", bus - 0.3, low, bus + 0.3, low + 1.0, margin=0.1)

    # top plate up to a met3 island, met2 on to the ncc head
    ix0, iy0, ix1, iy1 = ISLAND
    box(cell, "met3", ix0, iy0, ix1, iy1)
    box(cell, "met4", ix0, cy1 - 1.0, ix1, iy1)
    cuts(cell, "via3", ix0, iy0 + 1.3, ix1, iy1, margin=0.1)
    cuts(cell, "via2", ix0, iy0, ix1, iy0 + 1.1, margin=0.1)
    box(cell, "met2", ix0, iy0, ix1, iy0 + 1.1)
    y = ends["ncc"]
    box(cell, "met2", ix0, iy0, ix0 + 0.6, y + 0.3)
    box(cell, "met2", ix0, y - 0.3, hx0 + 0.8, y + 0.3)
    pins["ncc"] = ("met2", (ix0, iy0, ix1, iy0 + 1.1))

    # -----------------------------------------------------------------------
    # Buses at the channel, lines across it, the pair beyond
    # -----------------------------------------------------------------------

    reach = {"nmir": nmir_top, "n1": ends["n1"] + 0.3, "ntail": 66.0 + TRACK_H,
             "vref_buf": 64.0 + TRACK_H}
    for net, x in buses.items():
        y = crossing_y(net)
        box(cell, "met1", x, y, x + BUS_W, max(reach[net], y + LINE))
        box(cell, "met1", x, y, right_x0 - 0.5, y + LINE)
    pins["ntail"] = ("met1", (left_x1 + 0.5, crossing_y("ntail"), right_x0 - 1.0, crossing_y("ntail") + LINE))
    draw_pair(cell, right_x0, pins, vdd)
    return cell, pins
