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

PAIR_W          = 3.0    # four devices of two fingers a side, 12 um a side
PAIR_L          = 0.5
PAIR_FINGERS    = 2
TAIL_W          = 1.0
TAIL_L          = 0.5
PRECHARGE_W     = 0.8
PRECHARGE_L     = 0.15

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
    "li_label": (67, 5), "m1_label": (68, 5), "m2_label": (69, 5),
    "m3_label": (70, 5), "m4_label": (71, 5),
    "li_pin": (67, 16), "m1_pin": (68, 16), "m2_pin": (69, 16),
    "m3_pin": (70, 16), "m4_pin": (71, 16),
}

# -----------------------------------------------------------------------------
# Rules used by the drawing (um)
# -----------------------------------------------------------------------------

CONTACT      = 0.17    # licon and mcon
SD_LENGTH    = 0.29    # gate edge to gate edge across one contacted S/D
ENDCAP       = 0.13    # poly past diffusion
DIFF_ENCLOSE = 0.06    # diffusion around licon
LICON_PITCH  = 0.34
MCON_PITCH   = 0.36
IMPLANT      = 0.125   # nsdm and psdm around diffusion
WELL         = 0.18    # nwell around pdiff and ntap
LVT_ENCLOSE  = 0.18    # lvtn around the gate
POLY_CONTACT = {"n": 0.275, "p": 0.32}   # diffusion edge to poly licon centre

layout = kdb.Layout()
layout.dbu = 0.001
INDEX = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def snap(value):
    """Round to the 5 nm manufacturing grid."""
    return round(value * 200) / 200


def rect(cell, layer, x1, y1, x2, y2):
    box = kdb.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(INDEX[layer]).insert(box)


def label(cell, layer, x, y, text, width=0.3, height=0.3):
    """A port: a pin shape, a label and the drawn metal under both."""
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    rect(cell, layer + "_pin", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    cell.shapes(INDEX[layer + "_label"]).insert(kdb.Text(text, kdb.Trans(nm(x), nm(y))))


# -----------------------------------------------------------------------------
# Contact stack
# -----------------------------------------------------------------------------

# Cut size, lower-metal enclosure (all sides, one pair of sides) and
# upper-metal enclosure (all sides, one pair of sides)
CUTS = {
    "mcon": ("li", "m1", 0.17, 0.0, 0.0, 0.03, 0.06),
    "via":  ("m1", "m2", 0.15, 0.055, 0.085, 0.055, 0.085),
    "via2": ("m2", "m3", 0.20, 0.04, 0.085, 0.065, 0.065),
    "via3": ("m3", "m4", 0.20, 0.06, 0.09, 0.065, 0.065),
}
ORDER = ["li", "m1", "m2", "m3", "m4"]


def stack(cell, x, y, bottom, top, vertical=True):
    """Cuts and landing pads from layer bottom up to layer top, centred on (x, y).

    The wider enclosure of each cut is along y when vertical is true."""
    for cut, (lower, upper, size, low_all, low_end, up_all, up_end) in CUTS.items():
        if ORDER.index(lower) < ORDER.index(bottom) or ORDER.index(upper) > ORDER.index(top):
            continue
        half = size / 2
        rect(cell, cut, x - half, y - half, x + half, y + half)
        for layer, side, end in ((lower, low_all, low_end), (upper, up_all, up_end)):
            across, along = (side, end) if vertical else (end, side)
            pad_x, pad_y = half + across, half + along
            if layer == "li":
                pad_x, pad_y = (half, half + 0.08) if vertical else (half + 0.08, half)
            rect(cell, layer, x - pad_x, y - pad_y, x + pad_x, y + pad_y)
            # Minimum area of a lone pad
            if layer == "m1" and (2 * pad_x) * (2 * pad_y) < 0.083:
                grow = snap(0.083 / (2 * pad_x) / 2 + 0.005)
                rect(cell, layer, x - pad_x, y - grow, x + pad_x, y + grow)
            if layer in ("m3", "m4") and (2 * pad_x) * (2 * pad_y) < 0.24:
                grow = snap(0.24 / (2 * pad_x) / 2 + 0.005)
                rect(cell, layer, x - pad_x, y - grow, x + pad_x, y + grow)


def strap(cell, layer, x1, y1, x2, y2, width=None):
    """A straight wire of one layer between two points on a line."""
    width = width or {"li": 0.17, "m1": 0.23, "m2": 0.23, "m3": 0.3, "m4": 0.3}[layer]
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        rect(cell, layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    elif abs(x1 - x2) < 1e-9:
        rect(cell, layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        raise ValueError("a strap is horizontal or vertical")


# -----------------------------------------------------------------------------
# MOS device
# -----------------------------------------------------------------------------

def mos(cell, kind, w, l, nf, x, y, gate_side="right", well=True):
    """One MOS device, diffusion along x from (x, y), fingers across it.

    kind is "n", "nlvt" or "p". Every source and drain strip is contacted up
    to metal 1. Sources are the even strips, joined by a metal 1 bar below the
    diffusion, and drains the odd strips, joined above it. The poly fingers
    are joined by a bar above the diffusion, contacted beyond the diffusion's
    end on gate_side. Returns the metal 1 access points of S, D and G."""
    channel = "p" if kind == "p" else "n"
    length = nf * l + (nf + 1) * SD_LENGTH
    rect(cell, "diff", x, y, x + length, y + w)
    implant = "psdm" if channel == "p" else "nsdm"
    rect(cell, implant, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)
    if channel == "p" and well:
        rect(cell, "nwell", x - WELL, y - WELL, x + length + WELL, y + w + WELL)

    # Source and drain strips
    count = int((w - 2 * DIFF_ENCLOSE - CONTACT) / LICON_PITCH + 1e-6) + 1
    first = y + w / 2 - (count - 1) * LICON_PITCH / 2
    strips = []
    for index in range(nf + 1):
        cx = x + SD_LENGTH / 2 + index * (l + SD_LENGTH)
        strips.append(cx)
        for row in range(count):
            cy = first + row * LICON_PITCH
            rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        top = first + (count - 1) * LICON_PITCH + 0.085 + 0.08
        bottom = first - 0.085 - 0.08
        rect(cell, "li", cx - 0.085, bottom, cx + 0.085, top)
        mcons = max(1, int((top - bottom - CONTACT) / MCON_PITCH + 1e-6) + 1)
        start = (top + bottom) / 2 - (mcons - 1) * MCON_PITCH / 2
        for row in range(mcons):
            cy = start + row * MCON_PITCH
            rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        high = max(start + (mcons - 1) * MCON_PITCH + 0.145, start + 0.185)
        rect(cell, "m1", cx - 0.115, min(start - 0.145, start - 0.185), cx + 0.115, high)

    # Gate fingers and their bar
    contact_y = y + w + POLY_CONTACT[channel]
    bar_low, bar_high = contact_y - 0.165, contact_y + 0.165
    for index in range(nf):
        gx = x + SD_LENGTH + index * (l + SD_LENGTH)
        rect(cell, "poly", gx, y - ENDCAP, gx + l, bar_high)
    if gate_side == "right":
        contact_x = x + length + 0.25
        rect(cell, "poly", x + SD_LENGTH, bar_low, contact_x + 0.165, bar_high)
    else:
        contact_x = x - 0.25
        rect(cell, "poly", contact_x - 0.165, bar_low, x + length - SD_LENGTH, bar_high)
    rect(cell, "licon", contact_x - 0.085, contact_y - 0.085, contact_x + 0.085, contact_y + 0.085)
    rect(cell, "npc", contact_x - 0.185, contact_y - 0.185, contact_x + 0.185, contact_y + 0.185)
    rect(cell, "li", contact_x - 0.085, contact_y - 0.165, contact_x + 0.085, contact_y + 0.165)
    stack(cell, contact_x, contact_y, "li", "m1")
    if kind == "nlvt":
        rect(cell, "lvtn", x + SD_LENGTH - LVT_ENCLOSE, y - LVT_ENCLOSE,
             x + length - SD_LENGTH + LVT_ENCLOSE, y + w + LVT_ENCLOSE)

    # Join the strips: sources below, drains above
    sources, drains = strips[0::2], strips[1::2]
    source_y = y - 0.4
    drain_y = bar_high + 0.3
    if len(sources) > 1:
        for cx in sources:
            rect(cell, "m1", cx - 0.115, source_y - 0.115, cx + 0.115, y + w / 2)
        strap(cell, "m1", sources[0], source_y, sources[-1], source_y)
        source = (sum(sources) / len(sources), source_y)
    else:
        source = (sources[0], y + w / 2)
    if len(drains) > 1:
        for cx in drains:
            rect(cell, "m1", cx - 0.115, y + w / 2, cx + 0.115, drain_y + 0.115)
        strap(cell, "m1", drains[0], drain_y, drains[-1], drain_y)
        drain = (sum(drains) / len(drains), drain_y)
    else:
        drain = (drains[0], y + w / 2)
    return {"S": source, "D": drain, "G": (contact_x, contact_y),
            "sources": sources, "drains": drains, "box": (x, y, x + length, y + w)}


def tap(cell, kind, x1, y, x2, height=0.41):
    """A substrate (p) or well (n) tap strip from x1 to x2, contacted to metal 1."""
    rect(cell, "tap", x1, y, x2, y + height)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, y + height + IMPLANT)
    if kind == "n":
        rect(cell, "nwell", x1 - WELL, y - WELL, x2 + WELL, y + height + WELL)
    cy = y + height / 2
    count = int((x2 - x1 - 2 * 0.12 - CONTACT) / LICON_PITCH + 1e-6) + 1
    start = (x1 + x2) / 2 - (count - 1) * LICON_PITCH / 2
    for index in range(count):
        cx = start + index * LICON_PITCH
        rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    li_low, li_high = start - 0.085 - 0.08, start + (count - 1) * LICON_PITCH + 0.085 + 0.08
    rect(cell, "li", li_low, cy - 0.085, li_high, cy + 0.085)
    mcons = int((li_high - li_low - CONTACT) / MCON_PITCH + 1e-6) + 1
    start = (x1 + x2) / 2 - (mcons - 1) * MCON_PITCH / 2
    for index in range(mcons):
        cx = start + index * MCON_PITCH
        rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    rect(cell, "m1", start - 0.145, cy - 0.115, start + (mcons - 1) * MCON_PITCH + 0.145, cy + 0.115)
    return ((x1 + x2) / 2, cy)


# =============================================================================
# Stage 1 and trim bank
# =============================================================================
# Coordinates: x = 0 is the core's centre line and y = 0 the bottom of the
# substrate tap rail that runs under the pair and the trim bank. The D+ half
# (side -1) is drawn at x < 0 and the D- half (side +1) as its mirror image.

# Trim bank and decoder sizes, as in ip/el_trim.spice
TRIM_UNIT_W     = 0.42
TRIM_UNIT_L     = 0.43
TRIM_HALF_L     = 0.23
TRIM_PULLUP_L   = 0.35
TRIM_PULLDOWN_L = 0.15
TRIM_SIGN_W     = 0.42
TRIM_SIGN_L     = 0.5

# Decoder gates from the centre outwards: unit row, a and b inputs of the
# D+ and of the D- side, pull-up and pull-down width
TRIM_DECODER = [
    ("bit0", ("trim_s", "trim_m0"), ("sign_n", "trim_m0"),  0.42, 0.42),
    ("half", ("cal",    "sign_n"),  ("cal",    "trim_s"),   0.42, 0.42),
    ("bit1", ("trim_s", "trim_m1"), ("sign_n", "trim_m1"),  0.5,  0.42),
    ("bit2", ("trim_s", "trim_m2"), ("sign_n", "trim_m2"),  1.0,  0.5),
    ("bit3", ("trim_s", "trim_m3"), ("sign_n", "trim_m3"),  2.0,  1.0),
]

# Bank devices from the gate tie outwards: width in units and length
TRIM_BITS = [
    ("half", 1, TRIM_HALF_L),
    ("bit0", 1, TRIM_UNIT_L),
    ("bit1", 2, TRIM_UNIT_L),
    ("bit2", 4, TRIM_UNIT_L),
    ("bit3", 8, TRIM_UNIT_L),
]
TRIM_GAP = 0.6     # diffusion gap, holds the next device's gate contact

# Control buses under the decoder, top to bottom
TRIM_BUSES = ["trim_s", "sign_n", "cal", "trim_m3", "trim_m2", "trim_m1", "trim_m0"]

# Bottom-edge ports (x)
STAGE1_BOTTOM_PORTS = {
    "inp_i": -2.27, "trim_m3": -1.62, "trim_s": -0.975, "trim_m2": -0.325,
    "cal": 0.325, "trim_m1": 0.975, "trim_m0": 1.62, "inn_i": 2.27,
}

# Floorplan (um)
STAGE1_Y = {
    "tail":          0.9,      # tail diffusion
    "pair":          3.1,      # input pair diffusion
    "precharge":     9.2,      # precharge diffusion
    "ntap":          10.65,    # top well tap
    "jog":           1.5,      # bit0 control jog under the pair
    "pulldown_top":  -1.5,     # decoder pull-downs hang from here
    "pullup":        -5.35,    # decoder pull-ups stand on here
    "decoder_ntap":  -6.06,
    "bus":           -6.36,    # first bus, then 0.5 um apart
    "port":          -9.96,    # bottom-edge pads
}
STAGE1_RAIL       = 0.205      # tap rail centre above the tap's lower edge
STAGE1_HALF_WIDTH = 16.5       # well tap rails span +-16.5 um
STAGE1_PAD        = (0.3, 0.4)


def stage1_pad(cell, x, y):
    """A port landing pad on metal 2."""
    rect(cell, "m2", x - STAGE1_PAD[0] / 2, y - STAGE1_PAD[1] / 2, x + STAGE1_PAD[0] / 2, y + STAGE1_PAD[1] / 2)


def stage1_outward(device, side):
    """Strip centres of a device, from the centre line outwards."""
    return sorted(device["sources"] + device["drains"], key=lambda x: side * x)


def stage1_preamp(cell):
    """Tail, input pair quad with dummies, precharge pair and the D+/D- trunks."""
    pair_length = PAIR_FINGERS * PAIR_L + (PAIR_FINGERS + 1) * SD_LENGTH
    dummy_length = PAIR_L + 2 * SD_LENGTH
    tail_length = TAIL_L + 2 * SD_LENGTH
    precharge_length = PRECHARGE_L + 2 * SD_LENGTH
    rail = STAGE1_RAIL
    top_rail = STAGE1_Y["ntap"] + STAGE1_RAIL

    # Tail on the centre line
    tail = mos(cell, "n", TAIL_W, TAIL_L, 1, -tail_length / 2, STAGE1_Y["tail"], "right")
    tail_node, tail_vss = tail["S"], tail["D"]
    strap(cell, "m1", tail_vss[0], tail_vss[1], tail_vss[0], rail)

    # Input pair: common-centroid ABBA quad (A = inp_i side, B = inn_i side)
    # of four identical two-finger devices, mirrored about x = 0, with a
    # dummy at each end of the row whose gate, source and drain are tied to
    # vss, all under one lvtn region.
    inner_gap, contact_gap = 0.3, 0.6
    b_left = -inner_gap / 2 - pair_length
    a_left = b_left - contact_gap - pair_length
    dummy_left = a_left - 0.71 - dummy_length
    a1 = mos(cell, "nlvt", PAIR_W, PAIR_L, PAIR_FINGERS, a_left, STAGE1_Y["pair"], "left")
    b1 = mos(cell, "nlvt", PAIR_W, PAIR_L, PAIR_FINGERS, b_left, STAGE1_Y["pair"], "left")
    b2 = mos(cell, "nlvt", PAIR_W, PAIR_L, PAIR_FINGERS, -b_left - pair_length, STAGE1_Y["pair"], "right")
    a2 = mos(cell, "nlvt", PAIR_W, PAIR_L, PAIR_FINGERS, -a_left - pair_length, STAGE1_Y["pair"], "right")
    dummies = [mos(cell, "nlvt", PAIR_W, PAIR_L, 1, dummy_left, STAGE1_Y["pair"], "left"),
               mos(cell, "nlvt", PAIR_W, PAIR_L, 1, -dummy_left - dummy_length, STAGE1_Y["pair"], "right")]
    rect(cell, "lvtn", dummy_left + SD_LENGTH - LVT_ENCLOSE, STAGE1_Y["pair"] - LVT_ENCLOSE,
         -dummy_left - SD_LENGTH + LVT_ENCLOSE, STAGE1_Y["pair"] + PAIR_W + LVT_ENCLOSE)
    rect(cell, "nsdm", dummy_left - IMPLANT, STAGE1_Y["pair"] - IMPLANT,
         -dummy_left + IMPLANT, STAGE1_Y["pair"] + PAIR_W + IMPLANT)

    # Dummies to vss
    bar = STAGE1_Y["pair"] - 0.4
    for dummy in dummies:
        gate_x, gate_y = dummy["G"]
        strips = dummy["sources"] + dummy["drains"]
        for x in strips:
            strap(cell, "m1", x, dummy["S"][1], x, bar)
        strap(cell, "m1", gate_x, bar, max(strips, key=lambda x: abs(x - gate_x)), bar)
        strap(cell, "m1", gate_x, gate_y, gate_x, bar)
        drop_x = gate_x - 0.23 if gate_x > 0 else gate_x + 0.23
        stack(cell, drop_x, bar, "m1", "m2")
        stack(cell, drop_x, rail, "m1", "m2")
        strap(cell, "m2", drop_x, bar, drop_x, rail)

    # Common source to the tail
    strap(cell, "m1", a1["sources"][0], bar, a2["sources"][-1], bar)
    strap(cell, "m1", tail_node[0], tail_node[1], tail_node[0], bar)

    # Gate lines above the quad: inn_i joins the B contacts, inp_i the outer A
    # contacts; each drops to the bottom edge on metal 2 beside the quad.
    gate_y = a1["G"][1]
    inn_y, inp_y = gate_y + 0.5, gate_y + 1.0
    for device, y in ((b1, inn_y), (b2, inn_y), (a1, inp_y), (a2, inp_y)):
        strap(cell, "m1", device["G"][0], gate_y, device["G"][0], y)
    strap(cell, "m1", b1["G"][0], inn_y, b2["G"][0], inn_y, width=0.14)
    strap(cell, "m1", a1["G"][0], inp_y, a2["G"][0], inp_y, width=0.14)
    inp_drop = (STAGE1_BOTTOM_PORTS["inp_i"], inp_y)
    inn_drop = (STAGE1_BOTTOM_PORTS["inn_i"], inn_y)
    for x, y in (inp_drop, inn_drop):
        stack(cell, x, y, "m1", "m2")
        strap(cell, "m2", x, y, x, STAGE1_Y["port"])

    # D+ and D- trunks. The D- trunk stops at the B1 drain rather than
    # mirror the D+ trunk out to A1, because D- already carries the longer
    # precharge column and the stub only added to it and to its coupling
    # with D+. The trunks stand 0.8 um above the inp_i line and apart,
    # because a 0.5 um pitch over their 8 um run cost each trunk about 0.8 fF.
    dn_y, dp_y = gate_y + 1.8, gate_y + 2.6
    tie = 7.2
    strap(cell, "m1", -tie, dp_y, a2["D"][0], dp_y, width=0.14)
    strap(cell, "m1", b1["D"][0], dn_y, tie, dn_y, width=0.14)
    for device, y in ((a1, dp_y), (a2, dp_y), (b1, dn_y), (b2, dn_y)):
        # Risers leave from the top contact row, not the middle of the strip
        x = device["D"][0]
        start = device["box"][3] - 0.24
        stack(cell, x, start, "m1", "m2")
        stack(cell, x, y, "m1", "m2")
        strap(cell, "m2", x, start, x, y, width=0.14)

    # Precharge pair: mirror images about x = 0 in one well, with the clk_i
    # contact shared on the centre line so both gates see the same clock.
    gap = 1.0
    left = mos(cell, "p", PRECHARGE_W, PRECHARGE_L, 1, -gap / 2 - precharge_length, STAGE1_Y["precharge"], "right")
    right = mos(cell, "p", PRECHARGE_W, PRECHARGE_L, 1, gap / 2, STAGE1_Y["precharge"], "left")
    clock_y = left["G"][1]
    rect(cell, "poly", left["G"][0], clock_y - 0.165, right["G"][0], clock_y + 0.165)
    rect(cell, "npc", left["G"][0] - 0.185, clock_y - 0.185, right["G"][0] + 0.185, clock_y + 0.185)
    rect(cell, "m1", left["G"][0] - 0.115, clock_y - 0.185, right["G"][0] + 0.115, clock_y + 0.185)
    rect(cell, "nwell", left["box"][0] - WELL, STAGE1_Y["precharge"] - WELL, right["box"][2] + WELL, STAGE1_Y["ntap"])
    for x, y in (left["D"], right["S"]):
        strap(cell, "m1", x, y, x, top_rail)
    dp_x, dn_x = left["S"][0], right["D"][0]
    assert abs(dp_x - b1["D"][0]) < 1e-6 and abs(dn_x - b2["D"][0]) < 1e-6
    for x in (dp_x, dn_x):
        stack(cell, x, left["S"][1], "m1", "m2")
    stack(cell, dp_x, dp_y, "m1", "m2")
    strap(cell, "m1", dp_x, dp_y, dp_x, left["S"][1], width=0.26)
    strap(cell, "m2", dp_x, dp_y, dp_x, top_rail, width=0.14)
    strap(cell, "m2", dn_x, dn_y, dn_x, top_rail, width=0.14)

    # clk_i from the top edge to the precharge gates and the tail
    stack(cell, 0, clock_y, "m1", "m2")
    clock_tail = tail["G"]
    stack(cell, 0, clock_tail[1], "m1", "m2")
    strap(cell, "m1", 0, clock_tail[1], clock_tail[0], clock_tail[1], width=0.14)
    strap(cell, "m2", 0, clock_tail[1], 0, top_rail, width=0.14)

    return {"dp": (dp_x, top_rail), "dn": (dn_x, top_rail), "clk_i": (0, top_rail),
            "dp_y": dp_y, "dn_y": dn_y, "tie": tie}


def stage1_nand(cell, origin, side, pullup_w, pulldown_w):
    """One decoder gate: pull-ups a and b in parallel, pull-downs a (output
    side) over b (vss side). side +1 reads left to right from origin, side -1
    is its mirror image."""
    def place(kind, w, l, offset, gate_side, y):
        length = l + 2 * SD_LENGTH
        x = origin + offset if side > 0 else origin - offset - length
        if side < 0:
            gate_side = {"left": "right", "right": "left"}[gate_side]
        return mos(cell, kind, w, l, 1, snap(x), y, gate_side)

    up_length = TRIM_PULLUP_L + 2 * SD_LENGTH
    down_length = TRIM_PULLDOWN_L + 2 * SD_LENGTH
    pa = place("p", pullup_w, TRIM_PULLUP_L, 0, "left", STAGE1_Y["pullup"])
    pb = place("p", pullup_w, TRIM_PULLUP_L, up_length - SD_LENGTH, "right", STAGE1_Y["pullup"])
    na = place("n", pulldown_w, TRIM_PULLDOWN_L, 0, "left", STAGE1_Y["pulldown_top"] - pulldown_w)
    nb = place("n", pulldown_w, TRIM_PULLDOWN_L, down_length - SD_LENGTH, "right", STAGE1_Y["pulldown_top"] - pulldown_w)
    up_mid, down_mid = pa["S"][1], na["S"][1]

    # Supplies: pull-ups down to the well tap, pull-down on metal 2 up to the
    # substrate tap, so metal 1 above the gate stays free for the output jogs
    for x in (stage1_outward(pa, side)[0], stage1_outward(pb, side)[1]):
        strap(cell, "m1", x, up_mid, x, STAGE1_Y["decoder_ntap"] + STAGE1_RAIL)
    vss_x = stage1_outward(nb, side)[1]
    stack(cell, vss_x, down_mid, "m1", "m2")
    stack(cell, vss_x, STAGE1_RAIL, "m1", "m2")
    strap(cell, "m2", vss_x, down_mid, vss_x, STAGE1_RAIL)

    # Output: shared pull-up strip to the pull-down output strip
    out_up = stage1_outward(pa, side)[1]
    out_down = stage1_outward(na, side)[0]
    jog = snap((STAGE1_Y["pullup"] + pullup_w + STAGE1_Y["pulldown_top"] - pulldown_w) / 2)
    stack(cell, out_up, up_mid, "m1", "m2")
    stack(cell, out_down, down_mid, "m1", "m2")
    strap(cell, "m2", out_up, up_mid, out_up, jog)
    strap(cell, "m2", out_up, jog, out_down, jog)
    strap(cell, "m2", out_down, jog, out_down, down_mid)

    # Input drops to the buses: a on the pa/na contacts, b on the pb contact
    # with a jog from nb
    b_x, b_y = pb["G"][0], na["G"][1]
    strap(cell, "m1", nb["G"][0], b_y, b_x, b_y)
    for x, y in (na["G"], pa["G"], (b_x, b_y), pb["G"]):
        stack(cell, x, y, "m1", "m2")
    return {"a": na["G"], "b": (b_x, b_y), "out": (out_down, down_mid)}


def stage1_trim_side(cell, side, trunk_y, tie):
    """Capacitor bank and decoder of one side: D+ (side -1) or D- (side +1)."""
    drops = []
    gate_side = "right" if side < 0 else "left"

    # Capacitor bank: each bit is one finger at the unit length whose width is
    # its weight in units (TRIM_UNIT_W), so the bits scale 1:2:4:8 in gate
    # area. The devices hang from the trunk with their tops aligned, so the
    # trunk runs straight through every gate contact. The D- bank is the
    # mirror image of the D+ bank, hung from its own trunk 0.5 um lower.
    top = trunk_y - POLY_CONTACT["n"]
    edge = side * (tie + 0.25)      # mos() puts the gate contact 0.25 um past the diffusion
    bank = {}
    for name, units, l in TRIM_BITS:
        w = units * TRIM_UNIT_W
        length = l + 2 * SD_LENGTH
        x = edge - length if side < 0 else edge
        bank[name] = mos(cell, "n", w, l, 1, snap(x), snap(top - w), gate_side)
        edge += side * (length + TRIM_GAP)
    strap(cell, "m1", side * tie, trunk_y, bank["bit3"]["G"][0], trunk_y, width=0.14)

    # Source and drain of each device tied below it
    landings = {}
    for name, device in bank.items():
        strips = sorted(device["sources"] + device["drains"])
        y = device["box"][1] - 0.4
        for x in strips:
            strap(cell, "m1", x, device["S"][1], x, y)
        strap(cell, "m1", strips[0], y, strips[-1], y, width=0.3)
        landings[name] = (snap(sum(strips) / 2), y)
    boxes = [device["box"] for device in bank.values()]
    rect(cell, "nsdm", min(box[0] for box in boxes) - IMPLANT, min(box[1] for box in boxes) - IMPLANT,
         max(box[2] for box in boxes) + IMPLANT, top + IMPLANT)

    # Decoder gates under the bank, outputs up to their devices. The D-
    # decoder is the mirror image of the D+ decoder, so the control nodes of
    # the two banks are alike. The bit0 output passes the half unit's riser
    # on metal 1 under the pair; the half unit's output turns in on metal 2
    # above the bit1 riser.
    for index, (name, plus, minus, pullup_w, pulldown_w) in enumerate(TRIM_DECODER):
        a, b = plus if side < 0 else minus
        gate = stage1_nand(cell, side * (3.0 + 2.75 * index), side, pullup_w, pulldown_w)
        drops += [(gate["a"], a), (gate["b"], b)]
        x, y = gate["out"]
        land_x, land_y = landings[name]
        if abs(x - land_x) < 0.5:
            land_x = x
        if name == "bit0":
            jog = STAGE1_Y["jog"]
            strap(cell, "m2", x, y, x, jog)
            stack(cell, x, jog, "m1", "m2", vertical=False)
            strap(cell, "m1", x, jog, land_x, jog, width=0.14)
            stack(cell, land_x, jog, "m1", "m2", vertical=False)
            strap(cell, "m2", land_x, jog, land_x, land_y, width=0.14)
        elif name == "half":
            strap(cell, "m2", x, y, x, land_y, width=0.14)
            strap(cell, "m2", x, land_y, land_x, land_y, width=0.14)
        else:
            strap(cell, "m2", x, y, x, land_y, width=0.14)
            if land_x != x:
                stack(cell, x, land_y, "m1", "m2", vertical=False)
                strap(cell, "m1", x, land_y, land_x, land_y)
        stack(cell, land_x, land_y, "m1", "m2", vertical=False)
    return drops


def stage1_sign(cell):
    """Sign inverter on the centre line: trim_s in, sign_n out."""
    x = STAGE1_BOTTOM_PORTS["trim_s"] + 0.25
    n = mos(cell, "n", TRIM_SIGN_W, TRIM_SIGN_L, 1, x, STAGE1_Y["pulldown_top"] - TRIM_SIGN_W, "left")
    p = mos(cell, "p", TRIM_SIGN_W, TRIM_SIGN_L, 1, x, STAGE1_Y["pullup"], "left")
    strap(cell, "m1", n["S"][0], n["S"][1], n["S"][0], STAGE1_RAIL)
    strap(cell, "m1", p["S"][0], p["S"][1], p["S"][0], STAGE1_Y["decoder_ntap"] + STAGE1_RAIL)
    for point in (n["G"], p["G"], n["D"], p["D"]):
        stack(cell, *point, "m1", "m2")
    strap(cell, "m2", n["G"][0], n["G"][1], p["G"][0], p["G"][1])
    strap(cell, "m2", n["D"][0], n["D"][1], p["D"][0], p["D"][1])
    return [(p["G"], "trim_s"), (p["D"], "sign_n")]


def draw_stage1():
    """Stage 1 (el_preamp) and the trim bank with its decoder (el_trim)."""
    cell = layout.create_cell("core_stage1")
    ports = {}

    # Supply rails
    tap(cell, "p", -STAGE1_HALF_WIDTH + 0.35, 0, STAGE1_HALF_WIDTH - 0.35)
    tap(cell, "n", -STAGE1_HALF_WIDTH, STAGE1_Y["ntap"], STAGE1_HALF_WIDTH)
    rect(cell, "nwell", -STAGE1_HALF_WIDTH - WELL, STAGE1_Y["ntap"] - 0.3, STAGE1_HALF_WIDTH + WELL, STAGE1_Y["ntap"] + 0.41 + WELL)
    tap(cell, "n", -STAGE1_HALF_WIDTH, STAGE1_Y["decoder_ntap"], STAGE1_HALF_WIDTH)
    rect(cell, "nwell", -STAGE1_HALF_WIDTH - WELL, STAGE1_Y["decoder_ntap"] - WELL,
         STAGE1_HALF_WIDTH + WELL, STAGE1_Y["pullup"] + max(row[3] for row in TRIM_DECODER) + WELL)
    for x in (-STAGE1_HALF_WIDTH + 0.15, STAGE1_HALF_WIDTH - 0.15):
        strap(cell, "m1", x, STAGE1_Y["decoder_ntap"] + STAGE1_RAIL, x, STAGE1_Y["ntap"] + STAGE1_RAIL, width=0.3)

    # Stage 1
    preamp = stage1_preamp(cell)
    for name in ("dp", "dn", "clk_i"):
        ports[name] = [preamp[name]]

    # Trim bank, decoders and sign inverter
    drops = stage1_trim_side(cell, -1, preamp["dp_y"], preamp["tie"])
    drops += stage1_trim_side(cell, +1, preamp["dn_y"], preamp["tie"])
    drops += stage1_sign(cell)

    # Control buses and their drops
    bus_y = {name: STAGE1_Y["bus"] - 0.5 * index for index, name in enumerate(TRIM_BUSES)}
    for y in bus_y.values():
        strap(cell, "m1", -STAGE1_HALF_WIDTH + 0.55, y, STAGE1_HALF_WIDTH - 0.55, y)
    for (x, y), net in drops:
        strap(cell, "m2", x, y, x, bus_y[net])
        stack(cell, x, bus_y[net], "m1", "m2", vertical=False)

    # Bottom-edge ports
    for name, x in STAGE1_BOTTOM_PORTS.items():
        if name in bus_y:
            stack(cell, x, bus_y[name], "m1", "m2", vertical=False)
            strap(cell, "m2", x, bus_y[name], x, STAGE1_Y["port"])
        stage1_pad(cell, x, STAGE1_Y["port"])
        ports[name] = [(x, STAGE1_Y["port"])]

    # Supply ports: vdd on the top rail, vss at the ends of the substrate rail
    top = STAGE1_Y["ntap"] + STAGE1_RAIL
    ports["vdd"] = [(x, top) for x in (-12.0, -2.5, 2.5, 12.0)]
    ports["vss"] = [(x, STAGE1_RAIL) for x in (-15.84, 15.84)]
    for name in ("vdd", "vss"):
        for x, y in ports[name]:
            stack(cell, x, y, "m1", "m2", vertical=False)
    for points in ports.values():
        for x, y in points:
            stage1_pad(cell, x, y)
    return cell, ports



# =============================================================================
# Stage 2, stage 3 and clock gate
# =============================================================================


# Placement (um)
STAGE2_GAP      = 1.3     # centre line to the inner diffusion of each stage 2 half
STAGE2_RESET_W  = 1.0     # reset devices, as in ip/el_latch.spice
STAGE2_N_SPACE  = 0.27    # reset to latch NMOS diffusion
STAGE2_TAIL_W   = 1.0     # clocked tail, drawn as two halves
STAGE2_N_Y      = 0.8
STAGE2_P_Y      = 3.8
STAGE2_LP_Y     = 2.55    # cross-coupling tracks
STAGE2_LN_Y     = 3.05
STAGE2_RISE_Y   = 3.6
STAGE3_INPUT_X  = STAGE2_GAP + 0.835   # stage 3 input gates over the stage 2 drains
STAGE3_P_Y      = 6.7
STAGE3_N_Y      = 9.3
PORT_Y          = 0.75    # bottom port pads
SIDE_X          = 6.2     # tap ends on the left
OUTPUT_X        = 5.5     # out pad on the left
SUPPLY_X        = 6.1     # vss strap on the left
CLKB_Y          = 5.52    # clkb_i track over the stage 2 PMOS
VSS_LOW_Y       = 0.0     # substrate tap under stage 2 and the clock gate
VDD_MID_Y       = 5.95    # well tap between stage 2 and stage 3
VSS_MID_Y       = 11.5    # substrate tap over stage 3
VDD_MID_END     = 5.45    # right ends of the stage 3 taps, clear of the clock gate
VSS_MID_END     = 4.5

# Clock gate, beside stage 2 on the right
GATE_X          = 5.9     # clkb_i inverter
GATE_N_Y        = 0.8
GATE_P_Y        = 4.85
VDD_GATE_Y      = 8.6     # well tap over the clock gate
WIRE            = 0.14    # signal wires where no via lands

# Stage 3 channel tracks, from the bottom
RISER_Y         = STAGE3_P_Y + 0.75
OUTB_Y          = STAGE3_P_Y + 1.25
OUT_Y           = STAGE3_P_Y + 1.75
SETB_Y          = STAGE3_P_Y + 2.25

# Clock gate channel tracks, from the bottom. clkn runs between the two
# enable tracks, which hold still while the comparator clocks, rather than
# beside clk.
CLK_Y           = GATE_N_Y + 1.75
ENB_Y           = CLK_Y + 0.65
CLKN_Y          = CLK_Y + 1.3
EN_Y            = CLK_Y + 1.95


def via(cell, x, y):
    stack(cell, x, y, "m1", "m2")


def landing(cell, x, y):
    """A metal 2 port pad."""
    rect(cell, "m2", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def rail(cell, kind, x1, y, x2):
    """tap() with local interconnect under all its mcons.

    tap() spaces its mcons wider than its licons, so on some lengths the end
    mcons overhang the local interconnect strip; this covers them."""
    centre = tap(cell, kind, x1, y, x2)
    rect(cell, "li", x1 + 0.06, centre[1] - 0.085, x2 - 0.06, centre[1] + 0.085)
    return centre


def path(cell, layer, *points, width=None):
    """Straps through the points. A segment under 0.5 um keeps the default
    width, because a narrow neck between two pads leaves a notch."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        short = abs(x2 - x1) + abs(y2 - y1) < 0.5
        strap(cell, layer, x1, y1, x2, y2, None if short else width)


def mirrored(cell, sign, kind, w, l, nf, x, y, gate_side):
    """mos() at x for sign = 1, or its mirror image about x = 0 for sign = -1."""
    if sign < 0:
        x = -x - (nf * l + (nf + 1) * SD_LENGTH)
        gate_side = "left" if gate_side == "right" else "right"
    return mos(cell, kind, w, l, nf, x, y, gate_side)


def strip(device, index):
    """Access point of a device's source or drain strip, counted from x = 0 outward."""
    x1, y1, x2, y2 = device["box"]
    xs = sorted(device["sources"] + device["drains"], key=abs)
    return (xs[index], (y1 + y2) / 2)


# -----------------------------------------------------------------------------
# Stage 2
# -----------------------------------------------------------------------------
# Matching: the LN half (xrn, xnn, xpn) is the mirror image of the LP half
# (xrp, xnp, xpp) about x = 0, and the tail is split into two 0.5 um halves
# on the centre line with one poly gate, so either latch node sees the same
# devices and wiring. The two cross-coupling tracks are mirror images except
# for their heights, 0.5 um apart.

def draw_stage2(cell):
    length = 0.15 + 2 * SD_LENGTH
    outer = -STAGE2_GAP - 2 * length - STAGE2_N_SPACE

    # Reset and latch NMOS
    # The reset devices stand on their own diffusion, because on a strip
    # shared with the 1 um latch NMOS the two devices' contacts collide.
    # Metal 1 joins the latch node strips.
    xnn = mos(cell, "n", 1.0, 0.15, 1, outer, STAGE2_N_Y, "left")
    xrn = mos(cell, "n", STAGE2_RESET_W, 0.15, 1, -STAGE2_GAP - length, STAGE2_N_Y, "right")
    xrp = mos(cell, "n", STAGE2_RESET_W, 0.15, 1, STAGE2_GAP, STAGE2_N_Y, "left")
    xnp = mos(cell, "n", 1.0, 0.15, 1, -outer - length, STAGE2_N_Y, "right")
    path(cell, "m1", xnn["D"], (xrn["S"][0], xnn["D"][1]))
    path(cell, "m1", xrp["D"], (xnp["S"][0], xrp["D"][1]))

    # Implant across the diffusion gaps, which are narrower than nsdm spacing
    low, high = STAGE2_N_Y - IMPLANT, STAGE2_N_Y + STAGE2_RESET_W + IMPLANT
    rect(cell, "nsdm", xnn["box"][2], low, xrn["box"][0], high)
    rect(cell, "nsdm", xrp["box"][2], low, xnp["box"][0], high)

    # Latch PMOS and split tail
    # mos() contacts the gate only beyond a diffusion end, so the tail is two
    # devices sharing the vdd strip on x = 0, with their poly bars joined.
    xpn = mos(cell, "p", 1.0, 0.15, 1, -STAGE2_GAP - length, STAGE2_P_Y, "left")
    xpp = mos(cell, "p", 1.0, 0.15, 1, STAGE2_GAP, STAGE2_P_Y, "right")
    half = 0.2 + 2 * SD_LENGTH
    tail_left = mos(cell, "p", STAGE2_TAIL_W / 2, 0.2, 1, SD_LENGTH / 2 - half, STAGE2_P_Y, "left")
    tail_right = mos(cell, "p", STAGE2_TAIL_W / 2, 0.2, 1, -SD_LENGTH / 2, STAGE2_P_Y, "right")
    gate_y = tail_left["G"][1]
    rect(cell, "poly", -SD_LENGTH / 2, gate_y - 0.165, SD_LENGTH / 2, gate_y + 0.165)

    # Supplies
    vss_y = VSS_LOW_Y + 0.205
    for x in (xnn["S"][0], xrn["D"][0], xrp["S"][0], xnp["D"][0]):
        strap(cell, "m1", x, STAGE2_N_Y + 0.5, x, vss_y)
    strap(cell, "m1", 0, tail_left["D"][1], 0, VDD_MID_Y + 0.205)

    # Tail
    tail_y = tail_left["S"][1]
    strap(cell, "m1", xpn["D"][0], tail_y, tail_left["S"][0], tail_y)
    strap(cell, "m1", xpp["S"][0], tail_y, tail_right["D"][0], tail_y)
    # The halves join in local interconnect below the diffusion, clear of
    # the vdd strip on x = 0.
    link_y = STAGE2_P_Y - 0.3
    path(cell, "li", (tail_left["S"][0], STAGE2_P_Y + 0.1), (tail_left["S"][0], link_y),
         (tail_right["D"][0], link_y), (tail_right["D"][0], STAGE2_P_Y + 0.1))

    # Latch nodes and cross-coupled gates
    path(cell, "m1", xrn["S"], xpn["S"])
    path(cell, "m1", xrp["D"], xpp["D"])
    path(cell, "m1", xpn["G"], (xpn["G"][0], xnn["G"][1]), xnn["G"], width=WIRE)
    path(cell, "m1", xpp["G"], (xpp["G"][0], xnp["G"][1]), xnp["G"], width=WIRE)
    lp_left, lp_right = (xpn["G"][0], STAGE2_LP_Y), (xrp["D"][0], STAGE2_LP_Y)
    ln_left, ln_right = (xrn["S"][0], STAGE2_LN_Y), (xpp["G"][0], STAGE2_LN_Y)
    for point in (lp_left, lp_right, ln_left, ln_right):
        via(cell, *point)
    path(cell, "m2", lp_left, lp_right, width=WIRE)
    path(cell, "m2", ln_left, ln_right, width=WIRE)

    # Stage 3 feeds, two of each latch node. The source feeds leave from the
    # top of the gate columns to keep them short beside the gate feeds.
    lp_inner = (xrp["D"][0], STAGE2_RISE_Y)
    ln_inner = (xrn["S"][0], STAGE2_RISE_Y)
    via(cell, *lp_inner)
    via(cell, *ln_inner)
    via(cell, *xpn["G"])
    via(cell, *xpp["G"])

    # D nodes down to their pads
    for device in (xrn, xrp):
        x, y = device["G"]
        path(cell, "m1", (x, y), (x, PORT_Y), width=WIRE)
        via(cell, x, PORT_Y)
    return {"dp": (xrn["G"][0], PORT_Y), "dn": (xrp["G"][0], PORT_Y),
            "lp": (lp_inner, xpn["G"]), "ln": (ln_inner, xpp["G"]),
            "clkb_i": tail_right["G"]}


# -----------------------------------------------------------------------------
# Stage 3
# -----------------------------------------------------------------------------
# Matching: the set half (left, out side) and the reset half (right, outb
# side) are mirror images about x = 0 in every input device and in the NAND
# positions. Only the NAND widths differ (xop1 2 um in two fingers against
# xbp1 1 um, xon1 and xon2 1.5 um against xbn1 and xbn2 0.84 um).

def stage3_half(cell, sign, main_w, main_nf, chain_w, own_y, cross_y):
    """One half of stage 3, mirrored about x = 0 for sign = -1."""
    x = STAGE3_INPUT_X
    input_p = mirrored(cell, sign, "p", 0.42, 0.15, 1, x, STAGE3_P_Y, "left")
    keeper_p = mirrored(cell, sign, "p", 0.42, 0.2, 1, x + 0.44, STAGE3_P_Y, "right")
    main_p = mirrored(cell, sign, "p", main_w, 0.2, main_nf, x + 2.11, STAGE3_P_Y, "right")
    input_n = mirrored(cell, sign, "n", 0.84, 0.15, 1, x, STAGE3_N_Y, "left")
    cross_n = mirrored(cell, sign, "n", chain_w, 0.15, 1, x + 1.72, STAGE3_N_Y, "left")
    own_n = mirrored(cell, sign, "n", chain_w, 0.15, 1, x + 2.16, STAGE3_N_Y, "right")

    # Supplies
    vdd_y, vss_y = VDD_MID_Y + 0.205, VSS_MID_Y + 0.205
    for point in (strip(input_p, 1), strip(main_p, 0)) + ((strip(main_p, 2),) if main_nf == 2 else ()):
        strap(cell, "m1", point[0], point[1], point[0], vdd_y)
    vss = strip(cross_n, 0)
    strap(cell, "m1", vss[0], vss[1], vss[0], vss_y)

    # Gate and drain columns
    path(cell, "m1", input_p["G"], input_n["G"], width=WIRE)
    path(cell, "m1", strip(input_p, 0), strip(input_n, 0), width=WIRE)
    path(cell, "m1", keeper_p["G"], cross_n["G"], width=WIRE)
    path(cell, "m1", own_n["G"], (own_n["G"][0], main_p["G"][1]), main_p["G"], width=WIRE)
    output = (strip(main_p, 1)[0], own_y)
    path(cell, "m1", strip(main_p, 1), output)
    path(cell, "m1", output, strip(own_n, 1), width=WIRE)

    # Latch node feeds
    gate_feed = (input_p["G"][0], RISER_Y)
    source = strip(input_n, 1)
    source_feed = (source[0], RISER_Y)
    path(cell, "m1", source, (source[0], RISER_Y), width=WIRE)
    via(cell, *gate_feed)
    via(cell, *source_feed)

    # Set or reset node
    drain = (strip(input_p, 0)[0], SETB_Y)
    gate = (own_n["G"][0], SETB_Y)
    via(cell, *drain)
    via(cell, *gate)
    path(cell, "m2", drain, gate, width=WIRE)

    # Own output and the other side's gate
    keeper = strip(keeper_p, 1)
    path(cell, "m1", keeper, (keeper[0], own_y), width=WIRE)
    via(cell, keeper[0], own_y)
    via(cell, strip(main_p, 1)[0], own_y)
    cross = (keeper_p["G"][0], cross_y)
    via(cell, *cross)
    return {"gate": gate_feed, "source": source_feed, "cross": cross,
            "own": strip(own_n, 1)}


def draw_stage3(cell):
    set_half = stage3_half(cell, -1, 1.0, 2, 1.5, OUT_Y, OUTB_Y)
    reset_half = stage3_half(cell, 1, 1.0, 1, 0.84, OUTB_Y, OUT_Y)
    return set_half, reset_half


# -----------------------------------------------------------------------------
# Clock gate
# -----------------------------------------------------------------------------
# The gate stands right of stage 2 on the stage 2 substrate tap, the clkb_i
# inverter nearest the centre and the clk_i driver next to it, so clk_i and
# clkb_i stay short. Each NMOS sits under the PMOS with the same gate, joined
# by a metal 1 column.

def draw_clock_gate(cell):
    n_y, p_y = GATE_N_Y, GATE_P_Y
    step = 0.25 + SD_LENGTH
    x = GATE_X
    driver = x + 1.45

    # clkb_i inverter
    # The long pull-down grows to the left, so its drain strip and gate
    # contact stay under those of the PMOS.
    xbn = mos(cell, "n", 0.42, 1.5, 1, x - 1.35, n_y, "right")
    xbp = mos(cell, "p", 1.0, 0.15, 1, x, p_y, "right")

    # Driver, the PMOS pair in series on one diffusion
    xdn2 = mos(cell, "n", 0.42, 0.15, 1, driver, n_y, "right")
    xdp1 = mos(cell, "p", 3.0, 0.15, 1, driver + 1.23, p_y, "left")
    xdn1 = mos(cell, "n", 1.0, 0.15, 1, driver + 1.67, n_y, "right")
    xdp2 = mos(cell, "p", 3.0, 0.15, 1, driver + 1.67, p_y, "right")

    # clk inverter
    xcn = mos(cell, "n", 1.0, 0.15, 1, driver + 3.1, n_y, "right")
    xcp = mos(cell, "p", 2.0, 0.15, 1, driver + 3.1, p_y, "right")

    # Enable latch
    latch = driver + 4.98
    xln1 = mos(cell, "n", 0.42, 0.25, 1, latch, n_y, "left")
    xln2 = mos(cell, "n", 0.42, 0.25, 1, latch + step, n_y, "right")
    xlp1 = mos(cell, "p", 0.42, 0.25, 1, latch, p_y, "left")
    xlp2 = mos(cell, "p", 0.42, 0.25, 1, latch + step, p_y, "right")

    # Enable keeper
    keeper = driver + 7.52
    xfn1 = mos(cell, "n", 0.42, 0.25, 1, keeper, n_y, "left")
    xfn2 = mos(cell, "n", 0.42, 0.25, 1, keeper + step, n_y, "right")
    xfp1 = mos(cell, "p", 0.42, 0.25, 1, keeper, p_y, "left")
    xfp2 = mos(cell, "p", 0.42, 0.25, 1, keeper + step, p_y, "right")

    # en inverter
    xkn = mos(cell, "n", 0.42, 0.25, 1, driver + 10.07, n_y, "left")
    xkp = mos(cell, "p", 0.42, 0.25, 1, driver + 10.07, p_y, "left")
    end = driver + 11.05

    # Supplies
    vss_y, vdd_y = VSS_LOW_Y + 0.205, VDD_GATE_Y + 0.205
    for x, y in (xcn["S"], xln1["S"], xdn2["S"], xdn1["S"], xbn["S"], xfn1["S"], xkn["D"]):
        strap(cell, "m1", x, y, x, vss_y)
    for x, y in (xcp["S"], xlp1["S"], xdp1["S"], xbp["S"], xfp1["S"], xkp["D"]):
        strap(cell, "m1", x, y, x, vdd_y)

    # Columns from each NMOS to the PMOS above
    for lower, upper in ((xcn["G"], xcp["G"]), (xcn["D"], xcp["D"]),
                         (xln1["G"], xlp1["G"]), (xln2["D"], xlp2["D"]),
                         (xdn2["G"], xdp1["G"]), (xdn1["G"], xdp2["G"]), (xdn1["D"], xdp2["D"]),
                         (xbn["G"], xbp["G"]),
                         (xfn1["G"], xfp1["G"]), (xfn2["D"], xfp2["D"]),
                         (xkn["G"], xkp["G"]), (xkn["S"], xkp["S"])):
        path(cell, "m1", lower, upper, width=WIRE)

    # Channel tracks; xfp2 drops to clkn from above
    tracks = ((CLK_Y, (xcn["G"], xfn2["G"])),
              (CLKN_Y, (xdn1["G"], xcn["D"], xln2["G"], xfp2["G"])),
              (EN_Y, (xln2["D"], xfn2["D"], xkn["G"])),
              (ENB_Y, (xdn2["G"], xfn1["G"], xkn["S"])))
    for y, points in tracks:
        for x, low in points:
            path(cell, "m1", (x, low), (x, y), width=WIRE)
            via(cell, x, y)
        path(cell, "m2", (points[0][0], y), (points[-1][0], y), width=WIRE)

    # clk to the latch PMOS over the top of the row
    via(cell, *xcp["G"])
    via(cell, *xlp2["G"])
    path(cell, "m2", xcp["G"], (xlp2["G"][0], xcp["G"][1]), xlp2["G"], width=WIRE)
    pd_y = xdp2["G"][1] + 0.1
    path(cell, "m1", xlp1["G"], (xlp1["G"][0], pd_y), width=WIRE)
    via(cell, xlp1["G"][0], pd_y)

    # clk_i down to its pad from the clkb_i inverter gate and along the
    # bottom edge to the driver drains, clkb_i out over the stage 2 PMOS
    clk_i = (xbn["G"][0], PORT_Y)
    path(cell, "m1", xbn["G"], clk_i, width=WIRE)
    for x, y in (clk_i, xdn2["D"], xdn1["D"]):
        path(cell, "m1", (x, y), (x, PORT_Y), width=WIRE)
        via(cell, x, PORT_Y)
    path(cell, "m2", clk_i, (xdn1["D"][0], PORT_Y), width=WIRE)
    clkb_i = (xbp["D"][0], CLKB_Y)
    via(cell, *clkb_i)

    # The pull-down drain joins clkb_i on metal 2, to keep it off the clk_i
    # column beside it. The via sits high on the strip to clear the clk_i pad.
    drain = (xbn["D"][0], xbn["D"][1] + 0.19)
    via(cell, *drain)
    path(cell, "m2", drain, clkb_i, width=WIRE)
    return {"clk": xcp["G"], "pd": (xlp1["G"][0], pd_y), "clk_i": clk_i,
            "clkb_i": clkb_i, "vdd": xbp["S"][0], "end": end}


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------

def draw_latch():
    cell = layout.create_cell("core_latch")
    stage2 = draw_stage2(cell)
    set_half, reset_half = draw_stage3(cell)
    gate = draw_clock_gate(cell)
    end = gate["end"]
    top_y = VSS_MID_Y + 0.205
    ports = {"dp": [stage2["dp"]], "dn": [stage2["dn"]], "clk_i": [gate["clk_i"]]}

    # Latch nodes up to stage 3, gate feed inner and source feed outer
    (ln_inner, ln_outer), (lp_inner, lp_outer) = stage2["ln"], stage2["lp"]
    path(cell, "m2", ln_inner, set_half["gate"], width=WIRE)
    path(cell, "m2", lp_inner, reset_half["gate"], width=WIRE)
    jog_y = VDD_MID_Y + 0.205
    path(cell, "m2", lp_outer, (lp_outer[0], jog_y), (set_half["source"][0], jog_y), set_half["source"], width=WIRE)
    path(cell, "m2", ln_outer, (ln_outer[0], jog_y), (reset_half["source"][0], jog_y), reset_half["source"], width=WIRE)

    # Outputs, out to the left side and outb up to the top edge
    outb_x = reset_half["own"][0]
    path(cell, "m2", (-OUTPUT_X, OUT_Y), reset_half["cross"], width=WIRE)
    path(cell, "m2", set_half["cross"], (outb_x, OUTB_Y), width=WIRE)
    via(cell, *reset_half["own"])
    path(cell, "m2", reset_half["own"], (outb_x, top_y), width=WIRE)
    ports["out"] = [(-OUTPUT_X, OUT_Y)]
    ports["outb"] = [(outb_x, top_y)]

    # clkb_i to the stage 2 tail, metal 1 past the latch node risers
    tail, clkb_i = stage2["clkb_i"], gate["clkb_i"]
    turn = (STAGE2_GAP + 1.45, CLKB_Y)
    via(cell, *turn)
    path(cell, "m2", turn, clkb_i, width=WIRE)
    path(cell, "m1", turn, (tail[0], CLKB_Y), tail, width=WIRE)

    # Inputs from the top
    for name in ("clk", "pd"):
        path(cell, "m2", gate[name], (gate[name][0], top_y), width=WIRE)
        ports[name] = [(gate[name][0], top_y)]

    # Supply taps and wells. The stage 3 well tap reaches the clock gate
    # tap through the clkb_i inverter's vdd strip; vss is joined by a metal 2
    # strap on the left.
    rail(cell, "p", -SIDE_X, VSS_LOW_Y, end)
    rail(cell, "n", -SIDE_X, VDD_MID_Y, VDD_MID_END)
    rail(cell, "p", -SIDE_X, VSS_MID_Y, VSS_MID_END)
    rail(cell, "n", GATE_X - 0.2, VDD_GATE_Y, end)
    strap(cell, "m1", VDD_MID_END - 0.3, jog_y, gate["vdd"], jog_y)
    edge = SIDE_X + WELL
    rect(cell, "nwell", -edge, STAGE2_P_Y - 0.18, edge, STAGE3_P_Y + 1.18)
    rect(cell, "nwell", GATE_X - 0.2 - WELL, GATE_P_Y - 0.18, end + WELL, VDD_GATE_Y + 0.41 + WELL)
    vss = [(-SUPPLY_X, VSS_LOW_Y + 0.205), (-SUPPLY_X, top_y)]
    path(cell, "m2", *vss)
    ports["vss"] = vss + [(end - 0.3, VSS_LOW_Y + 0.205)]
    ports["vdd"] = [(end - 0.3, VDD_GATE_Y + 0.205)]
    for x, y in ports["vss"] + ports["vdd"]:
        via(cell, x, y)

    for points in ports.values():
        for point in points:
            landing(cell, *point)
    return cell, ports


# =============================================================================
# Core assembly
# =============================================================================

GAP = 1.5       # routing channel between stage 1 and the latch
TRUNK = 2.0     # supply trunks outside the blocks


def land(cell, x, y):
    """Metal 2 port pad of a block up to metal 3."""
    stack(cell, x, y, "m2", "m3")


def riser(cell, x1, y1, x2, y2, jog_y):
    """Metal 3 from (x1, y1) up to jog_y, across, and on to (x2, y2)."""
    strap(cell, "m3", x1, y1, x1, jog_y)
    if abs(x1 - x2) > 1e-9:
        strap(cell, "m3", x1, jog_y, x2, jog_y)
    strap(cell, "m3", x2, jog_y, x2, y2)


def draw_core():
    core = layout.create_cell("el_core")
    stage1, stage1_ports = draw_stage1()
    latch, latch_ports = draw_latch()

    # Placement: stage 1 below, the latch above, both on the centre line
    lower = stage1.dbbox()
    upper = latch.dbbox()
    shift = snap(lower.top + GAP - upper.bottom)
    core.insert(kdb.DCellInstArray(stage1.cell_index(), kdb.DTrans(0, 0)))
    core.insert(kdb.DCellInstArray(latch.cell_index(), kdb.DTrans(0, shift)))
    below = {name: [(x, y) for x, y in points] for name, points in stage1_ports.items()}
    above = {name: [(x, y + shift) for x, y in points] for name, points in latch_ports.items()}

    # D+ and D- as a matched pair: mirror-image metal 3 risers with their jogs
    # at one height, so both nodes see the same wire and the same neighbours.
    jog = snap(lower.top + GAP / 2)
    for name in ("dp", "dn", "clk_i"):
        (x1, y1), (x2, y2) = below[name][0], above[name][0]
        land(core, x1, y1)
        land(core, x2, y2)
        if name != "clk_i":
            riser(core, x1, y1, x2, y2, jog)
            continue

        # clk_i passes over the dn riser on metal 4
        strap(core, "m3", x1, y1, x1, jog)
        stack(core, x1, jog, "m3", "m4")
        strap(core, "m4", x1, jog, x2, jog)
        stack(core, x2, jog, "m3", "m4")
        strap(core, "m3", x2, jog, x2, y2)

    # Supply trunks on metal 3 left (vss) and right (vdd), fed by metal 4
    left = snap(min(lower.left, upper.left) - TRUNK)
    right = snap(max(lower.right, upper.right) + TRUNK)
    bottom, top = lower.bottom - 1.0, upper.top + shift + 1.0
    strap(core, "m3", left, bottom, left, top, width=1.0)
    strap(core, "m3", right, bottom, right, top, width=1.0)
    # A strap that would pass over the dp, dn or clk_i pads or their risers
    # first turns 1.2 um into its own block, so no supply metal runs over them.
    signal = [point for name in ("dp", "dn", "clk_i") for point in below[name] + above[name]]
    for name, trunk in (("vss", left), ("vdd", right)):
        for x, y in below[name] + above[name]:
            stack(core, x, y, "m2", "m4")
            run_y = y
            if any(abs(py - y) < 1.0 and min(x, trunk) < px < max(x, trunk) for px, py in signal):
                run_y = snap(y - 1.2 if y < shift else y + 1.2)
                strap(core, "m4", x, y, x, run_y)
            strap(core, "m4", x, run_y, trunk, run_y)
            stack(core, trunk, run_y, "m3", "m4")
    label(core, "m3", left, bottom + 1.0, "vss", width=1.0, height=1.0)
    label(core, "m3", right, bottom + 1.0, "vdd", width=1.0, height=1.0)

    # Ports of the core
    for name in ("inp_i", "inn_i", "cal", "trim_s", "trim_m3", "trim_m2", "trim_m1", "trim_m0"):
        x, y = below[name][0]
        label(core, "m2", x, y, name)
    for name in ("clk", "pd", "out", "outb"):
        x, y = above[name][0]
        label(core, "m2", x, y, name)
    return core


if __name__ == "__main__":
    draw_core()
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/el_core.gds")
