#!/usr/bin/env python3
"""Draws khumbu_pa_core finger by finger on the SKY130 layers: python3 khumbu_pa_core.py GDS [PNG]."""

import sys
from pathlib import Path

import klayout.db as db

# Strap widths follow the DC limits in the kit's technology LEF of the sky130_fd_sc_hd library
# (DCCURRENTDENSITY AVERAGE, Iavg_max at Tj = 90 C): met1 and met2 2.8 mA/um, met3 and met4 6.8 mA/um,
# met5 10.17 mA/um, and per cut mcon 0.36 mA, via 0.29 mA, via2 and via3 0.48 mA, via4 2.49 mA.
# A side carries 40 mA average (75 mA peak) at Psat. A finger strap holds two fingers: 0.32 mA in an LVT
# strap of 0.26 um, 0.8 mA in a cascode strap of 0.34 um on met1 and 0.4 um on met2. Every bar that
# collects a side (vss, sp, dp) is sized for the whole 40 mA flowing along it.
#
# Gate resistance from the drawn geometry, with the kit's typical poly (rp1 = 48.2 ohm/sq), poly contact
# (rcp1 = 145.28 ohm), vias (rcvia = 4.5 ohm, rcvia2 = 3.41 ohm) and metals from its r+c parameters. Both gate
# ends are contacted and the current divides between them so as to spend the least power; with equal ends a
# finger body counts R/12 and each end its neck and contacts in parallel with the other end:
#   LVT finger 4 / 0.15 um: body 107 ohm, end 35 ohm neck + 2 contacts -> 161 ohm; with its share of the
#   bottom via pairs and of the top risers 182 ohm; 250 a side: 0.73 ohm
#   cascode finger 10 / 0.5 um: body 80 ohm, end 11 ohm neck + 4 contacts -> 104 ohm; 100 a side: 1.04 ohm
# The gp bar and its trunk add 0.23 ohm, so a power gate holds about 0.95 ohm a side. The vcas bars, fed
# from the MIM end only, add 0.37 ohm to the cascode gates. The script prints these from its own numbers.
#
# Above the LVT array gp is only the met1 gate bus and narrow met3 risers over vss strips, fed from the bar
# below, because a met3 bar there overlapped the sp straps and the sp bar (about 40 fF of gp-sp a side).

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvi": (75, 20),
    "capm": (89, 44), "polyres": (66, 13),
}
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2),
       "via3": (0.2, 0.2), "via4": (0.8, 0.8)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUTS = ["mcon", "via1", "via2", "via3", "via4"]
MARGIN = {"mcon": 0.06, "via1": 0.085, "via2": 0.085, "via3": 0.09, "via4": 0.31}
RP1, RCP1, RM1, RM3, RVIA1, RVIA2 = 48.2, 145.28, 0.125, 0.047, 4.5, 3.41

# FLOOR PLAN, N SIDE (the p side is its mirror about x = 0)
LVT = dict(width=4.0, length=0.15, strip=0.28, gap=0.27)
CASCODE = dict(width=10.0, length=0.5, strip=0.30, fingers=100)
SEGMENTS = [42, 42, 42, 40, 42, 42]  # power fingers between the five replica units of a side
ROW_START = 25.2                  # first LVT diffusion, clear of the MIM at the centre
CASCODE_Y = 12.4
VSS_BAR = (-10.6, -3.3)
GATE_PLANE, TRUNK = -2.7, 13.0       # bottom of the gp bar, width of the gp trunk, its edges clear of the risers
FEED_EVERY, RISER = 8, 0.4           # a riser on every eighth vss strip, its width
SP_BAR = (5.8, 10.0)
DP_BAR = (23.5, 30.0)
REP_LINE, GSENSE_LINE, BOTTOM = (-12.2, -11.2), (-13.8, -12.8), -14.0
MIM = (-20.0, -9.4, 20.0, 30.6)   # capm, 40 x 40 um
DAMPING = (-3.0, -13.0, 3.0, -11.0)  # the bypass's series poly resistor, 6 um wide and 2 um long, under the vss bar
REP_TRUNK, GSENSE_TRUNK, TAP_COLUMN = (21.0, 21.8), (22.6, 23.4), (23.5, 24.1)

layout = db.Layout()
layout.dbu = 0.001


def um(value):
    return int(round(value * 1000))


def span(cell, layer, x1, x2, ys):
    rect(cell, layer, x1, ys[0], x2, ys[1])


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYER[layer])).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def cuts(cell, layer, x1, y1, x2, y2, pitch=None):
    """As many cuts as fit in the box, centred on it and on the 5 nm grid."""
    size, space = CUT[layer]
    pitch = pitch or size + space
    columns, rows = int((x2 - x1 - size) / pitch + 1e-6) + 1, int((y2 - y1 - size) / pitch + 1e-6) + 1
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        raise ValueError(f"no room for {layer} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
    left = round(((x1 + x2) - (columns - 1) * pitch - size) / 2 / 0.005) * 0.005
    bottom = round(((y1 + y2) - (rows - 1) * pitch - size) / 2 / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


def cut(cell, layer, x, y):
    half = CUT[layer][0] / 2
    rect(cell, layer, x - half, y - half, x + half, y + half)


def stack(cell, x1, y1, x2, y2, low, high, pitch=None):
    """Metals low to high on one box, joined by cut arrays."""
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, x1, y1, x2, y2)
    for name in CUTS[first:last]:
        margin = MARGIN[name]
        cuts(cell, name, x1 + margin, y1 + margin, x2 - margin, y2 - margin, pitch)


def band(edge, sign, near, far):
    """The y range from near to far outside a diffusion edge; sign is -1 below, +1 above."""
    return sorted((edge + sign * near, edge + sign * far))


def place(islands, x, device):
    """Strips [(x, net)], gates [(x, net, strip on the left, strip on the right, island)] and islands [(x1, x2)]."""
    strips, gates, spans = [], [], []
    for island, tokens in enumerate(islands):
        start, mine = x, []
        for index, net in enumerate(tokens):
            if index % 2 == 0:
                mine.append((x + device["strip"] / 2, net))
                x += device["strip"]
            else:
                gates.append([x + device["length"] / 2, net, mine[-1], None, island])
                x += device["length"]
            if index % 2 == 0 and index:
                gates[-1][3] = mine[-1]
        strips += mine
        spans.append((start, x))
        x += device.get("gap", 0)
    return strips, gates, spans


def power_segment(fingers, gate, source, drain):
    return [source if index % 4 == 0 else gate if index % 2 else drain for index in range(2 * fingers + 1)]


# STRIPS
def strip_contacts(cell, x, y0, device, metal_half, down):
    """Contacts up to met1 along the strip, and to met2 only on the half nearer the strap's exit.

    Keeping the source and drain straps on met2 apart along the fingers halves their coupling.
    """
    top = y0 + device["width"]
    cuts(cell, "licon", x - 0.085, y0 + 0.06, x + 0.085, top - 0.06)
    rect(cell, "li", x - 0.085, y0 + 0.07, x + 0.085, top - 0.07)
    cuts(cell, "mcon", x - 0.085, y0 + 0.19, x + 0.085, top - 0.19)
    rect(cell, "met1", x - metal_half, y0 + 0.1, x + metal_half, top - 0.1)
    low, high = (y0 + 0.2, y0 + 0.45 * device["width"]) if down else (top - 0.45 * device["width"], top - 0.2)
    return cuts(cell, "via1", x - 0.075, low, x + 0.075, high), low - 0.1, high + 0.1


# GATE ENDS
def ladder(cell, gates, edge, sign, contacts):
    """Poly bar, two contact rows, li and mcon over a run of gate fingers of one net."""
    offsets = [0.0] if contacts == 1 else [-0.18, 0.18]
    xs = [gate[0] + offset for gate in gates for offset in offsets]
    span(cell, "poly", xs[0] - 0.135, xs[-1] + 0.135, band(edge, sign, 0.11, 0.78))
    span(cell, "li", xs[0] - 0.165, xs[-1] + 0.165, band(edge, sign, 0.18, 0.71))
    for x in xs:
        for near in (0.19, 0.53):
            span(cell, "licon", x - 0.085, x + 0.085, band(edge, sign, near, near + 0.17))
        for near in (0.18, 0.54):
            span(cell, "mcon", x - 0.085, x + 0.085, band(edge, sign, near, near + 0.17))


def gate_via(cell, x, edge, sign):
    """met1 bus to the met3 gate bar, between two straps that pass on met2."""
    y = edge + sign * 0.445
    cut(cell, "via1", x, y)
    rect(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    cut(cell, "via2", x, y)


def feed_via(cell, x, edge):
    """Top gate bus up to a riser: a met2 pad between two drain straps, two cuts of each via."""
    y = edge + 0.12
    rect(cell, "met2", x - 0.14, y, x + 0.14, y + 0.88)
    cuts(cell, "via1", x - 0.075, y + 0.055, x + 0.075, y + 0.595)
    cuts(cell, "via2", x - 0.1, y + 0.085, x + 0.1, y + 0.795)


def dummy_tie(cell, gate, strip, edge, sign):
    """A dummy's gate on the net of the strip beside it, through li."""
    span(cell, "poly", gate - 0.135, gate + 0.135, band(edge, sign, 0.11, 0.44))
    low, high = band(edge, sign, 0.19, 0.36)
    rect(cell, "licon", gate - 0.085, low, gate + 0.085, high)
    rect(cell, "li", min(gate - 0.165, strip - 0.085), low, max(gate + 0.165, strip + 0.085), high)
    span(cell, "li", strip - 0.085, strip + 0.085, band(edge, sign, -0.13, 0.36))


def replica_gate(cell, gate, side, edge, sign):
    """The replica gate's own head, beyond the dummies' heads, taken up to the gsense bus on met4."""
    span(cell, "poly", gate - 0.135, gate + 0.135, band(edge, sign, 0.92, 1.59))
    span(cell, "li", gate - 0.085, gate + 0.085, band(edge, sign, 0.92, 1.59))
    for near in (1.0, 1.34):
        span(cell, "licon", gate - 0.085, gate + 0.085, band(edge, sign, near, near + 0.17))
    for near in (0.99, 1.35):
        span(cell, "mcon", gate - 0.085, gate + 0.085, band(edge, sign, near, near + 0.17))
    x, y = gate + side * 0.25, edge + sign * 1.255
    span(cell, "met1", min(gate - 0.115, x - 0.155), max(gate + 0.115, x + 0.155), band(edge, sign, 0.93, 1.58))
    cut(cell, "via1", x, y)
    rect(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    cut(cell, "via2", x, y)
    rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    cut(cell, "via3", x, y)
    return db.Box(um(x - 0.75), um(y - 0.75), um(x + 0.75), um(y + 0.75))


def gate_bar(cell, x1, x2, low, high, holes):
    bar = db.Region(db.Box(um(x1), um(low), um(x2), um(high))) - db.Region(holes)
    cell.shapes(layout.layer(*LAYER["met3"])).insert(bar)


# LVT ARRAY
def lvt_array(cell):
    islands, unit = [], ["vss", "dummy", "vss", "gsense", "rep", "dummy", "rep"]
    for index, fingers in enumerate(SEGMENTS):
        islands.append(power_segment(fingers, "g", "vss", "s"))
        if index < len(SEGMENTS) - 1:
            islands.append(unit if index < 2 else unit[::-1])
    strips, gates, spans = place(islands, ROW_START, LVT)
    x0, x1, top = spans[0][0], spans[-1][1], LVT["width"]
    for start, end in spans:
        rect(cell, "diff", start, 0, end, top)
    rect(cell, "nsdm", x0 - 0.2, -0.2, x1 + 0.2, top + 0.2)
    rect(cell, "lvtn", x0 - 0.3, -0.3, x1 + 0.3, top + 0.3)

    reach = {"g": 0.78, "dummy": 0.44, "gsense": 1.59}
    for x, net, *_ in gates:
        rect(cell, "poly", x - 0.075, -reach[net], x + 0.075, top + reach[net])

    vias, reach_of = 0, {}
    for x, net in strips:
        count, low, high = strip_contacts(cell, x, 0, LVT, 0.13, net != "s")
        vias, reach_of[x] = vias + count, high
        if net == "vss":
            rect(cell, "met2", x - 0.13, VSS_BAR[1], x + 0.13, high)
        elif net == "s":
            rect(cell, "met2", x - 0.13, low, x + 0.13, SP_BAR[0])

    # a unit's two source strips share one strap, since two so close would crowd the wide vss bar
    for (x, net), (following, other) in zip(strips, strips[1:]):
        if net == other == "vss" and following - x < 0.5:
            rect(cell, "met2", x - 0.13, VSS_BAR[1], following + 0.13, reach_of[x])

    # replica drains: both strips of a unit on one pad, up to the rep bus on met4
    rep_strips = [x for x, net in strips if net == "rep"]
    for inner, outer in zip(rep_strips[::2], rep_strips[1::2]):
        inner, outer = min(inner, outer), max(inner, outer)
        rect(cell, "met2", inner - 0.14, 0.1, outer + 0.14, top - 0.1)
        middle = (inner + outer) / 2
        rect(cell, "met3", middle - 0.25, 1.3, middle + 0.25, 2.7)
        cuts(cell, "via2", middle - 0.1, 1.4, middle + 0.1, 2.6)
        cuts(cell, "via3", middle - 0.1, 1.4, middle + 0.1, 2.6)
    rect(cell, "met4", REP_TRUNK[0], 1.2, rep_strips[-1] + 0.4, 2.8)

    replicas = [gate for gate in gates if gate[1] == "gsense"]
    units = {gate[4] for gate in replicas}
    holes = {}
    for edge, sign in ((0, -1), (top, 1)):
        run = []
        for gate in gates + [[None, None, None, None, None]]:
            if gate[1] == "g" and (not run or run[-1][4] == gate[4]):
                run.append(gate)
            else:
                if run:
                    ladder(cell, run, edge, sign, 1)
                run = [gate] if gate[1] == "g" else []
        span(cell, "npc", x0 - 0.1, x1 + 0.1, band(edge, sign, 0.09, 1.67))
        span(cell, "met1", x0 - 0.1, x1 + 0.1, band(edge, sign, 0.12, 0.77))
        # gate vias sit on the strips whose straps leave the other way
        if sign < 0:
            feeds = [x for x, net in strips if net == "s" and not any(spans[i][0] < x < spans[i][1] for i in units)]
            for x in feeds:
                gate_via(cell, x, edge, sign)
        else:
            risers = [x for x, net in strips if net == "vss" and not any(spans[i][0] < x < spans[i][1] for i in units)]
            risers = risers[1::FEED_EVERY]
            for x in risers:
                feed_via(cell, x, edge)
        for x, net, left, right, island in gates:
            if net == "dummy":
                beside = right if any(g[0] > x and g[4] == island for g in replicas) else left
                dummy_tie(cell, x, beside[0], edge, sign)
        holes[sign] = [replica_gate(cell, x, 1 if right[1] == "rep" else -1, edge, sign) for x, _, _, right, _ in replicas]
        start = GSENSE_TRUNK[0] if sign < 0 else replicas[0][0] - 0.6
        span(cell, "met4", start, x1 + 2.8, band(edge, sign, 0.855, 1.655))
    power = [gate[0] for gate in gates if gate[1] == "g"]
    return strips, gates, spans, holes, vias, power, [gate[0] for gate in replicas], units, len(feeds), risers


def lvt_wiring(cell, spans, holes, risers):
    """The gp feed on met3: a bar under the array, a riser to the top gate bus on every feed, a trunk down."""
    x0, x1, top = spans[0][0], spans[-1][1], LVT["width"]
    gate_bar(cell, x0 - 0.2, x1 + 0.2, GATE_PLANE, -0.15, holes[-1])
    for x in risers:
        rect(cell, "met3", x - RISER / 2, -0.15, x + RISER / 2, top + 0.95)
    rect(cell, "met4", x1 + 2.0, -1.655, x1 + 2.8, top + 1.655)
    middle = round((x0 + x1) / 2 / 0.005) * 0.005
    rect(cell, "met3", middle - TRUNK / 2, BOTTOM, middle + TRUNK / 2, GATE_PLANE)

    # a centre-fed bar of length L counts R/12, the trunk its own squares
    bar = RM3 * (x1 - x0 + 0.4) / (-0.15 - GATE_PLANE) / 12 + RM3 * (GATE_PLANE - BOTTOM) / TRUNK
    pitch = (risers[-1] - risers[0]) / (len(risers) - 1)
    riser = RVIA1 / 2 + RVIA2 / 2 + RM3 * (top + 1.1) / RISER + RM1 * pitch / 0.65 / 12
    return middle, bar, riser / len(risers)


# CASCODE ARRAY
def cascode_array(cell, center):
    fingers = CASCODE["fingers"]
    tokens = [["s" if index % 4 == 0 else "vcas" if index % 2 else "d" for index in range(2 * fingers + 1)]]
    width = fingers * (CASCODE["strip"] + CASCODE["length"]) + CASCODE["strip"]
    start = round((center - width / 2) / 0.005) * 0.005
    strips, gates, spans = place(tokens, start, CASCODE)
    y0, top = CASCODE_Y, CASCODE_Y + CASCODE["width"]
    end = spans[0][1]
    rect(cell, "diff", start, y0, end, top)
    rect(cell, "nsdm", start - 0.2, y0 - 0.2, end + 0.2, top + 0.2)
    rect(cell, "hvi", start - 0.6, y0 - 1.0, end + 0.6, top + 1.0)
    for x, *_ in gates:
        rect(cell, "poly", x - 0.25, y0 - 0.78, x + 0.25, top + 0.78)
    vias = 0
    for x, net in strips:
        count, low, high = strip_contacts(cell, x, y0, CASCODE, 0.17, net == "s")
        vias += count
        if net == "s":
            rect(cell, "met2", x - 0.2, SP_BAR[1], x + 0.2, high)
        else:
            rect(cell, "met2", x - 0.2, low, x + 0.2, DP_BAR[0])
    for edge, sign in ((y0, -1), (top, 1)):
        ladder(cell, gates, edge, sign, 2)
        span(cell, "npc", start - 0.1, end + 0.1, band(edge, sign, 0.09, 0.80))
        span(cell, "met1", start - 0.1, end + 0.1, band(edge, sign, 0.12, 0.77))
        for x, net in strips:
            if net == ("d" if sign < 0 else "s"):
                gate_via(cell, x, edge, sign)
        span(cell, "met3", start - 2.0, end + 2.0, band(edge, sign, 0.2, 2.0))
    for left in (start - 2.0, end + 1.0):
        rect(cell, "met3", left, y0 - 2.0, left + 1.0, top + 2.0)

    # vcas to the MIM's top plate
    rect(cell, "met4", MIM[2] - 0.5, y0 + 1.0, start - 1.0, y0 + 4.0)
    cuts(cell, "via3", start - 1.91, y0 + 1.09, start - 1.09, y0 + 3.91)

    # drains up to the top edge
    rect(cell, "met2", start - 0.5, DP_BAR[0], end + 0.5, DP_BAR[1])
    stack(cell, start - 0.5, DP_BAR[0] + 1.3, end + 0.5, DP_BAR[1], "met2", "met5")
    return strips, gates, (start, end), vias


# SUBSTRATE TIES
def tap_row(cell, x1, y1, x2, y2):
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    middle = (y1 + y2) / 2
    cuts(cell, "licon", x1 + 0.12, middle - 0.085, x2 - 0.12, middle + 0.085)
    rect(cell, "li", x1 + 0.04, middle - 0.1, x2 - 0.04, middle + 0.1)
    cuts(cell, "mcon", x1 + 0.12, middle - 0.085, x2 - 0.12, middle + 0.085)
    rect(cell, "met1", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)


def tap_column(cell, x1, y1, x2, y2, contacts):
    """A p-tap column; its contacts start at y = contacts, clear of a tap row that it may join."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    middle = (x1 + x2) / 2
    cuts(cell, "licon", middle - 0.085, contacts, middle + 0.085, y2 - 0.12)
    rect(cell, "li", middle - 0.085, contacts - 0.08, middle + 0.085, y2 - 0.04)
    cuts(cell, "mcon", middle - 0.085, contacts, middle + 0.085, y2 - 0.12)
    rect(cell, "met1", x1 - 0.05, y1, x2 + 0.05, y2)


def substrate(cell, lvt_spans, cascode_span):
    x1 = lvt_spans[-1][1]
    columns = [(TAP_COLUMN[0], TAP_COLUMN[1]), (x1 + 1.1, x1 + 1.7)]
    start, end = cascode_span
    top = CASCODE_Y + CASCODE["width"] + 1.5
    # the row above the cascodes keeps every n-diffusion within 15 um of a tap (LU.2)
    tap_row(cell, start - 3.0, top, end + 3.0, top + 0.6)
    for (left, right), (cascode_left, cascode_right) in zip(columns, [(start - 3.0, start - 2.4), (end + 2.4, end + 3.0)]):
        tap_column(cell, left, VSS_BAR[1] - 0.8, right, CASCODE_Y + 5.5, VSS_BAR[1] + 0.3)
        tap_column(cell, cascode_left, CASCODE_Y - 1.5, cascode_right, top, CASCODE_Y - 1.38)
        rect(cell, "met1", min(left, cascode_left) - 0.05, CASCODE_Y + 4.5, max(right, cascode_right) + 0.05, CASCODE_Y + 5.5)
    return x1 + 3.0


# HALF
half = layout.create_cell("khumbu_pa_half")
strips, gates, spans, holes, lvt_vias, power, replicas, units, bottom_feeds, risers = lvt_array(half)
middle, rgate_bar, rgate_top = lvt_wiring(half, spans, holes, risers)
cascode_strips, cascode_gates, cascode_span, cascode_vias = cascode_array(half, middle)
edge = substrate(half, spans, cascode_span)
rect(half, "met2", spans[0][0] - 0.2, SP_BAR[0], spans[-1][1] + 0.2, SP_BAR[1])
stack(half, spans[0][0] - 0.2, SP_BAR[0] + 1.3, spans[-1][1] + 0.2, SP_BAR[1], "met2", "met4")
rect(half, "met4", REP_TRUNK[0], REP_LINE[0], REP_TRUNK[1], 2.8)
rect(half, "met4", GSENSE_TRUNK[0], GSENSE_LINE[0], GSENSE_TRUNK[1], -0.855)

# CORE
core = layout.create_cell("khumbu_pa_core")
core.insert(db.CellInstArray(half.cell_index(), db.Trans()))
core.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, 0, 0)))

rect(core, "met1", -edge, VSS_BAR[0], edge, VSS_BAR[1])
rect(core, "met2", -edge, VSS_BAR[0], edge, VSS_BAR[1])
for low, high in ((VSS_BAR[0] + 0.1, VSS_BAR[0] + 1.0), (VSS_BAR[1] - 1.9, VSS_BAR[1] - 0.1)):
    cuts(core, "via1", -edge + 0.1, low, edge - 0.1, high)
tap_row(core, -edge + 0.2, VSS_BAR[1] - 0.8, edge - 0.2, VSS_BAR[1] - 0.2)

rect(core, "met4", -REP_TRUNK[1], REP_LINE[0], REP_TRUNK[1], REP_LINE[1])
rect(core, "met4", -GSENSE_TRUNK[1], GSENSE_LINE[0], GSENSE_TRUNK[1], GSENSE_LINE[1])

# vcas bypass: capm over a met3 bottom plate, met4 top plate on vcas
left, bottom, right, top = MIM
rect(core, "capm", left, bottom, right, top)
rect(core, "met3", left - 0.14, bottom - 0.14, right + 0.14, top + 0.14)
rect(core, "met4", left, bottom, right, top)
cuts(core, "via3", left + 0.14, bottom + 0.14, right - 0.14, top - 0.14, pitch=1.0)


# BYPASS DAMPING
# The bottom plate reaches vss through a poly resistor, which takes the Q out of the bypass's series
# resonance with the core's ground return. A met3 tab of the plate crosses the vss bar to the resistor's
# lower head, and the upper head contacts the bar from below.
def poly_head(cell, x1, x2, y1, y2):
    """Poly head of the resistor with two rows of contacts up to li and mcon; returns its contacts."""
    rect(cell, "poly", x1, y1, x2, y2)
    rect(cell, "npc", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    middle, count = (y1 + y2) / 2, 0
    for row in (middle - 0.19, middle + 0.19):
        count += cuts(cell, "licon", x1 + 0.08, row - 0.085, x2 - 0.08, row + 0.085)
        cuts(cell, "mcon", x1 + 0.08, row - 0.085, x2 - 0.08, row + 0.085)
    rect(cell, "li", x1, middle - 0.36, x2, middle + 0.36)
    return count


low_x, low_y, high_x, high_y = DAMPING
rect(core, "polyres", low_x, low_y, high_x, high_y)
rect(core, "poly", low_x, low_y, high_x, high_y)
head_contacts = poly_head(core, low_x, high_x, low_y - 0.85, low_y)
poly_head(core, low_x, high_x, high_y, high_y + 0.85)
stack(core, low_x, low_y - 0.85, high_x, low_y, "met1", "met3")
rect(core, "met3", low_x, low_y - 0.85, high_x, bottom - 0.14)
rect(core, "met1", low_x, high_y, high_x, VSS_BAR[0] + 0.3)

# PORT AND PROBE LABELS
texts = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
cascode_middle = (cascode_span[0] + cascode_span[1]) / 2
for name, metal, x, y in [("gp", "met3", -middle, BOTTOM + 0.5), ("gn", "met3", middle, BOTTOM + 0.5),
                          ("dp", "met5", -cascode_middle, DP_BAR[1] - 1.0), ("dn", "met5", cascode_middle, DP_BAR[1] - 1.0),
                          ("sp", "met2", -middle, SP_BAR[0] + 0.6), ("sn", "met2", middle, SP_BAR[0] + 0.6),
                          ("vcas", "met4", 0, 10.0), ("gsense", "met4", 0, sum(GSENSE_LINE) / 2),
                          ("rep", "met4", 0, sum(REP_LINE) / 2), ("vss", "met2", 0, sum(VSS_BAR) / 2)]:
    core.shapes(layout.layer(*texts[metal])).insert(db.Text(name, um(x), um(y)))

# FIGURES
box = core.dbbox()


def both_ends(body, bottom, top):
    """A finger fed at both ends; its current divides so as to spend the least power."""
    share = (2 * top + body) / (2 * (bottom + top + body))
    return bottom * share ** 2 + top * (1 - share) ** 2 + body * (share ** 2 - share + 1 / 3)


fingers = sum(SEGMENTS)
lvt_end = RP1 * 0.11 / LVT["length"] + RCP1 / 2
rgate_lvt = both_ends(RP1 * LVT["width"] / LVT["length"], lvt_end + fingers * (RVIA1 + RVIA2) / bottom_feeds,
                      lvt_end + fingers * rgate_top)
cascode_end = RP1 * 0.11 / CASCODE["length"] + RCP1 / 4
rgate_cascode = both_ends(RP1 * CASCODE["width"] / CASCODE["length"], cascode_end, cascode_end)
centroid = sum(power) / len(power) - sum(replicas) / len(replicas)
print(f"core {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
print(f"LVT {fingers} + {len(replicas)} replica fingers a side, {len(gates) - fingers - len(replicas)} dummies, "
      f"replica centroid {centroid * 1000:+.0f} nm from the power device's")
print(f"gate resistance: LVT finger {rgate_lvt:.0f} ohm, side {rgate_lvt / fingers:.2f} ohm; "
      f"cascode finger {rgate_cascode:.0f} ohm, side {rgate_cascode / CASCODE['fingers']:.2f} ohm")
rvcas_bars = RM3 * (cascode_span[1] - cascode_span[0] + 4.0) / (2 * 1.8) / 3
print(f"gp bar and trunk {rgate_bar:.2f} ohm, power gate {rgate_lvt / fingers + rgate_bar:.2f} ohm a side "
      f"({len(risers)} risers); vcas bars {rvcas_bars:.2f} ohm a side")
print(f"via1 a strap: LVT {lvt_vias // len(strips)}, cascode {cascode_vias // len(cascode_strips)}")
print(f"bypass damping: body {RP1 * (high_y - low_y) / (high_x - low_x):.1f} ohm, "
      f"each head {RCP1 / head_contacts:.1f} ohm ({head_contacts} contacts)")

gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/khumbu_pa_core.gds")
gds.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(gds))

# PICTURE
if len(sys.argv) > 2:
    import os

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], 1600, 320)
