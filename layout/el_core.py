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
    rect(cell, "li", start - 0.085 - 0.08, cy - 0.085, start + (count - 1) * LICON_PITCH + 0.085 + 0.08, cy + 0.085)
    mcons = int((x2 - x1 - 0.4) / MCON_PITCH + 1e-6) + 1
    start = (x1 + x2) / 2 - (mcons - 1) * MCON_PITCH / 2
    for index in range(mcons):
        cx = start + index * MCON_PITCH
        rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    rect(cell, "m1", start - 0.145, cy - 0.115, start + (mcons - 1) * MCON_PITCH + 0.145, cy + 0.115)
    return ((x1 + x2) / 2, cy)


# =============================================================================
# Stage 1 and trim bank
# =============================================================================


# =============================================================================
# Stage 2, stage 3 and clock gate
# =============================================================================


# =============================================================================
# Core assembly
# =============================================================================

GAP = 4.0       # routing channel between stage 1 and the latch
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
        riser(core, x1, y1, x2, y2, jog if name != "clk_i" else snap(jog - 1.0))

    # Supply trunks on metal 3 left (vss) and right (vdd), fed by metal 4
    left = snap(min(lower.left, upper.left) - TRUNK)
    right = snap(max(lower.right, upper.right) + TRUNK)
    bottom, top = lower.bottom - 1.0, upper.top + shift + 1.0
    strap(core, "m3", left, bottom, left, top, width=1.0)
    strap(core, "m3", right, bottom, right, top, width=1.0)
    for name, trunk in (("vss", left), ("vdd", right)):
        for x, y in below[name] + above[name]:
            stack(core, x, y, "m2", "m4")
            strap(core, "m4", x, y, trunk, y)
            stack(core, trunk, y, "m3", "m4")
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
