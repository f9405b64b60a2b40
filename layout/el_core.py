#!/usr/bin/env python3
# =============================================================================
# el_core.py  Drawn comparator core for EMBER-LATCH, klayout.db
# =============================================================================
import sys

import klayout.db as kdb

# -----------------------------------------------------------------------------
# Stage 1 sizes
# -----------------------------------------------------------------------------
# The same values stand in ip/el_preamp.spice; a resize of stage 1 changes
# both. Widths are per finger.

PAIR_W          = 2.0    # four devices of two fingers a side, 8 um a side
PAIR_L          = 0.5
PAIR_FINGERS    = 2
TAIL_W          = 1.75
TAIL_L          = 0.5
PRECHARGE_W     = 0.8
PRECHARGE_L     = 0.15

# -----------------------------------------------------------------------------
# Trim bank and decoder sizes (ip/el_trim.spice)
# -----------------------------------------------------------------------------

TRIM_UNIT_W     = 0.42
TRIM_UNIT_L     = 0.32
TRIM_HALF_L     = 0.175
TRIM_PULLUP_L   = 0.35
TRIM_PULLDOWN_L = 0.15
SIGN_N_W        = 1.5
SIGN_N_L        = 0.15
SIGN_P_W        = 4.0
SIGN_P_L        = 0.35

# Decoder gates from the centre outwards: unit row, a and b inputs of the
# D+ and of the D- side, pull-up and pull-down width
TRIM_DECODER = [
    ("half", ("cal",    "sign_n"),  ("cal",    "trim_s"),   0.42, 0.42),
    ("bit3", ("trim_s", "trim_m3"), ("sign_n", "trim_m3"),  2.0,  1.0),
    ("bit2", ("trim_s", "trim_m2"), ("sign_n", "trim_m2"),  1.0,  0.5),
    ("bit1", ("trim_s", "trim_m1"), ("sign_n", "trim_m1"),  0.5,  0.42),
    ("bit0", ("trim_s", "trim_m0"), ("sign_n", "trim_m0"),  0.42, 0.42),
]

# Bank devices: units of TRIM_UNIT_W and their length
TRIM_BITS = [
    ("half", 1, TRIM_HALF_L),
    ("bit0", 1, TRIM_UNIT_L),
    ("bit1", 2, TRIM_UNIT_L),
    ("bit2", 4, TRIM_UNIT_L),
    ("bit3", 8, TRIM_UNIT_L),
]

# -----------------------------------------------------------------------------
# Stage 2 sizes (ip/el_latch.spice)
# -----------------------------------------------------------------------------

STAGE2_TAIL_W   = 2.0    # drawn as two halves
STAGE2_TAIL_L   = 0.2
STAGE2_P_W      = 1.0    # xpp, xpn
STAGE2_N_W      = 1.0    # xnp, xnn
STAGE2_RESET_W  = 1.0    # xrp, xrn
STAGE2_L        = 0.15

# -----------------------------------------------------------------------------
# Stage 3 sizes (ip/el_srlatch.spice)
# -----------------------------------------------------------------------------

INPUT_P_W       = 0.42   # xsp, xrp
INPUT_N_W       = 0.84   # xsn, xrn
INPUT_L         = 0.15
SET_P_W         = 0.84   # xqp1, xbp1
SET_P_L         = 0.2
SET_N_W         = 0.84   # xqn1, xbn1
SET_N_L         = 0.15
LOOP_P_W        = 0.6    # xqp2, xbp2, pfet_01v8_lvt
LOOP_P_L        = 0.5
LOOP_N_W        = 0.84   # xqn2, xbn2, nfet_01v8_lvt
LOOP_N_L        = 0.15
OUTPUT_P_W      = 1.0    # xop, xobp
OUTPUT_P_L      = 0.2
OUTPUT_N_W      = 0.5    # xon, xobn
OUTPUT_N_L      = 0.15

# -----------------------------------------------------------------------------
# Clock gate sizes (ip/el_clkgate.spice)
# -----------------------------------------------------------------------------

CLOCK_P_W       = 2.0    # xcp
CLOCK_N_W       = 1.0    # xcn
ENABLE_W        = 0.42   # latch and keeper devices
ENABLE_L        = 0.25
DRIVER_P_W      = 3.0    # xdp1, xdp2
DRIVER_N_W      = 1.0    # xdn1
HOLD_N_W        = 0.42   # xdn2
CLKB_P_W        = 1.0    # xbp
CLKB_N_W        = 0.42   # xbn
CLKB_N_L        = 0.15
GATE_L          = 0.15

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "li_label": (67, 5), "m1_label": (68, 5), "m2_label": (69, 5), "m3_label": (70, 5),
    "li_pin": (67, 16), "m1_pin": (68, 16), "m2_pin": (69, 16), "m3_pin": (70, 16),
}

# -----------------------------------------------------------------------------
# Rules used by the drawing (um)
# -----------------------------------------------------------------------------

CONTACT     = 0.17     # licon and mcon
SD          = 0.29     # contacted strip, gate to gate or gate to diffusion end
SERIES      = 0.21     # uncontacted node between two gates in series
ENDCAP      = 0.13     # poly past diffusion
LICON_PITCH = 0.34
IMPLANT     = 0.125    # nsdm and psdm around diffusion and tap
WELL        = 0.18     # nwell around pdiff and ntap
WELL_GAP    = 0.34     # nwell to ndiff
DIFF_SPACE  = 0.28
LVT_ENCLOSE = 0.18
PAD         = 0.33     # poly contact pad
PAD_GAP     = {"n": 0.275, "p": 0.32}   # diffusion edge to poly contact centre
WIRE        = 0.14     # metal 1 and 2 signal wire where no via lands

# Cut size, lower-metal enclosure (all sides, one pair of sides), upper-metal
# enclosure (all sides, one pair of sides) and upper-metal minimum area
CUTS = {
    "mcon": ("li", "m1", 0.17, 0.0, 0.08, 0.03, 0.06, 0.083),
    "via":  ("m1", "m2", 0.15, 0.055, 0.085, 0.055, 0.085, 0.0676),
    "via2": ("m2", "m3", 0.20, 0.04, 0.085, 0.065, 0.065, 0.24),
}
ORDER = ["li", "m1", "m2", "m3"]

# -----------------------------------------------------------------------------
# Primitives
# -----------------------------------------------------------------------------

layout = kdb.Layout()
layout.dbu = 0.001
INDEX = {name: layout.layer(*number) for name, number in LAYERS.items()}
DIFFUSION = {kind: kdb.Region() for kind in ("n", "p", "ntap", "ptap")}
CONTACTS = []      # npc around each poly contact, merged at the end


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200


def rect(cell, layer, x1, y1, x2, y2):
    box = kdb.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(INDEX[layer]).insert(box)
    return box


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def path(cell, layer, *points, width=None, down=None):
    """Wire through the points, dropping to layer down at both ends if given."""
    if down:
        stack(cell, *points[0], down, layer)
        stack(cell, *points[-1], down, layer)
    half = (width or {"li": 0.17, "m1": WIRE, "m2": WIRE, "m3": 0.3, "poly": 0.15}[layer]) / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(cell, layer, x, y, text):
    square(cell, layer, x, y, 0.15 if layer == "m3" else 0.07)
    square(cell, layer + "_pin", x, y, 0.15 if layer == "m3" else 0.07)
    cell.shapes(INDEX[layer + "_label"]).insert(kdb.Text(text, kdb.Trans(nm(x), nm(y))))


def stack(cell, x, y, bottom, top, vertical=True):
    """Cuts and pads from bottom up to top, the long enclosures along y if vertical."""
    for cut, (lower, upper, size, low_all, low_end, up_all, up_end, area) in CUTS.items():
        if ORDER.index(lower) < ORDER.index(bottom) or ORDER.index(upper) > ORDER.index(top):
            continue
        half = size / 2
        square(cell, cut, x, y, half)
        for layer, side, end in ((lower, low_all, low_end), (upper, up_all, up_end)):
            across, along = half + side, half + end
            if layer == upper:
                along = max(along, snap(area / (4 * across) + 0.0025))
            pad_x, pad_y = (across, along) if vertical else (along, across)
            rect(cell, layer, x - pad_x, y - pad_y, x + pad_x, y + pad_y)


def poly_pad(cell, x, y):
    square(cell, "poly", x, y, PAD / 2)
    square(cell, "licon", x, y, 0.085)
    CONTACTS.append((x - 0.185, y - 0.185, x + 0.185, y + 0.185))
    rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)


class Chain:
    def strip(self, index, y=None):
        return (self.strips[index], self.y + self.w / 2 if y is None else y)

    def gate(self, index):
        return sum(self.gates[index]) / 2


def chain(cell, kind, x, y, w, gates, series=()):
    """Diffusion from (x, y), w high, with gates across it, bare at the series strips."""
    device = Chain()
    device.y, device.w, device.strips, device.gates = y, w, [], []
    edge = x
    for index in range(len(gates) + 1):
        width = SERIES if index in series else SD
        device.strips.append(edge + width / 2)
        edge += width
        if index < len(gates):
            device.gates.append((edge, edge + gates[index]))
            edge += gates[index]
    device.box = (x, y, edge, y + w)
    device.left, device.right, device.top = x, edge, y + w
    DIFFUSION[kind].insert(rect(cell, "diff", x, y, edge, y + w))
    count = int((w - 0.12 - CONTACT) / LICON_PITCH + 1e-6) + 1
    first = snap(y + w / 2 - (count - 1) * LICON_PITCH / 2)
    device.contacts = [first + row * LICON_PITCH for row in range(count)]
    for index, cx in enumerate(device.strips):
        if index in series:
            continue
        for cy in device.contacts:
            square(cell, "licon", cx, cy, 0.085)
        rect(cell, "li", cx - 0.085, first - 0.165, cx + 0.085, device.contacts[-1] + 0.165)
    for x1, x2 in device.gates:
        rect(cell, "poly", x1, y - ENDCAP, x2, y + w + ENDCAP)
    return device


def tap(cell, kind, x1, y1, x2, y2):
    """Substrate (p) or well (n) tap, contacted along its longer side."""
    DIFFUSION["ntap" if kind == "n" else "ptap"].insert(rect(cell, "tap", x1, y1, x2, y2))
    dx, dy = (1, 0) if x2 - x1 >= y2 - y1 else (0, 1)
    count = int((max(x2 - x1, y2 - y1) - 0.24 - CONTACT) / LICON_PITCH + 1e-6) + 1
    cx, cy = snap((x1 + x2) / 2), snap((y1 + y2) / 2)
    span = (count - 1) * LICON_PITCH / 2
    for index in range(count):
        offset = index * LICON_PITCH - span
        square(cell, "licon", cx + dx * offset, cy + dy * offset, 0.085)
    half_x, half_y = dx * (span + 0.08) + 0.085, dy * (span + 0.08) + 0.085
    rect(cell, "li", cx - half_x, cy - half_y, cx + half_x, cy + half_y)
    return cx, cy


def implants(cell):
    """psdm over the wells clear of their taps, nsdm around n diffusion."""
    grow, clean = nm(IMPLANT), nm(0.19)
    wells = kdb.Region(cell.shapes(INDEX["nwell"])).merged()
    need = {kind: region.sized(grow) for kind, region in DIFFUSION.items()}
    psdm = ((wells - need["ntap"]).sized(-clean).sized(clean) + need["p"] + need["ptap"]).merged()
    nsdm = (need["n"] + need["ntap"]).sized(clean).sized(-clean) - psdm
    nsdm = nsdm.sized(-clean + 1).sized(clean - 1) + need["n"] + need["ntap"]
    cell.shapes(INDEX["psdm"]).insert(psdm)
    cell.shapes(INDEX["nsdm"]).insert(nsdm.merged())

    # npc of poly contacts closer than its spacing rule joined by their hull
    def near(a, b):
        gap_x = max(0, b.left - a.right, a.left - b.right)
        gap_y = max(0, b.bottom - a.top, a.bottom - b.top)
        return gap_x ** 2 + gap_y ** 2 < nm(0.27) ** 2
    boxes = [kdb.Box(*(nm(v) for v in box)) for box in CONTACTS]
    while True:
        boxes = [polygon.bbox() for polygon in kdb.Region(boxes).merged().each()]
        pair = next(((a, b) for i, a in enumerate(boxes) for b in boxes[i + 1:] if near(a, b)), None)
        if not pair:
            break
        boxes.append(pair[0] + pair[1])
    cell.shapes(INDEX["npc"]).insert(kdb.Region(boxes).merged())


def jog(cell, gate, y, x):
    """Poly from a gate across to a contact at (x, y)."""
    rect(cell, "poly", min(x, gate[0]), y - 0.075, max(x, gate[1]), y + 0.075)
    poly_pad(cell, x, y)


def well(cell, *boxes, down=False):
    """One nwell over the boxes, short ones grown up (or down) to the width rule."""
    region = kdb.Region()
    for x1, y1, x2, y2 in boxes:
        grow_x = max(WELL, (0.84 - (x2 - x1)) / 2)
        short = max(0, 0.84 - (y2 - y1) - 2 * WELL)
        low, high = (y1 - WELL - short, y2 + WELL) if down else (y1 - WELL, y2 + WELL + short)
        region.insert(kdb.Box(nm(x1 - grow_x), nm(low), nm(x2 + grow_x), nm(high)))
    close = nm(0.64)
    cell.shapes(INDEX["nwell"]).insert(region.sized(close).sized(-close).merged())


# =============================================================================
# Stage 1
# =============================================================================
# The input pair is one diffusion of eight fingers in the common-centroid
# order A A B B B B A A (A on inp_i, B on inn_i) with drains dp dn dn dp and
# a dummy at each end, all under one lvtn region. The precharge pair stands
# over it on x = 0 and the tail under it.

def draw_stage1(cell, y):
    """Pair, dummies, precharge and tail from the pair's diffusion bottom y."""
    assert PAIR_FINGERS == 2, "the quad is drawn for two fingers a device"
    pair = chain(cell, "n", -(9 * SD + 8 * PAIR_L) / 2, y, PAIR_W, [PAIR_L] * 8)
    dummies = []
    for side in (-1, 1):
        x = pair.right + DIFF_SPACE if side > 0 else pair.left - DIFF_SPACE - 2 * SD - PAIR_L
        dummies.append(chain(cell, "n", x, y, PAIR_W, [PAIR_L]))
    rect(cell, "lvtn", dummies[0].gates[0][0] - LVT_ENCLOSE, y - LVT_ENCLOSE,
         dummies[1].gates[0][1] + LVT_ENCLOSE, pair.top + LVT_ENCLOSE)
    s, g = pair.strips, pair.gates

    # Gate bars under the diffusion
    # A contacts sit at the inner ends of their bars and B contacts at the
    # outer ends, which evens out the wiring of inp_i and inn_i.
    pad_y = y - 0.3
    pads = []
    for first, x in ((0, g[1][1] - PAD / 2), (2, g[2][0] + PAD / 2), (4, g[5][1] - PAD / 2), (6, g[6][0] + PAD / 2)):
        rect(cell, "poly", g[first][0], y - 0.275, g[first + 1][1], y - 0.075)
        poly_pad(cell, x, pad_y)
        stack(cell, x, pad_y, "li", "m1")
        pads.append((x, pad_y))
    inp_left, inn_left, inn_right, inp_right = pads
    path(cell, "m1", inn_left, inn_right)
    join_y = pad_y - 0.55
    path(cell, "m1", inp_left, (inp_left[0], join_y), (inp_right[0], join_y), inp_right)

    # Dummies on vss
    for dummy in dummies:
        gate = dummy.gates[0]
        rect(cell, "poly", gate[0], pad_y, gate[1], y)
        poly_pad(cell, dummy.gate(0), pad_y)
        for x in dummy.strips:
            rect(cell, "li", x - 0.085, pad_y, x + 0.085, y + 0.3)
        path(cell, "li", (dummy.strips[0], pad_y), (dummy.strips[1], pad_y))

    # Tail strips on metal 1, clear of the contacts under the diffusion
    tail_y = y + 0.35
    for x in s[0::2]:
        stack(cell, x, tail_y, "li", "m1")
    path(cell, "m1", (s[0], tail_y), (s[8], tail_y), width=0.23)

    # Drain bars, dn over dp
    y_dp = pair.top + 0.35
    y_dn = y_dp + 0.45
    for x, height in ((s[1], y_dp), (s[7], y_dp), (s[3], y_dn), (s[5], y_dn)):
        rect(cell, "li", x - 0.085, pair.top - 0.2, x + 0.085, height)
        stack(cell, x, height, "li", "m1")
    path(cell, "m1", (s[1], y_dp), (s[7], y_dp))
    path(cell, "m1", (s[3], y_dn), (s[5], y_dn))

    # Precharge pair and its well tap
    precharge_y = y_dn + 0.75
    precharge = chain(cell, "p", -(3 * SD + 2 * PRECHARGE_L) / 2, precharge_y, PRECHARGE_W, [PRECHARGE_L] * 2)
    clock_top = (0, precharge_y - PAD_GAP["p"])
    rect(cell, "poly", precharge.gates[0][0], clock_top[1] - 0.165, precharge.gates[1][1], precharge_y - 0.075)
    poly_pad(cell, *clock_top)
    stack(cell, *clock_top, "li", "m2")
    stack(cell, precharge.strips[0], y_dp, "li", "m1")
    rect(cell, "li", precharge.strips[0] - 0.085, y_dp, precharge.strips[0] + 0.085, precharge.contacts[0])
    knee = y_dn + 0.3
    path(cell, "li", (s[5], y_dn), (s[5], knee), (precharge.strips[2], knee), precharge.strip(2, precharge.contacts[0]))
    ntap_y = precharge.top + DIFF_SPACE
    ntap = tap(cell, "n", -0.205, ntap_y, 0.205, ntap_y + 0.41)
    rect(cell, "li", -0.085, precharge.contacts[0], 0.085, ntap_y + 0.2)

    # Tail, its drain to the middle tail strip
    tail_top = join_y - 1.05
    tail = chain(cell, "n", -(2 * SD + TAIL_L) / 2, tail_top - TAIL_W, TAIL_W, [TAIL_L])
    clock_bottom = (0, tail_top + PAD_GAP["n"])
    rect(cell, "poly", tail.gates[0][0], tail_top, tail.gates[0][1], clock_bottom[1])
    poly_pad(cell, *clock_bottom)
    stack(cell, *clock_bottom, "li", "m2")
    knee = tail_top + 0.75
    path(cell, "li", (s[4], y + 0.3), (s[4], knee), (tail.strips[0], knee), (tail.strips[0], tail.contacts[-1]))

    return {"pair": pair, "dummies": dummies, "precharge": precharge, "tail": tail, "ntap": ntap,
            "well": (precharge.left, precharge.y, precharge.right, ntap_y + 0.41), "y_dp": y_dp, "y_dn": y_dn,
            "inn": inn_right, "join_y": join_y, "clock_top": clock_top, "clock_bottom": clock_bottom}


# =============================================================================
# Trim bank and decoder
# =============================================================================
# Each bank is a grid of unit devices, one at each crossing of a diffusion
# column and one of TRIM_LINES poly lines, and a bit takes whole columns and
# one column of the rest. The half unit stands over a short column, under
# the top line narrowed to TRIM_HALF_L. The lines meet in a poly bar where
# D+ or D- lands. The D- side is the mirror image of the D+ side.

TRIM_LINES    = 4
DECODER_START = 1.25    # first gate on each side, clear of the sign inverter
DECODER_GAP   = 0.55    # pull-down top to pull-up bottom
UPPER_PAD     = 0.36    # pull-up top to the contact of an upper bus input
FOLD_W        = 1.0     # widest pull-up drawn as one finger
UPPER_BUSES   = ("trim_s", "sign_n")    # over the decoders, the others under


def mchain(cell, side, kind, u, y, w, gates, series=()):
    """chain() from distance u to x = 0 outwards, listed from the inside."""
    count = len(gates)
    length = sum(SERIES if i in series else SD for i in range(count + 1)) + sum(gates)
    if side > 0:
        return chain(cell, kind, u, y, w, gates, series)
    device = chain(cell, kind, -u - length, y, w, gates[::-1], {count - i for i in series})
    device.strips, device.gates = device.strips[::-1], device.gates[::-1]
    return device


def bank_columns():
    """Columns from the inside out as (bit, units), and the half unit's column."""
    # Ties keep the higher bit inside, in the order of the decoder gates
    magnitude = sorted((row for row in reversed(TRIM_BITS) if row[0] != "half"), key=lambda row: -row[1])
    columns, rests = [], []
    for name, units, _ in magnitude:
        full, rest = divmod(units, TRIM_LINES)
        columns += [(name, TRIM_LINES)] * full
        if rest:
            rests.append((name, rest))
    columns += sorted(rests, key=lambda row: -row[1])
    for index, (name, count) in enumerate(columns):
        if count <= TRIM_LINES - 2:
            return columns, index
    columns.append(("half", 0))
    return columns, len(columns) - 1


def draw_bank(cell, side, inner, y):
    """One bank from distance inner to x = 0 and height y."""
    length = {name: l for name, _, l in TRIM_BITS}
    unit_l, half_l = length["bit0"], length["half"]
    pitch = TRIM_UNIT_W + DIFF_SPACE
    step = unit_l + SD
    columns, half_index = bank_columns()
    line_y = [y + SD + j * step for j in range(TRIM_LINES)]
    half_middle = snap(line_y[-1] + unit_l / 2 - half_l / 2) + half_l / 2
    exits = {}
    reach = lambda index: inner + index * pitch + TRIM_UNIT_W + ENDCAP

    def column(index, bottom, top, strip_ys):
        middle = side * (inner + index * pitch + TRIM_UNIT_W / 2)
        DIFFUSION["n"].insert(rect(cell, "diff", middle - TRIM_UNIT_W / 2, bottom, middle + TRIM_UNIT_W / 2, top))
        for cy in strip_ys:
            square(cell, "licon", middle, cy, 0.085)
        rect(cell, "li", middle - 0.085, strip_ys[0] - 0.165, middle + 0.085, strip_ys[-1] + 0.165)
        return middle

    # Unit columns and the half unit
    for index, (name, count) in enumerate(columns):
        if count:
            strips = [y + SD / 2 + j * step for j in range(count + 1)]
            exits.setdefault(name, []).append(column(index, y, y + count * step + SD, strips))
        if index == half_index:
            bottom = half_middle - half_l / 2 - SD
            strips = [bottom + SD / 2, half_middle + half_l / 2 + SD / 2]
            exits["half"] = [column(index, bottom, bottom + 2 * SD + half_l, strips)]
            half_strip = strips[0]

    # Lines, the half unit's narrowed line and the bar
    for j, bottom in enumerate(line_y):
        end = max(reach(i) for i, (_, count) in enumerate(columns) if count > j)
        rect(cell, "poly", side * (inner - 0.375), bottom, side * end, bottom + unit_l)
    end = max(reach(i) for i, (_, count) in enumerate(columns) if count == TRIM_LINES)
    rect(cell, "poly", side * (end - 0.01), half_middle - half_l / 2, side * reach(half_index),
         half_middle + half_l / 2)
    rect(cell, "poly", side * (inner - 0.375), line_y[0], side * (inner - 0.075), line_y[-1] + unit_l)
    landing = (side * (inner - 0.275), line_y[-1] + unit_l - 0.165)
    poly_pad(cell, *landing)
    stack(cell, *landing, "li", "m1")
    return landing, exits, half_strip


def decoder_gate(cell, side, u, y, pullup_w, pulldown_w, nets):
    """NAND2 from distance u, pull-ups vdd a out b vdd (or vdd a out a vdd
    b out b vdd when folded) over the stack out a . b vss."""
    folds = 2 if pullup_w > FOLD_W else 1
    p_bottom = y + pulldown_w + DECODER_GAP
    up = mchain(cell, side, "p", u, p_bottom, pullup_w / folds, [TRIM_PULLUP_L] * (2 * folds))
    fingers = [up.gates[:folds], up.gates[folds:]]
    aligned = [fingers[0][-1], fingers[1][0]]
    middle = ((aligned[0][0] + aligned[0][1]) / 2 + (aligned[1][0] + aligned[1][1]) / 2) / 2
    down_length = 2 * SD + SERIES + 2 * TRIM_PULLDOWN_L
    down = mchain(cell, side, "n", abs(middle) - down_length / 2, y, pulldown_w, [TRIM_PULLDOWN_L] * 2, series={1})
    joint = (down.top + p_bottom) / 2
    for lower, upper in zip(down.gates, aligned):
        rect(cell, "poly", lower[0], down.top, lower[1], joint)
        rect(cell, "poly", upper[0], joint, upper[1], p_bottom)
        rect(cell, "poly", min(lower[0], upper[0]), joint - 0.075, max(lower[1], upper[1]), joint + 0.075)

    # Inputs, upper buses contacted over the pull-ups
    pads, covered = [], None
    outs = up.strips[1::2]
    for index, (net, offset) in enumerate(zip(nets, (-0.1, 0.1))):
        group = fingers[index]
        x1, x2 = min(g[0] for g in group), max(g[1] for g in group)
        if net in UPPER_BUSES:
            pad_y = up.top + UPPER_PAD
            for gate in group:
                rect(cell, "poly", gate[0], up.top, gate[1], pad_y)
            rect(cell, "poly", x1, pad_y - 0.075, x2, pad_y + 0.075)
            x = (x1 + x2) / 2 + (0 if folds > 1 else side * offset * 0.6)
            if folds > 1:
                covered = outs[index]
        else:
            gate = down.gates[index]
            x = (gate[0] + gate[1]) / 2 + side * offset
            pad_y = y - 0.34
            rect(cell, "poly", gate[0], pad_y, gate[1], y)
            if folds > 1:
                rect(cell, "poly", x1, joint - 0.075, x2, joint + 0.075)
                rect(cell, "poly", group[0][0], joint, group[0][1], p_bottom)
                rect(cell, "poly", group[-1][0], joint, group[-1][1], p_bottom)
        poly_pad(cell, x, pad_y)
        pads.append((x, pad_y))

    # Output
    xs = sorted(outs + [down.strips[0]])
    rect(cell, "li", down.strips[0] - 0.085, down.contacts[-1], down.strips[0] + 0.085, joint)
    path(cell, "li", (xs[0], joint), (xs[-1], joint))
    for x in outs:
        rect(cell, "li", x - 0.085, joint, x + 0.085, up.contacts[0])
    out = [x for x in outs if x != covered][-1 if side < 0 else 0]
    return {"pads": pads, "out": (out, up.top), "vdd": up.strips[0::2], "vss": down.strips[2], "up": up, "down": down}


def draw_decoder(cell, y):
    """Both decoders and the sign inverter from the pull-down bottom y."""
    gates, inputs = {}, []
    for side in (-1, 1):
        u = DECODER_START
        for name, plus, minus, pullup_w, pulldown_w in TRIM_DECODER:
            nets = plus if side < 0 else minus
            gate = decoder_gate(cell, side, u, y, pullup_w, pulldown_w, nets)
            gates[(side, name)] = gate
            inputs += list(zip(gate["pads"], nets))
            u = max(abs(gate["up"].left), abs(gate["up"].right)) + DIFF_SPACE

    # Sign inverter on x = 0, sign_n on the outer strips
    folds = 2 if SIGN_P_W > FOLD_W else 1
    p_bottom = y + SIGN_N_W + DECODER_GAP
    length = (folds + 1) * SD + folds * SIGN_P_L
    up = chain(cell, "p", -length / 2, p_bottom, SIGN_P_W / folds, [SIGN_P_L] * folds)
    column = up.gates[0]
    down = chain(cell, "n", up.gate(0) - SD - SIGN_N_L / 2, y, SIGN_N_W, [SIGN_N_L])
    joint = (down.top + p_bottom) / 2
    rect(cell, "poly", down.gates[0][0], down.top, down.gates[0][1], joint)
    rect(cell, "poly", column[0], joint, column[1], p_bottom)
    rect(cell, "poly", min(column[0], down.gates[0][0]), joint - 0.075, max(column[1], down.gates[0][1]), joint + 0.075)
    pad = (0.0 if folds > 1 else 0.1, up.top + UPPER_PAD)
    for gate in up.gates:
        rect(cell, "poly", gate[0], up.top, gate[1], pad[1])
    rect(cell, "poly", up.gates[0][0], pad[1] - 0.075, up.gates[-1][1], pad[1] + 0.075)
    poly_pad(cell, *pad)
    inputs.append((pad, "trim_s"))
    outs = [up.strips[0], up.strips[-1]] if folds > 1 else [up.strips[0]]
    rect(cell, "li", down.strips[0] - 0.085, down.contacts[-1], down.strips[0] + 0.085, joint)
    path(cell, "li", (min(outs + [down.strips[0]]), joint), (max(outs + [down.strips[0]]), joint))
    for x in outs:
        rect(cell, "li", x - 0.085, joint, x + 0.085, up.contacts[0])
    x = outs[-1]
    rect(cell, "li", x - 0.085, up.contacts[-1], x + 0.085, pad[1])
    sign = {"up": up, "down": down, "out": (x, pad[1]), "vdd": up.strips[1:-1] if folds > 1 else [up.strips[1]]}

    # vdd rail stepping along the pull-ups' bottom contacts, one well box a gate
    rows = sorted([(g["up"], g["vdd"]) for g in gates.values()] + [(up, sign["vdd"])], key=lambda row: row[0].left)
    points, boxes = [], []
    for device, strips in rows:
        height = device.y + 0.21
        for x in strips:
            stack(cell, x, height, "li", "m1")
        if points:
            # Step at the lower row's height, clear of the contacts over it
            points.append((min(strips), points[-1][1]) if height > points[-1][1] else (points[-1][0], height))
        points += [(min(strips), height), (max(strips), height)]
        low = device.y - WELL
        boxes.append([device.left - WELL, low, device.right + WELL, max(device.top + WELL, low + 0.84)])

    # Neighbouring boxes meet at the edge of the one reaching lower, to keep
    # the well off the other's pull-downs, and overlap by a well width.
    for a, b in zip(boxes, boxes[1:]):
        if a[1] < b[1]:
            b[0] = min(b[0], a[2])
        else:
            a[2] = max(a[2], b[0])
        lower = a if a[3] < b[3] else b
        lower[3] = max(lower[3], max(a[1], b[1]) + 0.84)

    # Well taps over the outermost gates
    for device, box in ((rows[0][0], boxes[0]), (rows[-1][0], boxes[-1])):
        x = device.strips[2]
        centre = tap(cell, "n", x - 0.205, device.top + DIFF_SPACE, x + 0.205, device.top + DIFF_SPACE + 0.41)
        rect(cell, "li", x - 0.085, device.contacts[-1], x + 0.085, centre[1])
        boxes.append((min(box[0], x - 0.205 - WELL), device.top, max(box[2], x + 0.205 + WELL),
                      device.top + DIFF_SPACE + 0.41 + WELL))
    cell.shapes(INDEX["nwell"]).insert(kdb.Region([kdb.Box(*(nm(v) for v in box)) for box in boxes]).merged())
    path(cell, "m1", *points, width=0.23)
    return gates, sign, inputs, points


# =============================================================================
# Stage 2
# =============================================================================
# The latch is a mirror image about x = 0. The NMOS row holds xrn (dp), xnn
# (lp), xnp (ln) and xrp (dn), and the PMOS pair stands over the middle
# gates, so each inverter is one poly column. The tail halves sit on top.

def draw_stage2(cell, y):
    lower = chain(cell, "n", -(5 * SD + 4 * STAGE2_L) / 2, y, STAGE2_N_W, [STAGE2_L] * 4)
    middle = lower.top + 1.25
    upper = chain(cell, "p", -(3 * SD + 2 * STAGE2_L) / 2, middle, STAGE2_P_W, [STAGE2_L] * 2)
    tail = chain(cell, "p", -(3 * SD + 2 * STAGE2_TAIL_L) / 2, upper.top + 0.5, STAGE2_TAIL_W / 2, [STAGE2_TAIL_L] * 2)
    assert STAGE2_RESET_W == STAGE2_N_W, "the reset and latch NMOS share one diffusion"

    # Cross-coupling, lp to the left column and ln to the right one
    ln, lp = lower.strips[1], lower.strips[3]
    y1, y2 = lower.top + 0.45, lower.top + 0.95
    for gate, height, x in ((lower.gates[1], y1, -1.11), (lower.gates[2], y2, 1.11)):
        rect(cell, "poly", gate[0], lower.top, gate[1], middle)
        jog(cell, gate, height, x)
    for x in (ln, lp):
        rect(cell, "li", x - 0.085, lower.top - 0.1, x + 0.085, middle + 0.1)
    for pad_x, node_x, height in ((-1.11, lp, y1), (1.11, ln, y2)):
        path(cell, "m1", (pad_x, height), (node_x, height), down="li")

    # dp and dn gates contacted below the row
    dp_pad, dn_pad = (-0.67, y - 0.35), (0.67, y - 0.35)
    for gate, pad in ((lower.gates[0], dp_pad), (lower.gates[3], dn_pad)):
        rect(cell, "poly", gate[0], pad[1], gate[1], y)
        poly_pad(cell, *pad)

    # vss along the lowest contact row
    vss_y = lower.contacts[0]
    for index in (0, 2, 4):
        stack(cell, lower.strips[index], vss_y, "li", "m1")
    path(cell, "m1", (lower.strips[0], vss_y), (lower.strips[4], vss_y), width=0.23)

    # Tail drain to the PMOS sources, clkb contact over the tail
    rect(cell, "li", -0.085, upper.top - 0.05, 0.085, tail.y + 0.1)
    clkb = (0, max(tail.top + PAD_GAP["p"], tail.contacts[-1] + 0.5))
    rect(cell, "poly", tail.gates[0][0], tail.top + 0.075, tail.gates[1][1], clkb[1] + 0.165)
    poly_pad(cell, *clkb)
    stack(cell, *clkb, "li", "m1")

    return {"upper": upper, "tail": tail, "dp": dp_pad, "dn": dn_pad,
            "vss": (lower.strips[0], lower.strips[4], vss_y), "clkb": clkb,
            "vdd": [tail.strip(0), tail.strip(2)], "ln": ln, "lp": lp, "cross": (y1, y2)}


# =============================================================================
# Stage 3
# =============================================================================
# Each half has four gate columns from x = 0 outwards: the input device (a),
# the NAND input (b), the low-threshold loop device (c) under its own lvtn and
# the output inverter (d). The q half is at x < 0 and drives OUTB, the qb half
# drives OUT. The NMOS stand over the top-aligned PMOS.

STAGE3_COLUMNS = [
    ("a", (INPUT_P_W, INPUT_L), (INPUT_N_W, INPUT_L)),
    ("b", (SET_P_W, SET_P_L), (SET_N_W, SET_N_L)),
    ("c", (LOOP_P_W, LOOP_P_L), (LOOP_N_W, LOOP_N_L)),
    ("d", (OUTPUT_P_W, OUTPUT_P_L), (OUTPUT_N_W, OUTPUT_N_L)),
]
STAGE3_INPUT = 1.3      # input contacts over the PMOS
STAGE3_SET   = 0.8      # setb and rstb to the b column
STAGE3_CROSS = {-1: 0.35, 1: 1.8}      # q and qb to the other half
STAGE3_GAP   = 2.15     # PMOS top to NMOS bottom, the routing channel


def stage3_device(cell, side, kind, centre, y, w, l, top=False):
    """One gate centred on side * centre, its strips named outer and inner."""
    device = chain(cell, kind, side * centre - SD - l / 2, y - w if top else y, w, [l])
    device.outer, device.inner = device.strips[::-side]
    return device


def stage3_centres():
    """Gate column centres from x = 0 outwards."""
    centres, edge = {}, DIFF_SPACE / 2
    for name, (_, p_l), (_, n_l) in STAGE3_COLUMNS:
        half = SD + max(p_l, n_l) / 2
        centres[name] = edge + half
        edge = centres[name] + half + DIFF_SPACE + 0.025
    return centres


def draw_stage3(cell, y):
    """Stage 3 from the PMOS bottom y."""
    p_top = y + max(p[0] for _, p, _ in STAGE3_COLUMNS)
    n_bottom = p_top + STAGE3_GAP
    n_top = n_bottom + max(n[0] for _, _, n in STAGE3_COLUMNS)
    centre = stage3_centres()
    halves = {}
    for side in (-1, 1):
        h = {}
        for name, (p_w, p_l), (n_w, n_l) in STAGE3_COLUMNS:
            h["p" + name] = stage3_device(cell, side, "p", centre[name], p_top, p_w, p_l, top=True)
            h["n" + name] = stage3_device(cell, side, "n", centre[name], n_bottom, n_w, n_l)
            (n1, n2), (p1, p2) = h["n" + name].gates[0], h["p" + name].gates[0]
            rect(cell, "poly", n1, p_top, n2, n_bottom)
            if name in "cd":
                # Full PMOS length past the low cross contact, to leave no
                # poly notch beside it
                rect(cell, "poly", p1, p_top, p2, p_top + STAGE3_CROSS[-1] + PAD / 2 + 0.1)
        halves[side] = h
        at = lambda value: p_top + value

        # Low-threshold loop devices under one lvtn column
        reach = LOOP_P_L / 2 + LVT_ENCLOSE
        rect(cell, "lvtn", side * centre["c"] - reach, h["pc"].y - LVT_ENCLOSE,
             side * centre["c"] + reach, h["nc"].top + LVT_ENCLOSE)

        # q (or qb) spine from b up to b down, joined to c up
        for key in ("b", "d"):
            x1, x2 = sorted((h["p" + key].outer, h["n" + key].outer))
            rect(cell, "li", x1 - 0.085, h["p" + key].contacts[-1], x2 + 0.085, h["n" + key].contacts[0])
        x = h["pc"].inner
        rect(cell, "li", x - 0.085, h["pc"].contacts[-1], x + 0.085, at(0.3))
        path(cell, "li", (h["pb"].outer, at(0.3)), (x, at(0.3)))
        h["spine"] = snap((h["pb"].outer + h["nb"].outer) / 2)

        # Series node of the NAND pull-down over the NMOS
        qm_y = n_top + 0.17
        for device in (h["nb"], h["nc"]):
            rect(cell, "li", device.inner - 0.085, device.contacts[-1], device.inner + 0.085, qm_y)
        path(cell, "li", (h["nb"].inner, qm_y), (h["nc"].inner, qm_y))

        # setb from the input pair to the b gate
        x = h["pa"].inner
        rect(cell, "li", x - 0.085, h["pa"].contacts[-1], x + 0.085, h["na"].contacts[0])
        pad = (side * (centre["b"] - 0.18), at(STAGE3_SET))
        rect(cell, "poly", min(pad[0], side * centre["b"]), pad[1] - 0.075, max(pad[0], side * centre["b"]), pad[1] + 0.075)
        poly_pad(cell, *pad)
        path(cell, "m1", pad, (x, pad[1]), down="li")

        # Input contact in the channel
        h["a_pad"] = (side * (centre["a"] + 0.205), at(STAGE3_INPUT))
        jog(cell, h["na"].gates[0], h["a_pad"][1], h["a_pad"][0])
        stack(cell, *h["a_pad"], "li", "m1")

    # Cross-coupling at two heights, each node to its own inverter and the
    # other half's loop gate
    for side, h in halves.items():
        height = p_top + STAGE3_CROSS[side]
        inverter = (side * (centre["d"] - 0.2), height)
        loop = (-side * centre["c"], height)
        for place in (inverter, loop):
            poly_pad(cell, *place)
            stack(cell, *place, "li", "m1")
        stack(cell, h["spine"], height, "li", "m1", vertical=False)
        path(cell, "m1", inverter, loop)
    return halves, p_top, n_bottom, n_top


# =============================================================================
# Clock gate
# =============================================================================
# A row of PMOS beside the precharge pair and a row of NMOS over it hold the
# clkb_i inverter, the clk_i NOR (its PMOS stack in two halves), the clk
# inverter and the enable latch, with gate contacts on tracks between them.

CLOCK_TRACK = 0.55      # track pitch in the channel


def draw_clock_gate(cell, x, y):
    """The clock gate from x, its tallest PMOS standing on y."""
    p_top = y + max(CLKB_P_W, DRIVER_P_W / 2, CLOCK_P_W / 2, ENABLE_W)
    track = {name: p_top + 0.45 + index * CLOCK_TRACK
             for index, name in enumerate(("clk", "clkn", "enb", "en", "clkn_n", "clk_n"))}
    low_n = track["enb"] + 0.4         # NMOS of the inverters and the NOR
    high_n = track["clk_n"] + 0.4      # NMOS of the latch and keeper

    # clkb_i inverter: clkb_i on the left strips
    ip = chain(cell, "p", x, p_top - CLKB_P_W, CLKB_P_W, [GATE_L])
    inn = chain(cell, "n", x + (GATE_L - CLKB_N_L) / 2, low_n, CLKB_N_W, [CLKB_N_L])
    rect(cell, "poly", ip.gates[0][0], p_top, ip.gates[0][1], low_n)
    x = ip.right + DIFF_SPACE

    # NOR: PMOS vdd enb dp1 clkn clk_i clkn dp1 enb vdd, NMOS xdn1 and xdn2
    nor = chain(cell, "p", x, p_top - DRIVER_P_W / 2, DRIVER_P_W / 2, [GATE_L] * 4)
    dn1 = chain(cell, "n", nor.gates[1][0] - SD, low_n, DRIVER_N_W, [GATE_L])
    dn2 = chain(cell, "n", dn1.right + DIFF_SPACE, low_n, HOLD_N_W, [GATE_L])
    rect(cell, "poly", nor.gates[1][0], p_top, nor.gates[1][1], low_n)
    rect(cell, "poly", nor.gates[2][0], p_top, nor.gates[2][1], track["clkn"])
    rect(cell, "poly", nor.gates[1][0], track["clkn"] - 0.075, nor.gates[2][1], track["clkn"] + 0.075)
    for gate in (nor.gates[0], nor.gates[3]):
        rect(cell, "poly", gate[0], p_top, gate[1], track["enb"])
    rect(cell, "poly", nor.gates[3][0], track["enb"] - 0.075, dn2.gates[0][1], track["enb"] + 0.075)
    rect(cell, "poly", dn2.gates[0][0], track["enb"], dn2.gates[0][1], low_n)
    x = max(nor.right, dn2.right) + DIFF_SPACE

    # clk inverter: PMOS clkn clk vdd clk clkn, NMOS clkn clk vss
    cp = chain(cell, "p", x, p_top - CLOCK_P_W / 2, CLOCK_P_W / 2, [GATE_L] * 2)
    cn = chain(cell, "n", x, low_n, CLOCK_N_W, [GATE_L])
    rect(cell, "poly", cp.gates[0][0], p_top, cp.gates[0][1], low_n)
    rect(cell, "poly", cp.gates[1][0], p_top, cp.gates[1][1], track["clk"])
    rect(cell, "poly", cp.gates[0][0], track["clk"] - 0.075, cp.gates[1][1], track["clk"] + 0.075)
    x = cp.right + DIFF_SPACE

    # Enable latch and keeper
    # The middle gates swap clk and clkn between the rows, so their PMOS and
    # NMOS halves cross over beside them.
    # PMOS enb en vdd enb fp1 clkn en clk lp1 pd vdd
    # NMOS enb en vss enb fn1 clk  en clkn ln1 pd vss
    gates = [ENABLE_L] * 5
    lp = chain(cell, "p", x, p_top - ENABLE_W, ENABLE_W, gates, series={2, 4})
    ln = chain(cell, "n", x, high_n, ENABLE_W, gates, series={2, 4})
    for index in (0, 1, 4):
        rect(cell, "poly", lp.gates[index][0], p_top, lp.gates[index][1], high_n)
    rect(cell, "poly", lp.gates[2][0], p_top, lp.gates[2][1], track["clkn"])
    rect(cell, "poly", lp.gates[3][0], p_top, lp.gates[3][1], track["clk"])
    rect(cell, "poly", ln.gates[2][0], track["clk_n"], ln.gates[2][1], high_n)
    rect(cell, "poly", ln.gates[3][0], track["clkn_n"], ln.gates[3][1], high_n)
    c3, c4 = lp.gate(2), lp.gate(3)

    # Gate contacts
    pads = {
        "clk_i": [(ip.gate(0) + 0.15, track["clk"])],
        "clkn": [(nor.strips[2], track["clkn"]), (c3 + 0.04, track["clkn"]), (c4 - 0.04, track["clkn_n"])],
        "enb": [(nor.gate(0) - 0.01, track["enb"]), (dn2.gate(0), track["enb"]), (lp.gate(1), track["enb"])],
        "clk": [(cp.strips[1], track["clk"]), (c4 - 0.04, track["clk"]), (c3 + 0.04, track["clk_n"])],
        "en": [(lp.gate(0), track["en"])],
        "pd": [(lp.gate(4), track["en"])],
    }
    for name, places in pads.items():
        for place in places:
            poly_pad(cell, *place)
            stack(cell, *place, "li", "m1")

    # Tracks, and the latch's crossovers (clkn in local interconnect, clk on metal 2)
    spans = {"clk": (cp.strips[1], c4 - 0.04), "clkn": (nor.strips[2], c4 - 0.04),
             "enb": (pads["enb"][0][0], pads["enb"][2][0]), "en": (pads["en"][0][0], lp.strips[3]),
             "clk_i": (pads["clk_i"][0][0], nor.strips[2])}
    for name, (x1, x2) in spans.items():
        height = track["clk" if name == "clk_i" else name]
        path(cell, "m1", (x1, height), (x2, height))
    rect(cell, "li", c4 - 0.04 - 0.085, track["clkn"], c4 - 0.04 + 0.085, track["clkn_n"])
    stack(cell, c4 - 0.04, track["clkn"], "li", "m1")
    link = c3 - 0.2
    path(cell, "m2", (link, track["clk"]), (link, track["clk_n"]), down="m1")
    path(cell, "m1", (link, track["clk_n"]), (c3 + 0.04, track["clk_n"]), width=0.26)

    # Outputs across the channel, clk_i, en and enb on metal 2
    rect(cell, "li", cp.strips[0] - 0.085, cp.contacts[0], cp.strips[0] + 0.085, cn.contacts[0])
    rect(cell, "li", cp.strips[2] - 0.085, cp.contacts[0], cp.strips[2] + 0.085, track["clkn"])
    for x in (cp.strips[0], cp.strips[2]):
        stack(cell, x, track["clkn"], "li", "m1")
    x = ip.strips[0]
    rect(cell, "li", x - 0.085, ip.contacts[0], x + 0.085, inn.contacts[-1])
    for x, low, high, height in ((nor.strips[2], y + 0.75, dn1.contacts[0], track["clk"]),
                                 (lp.strips[3], lp.y - 0.3, ln.contacts[0], track["en"]),
                                 (lp.strips[0], lp.y - 0.3, ln.contacts[0], track["enb"])):
        if low < lp.y:
            rect(cell, "li", x - 0.085, low, x + 0.085, lp.contacts[0])
        path(cell, "m2", (x, low), (x, high), down="li")
        stack(cell, x, height, "m1", "m2")
    path(cell, "li", dn1.strip(1, low_n + 0.21), dn2.strip(0, low_n + 0.21))

    # dp1 halves of the NOR stack tied over clk_i
    for index in (1, 3):
        stack(cell, nor.strips[index], nor.contacts[0], "li", "m1", vertical=False)
    path(cell, "m1", (nor.strips[1], nor.contacts[0]), (nor.strips[3], nor.contacts[0]))

    # vdd on metal 1 along the top contacts of the PMOS row
    vdd_y = p_top - 0.21
    for device, index in ((ip, 1), (nor, 0), (nor, 4), (cp, 1), (lp, 1), (lp, 5)):
        stack(cell, device.strips[index], vdd_y, "li", "m1")
    path(cell, "m1", (ip.strips[1], vdd_y), (lp.strips[5], vdd_y), width=0.37)

    return {"ip": ip, "inn": inn, "nor": nor, "cp": cp, "lp": lp, "ln": ln,
            "top": max(inn.top, dn1.top, dn2.top, cn.top, ln.top), "right": lp.right + 0.3,
            "vdd": (ip.strips[1], vdd_y),
            "vss_strips": [inn.strip(1), dn1.strip(0), dn2.strip(1), cn.strip(1), ln.strip(1), ln.strip(5)],
            "clk_port": (c4 - 0.04, track["clk"]), "pd_port": pads["pd"][0],
            "clkb": (ip.strips[0], inn.contacts[-1]), "clk_i": (nor.strips[2], y + 0.75)}


# =============================================================================
# Core assembly
# =============================================================================
# From the bottom, the control buses, decoders, tail, pair and banks,
# precharge, stage 2 and stage 3 are placed about x = 0, the clock gate right.

CLOCK_X     = 1.65      # clock gate's left edge
BANK_GAP    = 0.6       # dummy to bank
BUS_PITCH   = 0.84      # control buses, three times the metal 2 pitch
UPPER_PITCH = 0.84      # trim_s and sign_n over the decoder
CTL_PITCH   = 0.55      # control node tracks between decoder and bank
RISER       = 1.065     # lp and ln risers from stage 2 to stage 3
INPUT_DROP  = 0.5       # inp_i and inn_i ports under the tail


def draw_core():
    core = layout.create_cell("el_core")
    via = lambda x, y: stack(core, x, y, "m1", "m2")
    ports = {}

    # Placement
    one = draw_stage1(core, 0.0)
    pair, tail, precharge = one["pair"], one["tail"], one["precharge"]
    y_dp, y_dn = one["y_dp"], one["y_dn"]
    two = draw_stage2(core, one["ntap"][1] + 0.205 + WELL + WELL_GAP)
    rail_y = two["tail"].top + 0.62
    rail_half = stage3_centres()["d"] + 0.05
    tap(core, "n", -rail_half, rail_y, rail_half, rail_y + 0.41)
    halves, p3_top, n3_bottom, n3_top = draw_stage3(core, rail_y + 0.41 + DIFF_SPACE)
    gate = draw_clock_gate(core, CLOCK_X, precharge.y)

    bank_y = y_dp + 0.165 - TRIM_LINES * (TRIM_UNIT_L + SD)
    inner = one["dummies"][1].right + BANK_GAP
    banks = {side: draw_bank(core, side, inner, bank_y) for side in (-1, 1)}

    decoder_top = min(tail.y - 0.8, one["join_y"] - 0.4 - 0.5 - 4 * CTL_PITCH)
    fold = lambda w: w / 2 if w > FOLD_W else w
    height = max(fold(row[3]) + row[4] for row in TRIM_DECODER + [(0, 0, 0, SIGN_P_W, SIGN_N_W)])
    decoder_y = decoder_top - height - DECODER_GAP - UPPER_PAD - 0.5 - len(UPPER_BUSES) * UPPER_PITCH
    gates, sign, inputs, vdd_rail = draw_decoder(core, decoder_y)

    # Wells and taps
    stage3_left = min(halves[side][key].box[0] for side in (-1, 1) for key in ("pa", "pb", "pc", "pd"))
    well(core, two["upper"].box, two["tail"].box, (-rail_half, rail_y, rail_half, rail_y + 0.41),
         (stage3_left, rail_y + 0.41, -stage3_left, p3_top))
    well(core, one["well"], *(gate[key].box for key in ("ip", "nor", "cp", "lp")),
         (precharge.right, precharge.y, gate["ip"].left, precharge.top), down=True)

    # D+ and D-
    s = pair.strips
    dp_land, dn_land = banks[-1][0], banks[1][0]
    path(core, "m1", (s[1], y_dp), dp_land)
    turn = dn_land[0] - 0.4
    path(core, "m1", (s[5], y_dn), (turn, y_dn), (turn, y_dp), dn_land)
    for strip, pad in ((0, two["dp"]), (2, two["dn"])):
        x = precharge.strips[strip]
        path(core, "li", (x, precharge.contacts[-1]), (x, pad[1]))
        rect(core, "li", min(x, pad[0]) - 0.085, pad[1] - 0.165, max(x, pad[0]) + 0.085, pad[1] + 0.165)

    # Clocks
    top, bottom = one["clock_top"], one["clock_bottom"]
    path(core, "m2", top, bottom)
    x, y = gate["clk_i"]
    path(core, "m2", (x, y), (x, top[1]), top)
    x, y = gate["clkb"]
    clkb = two["clkb"]
    rect(core, "li", x - 0.085, y, x + 0.085, clkb[1])
    path(core, "m1", (x, clkb[1]), clkb, down="li")

    # Latch nodes to stage 3
    y1, y2 = two["cross"]
    path(core, "m1", (two["lp"], y1), (RISER, y1))
    path(core, "m1", (two["ln"], y2), (-RISER, y2))
    level = p3_top + STAGE3_INPUT
    sources = {-1: n3_bottom + 0.67, 1: n3_bottom + 0.17}
    for side, start in ((-1, y2), (1, y1)):
        x = side * RISER
        target = halves[-side]["na"].outer
        via(x, start)
        via(x, level)
        path(core, "m1", (x, level), halves[side]["a_pad"], width=0.32)
        stack(core, target, sources[side], "li", "m2")
        path(core, "m2", (x, start), (x, sources[side]), (target, sources[side]))

    # Outputs, labelled on their spines
    for side in (-1, 1):
        x = halves[side]["pd"].outer
        stack(core, x, p3_top + 1.0, "li", "m1")
        ports["outb" if side < 0 else "out"] = ("m1", x, p3_top + 1.0)

    # Control nodes up to the banks
    # Columns near the decoder output join it in local interconnect and the
    # others on metal 1. The half unit stands over a column and drops on metal 1.
    # Inner bits turn lower, so that no column riser passes an outer bit's
    # output, whatever the bit weights.
    for side, (_, exits, half_strip) in banks.items():
        for index, name in enumerate(("bit3", "bit2", "bit1", "bit0", "half")):
            height = decoder_top + 0.5 + index * CTL_PITCH
            out_x, out_y = gates[(side, name)]["out"]
            rect(core, "li", out_x - 0.085, out_y - 0.1, out_x + 0.085, height)
            if name == "half":
                x = exits[name][0]
                path(core, "m1", (x, half_strip), (x, height), (out_x, height), down="li")
                continue
            near = [x for x in exits[name] if abs(x - out_x) < 0.5]
            far = [x for x in exits[name] if abs(x - out_x) >= 0.5]
            for x in near:
                path(core, "li", (out_x, height), (x, height), (x, bank_y + 0.2))
            if far:
                start = near[0] if near else out_x
                stack(core, start, height, "li", "m1", vertical=False)
                for x in far:
                    rect(core, "li", x - 0.085, height, x + 0.085, bank_y + 0.2)
                    stack(core, x, height, "li", "m1", vertical=False)
                end = max(far, key=lambda x: abs(x - start))
                path(core, "m1", (start, height), (end, height), width=0.23)

    # cal and trim_m3..m0 under the decoders
    nets = [net for net in dict.fromkeys(net for row in TRIM_DECODER for net in row[1] + row[2])
            if net not in UPPER_BUSES]
    bus_y = {net: decoder_y - 0.89 - index * BUS_PITCH for index, net in enumerate(nets)}
    reach = {}
    for (x, y), net in inputs:
        stack(core, x, y, "li", "m1")
        if net not in UPPER_BUSES:
            path(core, "m1", (x, y), (x, bus_y[net]))
            via(x, bus_y[net])
            reach.setdefault(net, []).append(x)
    for net, xs in reach.items():
        path(core, "m2", (min(xs), bus_y[net]), (max(xs), bus_y[net]))
        ports[net] = ("m2", min(xs), bus_y[net])

    # trim_s and sign_n over the decoders
    # Each climbs its own side as a metal 1 staircase and crosses the middle
    # on metal 2 to the far half unit and the sign inverter.
    stack(core, *sign["out"], "li", "m1")
    middle_x = abs(gates[(-1, "half")]["up"].left)
    upper = [(place, net) for place, net in inputs if net in UPPER_BUSES] + [(sign["out"], "sign_n")]
    run = max(y for (x, y), net in upper if abs(x) <= middle_x) + 0.45
    for index, net in enumerate(UPPER_BUSES):
        own = -1 if net == "trim_s" else 1
        outer = sorted((p for p, n in upper if n == net and abs(p[0]) > middle_x), key=lambda p: -own * p[0])
        ends = [p for p, n in upper if n == net and abs(p[0]) <= middle_x] + [outer[-1]]
        points = [outer[0]]
        for (x1, y1), (x2, y2) in zip(outer, outer[1:]):
            points += [(x1, y2), (x2, y2)] if y2 > y1 else [(x2, y1), (x2, y2)]
        path(core, "m1", *points, width=0.26)
        height = run + index * UPPER_PITCH
        for x, y in ends:
            path(core, "m1", (x, y), (x, height), width=0.26)
            via(x, height)
        path(core, "m2", (min(x for x, y in ends), height), (max(x for x, y in ends), height))
        if net == "trim_s":
            ports[net] = ("m1",) + outer[0]

    # Inputs on metal 3, ending under the tail
    for name, (x, y) in (("inp_i", (pair.strips[3], one["join_y"])), ("inn_i", one["inn"])):
        stack(core, x, y, "m1", "m3")
        path(core, "m3", (x, y), (x, tail.y - INPUT_DROP))
        ports[name] = ("m3", x, tail.y - INPUT_DROP)

    # vss rails joined by a metal 2 trunk on each side
    outside = max(abs(g["down"].box[i]) for g in gates.values() for i in (0, 2))
    trunk_left = -outside - 1.2
    trunk_right = max(outside, gate["right"]) + 1.2
    vss_y = decoder_y + 0.21
    for x in [g["vss"] for g in gates.values()] + [sign["down"].strips[1]]:
        stack(core, x, vss_y, "li", "m1")
    path(core, "m1", (trunk_left, vss_y), (trunk_right, vss_y), width=0.23)
    for x in (-outside - 0.55, outside + 0.55):
        centre = tap(core, "p", x - 0.205, decoder_y - 0.65, x + 0.205, decoder_y - 0.24)
        rect(core, "li", x - 0.085, centre[1], x + 0.085, vss_y)
        stack(core, x, vss_y, "li", "m1")

    # Tail and dummies
    low_y = tail.y - 0.3
    x = tail.strips[1]
    rect(core, "li", x - 0.085, low_y, x + 0.085, tail.contacts[0])
    stack(core, x, low_y, "li", "m2")
    ends = [dummy.strips[0] if dummy.left < 0 else dummy.strips[1] for dummy in one["dummies"]]
    path(core, "m2", (trunk_left, low_y), (ends[1], low_y))
    for x in ends:
        stack(core, x, one["inn"][1], "li", "m2")
        path(core, "m2", (x, low_y), (x, one["inn"][1]))

    # Stage 2 and stage 3
    stage2_vss = two["vss"]
    path(core, "m1", (trunk_left, stage2_vss[2]), (stage2_vss[0], stage2_vss[2]), width=0.23)
    via(trunk_left, stage2_vss[2])
    outer = stage3_centres()["d"]
    rail3 = tap(core, "p", -outer, n3_top + 0.45, outer, n3_top + 0.86)
    for side in (-1, 1):
        for device, strip in ((halves[side]["nc"], "outer"), (halves[side]["nd"], "inner")):
            x = getattr(device, strip)
            rect(core, "li", x - 0.085, device.contacts[-1], x + 0.085, rail3[1])
    stack(core, -outer + 0.3, rail3[1], "li", "m1")
    path(core, "m1", (trunk_left, rail3[1]), (-outer + 0.3, rail3[1]))
    via(trunk_left, rail3[1])

    # Clock gate
    start = rail_half + 0.5
    cg_tap = tap(core, "p", start, gate["top"] + DIFF_SPACE, gate["right"], gate["top"] + DIFF_SPACE + 0.41)
    for x, y in gate["vss_strips"]:
        rect(core, "li", x - 0.085, y, x + 0.085, cg_tap[1])
        if x < start + 0.2:
            path(core, "li", (x, cg_tap[1]), (start + 0.2, cg_tap[1]))
    stack(core, gate["right"] - 0.3, cg_tap[1], "li", "m1")
    path(core, "m1", (gate["right"] - 0.3, cg_tap[1]), (trunk_right, cg_tap[1]))
    via(trunk_right, cg_tap[1])
    via(trunk_left, vss_y)
    via(trunk_right, vss_y)
    path(core, "m2", (trunk_left, vss_y), (trunk_left, rail3[1]))
    path(core, "m2", (trunk_right, vss_y), (trunk_right, cg_tap[1]))
    ports["vss"] = ("m2", trunk_left, vss_y)

    # vdd to the clock gate's rail
    # The decoder rail rises on metal 3 past the D- bank, away from dn.
    gate_x, gate_y = gate["vdd"]
    segments = [((x1 + x2) / 2, y1) for (x1, y1), (x2, y2) in zip(vdd_rail, vdd_rail[1:]) if y1 == y2 and x1 != x2]
    rise, vdd_y = min(segments, key=lambda item: abs(item[0] - gate["lp"].strips[5]))
    rise = snap(rise)
    path(core, "m3", (rise, vdd_y), (rise, gate_y), down="m1")
    ntap = one["ntap"]
    stack(core, *ntap, "li", "m1")
    bend = CLOCK_X - 0.3
    path(core, "m1", ntap, (bend, ntap[1]), (bend, gate_y), (gate_x, gate_y))
    x = rail_half - 0.2
    stack(core, x, rail_y + 0.205, "li", "m2")
    drop = CLOCK_X + 0.85
    path(core, "m2", (x, rail_y + 0.205), (drop, rail_y + 0.205), (drop, gate_y))
    via(drop, gate_y)
    for side in (-1, 1):
        for key, strip in (("pa", "outer"), ("pb", "inner"), ("pc", "outer"), ("pd", "inner")):
            device = halves[side][key]
            x = getattr(device, strip)
            rect(core, "li", x - 0.085, rail_y + 0.205, x + 0.085, device.contacts[0])
    for x, y in two["vdd"]:
        rect(core, "li", x - 0.085, y, x + 0.085, rail_y + 0.205)
    ports["vdd"] = ("m1", gate_x, gate_y)

    # Clock gate ports
    ports["clk"] = ("m1",) + gate["clk_port"]
    x, y = gate["pd_port"]
    path(core, "m1", (x, y), (gate["right"], y))
    ports["pd"] = ("m1", gate["right"], y)

    for name, (layer, x, y) in ports.items():
        label(core, layer, x, y, name)
    return core


if __name__ == "__main__":
    draw_core()
    implants(layout.top_cell())
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/el_core.gds")
