"""Layout of the siamesebiquad opamp on SKY130, drawn in plain klayout.db rectangles."""

import math
import pathlib
import sys

import klayout.db as db

# Schematic sizes from spice/opamp.spice: (w, l) in um, totals for one side
BIAS = (40, 0.5)             # xmbias, four 10 um fingers like the sources it mirrors to
WEAK = (200, 0.5)            # xmw
PB_DIODE = (160, 0.5)        # xmpb, sixteen 10 um fingers like the tails
MIRROR = (4, 2)              # xmnb; xmnm is two of it
TAIL = (1920, 0.5)           # xmtail
CM_TAIL = (329.6, 0.5)       # xmcmtaila, xmcmtailb, 32 fingers of 10.3 um
OUTPUT_SOURCE = (500, 0.5)   # xmsrc[pn]
PAIR = (1600, 0.15)          # xmin[pn]
BLEED = (2, 0.5)             # xmbleed[pn]
CASCODE = (200, 0.3)         # xmcas[pn]
LOAD = (11, 1.0)             # one unit of xmload[pn], xmcmdiode, xmcmdummy
LOAD_UNITS = 3
PB_RISER = -60.5             # x of the pb riser, clear of the nb riser at -63
LOAD_SLOT = 9.45             # row pitch of a load unit less 1 um, for the risers above it
OUTPUT = (200, 0.25)         # xmout[pn]
CM_PAIR = (160, 0.15)        # xmcma, xmcmb, 32 fingers of 5 um
RW_LENGTH = 46.04            # xrw
RDEG_LENGTH, RDEG_COUNT = 14.0, 3   # xrdeg[pn]0 to 2; xrdegd, xrdegu are one each
RZ_LENGTH = 3.13             # xrz[pn]
RAVG_LENGTH = 433            # xravg[pn]
RCM_LENGTH = 6.0             # xrcma, xrcmb
CCM = 12.1                   # xccm[pn]
MILLER_FIXED = 19.22         # miller_cap xf1, xf2
MILLER_FIXED_COUNT = 2
MILLER_UNIT = 4.07           # miller_cap xu*
MILLER_UNITS = (1, 2, 4, 8, 16)
SWITCH = (0.8, 1.6, 3.2, 6.4, 12.8)  # miller_cap xs0 to xs4
SWITCH_N = 0.5               # xn*
SWITCH_P = 1.0               # xp*
SWITCH_L = 0.15

# Drawing choices
FINGER = 10.0
CM_FINGER = 5.0
RAVG_SEGMENTS = 10
RCM_SEGMENTS = 1
RW_SEGMENTS = 2
LOAD_ORDER = "pnndpupn"      # loads of d1p and d1n, the cmfb diode and its dummy, left to right
if LOAD_ORDER.count("p") != LOAD_UNITS or LOAD_ORDER.count("n") != LOAD_UNITS:
    raise ValueError("LOAD_ORDER must hold LOAD_UNITS loads a side")

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

GRID = 0.005

# Cut size, spacing and metal enclosure
CUTS = {
    "via1": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085),
    "via3": (0.20, 0.20, 0.09),
}
METALS = ["met1", "met2", "met3", "met4"]

# Transistor geometry
SD = 0.29                # contact column between gates: licon 0.17 and 0.06 to each gate
ENDCAP = 0.13
STRAP_GAP = 0.2          # diffusion to gate strap poly
STRAP = 0.33             # strap poly height, licon 0.17 with 0.08 above and below
COLUMN = 0.26            # met1 on a contact column, wide enough for via1
SOURCE_BAR = (-1.0, -0.6)
DUMMY_CONTACT = -0.45    # lower edge of the dummy gate licon, 0.235 below a p+ diffusion
TAP = 0.41               # tap strip height, licon 0.17 with 0.12 on each side
IMPLANT = 0.125
NWELL = 0.18
WELL_GAP = 1.8           # diffusions in wells on different nets, 1.27 between the wells

# res_high_po, w = 1.41
RES_WIDTH = 1.41
RES_HEAD = 2.0           # slot licon length
RES_SPACE = 0.6


def snap(value):
    return math.floor(value / GRID + 0.5) * GRID


def box(cell, layer, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(shape)
    return shape


def count(length, size, space):
    return max(1, int((length - size) / (size + space) + 1e-9) + 1)


def cut_array(cell, layer, x1, y1, x2, y2, size, space):
    """Centred array of square cuts inside a rectangle."""
    columns, rows = count(x2 - x1, size, space), count(y2 - y1, size, space)
    pitch = size + space
    x0 = snap((x1 + x2 - columns * pitch + space) / 2)
    y0 = snap((y1 + y2 - rows * pitch + space) / 2)
    for i in range(columns):
        for j in range(rows):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return x0, y0, x0 + columns * pitch - space, y0 + rows * pitch - space


def via_stack(cell, x1, y1, x2, y2, bottom="met1", top="met2"):
    """Metal on every level from bottom to top over the rectangle, with cuts between."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        box(cell, METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        size, space, enclosure = CUTS[f"via{level + 1}"]
        cut_array(cell, f"via{level + 1}", x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure, size, space)
    return db.DBox(x1, y1, x2, y2)


def label(cell, text, x, y, layer="met1"):
    cell.shapes(cell.layout().layer(*LAYERS[f"{layer}_label"])).insert(db.DText(text, x, y))


def bar_met1(cell, x1, y1, x2, y2):
    """Horizontal met1 bar, lengthened about its centre to the 0.083 um2 minimum area."""
    half = max(x2 - x1, 0.09 / (y2 - y1)) / 2
    middle = (x1 + x2) / 2
    return box(cell, "met1", middle - half, y1, middle + half, y2)


# Taps

def tap(cell, x, y, length, implant="psdm"):
    """Tap strip from (x, y) along x, contacted up to a met1 bar; psdm for a ptap, nsdm for an ntap."""
    box(cell, "tap", x, y, x + length, y + TAP)
    box(cell, implant, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + TAP + IMPLANT)
    row = y + 0.12
    lx1, _, lx2, _ = cut_array(cell, "licon", x + 0.12, row, x + length - 0.12, row + 0.17, 0.17, 0.17)
    box(cell, "li", lx1 - 0.08, row, lx2 + 0.08, row + 0.17)
    mx1, _, mx2, _ = cut_array(cell, "mcon", lx1, row, lx2, row + 0.17, 0.17, 0.19)
    return bar_met1(cell, mx1 - 0.06, row - 0.03, mx2 + 0.06, row + 0.2)


def ptap(cell, x, y, length):
    return tap(cell, x, y, length, "psdm")


def ntap(cell, x, y, length):
    return tap(cell, x, y, length, "nsdm")


# Transistors

def fet(cell, kind, w, l, fingers, x=0.0, y=0.0, gate="g", drain="d", source="s", body=None, dummy=None, roles=False, tie=True):
    """Finger array with shared diffusion, lower left corner of the diffusion at (x, y).

    Returns {net: [(layer, DBox), ...]}: gate on a met1 bar above the array, source on a met1 bar
    below it, drain on a met2 bar across it, and for a pfet the ntap above the gate. Nets with the
    same name are joined here. A dummy shares the outer source column, so LVS drops it only when
    its net is the source's. A body on the source is strapped to it at the right unless tie=False.
    With roles=True the same shapes come back keyed by terminal instead.
    """
    bars = {}
    by_role = {}

    def bar(net, layer, shape, role=None):
        bars.setdefault(net, []).append((layer, shape))
        if role:
            by_role[role] = (layer, shape)

    ends = 1 if dummy else 0
    if ends and fingers % 2:
        raise ValueError("dummies need an even number of fingers, so that both ends are sources")
    total = fingers + 2 * ends
    pitch = l + SD
    length = total * pitch + SD

    def column(j):
        return x + j * pitch + SD / 2

    def gate_left(i):
        return x + SD + i * pitch

    # diffusion and implant
    box(cell, "diff", x, y, x + length, y + w)
    implant = "nsdm" if kind == "nfet" else "psdm"
    box(cell, implant, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)

    # contact columns
    licons = count(w - 0.12, 0.17, 0.17)
    span = licons * 0.34 - 0.17
    lo, hi = y + (w - span) / 2, y + (w + span) / 2
    mcons = count(span, 0.17, 0.19)
    mspan = mcons * 0.36 - 0.19
    mlo, mhi = y + (w - mspan) / 2, y + (w + mspan) / 2
    half = max(mspan / 2 + 0.06, 0.165)
    clo, chi = y + w / 2 - half, y + w / 2 + half
    sources, drains = [], []
    for j in range(total + 1):
        cx = column(j)
        cut_array(cell, "licon", cx - 0.085, lo, cx + 0.085, hi, 0.17, 0.17)
        bottom = y + DUMMY_CONTACT if ends and j in (0, total) else lo - 0.08
        box(cell, "li", cx - 0.085, bottom, cx + 0.085, hi + 0.08)
        cut_array(cell, "mcon", cx - 0.085, mlo, cx + 0.085, mhi, 0.17, 0.19)
        if ends and j in (0, total):
            net = dummy
        elif (j - ends) % 2 == 0:
            net = source
        else:
            net = drain
        if net == drain:
            box(cell, "met1", cx - COLUMN / 2, clo, cx + COLUMN / 2, chi)
            drains.append(cx)
        else:
            box(cell, "met1", cx - COLUMN / 2, y + SOURCE_BAR[1], cx + COLUMN / 2, chi)
            if net == source:
                sources.append(cx)
    if ends and dummy == source:
        sources = [column(0), *sources, column(total)]
    elif ends:
        for j in (0, total):
            cx = column(j)
            bar(dummy, "met1", box(cell, "met1", cx - COLUMN / 2, y + SOURCE_BAR[0], cx + COLUMN / 2, y + SOURCE_BAR[1]))

    # source bar
    source_bar = box(cell, "met1", sources[0] - COLUMN / 2, y + SOURCE_BAR[0], sources[-1] + COLUMN / 2, y + SOURCE_BAR[1])
    bar(source, "met1", source_bar, "source")

    # drain bar on met2
    for cx in drains:
        _, vlo, _, vhi = cut_array(cell, "via1", cx - 0.075, clo + 0.085, cx + 0.075, chi - 0.085, 0.15, 0.17)
    bar(drain, "met2", box(cell, "met2", drains[0] - COLUMN / 2, vlo - 0.085, drains[-1] + COLUMN / 2, vhi + 0.085), "drain")

    # gates and strap
    first, last = gate_left(ends) + l / 2, gate_left(ends + fingers - 1) + l / 2
    strap = y + w + STRAP_GAP
    for i in range(ends, ends + fingers):
        box(cell, "poly", gate_left(i), y - ENDCAP, gate_left(i) + l, strap)
    box(cell, "poly", first - 0.135, strap, last + 0.135, strap + STRAP)
    row = strap + 0.08
    for i in range(ends, ends + fingers):
        cx = gate_left(i) + l / 2
        box(cell, "licon", cx - 0.085, row, cx + 0.085, row + 0.17)
        box(cell, "mcon", cx - 0.085, row, cx + 0.085, row + 0.17)
    box(cell, "npc", first - 0.185, row - 0.1, last + 0.185, row + 0.27)
    box(cell, "li", first - 0.165, row, last + 0.165, row + 0.17)
    gate_bar = bar_met1(cell, first - 0.145, row - 0.03, last + 0.145, row + 0.2)
    bar(gate, "met1", gate_bar, "gate")

    # dummy gates, contacted below the diffusion and tied to the outer column on li
    dummies = ((0, 0), (total - 1, total)) if ends else ()
    for i, outer in dummies:
        cx = gate_left(i) + l / 2
        pad = y + DUMMY_CONTACT
        box(cell, "poly", gate_left(i), pad - 0.08, gate_left(i) + l, y + w + ENDCAP)
        box(cell, "poly", cx - 0.135, pad - 0.08, cx + 0.135, pad + 0.25)
        box(cell, "licon", cx - 0.085, pad, cx + 0.085, pad + 0.17)
        box(cell, "npc", cx - 0.185, pad - 0.1, cx + 0.185, pad + 0.27)
        box(cell, "li", min(cx, column(outer)) - 0.165, pad, max(cx, column(outer)) + 0.165, pad + 0.17)

    # nwell and body tap
    if kind == "pfet":
        tap_y = row + 0.2 + 0.3
        body_bar = ntap(cell, x, tap_y, length)
        box(cell, "nwell", x - NWELL, y - NWELL, x + length + NWELL, tap_y + TAP + NWELL)
        if body == source and tie:
            side = x + length + NWELL + 0.3
            box(cell, "met1", body_bar.right, body_bar.bottom, side + 0.3, body_bar.top)
            box(cell, "met1", source_bar.right, source_bar.bottom, side + 0.3, source_bar.top)
            box(cell, "met1", side, source_bar.bottom, side + 0.3, body_bar.top)
        bar(body, "met1", body_bar, "body")
    return by_role if roles else bars


# res_high_po

def resistor(cell, length, segments=1, x=0.0, y=0.0, parallel=False):
    """Segments of res_high_po, w = 1.41, side by side from (x, y), joined in series or in parallel.

    Each body is `length` long between its head contacts. Returns {"a": DBox, "b": DBox} on met1.
    """
    pitch = RES_WIDTH + RES_SPACE
    heads = []
    for k in range(segments):
        x1 = x + k * pitch
        x2 = x1 + RES_WIDTH
        top = y + length
        box(cell, "poly_res", x1, y, x2, top)
        box(cell, "poly", x1, y - RES_HEAD - 0.08, x2, top + RES_HEAD + 0.08)
        ends = []
        for start, sign in ((y, -1), (top, 1)):
            outer = start + sign * RES_HEAD
            xc = x1 + RES_WIDTH / 2
            box(cell, "licon", xc - 0.45, start, xc - 0.26, outer)
            box(cell, "licon", xc + 0.26, start, xc + 0.45, outer)
            box(cell, "li", x1, start - sign * 0.08, x2, outer + sign * 0.08)
            cut_array(cell, "mcon", x1 + 0.08, min(start, outer), x2 - 0.08, max(start, outer), 0.17, 0.19)
            ends.append(box(cell, "met1", x1 + 0.05, start - sign * 0.055, x2 - 0.05, outer + sign * 0.05))
        heads.append(ends)
    x2 = x + (segments - 1) * pitch + RES_WIDTH
    y1, y2 = y - RES_HEAD - 0.08, y + length + RES_HEAD + 0.08
    box(cell, "psdm", x - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box(cell, "npc", x - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    box(cell, "rpm", x - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)

    # joins between heads
    if parallel:
        for side in (0, 1):
            box(cell, "met1", heads[0][side].left, heads[0][side].bottom, heads[-1][side].right, heads[0][side].top)
        return {"a": heads[0][0], "b": heads[0][1]}
    for k in range(segments - 1):
        side = 1 - k % 2
        box(cell, "met1", heads[k][side].left, heads[k][side].bottom, heads[k + 1][side].right, heads[k][side].top)
    return {"a": heads[0][0], "b": heads[-1][0 if segments % 2 == 0 else 1]}


# cap_mim_m3_1

def mim(cell, w, l, x=0.0, y=0.0):
    """MIM capacitor of w x l with its capm corner at (x, y).

    The met3 bottom plate reaches 1.5 um past the left edge for a via2 to met2, and the top plate
    is met4 over via3 held 0.14 inside the capm. Returns {"top": met4 DBox, "bottom": met3 tab}.
    Take the top plate down at least 1.34 um from the capm, because Magic flags closer met3.
    """
    box(cell, "capm", x, y, x + w, y + l)
    box(cell, "met3", x - 1.64, y - 0.14, x + w + 0.14, y + l + 0.14)
    cut_array(cell, "via3", x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14, 0.2, 0.2)
    top = box(cell, "met4", x + 0.075, y + 0.075, x + w - 0.075, y + l - 0.075)
    return {"top": top, "bottom": db.DBox(x - 1.64, y - 0.14, x - 0.14, y + l + 0.14)}



# Wiring: met3 runs vertically, met4 horizontally, met1 and met2 stay inside the devices



def riser(cell, net, x, stops, width=0.5):
    """met3 at x through every (y, layer) stop, with a via stack to that layer at each."""
    ys = [y for y, _ in stops]
    shape = box(cell, "met3", x - width / 2, min(ys) - 0.25, x + width / 2, max(ys) + 0.25)
    for y, layer in stops:
        if layer == "met4":
            via_stack(cell, x - 0.25, y - 0.25, x + 0.25, y + 0.25, "met3", "met4")
        elif layer != "met3":
            via_stack(cell, x - 0.25, y - 0.25, x + 0.25, y + 0.25, layer, "met3")
    return shape


def trunk(cell, net, y, x1, x2, width=0.5):
    shape = box(cell, "met4", min(x1, x2) - 0.25, y - width / 2, max(x1, x2) + 0.25, y + width / 2)
    return shape


def at(terminal):
    layer, shape = terminal
    return shape.center().y, layer


def split(total, finger=FINGER):
    """Finger width and an even finger count for a total width."""
    count = max(2, 2 * round(total / finger / 2))
    return snap(total / count), count


def span(l, fingers):
    """Diffusion length of a finger array with a dummy at each end."""
    return (fingers + 2) * (l + SD) + SD


def column(x, j, l):
    """x of contact column j of a finger array whose diffusion starts at x; odd columns are sources."""
    return x + j * (l + SD) + SD / 2


def extend(cell, terminal, x):
    """Lengthen a met1 bar sideways so that it reaches a riser at x."""
    _, shape = terminal
    return box(cell, "met1", min(shape.left, x - 0.25), shape.bottom, max(shape.right, x + 0.25), shape.top)


# Miller capacitor with its switches, drawn once and placed twice

PLATE = 0.14             # met3 around a capm
PLATE_GAP = 1.2          # between bottom plates of different nets
UNIT_GAP = 0.84
MILLER_COLUMNS = {4: 4, 3: 2, 2: 1, 1: 1, 0: 1}


def miller_columns():
    """Left and right capm edges of each bit block, local x."""
    pitch = MILLER_UNIT + UNIT_GAP
    cursor = MILLER_FIXED_COUNT * (MILLER_FIXED + UNIT_GAP) - UNIT_GAP + 2 * PLATE + PLATE_GAP
    blocks = {}
    for bit in (4, 3, 2, 1, 0):
        right = cursor + MILLER_COLUMNS[bit] * pitch - UNIT_GAP
        blocks[bit] = (cursor, right)
        cursor = right + 2 * PLATE + PLATE_GAP
    return blocks


MILLER_TRUNKS = {"x": MILLER_FIXED + 1.78}
MILLER_ROWS = {"ground": MILLER_TRUNKS["x"] + 0.6, "xs": MILLER_TRUNKS["x"] + 2.5}
MILLER_ROWS["between"] = MILLER_ROWS["xs"] + max(SWITCH) + 1.1
MILLER_ROWS["xn"] = MILLER_ROWS["xs"] + max(SWITCH) + 3.6
MILLER_ROWS["xp"] = MILLER_ROWS["xn"] + SWITCH_N + 2.6
MILLER_TRUNKS["out"] = MILLER_ROWS["xp"] + SWITCH_P + 2.34
MILLER_TRUNKS["vdd"] = MILLER_TRUNKS["out"] + 0.9
MILLER_TRUNKS["vss"] = MILLER_TRUNKS["out"] + 1.8
MILLER_TRUNKS.update({f"b{bit}": MILLER_TRUNKS["out"] + 9.9 - 1.8 * bit for bit in range(5)})
MILLER_TRUNKS.update({f"b{bit}b": MILLER_TRUNKS["out"] + 10.8 - 1.8 * bit for bit in range(5)})
MILLER_EDGE = snap(sum(miller_columns()[0]) / 2 + 4.0)  # inner edge, local x


def miller(layout):
    """One miller_cap: fixed plate, five bits of unit plates and their switches.

    Local nets are "out" (top plates), "x" (fixed bottom plate), "plateN", bit gates, vdd and vss.
    Returns the cell and the top of each bit's plate tab in local coordinates.
    """
    cell = layout.create_cell("miller")
    pitch = MILLER_UNIT + UNIT_GAP

    # fixed plates on one bottom plate
    size = MILLER_FIXED
    width = MILLER_FIXED_COUNT * (size + UNIT_GAP) - UNIT_GAP
    for i in range(MILLER_FIXED_COUNT):
        x = i * (size + UNIT_GAP)
        box(cell, "capm", x, 0, x + size, size)
        cut_array(cell, "via3", x + 0.14, 0.14, x + size - 0.14, size - 0.14, 0.2, 0.2)
    box(cell, "met4", 0.075, 0.075, width - 0.075, size - 0.075)
    box(cell, "met3", -PLATE, -PLATE, width + PLATE, size + PLATE)
    box(cell, "met3", 1.0, size, width - 1.0, MILLER_TRUNKS["x"] + 0.25)
    via_stack(cell, width / 2 - 0.25, MILLER_TRUNKS["x"] - 0.25, width / 2 + 0.25, MILLER_TRUNKS["x"] + 0.25, "met3", "met4")

    # unit plates, one column block a bit
    tabs = {}
    for bit, (cursor, right) in miller_columns().items():
        columns = MILLER_COLUMNS[bit]
        rows = MILLER_UNITS[bit] // columns
        top = rows * pitch - UNIT_GAP
        for i in range(columns):
            for j in range(rows):
                x, y = cursor + i * pitch, j * pitch
                box(cell, "capm", x, y, x + MILLER_UNIT, y + MILLER_UNIT)
                cut_array(cell, "via3", x + 0.14, y + 0.14, x + MILLER_UNIT - 0.14, y + MILLER_UNIT - 0.14, 0.2, 0.2)
        box(cell, "met4", cursor + 0.075, 0.075, right - 0.075, top - 0.075)
        box(cell, "met3", cursor - PLATE, -PLATE, right + PLATE, top + PLATE)
        tabs[bit] = (snap((cursor + right) / 2), top + PLATE)

    # top plates joined along the bottom, and out to the riser
    box(cell, "met4", -2.25, 0.075, miller_columns()[0][1] - 0.075, 2.0)
    riser(cell, "out", -2.0, [(1.0, "met4"), (MILLER_TRUNKS["out"], "met4")])

    # switches, drain column on the tab
    ys, yn, yp = MILLER_ROWS["xs"], MILLER_ROWS["xn"], MILLER_ROWS["xp"]
    for bit in range(5):
        x, bottom = tabs[bit]
        plate = f"plate{bit}"
        left = x - 0.585
        xs = fet(cell, "nfet", SWITCH[bit], SWITCH_L, 1, left, ys, gate=f"b{bit}", drain=plate, source="x", roles=True)
        xn = fet(cell, "nfet", SWITCH_N, SWITCH_L, 1, left, yn, gate=f"b{bit}b", drain=plate, source="out", roles=True)
        xp = fet(cell, "pfet", SWITCH_P, SWITCH_L, 1, left, yp, gate=f"b{bit}", drain=plate, source="out", body="vdd", roles=True)
        top = at(xp["drain"])[0]
        tab = box(cell, "met3", x - 0.3, bottom, x + 0.3, top + 0.25)
        for device in (xs, xn, xp):
            y = at(device["drain"])[0]
            via_stack(cell, x - 0.25, y - 0.25, x + 0.25, y + 0.25, "met2", "met3")
        for device in (xs, xp):
            extend(cell, device["gate"], x - 1.1)
        extend(cell, xn["gate"], x - 2.0)
        for device in (xs, xn, xp):
            extend(cell, device["source"], x + 1.0)
        riser(cell, f"b{bit}", x - 1.1, [at(xs["gate"]), at(xp["gate"]), (MILLER_TRUNKS[f"b{bit}"], "met4")])
        riser(cell, f"b{bit}b", x - 2.0, [at(xn["gate"]), (MILLER_TRUNKS[f"b{bit}b"], "met4")])
        riser(cell, "x", x + 1.0, [at(xs["source"]), (MILLER_TRUNKS["x"], "met4")])
        riser(cell, "out", x + 1.0, [at(xn["source"]), at(xp["source"]), (MILLER_TRUNKS["out"], "met4")])
    first_x, last_x = tabs[4][0], tabs[0][0]

    # substrate taps, the second between the nfet rows so that every n diffusion is within 15 um of one
    stops = [(MILLER_TRUNKS["vss"], "met4")]
    for row in ("ground", "between"):
        ground = ptap(cell, first_x - 7.0, MILLER_ROWS[row], MILLER_EDGE - 0.75 - first_x + 7.0)
        stops.append((ground.center().y, "met1"))
    riser(cell, "vss", MILLER_EDGE - 1.25, stops)
    well_tap = yp + SWITCH_P + 0.78
    box(cell, "met1", first_x - 0.585, well_tap + 0.09, MILLER_EDGE, well_tap + 0.32)
    box(cell, "nwell", first_x - 0.585 - NWELL, yp - NWELL, last_x + 0.145 + 0.13 + NWELL, well_tap + TAP + NWELL)
    riser(cell, "vdd", MILLER_EDGE - 0.25, [(well_tap + 0.205, "met1"), (MILLER_TRUNKS["vdd"], "met4")])

    trunk(cell, "x", MILLER_TRUNKS["x"], 1.0, last_x + 1.9)
    trunk(cell, "out", MILLER_TRUNKS["out"], -2.0, last_x + 1.0)
    return cell, tabs


# Floor plan, bottom to top; the cell is mirrored about x = 0 with the p side on the left

UNDER = MILLER_TRUNKS["b0b"] + 1.7
Y_R = UNDER + 9.5         # resistor bodies
R_TOP = Y_R + max(RAVG_LENGTH / RAVG_SEGMENTS, RCM_LENGTH / RCM_SEGMENTS, RDEG_LENGTH, RW_LENGTH / RW_SEGMENTS) + RES_HEAD + 0.08
Y_N = snap(R_TOP + 6.62)  # nfet row
Y_C = Y_N + 16.0          # pair cascodes and common-mode pair
Y_P = Y_N + 33.5          # input pair
Y_T = Y_N + 50.5          # tail, pb diode and bleeds
Y_S = Y_T + 13.5          # error-amplifier tails and the devices on ib
MILLER_X = -18.0 - MILLER_EDGE  # local origin of the p side Miller capacitor

TRACKS = {
    # under the resistors
    "outp_r": UNDER, "outn_r": UNDER + 1.0, "avg": UNDER + 2.0, "cmsc_r": UNDER + 3.0, "vdd_r": UNDER + 4.0,
    # between resistors and nfets
    "outp": Y_N - 10.5, "outn": Y_N - 9.5, "d1p": Y_N - 8.5, "d1n": Y_N - 7.5,
    "degp": Y_N - 6.5, "degn": Y_N - 5.5, "degd": Y_N - 4.5, "degu": Y_N - 3.5,
    # between nfets and cascodes
    "cmfb": Y_C - 4.5, "cmdum": Y_C - 3.5, "cmsa": Y_C - 2.5, "cmsb": Y_C - 1.5,
    # between cascodes and pair
    "avg_c": Y_P - 5.9, "vcm": Y_P - 5.0, "c1p": Y_P - 3.2, "c1n": Y_P - 2.3, "tail": Y_P - 1.4,
    # between pair and current sources
    "ib": Y_T - 5.0, "inp": Y_T - 4.1, "inn": Y_T - 3.2, "pb": Y_T - 2.3, "nb": Y_T - 1.4, "ws": Y_T - 0.5,
}


def interleaved(cell, length, segments, x, y):
    """Two series chains of res_high_po segments, alternating; returns the end heads of each chain."""
    pitch = RES_WIDTH + RES_SPACE
    heads = [resistor(cell, length, 1, x + i * pitch, y) for i in range(2 * segments)]
    x2 = x + (2 * segments - 1) * pitch + RES_WIDTH
    y1, y2 = y - RES_HEAD - 0.08, y + length + RES_HEAD + 0.08
    box(cell, "psdm", x - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box(cell, "npc", x - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    box(cell, "rpm", x - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    ends = []
    for chain in (0, 1):
        mine = heads[chain::2]
        for k in range(segments - 1):
            side = "b" if k % 2 == 0 else "a"
            if side == "b":
                band = (y + length + 1.6, y + length + 2.0) if chain == 0 else (y + length + 0.05, y + length + 0.45)
            else:
                band = (y - 2.0, y - 1.6) if chain == 0 else (y - 0.45, y - 0.05)
            one, two = mine[k][side], mine[k + 1][side]
            for head in (one, two):
                via_stack(cell, head.left + 0.05, band[0], head.right - 0.05, band[1], "met1", "met2")
            box(cell, "met2", one.left + 0.05, band[0], two.right - 0.05, band[1])
        ends.append((mine[0]["a"], mine[-1]["a" if segments % 2 == 0 else "b"]))
    return ends


def strap(cell, drain, bar):
    """Diode connection: met2 from the middle drain column up to the gate bar."""
    x, y = drain.center().x, bar.center().y
    box(cell, "met2", x - 0.15, drain.center().y, x + 0.15, y + 0.25)
    via_stack(cell, x - 0.25, y - 0.25, x + 0.25, y + 0.25, "met1", "met2")


def head_stop(head):
    """Riser stop in the middle of a resistor head, clear of the chain jumpers."""
    return (head.bottom + head.top) / 2, "met1"


def pfet_row(cell, y, devices, centre=None):
    """Arrays in one well on vdd, tops level at y + FINGER, placed outward from x = 0 with 1 um gaps.

    Each device is (name, w, fingers, l, gate, drain, source), and a net given as a pair is the p
    side's and the n side's. The centre device, if any, sits alone on the axis with sign 0. The
    vdd sources meet on a rail below the row and the taps on a bar above it.
    Returns {(name, sign): (x, length, terminals)}, the rail and the tap bar.
    """
    placed = {}

    def place(name, w, fingers, l, gate, drain, source, x, sign):
        nets = [net[sign > 0] if isinstance(net, tuple) else net for net in (gate, drain, source)]
        device = fet(cell, "pfet", w, l, fingers, x, y + FINGER - w, gate=nets[0], drain=nets[1], source=nets[2],
                     body="vdd", dummy=nets[2], roles=True, tie=False)
        placed[name, sign] = (x, span(l, fingers), device)

    edge = -0.5
    if centre:
        length = span(centre[3], centre[2])
        place(*centre, -length / 2, 0)
        edge = length / 2
    rail_edge = edge
    for name, w, fingers, l, gate, drain, source in devices:
        length = span(l, fingers)
        for sign in (-1, 1):
            place(name, w, fingers, l, gate, drain, source, -edge - 1.0 - length if sign < 0 else edge + 1.0, sign)
        edge += 1.0 + length
        if source == "vdd":
            rail_edge = edge

    # rail, tap bar and well
    # The rail reaches at least 0.3 um below a 10 um array's source bar, so that a riser's via
    # lies inside it and leaves no met1 slot beside the source columns.
    lowest = y + FINGER - max(device[1] for device in [centre] + devices if device)
    rail = box(cell, "met1", -rail_edge, min(lowest, y - 0.3) + SOURCE_BAR[0], rail_edge, y + SOURCE_BAR[1])
    tap = placed[next(iter(placed))][2]["body"][1]
    tap_bar = box(cell, "met1", -edge, tap.bottom, edge, tap.top)
    box(cell, "nwell", -edge - NWELL, lowest - NWELL, edge + NWELL, tap.top + 0.12 + NWELL)
    return placed, rail, tap_bar


def main(path="build/layout/opamp.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("opamp")

    # Miller capacitors, mirrored
    cell, tabs = miller(layout)
    sides = {
        "p": db.DTrans(db.DVector(MILLER_X, 0)),
        "n": db.DTrans(db.DTrans.M90, db.DVector(-MILLER_X, 0)),
    }
    for side, trans in sides.items():
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
    bit_reach = -(MILLER_X + tabs[4][0] - 2.0)
    miller_d1 = -(MILLER_X + tabs[0][0] + 1.9)  # beyond the bit 0 switches, where the x trunk ends
    for bit in range(5):
        for name in (f"b{bit}", f"b{bit}b"):
            trunk(top, name, MILLER_TRUNKS[name], -bit_reach, bit_reach)
            label(top, name, 0, MILLER_TRUNKS[name], "met4")
    trunk(top, "vss", MILLER_TRUNKS["vss"], -50.5, 50.5)
    trunk(top, "vdd", MILLER_TRUNKS["vdd"], -64.0, 64.0)

    # common-mode capacitors, one bottom plate on avg
    half = 0.54
    box(top, "met3", -half - CCM - PLATE, -PLATE, half + CCM + PLATE, CCM + PLATE)
    for sign, net in ((-1, "outp"), (1, "outn")):
        x1, x2 = sorted((sign * half, sign * (half + CCM)))
        box(top, "capm", x1, 0, x2, CCM)
        cut_array(top, "via3", x1 + 0.14, 0.14, x2 - 0.14, CCM - 0.14, 0.2, 0.2)
        box(top, "met4", x1 + 0.075, 0.075, x2 - 0.075, CCM - 0.075)
        box(top, "met4", sign * 15.75, CCM / 2 - 1.0, sign * (half + CCM - 0.075), CCM / 2 + 1.0)
        riser(top, net, sign * 15.5, [(CCM / 2, "met4"), (TRACKS[f"{net}_r"], "met4")])
    riser(top, "avg", 0, [(CCM / 2, "met3"), (TRACKS["avg"], "met4")], width=0.6)

    # resistors
    ground = ptap(top, -53.5, Y_R - 4.0, 107.0)
    y_ground = ground.center().y
    ends = interleaved(top, RAVG_LENGTH / RAVG_SEGMENTS, RAVG_SEGMENTS, -19.8, Y_R)
    (outp_end, avg_p), (avg_n, outn_end) = ends
    for head, net, track in ((outp_end, "outp", "outp_r"), (avg_p, "avg", "avg"), (avg_n, "avg", "avg"), (outn_end, "outn", "outn_r")):
        riser(top, net, head.center().x, [head_stop(head), (TRACKS[track], "met4")])
    trunk(top, "outp", TRACKS["outp_r"], -45.6, -15.5)
    trunk(top, "outn", TRACKS["outn_r"], 15.5, 45.6)
    trunk(top, "avg", TRACKS["avg"], avg_n.center().x, avg_p.center().x)
    for sign, side in ((-1, "p"), (1, "n")):
        def x_of(left, width):
            return left if sign < 0 else -left - width

        width_cm = RCM_SEGMENTS * (RES_WIDTH + RES_SPACE) - RES_SPACE
        cm = resistor(top, RCM_LENGTH / RCM_SEGMENTS, RCM_SEGMENTS, x_of(-29.24, width_cm), Y_R)
        outer, inner_head = cm["a"], cm["b"]
        riser(top, "cmsc", outer.center().x, [head_stop(outer), (TRACKS["cmsc_r"], "met4")])
        riser(top, f"cms{'a' if sign < 0 else 'b'}", inner_head.center().x, [head_stop(inner_head), (TRACKS[f"cms{'a' if sign < 0 else 'b'}"], "met4")])

        one = RES_WIDTH
        unit = resistor(top, RDEG_LENGTH, 1, x_of(-32.65, one), Y_R)
        name = "degd" if sign < 0 else "degu"
        riser(top, name, unit["b"].center().x, [head_stop(unit["b"]), (TRACKS[name], "met4")])
        box(top, "met1", unit["a"].left, y_ground, unit["a"].right, unit["a"].bottom + 0.1)

        width_deg = RDEG_COUNT * (RES_WIDTH + RES_SPACE) - RES_SPACE
        deg = resistor(top, RDEG_LENGTH, RDEG_COUNT, x_of(-40.08, width_deg), Y_R, parallel=True)
        riser(top, f"deg{side}", sign * 38.4, [head_stop(deg["b"]), (TRACKS[f"deg{side}"], "met4")])
        box(top, "met1", x_of(-40.08, width_deg) + 0.05, y_ground, x_of(-40.08, width_deg) + width_deg - 0.05, deg["a"].bottom + 0.1)

        if sign < 0:
            weak = resistor(top, RW_LENGTH / RW_SEGMENTS, RW_SEGMENTS, -49.52, Y_R)
            riser(top, "ws", weak["a"].center().x, [head_stop(weak["a"]), (TRACKS["ws"], "met4")])
            riser(top, "vdd", weak["b"].center().x, [head_stop(weak["b"]), (TRACKS["vdd_r"], "met4")])
            trunk(top, "vdd", TRACKS["vdd_r"], -64.0, weak["b"].center().x)

        rz = resistor(top, RZ_LENGTH, 1, x_of(-52.93, one), Y_R)
        riser(top, f"out{side}", rz["b"].center().x, [head_stop(rz["b"]), (TRACKS[f"out{side}"], "met4")])
        riser(top, f"z{side}", rz["a"].center().x, [head_stop(rz["a"]), (MILLER_TRUNKS["out"], "met4")])

        # supply and Miller risers
        riser(top, "vss", sign * 50.5, [(MILLER_TRUNKS["vss"], "met4"), (y_ground, "met1"), (Y_N - 1.8 + 0.205, "met1")])
        riser(top, f"d1{side}", sign * miller_d1, [(MILLER_TRUNKS["x"], "met4"), (TRACKS[f"d1{side}"], "met4")])
    trunk(top, "cmsc", TRACKS["cmsc_r"], -28.535, 28.535)

    # nfet row: output devices outside, loads interleaved between them
    y_vss = Y_N - 1.8 + 0.205
    ptap(top, -80.4, Y_N - 1.8, 135.3)
    label(top, "vss", 0, y_vss)
    w, fingers = split(OUTPUT[0])
    length = span(OUTPUT[1], fingers)
    outputs = {}
    for sign, side in ((-1, "p"), (1, "n")):
        x = -42.3 - length if sign < 0 else 42.3
        out = fet(top, "nfet", w, OUTPUT[1], fingers, x, Y_N, gate=f"d1{side}", drain=f"out{side}", source="vss", dummy="vss", roles=True)
        source = out["source"][1]
        box(top, "met1", source.left, Y_N - 1.8 + 0.1, source.right, source.bottom + 0.05)
        riser(top, f"d1{side}", sign * 47.4, [at(out["gate"]), (TRACKS[f"d1{side}"], "met4")])
        trunk(top, f"out{side}", TRACKS[f"out{side}"], sign * 52.225, sign * 45.6)
        outputs[side] = out

    # pb mirror from the weak-inversion branch, beyond the p side output device: the copy has
    # twice the diode's fingers, of the same 2 um width
    w, fingers = split(MIRROR[0], MIRROR[0] / 2)
    mirror = []
    for x, drain, count in ((-80.03, "nb", fingers), (-69.58, "pb", 2 * fingers)):
        device = fet(top, "nfet", w, MIRROR[1], count, x, Y_N, gate="nb", drain=drain, source="vss", dummy="vss", roles=True)
        source = device["source"][1]
        box(top, "met1", source.left, Y_N - 1.8 + 0.1, source.right, source.bottom + 0.05)
        mirror.append(device)
    diode, copy = mirror
    bar = box(top, "met1", diode["gate"][1].left, diode["gate"][1].bottom, copy["gate"][1].right, diode["gate"][1].top)
    strap(top, diode["drain"][1], bar)
    riser(top, "nb", -63.0, [(bar.center().y, "met1"), (TRACKS["nb"], "met4")])
    riser(top, "pb", PB_RISER, [at(copy["drain"]), (TRACKS["pb"], "met4")])

    w, fingers = split(LOAD[0], LOAD[0] / 2)
    length = LOAD_SLOT
    inset = snap((LOAD_SLOT - span(LOAD[1], fingers)) / 2)
    load_nets = {
        "p": ("cmfb", "d1p", "degp"), "n": ("cmfb", "d1n", "degn"),
        "d": ("cmfb", "cmfb", "degd"), "u": ("cmdum", "cmdum", "degu"),
    }
    gates = {"cmfb": [], "cmdum": []}
    drains = {"d1p": [-47.4, -miller_d1], "d1n": [47.4, miller_d1]}
    sources = {"degp": [-38.4], "degn": [38.4], "degd": [-31.945], "degu": [31.945]}
    for k, kind in enumerate(LOAD_ORDER):
        gate, drain, source = load_nets[kind]
        x = -41.3 + 10.45 * k
        unit = fet(top, "nfet", w, LOAD[1], fingers, x + inset, Y_N, gate=gate, drain=drain, source=source, dummy=source, roles=True)
        left = k < len(LOAD_ORDER) // 2
        x_source = x + (0.4 if left else length - 0.4)
        x_gate = x + (6.8 if left else length - 6.8)
        x_drain = x + length / 2
        extend(top, unit["gate"], x_gate)
        extend(top, unit["source"], x_source)
        riser(top, source, x_source, [at(unit["source"]), (TRACKS[source], "met4")])
        riser(top, gate, x_gate, [at(unit["gate"]), (TRACKS[gate], "met4")])
        riser(top, drain, x_drain, [at(unit["drain"]), (TRACKS[drain], "met4")])
        gates[gate].append(x_gate)
        drains.setdefault(drain, []).append(x_drain)
        sources.setdefault(source, []).append(x_source)
    for net, xs in sources.items():
        trunk(top, net, TRACKS[net], min(xs), max(xs))

    # error amplifier, A B B A: the middle cells are one array, and each of the three arrays sits
    # in its own well on its source, tied on its source riser
    cm_w, cm_fingers = split(CM_PAIR[0] / 2, CM_FINGER)
    a_length = span(CM_PAIR[1], cm_fingers)
    half_b = span(CM_PAIR[1], 2 * cm_fingers) / 2
    cm_cells = [(-half_b - WELL_GAP - a_length, "a", cm_fingers), (-half_b, "b", 2 * cm_fingers), (half_b + WELL_GAP, "a", cm_fingers)]
    cm_sources = {"cmsa": [], "cmsb": []}
    for x, which, count in cm_cells:
        gate, drain, source = ("avg", "cmfb", "cmsa") if which == "a" else ("vcm", "cmdum", "cmsb")
        device = fet(top, "pfet", cm_w, CM_PAIR[1], count, x, Y_C, gate=gate, drain=drain, source=source, body=source, dummy=source, roles=True, tie=False)
        middle = x + span(CM_PAIR[1], count) / 2
        # An A cell's source riser sits on its second source column from the B side, because
        # beside the dummy column its via would leave a met1 slot at this pitch.
        if which == "b":
            picks = (7, count - 5)
        else:
            picks = (count - 1,) if x < 0 else (3,)
        for j in picks:
            x_source = column(x, j, CM_PAIR[1])
            riser(top, source, x_source, [at(device["body"]), at(device["source"]), (TRACKS[source], "met4")])
            cm_sources[source].append(x_source)
        # The A drains come down nearer the axis, clear of the cmdum risers of the load row.
        x_drain = middle if which == "b" else middle - math.copysign(1.75, middle)
        riser(top, drain, x_drain, [at(device["drain"]), (TRACKS[drain], "met4")])
        riser(top, gate, middle, [at(device["gate"]), (TRACKS["avg_c" if gate == "avg" else "vcm"], "met4")])
        gates[drain].append(x_drain)
    x_avg = -half_b - WELL_GAP / 2
    riser(top, "avg", x_avg, [(TRACKS["avg"], "met4"), (TRACKS["avg_c"], "met4")])
    trunk(top, "avg", TRACKS["avg_c"], -half_b - WELL_GAP - a_length / 2, half_b + WELL_GAP + a_length / 2)
    trunk(top, "vcm", TRACKS["vcm"], -1.0, 1.0)
    label(top, "vcm", 0, TRACKS["vcm"], "met4")
    for net in ("cmfb", "cmdum"):
        ends = gates[net] + drains.get(net, [])
        trunk(top, net, TRACKS[net], min(ends), max(ends))
    label(top, "cmfb", 0, TRACKS["cmfb"], "met4")
    trunk(top, "cmsa", TRACKS["cmsa"], -28.535, max(cm_sources["cmsa"]))
    trunk(top, "cmsb", TRACKS["cmsb"], min(cm_sources["cmsb"]), 28.535)

    # cascodes outside the error amplifier, each in its own well on its source, tied on the c1
    # riser from the pair's track
    w, fingers = split(CASCODE[0])
    length = span(CASCODE[1], fingers)
    x_cascode = half_b + 2 * WELL_GAP + a_length
    c1_ends = {"p": [], "n": []}
    for sign, side in ((-1, "p"), (1, "n")):
        x = -x_cascode - length if sign < 0 else x_cascode
        cas = fet(top, "pfet", w, CASCODE[1], fingers, x, Y_C, gate="vss", drain=f"d1{side}", source=f"c1{side}", body=f"c1{side}", dummy=f"c1{side}", roles=True, tie=False)
        x_c1 = column(x, 5 if sign < 0 else fingers - 3, CASCODE[1])
        riser(top, f"c1{side}", x_c1, [(TRACKS[f"c1{side}"], "met4"), at(cas["body"]), at(cas["source"])])
        riser(top, f"d1{side}", sign * 22.0, [at(cas["drain"]), (TRACKS[f"d1{side}"], "met4")])
        riser(top, "vss", sign * 25.1, [at(cas["gate"]), (y_vss, "met1")])
        drains[f"d1{side}"].append(sign * 22.0)
        c1_ends[side].append(x_c1)

    # input pair, A B B A in one well on the tail
    # Each riser keeps clear of those that cross the row, and each source riser sits on a source
    # column, so that no met1 slot is left beside its via. The left cells are mirrored.
    w, fingers = split(PAIR[0] / 2)
    length = span(PAIR[1], fingers)
    pair_cells = [(-1.5 - 2 * length, "p", -70.0, -67.0, 43), (-0.5 - length, "n", -30.0, -25.0, 47)]
    pair_cells += [(-x - length, side, -gate, -drain, fingers + 2 - j) for x, side, gate, drain, j in pair_cells]
    tail_ends = {}
    for x, side, x_gate, x_drain, j in pair_cells:
        device = fet(top, "pfet", w, PAIR[1], fingers, x, Y_P, gate=f"in{side}", drain=f"c1{side}", source="tail", body="tail", dummy="tail", roles=True, tie=False)
        x_source = column(x, j, PAIR[1])
        riser(top, f"in{side}", x_gate, [at(device["gate"]), (TRACKS[f"in{side}"], "met4")])
        riser(top, f"c1{side}", x_drain, [at(device["drain"]), (TRACKS[f"c1{side}"], "met4")])
        riser(top, "tail", x_source, [at(device["body"]), at(device["source"]), (TRACKS["tail"], "met4")])
        c1_ends[side].append(x_drain)
        tail_ends[side, x < 0] = x_source
        body = device["body"][1]
    pair_edge = -pair_cells[0][0]
    box(top, "met1", -pair_edge, body.bottom, pair_edge, body.top)
    box(top, "nwell", -pair_edge - NWELL, Y_P - NWELL, pair_edge + NWELL, body.top + 0.12 + NWELL)
    for side in "pn":
        trunk(top, f"in{side}", TRACKS[f"in{side}"], -70.0 if side == "p" else -30.0, 70.0 if side == "p" else 30.0)
        label(top, f"in{side}", 0, TRACKS[f"in{side}"], "met4")
        trunk(top, f"c1{side}", TRACKS[f"c1{side}"], min(c1_ends[side]), max(c1_ends[side]))

    # tail row: pb diode on the axis, the tail halves beside it and the bleeds outside
    tail_row, tail_rail, tail_taps = pfet_row(top, Y_T, [
        ("tail", *split(TAIL[0] / 2), TAIL[1], "pb", "tail", "vdd"),
        ("bleed", *split(BLEED[0], BLEED[0] / 2), BLEED[1], "ib", ("d1p", "d1n"), "tail"),
    ], centre=("pb", *split(PB_DIODE[0]), PB_DIODE[1], "pb", "pb", "vdd"))
    gate_y = at(tail_row["pb", 0][2]["gate"])[0]
    pb_bar = box(top, "met1", tail_row["tail", -1][2]["gate"][1].left, gate_y - 0.115, tail_row["tail", 1][2]["gate"][1].right, gate_y + 0.115)
    strap(top, tail_row["pb", 0][2]["drain"][1], pb_bar)
    tail_xs = []
    for sign, side in ((-1, "p"), (1, "n")):
        x_tail = tail_ends["n", sign < 0]
        riser(top, "tail", x_tail, [at(tail_row["tail", sign][2]["drain"]), (TRACKS["tail"], "met4")])

        # bleed, gate bar taken out past the end of the row
        x, length, bleed = tail_row["bleed", sign]
        x_gate = x - 0.785 if sign < 0 else x + length + 0.785
        x_drain = column(x, 2, BLEED[1])
        x_source = column(x, 4 if sign < 0 else 0, BLEED[1])
        extend(top, bleed["gate"], x_gate)
        riser(top, "ib", x_gate, [at(bleed["gate"]), (TRACKS["ib"], "met4")])
        riser(top, f"d1{side}", x_drain, [at(bleed["drain"]), (TRACKS[f"d1{side}"], "met4")])
        riser(top, "tail", x_source, [at(bleed["source"]), (TRACKS["tail"], "met4")])
        drains[f"d1{side}"].append(x_drain)
        tail_xs += [x_source, tail_ends["p", sign < 0]]
    trunk(top, "tail", TRACKS["tail"], min(tail_xs), max(tail_xs))
    label(top, "tail", 0, TRACKS["tail"], "met4")
    trunk(top, "ib", TRACKS["ib"], tail_row["bleed", -1][0] - 0.785, -tail_row["bleed", -1][0] + 0.785)

    # source row: error-amplifier tails on pb, then the output sources, the ib diode and the
    # weak-inversion branch on ib
    source_row, source_rail, source_taps = pfet_row(top, Y_S, [
        ("cm", *split(CM_TAIL[0]), CM_TAIL[1], "pb", ("cmsa", "cmsb"), "vdd"),
        ("source", *split(OUTPUT_SOURCE[0]), OUTPUT_SOURCE[1], "ib", ("outp", "outn"), "vdd"),
        ("bias", *split(BIAS[0] / 2, BIAS[0] / 4), BIAS[1], "ib", "ib", "vdd"),
        ("weak", *split(WEAK[0] / 2), WEAK[1], "ib", "nb", "ws"),
    ])
    source_gate_y = at(source_row["cm", -1][2]["gate"])[0]
    box(top, "met1", source_row["cm", -1][2]["gate"][1].left, source_gate_y - 0.115, source_row["cm", 1][2]["gate"][1].right, source_gate_y + 0.115)
    riser(top, "pb", 1.0, [(gate_y, "met1"), (TRACKS["pb"], "met4"), (source_gate_y, "met1")])
    ws_ends = [-48.815]
    for sign, side in ((-1, "p"), (1, "n")):
        inner, outer = source_row["source", sign][2]["gate"][1], source_row["weak", sign][2]["gate"][1]
        ib_bar = box(top, "met1", min(inner.left, outer.left), source_gate_y - 0.115, max(inner.right, outer.right), source_gate_y + 0.115)
        strap(top, source_row["bias", sign][2]["drain"][1], ib_bar)
        riser(top, "ib", sign * 58.0, [(source_gate_y, "met1"), (TRACKS["ib"], "met4")])
        if sign < 0:
            label(top, "ib", inner.center().x, source_gate_y)
        cms = "cmsa" if sign < 0 else "cmsb"
        x_cms = min(cm_sources[cms]) if sign < 0 else max(cm_sources[cms])
        riser(top, cms, x_cms, [at(source_row["cm", sign][2]["drain"]), (TRACKS[cms], "met4")])
        out = f"out{side}"
        riser(top, out, sign * 45.6, [at(source_row["source", sign][2]["drain"]), (TRACKS[out], "met4"), at(outputs[side]["drain"]), (TRACKS[f"{out}_r"], "met4")])
        x, length, weak = source_row["weak", sign]
        x_ws = column(x, 3 if sign < 0 else 9, WEAK[1])
        riser(top, "nb", sign * 78.0, [at(weak["drain"]), (TRACKS["nb"], "met4")])
        riser(top, "ws", x_ws, [at(weak["source"]), (TRACKS["ws"], "met4")])
        ws_ends.append(x_ws)

    # vdd: both rails and both tap bars, down to the Miller switches and the weak-branch resistor
    rails = [(shape.center().y, "met1") for shape in (tail_rail, tail_taps, source_rail, source_taps)]
    for sign in (-1, 1):
        riser(top, "vdd", sign * 25.0, rails)
        stops = [(MILLER_TRUNKS["vdd"], "met4"), *rails]
        if sign < 0:
            stops.append((TRACKS["vdd_r"], "met4"))
        riser(top, "vdd", sign * 64.0, stops)
    label(top, "vdd", 0, source_taps.center().y)

    trunk(top, "pb", TRACKS["pb"], PB_RISER, 1.0)
    trunk(top, "nb", TRACKS["nb"], -78.0, 78.0)
    trunk(top, "ws", TRACKS["ws"], min(ws_ends), max(ws_ends))
    for net in ("d1p", "d1n"):
        trunk(top, net, TRACKS[net], min(drains[net]), max(drains[net]))
    label(top, "d1p", -30, TRACKS["d1p"], "met4")
    label(top, "d1n", 30, TRACKS["d1n"], "met4")
    label(top, "outp", -30.0, TRACKS["outp_r"], "met4")
    label(top, "outn", 30.0, TRACKS["outn_r"], "met4")
    label(top, "avg", 0, TRACKS["avg"], "met4")

    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    return layout


if __name__ == "__main__":
    main(*sys.argv[1:])
