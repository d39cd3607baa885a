#!/usr/bin/env python3
import math
import os
import sys

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLY_RES = (66, 13)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005
SD = 0.29
HEAD = 2.08


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """Rectangles in one cell, through a shift, an optional mirror on each axis and an optional turn
    that lays the local x axis along y."""

    def __init__(self, cell, x=0.0, y=0.0, matrix=(1, 0, 0, 1)):
        self.cell = cell
        self.origin = (x, y)
        self.matrix = matrix

    def at(self, x, y, flip_x=False, flip_y=False, turn=False):
        ox, oy = self.point(x, y, rounded=False)
        sx = -1 if flip_x else 1
        sy = -1 if flip_y else 1
        local = (0, sy, sx, 0) if turn else (sx, 0, 0, sy)
        a, b, c, d = self.matrix
        p, q, r, s = local
        return Canvas(self.cell, ox, oy, (a * p + b * r, a * q + b * s, c * p + d * r, c * q + d * s))

    def point(self, x, y, rounded=True):
        a, b, c, d = self.matrix
        px = self.origin[0] + a * x + b * y
        py = self.origin[1] + c * x + d * y
        return (snap(px), snap(py)) if rounded else (px, py)

    def rect(self, layer, x1, y1, x2, y2):
        a = self.point(x1, y1)
        b = self.point(x2, y2)
        self.cell.add(gdstk.rectangle(a, b, layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        lay, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=kind))


def column(length, pitch, size, margin):
    """Centres of contacts along a strip of the given length."""
    count = max(1, int(math.floor((length - 2 * margin - size) / pitch + 1e-9)) + 1)
    span = (count - 1) * pitch + size
    # the first contact's edge stays on the grid, so that every contact keeps its size when snapped
    start = math.floor((length - span) / 2 / GRID + 1e-6) * GRID + size / 2
    return [start + i * pitch for i in range(count)]


def contacts(canvas, layer, x, y1, y2, size, pitch, margin):
    for yc in column(y2 - y1, pitch, size, margin):
        canvas.rect(layer, x - size / 2, y1 + yc - size / 2, x + size / 2, y1 + yc + size / 2)


def mos(canvas, kind, w, l, nf, tie=False, strap=False):
    """Fingers in local units: diffusion from (0, 0), gates upright, gate bar and source bus below,
    drain bus above, gate pad on met1 left of the bar; tie takes every column to the upper bus, and
    strap runs met1 from each column's bus along the whole column (True) or along the given length."""
    pitch = l + SD
    length = nf * l + (nf + 1) * SD
    gates = [SD + i * pitch for i in range(nf)]
    columns = [SD / 2 + i * pitch for i in range(nf + 1)]
    p_type = kind.startswith("pfet")

    # diffusion, implant, threshold
    canvas.rect(DIFF, 0, 0, length, w)
    canvas.rect(PSDM if p_type else NSDM, -0.125, -0.125, length + 0.125, w + 0.125)
    if kind.endswith("lvt"):
        canvas.rect(LVTN, gates[0] - 0.18, -0.18, gates[-1] + l + 0.18, w + 0.18)

    # gates and their bar
    for g in gates:
        canvas.rect(POLY, g, -0.2, g + l, w + 0.13)
    bar_left = gates[0] - 0.1
    bar_right = gates[-1] + l + 0.1
    canvas.rect(POLY, bar_left, -0.56, bar_right, -0.2)
    for g in gates:
        canvas.rect(LICON, g + l / 2 - 0.085, -0.46, g + l / 2 + 0.085, -0.29)
    canvas.rect(NPC, gates[0] + l / 2 - 0.185, -0.56, gates[-1] + l / 2 + 0.185, -0.19)
    canvas.rect(LI, -0.7, -0.46, gates[-1] + l / 2 + 0.165, -0.29)
    canvas.rect(MCON, -0.62, -0.46, -0.45, -0.29)
    canvas.rect(MET1, -0.72, -0.52, -0.42, -0.23)

    # source and drain strips
    licon_y = column(w, 0.34, 0.17, 0.1)
    li_low = licon_y[0] - 0.085 - 0.08
    li_high = licon_y[-1] + 0.085 + 0.08
    mcon_y = [li_low + c for c in column(li_high - li_low, 0.36, 0.17, 0.0)]
    for i, x in enumerate(columns):
        for y in licon_y:
            canvas.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        canvas.rect(LI, x - 0.085, li_low, x + 0.085, li_high)
        # met1 only at the bus end keeps drain and source strips apart
        down = i % 2 == 0 and not tie
        if strap is True:
            ends = mcon_y
        elif strap:
            ends = [y for y in mcon_y if (y <= strap if down else y >= w - strap)]
        else:
            ends = mcon_y[:2] if down else mcon_y[-2:]
        for y in ends:
            canvas.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        if down:
            canvas.rect(MET1, x - 0.115, -1.06, x + 0.115, ends[-1] + 0.145)
        else:
            canvas.rect(MET1, x - 0.115, ends[0] - 0.145, x + 0.115, w + 0.56)
    if tie:
        canvas.rect(MET1, columns[0] - 0.115, w + 0.2, columns[-1] + 0.115, w + 0.56)
    else:
        canvas.rect(MET1, columns[0] - 0.115, -1.06, columns[-1] + 0.115, -0.7)
        last = columns[-1 if nf % 2 else -2]
        canvas.rect(MET1, columns[1] - 0.115, w + 0.2, last + 0.115, w + 0.56)
    return {"length": length, "columns": columns, "contacts": mcon_y}


def tap(canvas, kind, x1, y1, x2, y2):
    """Substrate (ptap) or well (ntap) contact strip along its longer side, with li and met1 over it."""
    canvas.rect(TAP, x1, y1, x2, y2)
    canvas.rect(PSDM if kind == "ptap" else NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 >= y2 - y1:
        yc = (y1 + y2) / 2
        for x in column(x2 - x1, 0.34, 0.17, 0.12):
            canvas.rect(LICON, x1 + x - 0.085, yc - 0.085, x1 + x + 0.085, yc + 0.085)
        canvas.rect(LI, x1, yc - 0.085, x2, yc + 0.085)
        for x in column(x2 - x1, 0.36, 0.17, 0.06):
            canvas.rect(MCON, x1 + x - 0.085, yc - 0.085, x1 + x + 0.085, yc + 0.085)
        canvas.rect(MET1, x1, yc - 0.145, x2, yc + 0.145)
    else:
        xc = (x1 + x2) / 2
        for y in column(y2 - y1, 0.34, 0.17, 0.12):
            canvas.rect(LICON, xc - 0.085, y1 + y - 0.085, xc + 0.085, y1 + y + 0.085)
        canvas.rect(LI, xc - 0.085, y1, xc + 0.085, y2)
        for y in column(y2 - y1, 0.36, 0.17, 0.06):
            canvas.rect(MCON, xc - 0.085, y1 + y - 0.085, xc + 0.085, y1 + y + 0.085)
        canvas.rect(MET1, xc - 0.145, y1, xc + 0.145, y2)


def ring(canvas, kind, x1, y1, x2, y2):
    """A closed tap ring of 0.41 um strips whose outer edges are the given box. The side strips get
    their contacts only between the end strips, so that no two contacts crowd a corner."""
    implant = PSDM if kind == "ptap" else NSDM
    low, high = y1 + 0.205, y2 - 0.205
    for y in (low, high):
        canvas.rect(TAP, x1, y - 0.205, x2, y + 0.205)
        canvas.rect(implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        for x in column(x2 - x1, 0.34, 0.17, 0.12):
            canvas.rect(LICON, x1 + x - 0.085, y - 0.085, x1 + x + 0.085, y + 0.085)
        for x in column(x2 - x1, 0.36, 0.17, 0.06):
            canvas.rect(MCON, x1 + x - 0.085, y - 0.085, x1 + x + 0.085, y + 0.085)
        canvas.rect(LI, x1, y - 0.085, x2, y + 0.085)
        canvas.rect(MET1, x1, y - 0.145, x2, y + 0.145)
    for x in (x1 + 0.205, x2 - 0.205):
        canvas.rect(TAP, x - 0.205, y1, x + 0.205, y2)
        canvas.rect(implant, x - 0.33, y1 - 0.125, x + 0.33, y2 + 0.125)
        contacts(canvas, LICON, x, y1 + 0.41, y2 - 0.41, 0.17, 0.34, 0.12)
        contacts(canvas, MCON, x, y1 + 0.41, y2 - 0.41, 0.17, 0.36, 0.12)
        canvas.rect(LI, x - 0.085, low, x + 0.085, high)
        canvas.rect(MET1, x - 0.145, low, x + 0.145, high)


def resistor(canvas, l):
    """res_high_po of 0.35 um along y, body from y = 0 to l, heads on li and met1."""
    canvas.rect(POLY, -0.175, -HEAD, 0.175, l + HEAD)
    canvas.rect(POLY_RES, -0.175, 0, 0.175, l)
    canvas.rect(RPM, -0.635, -HEAD - 0.2, 0.635, l + HEAD + 0.2)
    canvas.rect(PSDM, -0.285, -HEAD - 0.11, 0.285, l + HEAD + 0.11)
    canvas.rect(NPC, -0.27, -HEAD - 0.095, 0.27, l + HEAD + 0.095)
    for low, high in ((-HEAD + 0.08, 0.0), (l, l + HEAD - 0.08)):
        canvas.rect(LICON, -0.095, low, 0.095, high)
        canvas.rect(LI, -0.175, low - 0.08, 0.175, high + 0.08)
        contacts(canvas, MCON, 0, low, high, 0.17, 0.36, 0.0)
        canvas.rect(MET1, -0.125, low - 0.05, 0.125, high + 0.05)


def wide_resistor(canvas, w, l):
    """res_high_po of width w along y, centred on x = 0, body from y = 0 to l; each head has a row of
    contact slots and is covered by li and met1 with a grid of mcons."""
    half = w / 2
    canvas.rect(POLY, -half, -HEAD, half, l + HEAD)
    canvas.rect(POLY_RES, -half, 0, half, l)
    canvas.rect(RPM, -half - 0.46, -HEAD - 0.2, half + 0.46, l + HEAD + 0.2)
    canvas.rect(PSDM, -half - 0.11, -HEAD - 0.11, half + 0.11, l + HEAD + 0.11)
    canvas.rect(NPC, -half - 0.095, -HEAD - 0.095, half + 0.095, l + HEAD + 0.095)
    slots = [x - half for x in column(w, 0.71, 0.19, 0.08)]
    left = slots[0] - 0.175
    right = slots[-1] + 0.175
    for low, high in ((-HEAD + 0.08, 0.0), (l, l + HEAD - 0.08)):
        for x in slots:
            canvas.rect(LICON, x - 0.095, low, x + 0.095, high)
        canvas.rect(LI, left, low - 0.08, right, high + 0.08)
        for x in column(right - left, 0.36, 0.17, 0.07):
            contacts(canvas, MCON, left + x, low, high, 0.17, 0.36, 0.0)
        canvas.rect(MET1, left, low - 0.05, right, high + 0.05)
    return {"left": left, "right": right, "low": -HEAD + 0.03, "high": l + HEAD - 0.03}


def via_grid(canvas, x1, y1, x2, y2, low=1):
    """Vias between metal low and the one above, filling a rectangle that both metals cover."""
    size = VIA_SIZE[low]
    pitch = size + 0.2
    for x in column(x2 - x1, pitch, size, 0.09):
        for y in column(y2 - y1, pitch, size, 0.09):
            canvas.rect(VIAS[low], x1 + x - size / 2, y1 + y - size / 2, x1 + x + size / 2, y1 + y + size / 2)


def mim(canvas, w, l):
    canvas.rect(MET3, -0.2, -0.2, w + 0.2, l + 0.2)
    canvas.rect(CAPM, 0, 0, w, l)
    canvas.rect(MET4, 0.195, 0.195, w - 0.195, l - 0.195)
    n_x = int(math.floor((w - 0.6 - 0.2) / 0.4)) + 1
    n_y = int(math.floor((l - 0.6 - 0.2) / 0.4)) + 1
    x0 = (w - (n_x - 1) * 0.4 - 0.2) / 2
    y0 = (l - (n_y - 1) * 0.4 - 0.2) / 2
    for i in range(n_x):
        for j in range(n_y):
            x = x0 + 0.4 * i
            y = y0 + 0.4 * j
            canvas.rect(VIA3, x, y, x + 0.2, y + 0.2)


# wiring

METALS = [None, MET1, MET2, MET3, MET4]
VIAS = [None, VIA1, VIA2, VIA3]
VIA_SIZE = [None, 0.15, 0.2, 0.2]
PAD = [None, 0.32, 0.38, 0.38, 0.38]


def stack(canvas, x, y, low, high, wide=False):
    for level in range(low, high + 1):
        half = 0.25 if wide and level == 3 else PAD[level] / 2
        canvas.rect(METALS[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        half = VIA_SIZE[level] / 2
        canvas.rect(VIAS[level], x - half, y - half, x + half, y + half)


def hwire(canvas, level, x1, x2, y, width):
    canvas.rect(METALS[level], min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vwire(canvas, level, x, y1, y2, width):
    canvas.rect(METALS[level], x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def pins(device, w):
    """Gate, source and drain pins of a device drawn by mos, in its local units."""
    return {
        "g": (-0.57, -0.375),
        "s": (device["columns"][0], -0.88),
        "d": (device["columns"][1], w + 0.38),
    }


# ring stage, drawn about its centre line; ma, mla and bank n on the left

PAIR_X = 5.015
PAIR_Y = -10.0
PAIR_WIDTH = 14
PAIR_FINGERS = 4
LOAD_X = 7.06
LOAD_Y = 18.76
LOAD_WIDTH = 14
LOAD_FINGERS = 2
# pair and load straps cover the half of each column next to its bus, so that drain and source
# straps never run side by side along a ring node
STRAP = 7.0
TAIL_X = 12.5
TAIL_Y = -20.0
TAIL_WIDTH = 25
TAIL_FINGERS = 10
PAIR_TAP_X = 6.415
NODE_Y = 4.38
NODE_X = 2.2
INPUT_X = 4.28
VBN_X = 12.875
VSS_X = -14.095
DRAIN_X = (-1.7, 0.0, 1.7)
# the tail's sources reach a plate on each side of the drain wires, and each plate comes down to a
# resistor of 5.73 um outside the ring wires' crossing below the stage
PLATE_INNER = 2.3
PLATE_OUTER = 12.1
RES_WIDTH = 5.73
RES_LENGTH = 0.6
RES_X = 8.335
RES_TOP = -21.3
PAIR_TAP_Y = PAIR_Y + 0.4
DRAIN_JOIN = -20.95
RIGHT_TAP_X = 13.7
STAGE_BOTTOM = -20.8
STAGE_TOP = 21.0
BANK_WIDTHS = [5.17, 4.62, 4.18, 3.93, 3.55, 3.41, 3.2]
# (x, y, flipped) of each group's device; pairs share their source and drain bus, and the two
# pairs whose bus lies on the node line need no spine
BANK = [(-17.88, -1.17, False), (-17.88, 9.38, True), (-17.88, -2.69, True), (-17.88, -11.56, False),
        (-13.88, -4.17, False), (-13.88, 8.17, True), (-13.88, 0.8, False)]
BANK_Y = [y + (0.375 if flipped else -0.375) for x, y, flipped in BANK]
OUTER_SPINE = -15.1
SIDE_TAP = 19.4
INNER_SPINE = -11.0


def half_stage(canvas):
    # pair, its drain bus on the node line and its input pad on a drain column
    pair = mos(canvas.at(-PAIR_X, PAIR_Y), "nfet_01v8_lvt", PAIR_WIDTH, 0.3, PAIR_FINGERS, strap=STRAP)
    stack(canvas, -NODE_X, NODE_Y, 1, 4, wide=True)
    canvas.rect(MCON, -INPUT_X - 0.085, PAIR_Y - 0.46, -INPUT_X + 0.085, PAIR_Y - 0.29)
    stack(canvas, -INPUT_X, PAIR_Y - 0.375, 1, 4, wide=True)

    # pair sources joined across the centre, substrate tap beside the pair
    canvas.rect(MET1, -PAIR_X + pair["length"] - 0.2, PAIR_Y - 1.06, 0, PAIR_Y - 0.7)
    tap(canvas, "ptap", -PAIR_TAP_X - 0.205, PAIR_Y, -PAIR_TAP_X + 0.205, 3.6)

    # load, its gate taken to the drain strip at the far end of the fingers
    load_canvas = canvas.at(-LOAD_X, LOAD_Y, flip_y=True)
    load = mos(load_canvas, "pfet_01v8_lvt", LOAD_WIDTH, 0.35, LOAD_FINGERS, strap=STRAP)
    x = load["columns"][1]
    y = load["contacts"][0]
    for low in (-0.46, y - 0.085):
        load_canvas.rect(MCON, x - 0.085, low, x + 0.085, low + 0.17)
    load_canvas.rect(MET1, x - 0.115, -0.52, x + 0.115, y + 0.145)

    # load supply bus to the well taps
    canvas.rect(MET1, -LOAD_X + 0.03, LOAD_Y + 0.7, 0, LOAD_Y + 1.65)
    tap(canvas, "ntap", -LOAD_X, LOAD_Y + 1.3, 0, LOAD_Y + 1.71)
    tap(canvas, "ntap", -4.9, 5.0, -4.49, LOAD_Y + 1.0)
    canvas.rect(NSDM, -5.025, LOAD_Y + 1.0, -4.365, LOAD_Y + 1.3)
    canvas.rect(NWELL, -8.0, 4.4, 0, LOAD_Y + 2.04)

    # bank: gates to their th lines on met3, sources and drains to the node line
    for (x, y, flipped), w in zip(BANK, BANK_WIDTHS):
        mos(canvas.at(x, y, flip_y=flipped), "nfet_01v8_lvt", w, 2, 1, tie=True)
        stack(canvas, x - 0.57, y + (0.375 if flipped else -0.375), 1, 3)
    canvas.rect(MET1, BANK[0][0] + 0.03, 4.2, -NODE_X, 4.56)
    for spine, (x, y, flipped), w in ((OUTER_SPINE, BANK[3], BANK_WIDTHS[3]), (INNER_SPINE, BANK[4], BANK_WIDTHS[4])):
        bus = y + w + 0.38
        canvas.rect(MET1, x + 0.03, bus - 0.18, spine + 0.16, bus + 0.18)
        stack(canvas, spine, bus, 1, 2)
        stack(canvas, spine, NODE_Y, 1, 2)
        vwire(canvas, 2, spine, bus, NODE_Y, 0.2)

    # substrate tap beside the bank
    tap(canvas, "ptap", -SIDE_TAP - 0.205, -13.0, -SIDE_TAP + 0.205, 15.5)
    vwire(canvas, 1, -SIDE_TAP, STAGE_BOTTOM, -13.0, 0.3)


def tail(canvas):
    """A tail or the mirror's reference in stage units: the device with its fingers along x, a
    substrate tap on the left, and its two degeneration resistors below it, each joined to the
    sources by a met2 plate over half of the device. Returns the device and the resistors' heads."""
    device = mos(canvas.at(-TAIL_X, TAIL_Y, turn=True), "nfet_01v8", TAIL_WIDTH, 0.5, TAIL_FINGERS, strap=True)
    top = TAIL_Y + device["length"]
    vwire(canvas, 1, -VBN_X, STAGE_BOTTOM, TAIL_Y - 0.42, 0.3)
    tap(canvas, "ptap", -TAIL_X - 1.8, TAIL_Y, -TAIL_X - 1.39, top)
    vwire(canvas, 1, VSS_X, STAGE_BOTTOM, TAIL_Y + 0.5, 0.29)

    # source strips to a plate on each side of the drain wires, a row of vias on every strip
    sources = [TAIL_Y + y for y in device["columns"][0::2]]
    heads = []
    for side in (-1, 1):
        inner, outer = sorted((side * PLATE_INNER, side * PLATE_OUTER))
        for y in sources:
            canvas.rect(MET1, inner - 0.1, y - 0.16, outer + 0.1, y + 0.16)
            via_grid(canvas, inner - 0.1, y - 0.16, outer + 0.1, y + 0.16)
        canvas.rect(MET2, inner - 0.1, TAIL_Y - 0.3, outer + 0.1, top + 0.1)

        # resistor below, its upper head under the plate's lower part
        centre = side * RES_X
        head = wide_resistor(canvas.at(centre, RES_TOP - HEAD - RES_LENGTH), RES_WIDTH, RES_LENGTH)
        left, right = centre + head["left"], centre + head["right"]
        upper = RES_TOP - HEAD - RES_LENGTH + head["high"]
        lower = RES_TOP - HEAD - RES_LENGTH + head["low"]
        canvas.rect(MET2, left, upper - HEAD + 0.1, right, TAIL_Y - 0.3)
        via_grid(canvas, left, upper - HEAD + 0.1, right, upper)
        heads.append((left, right, lower))
    return device, heads


def stage(canvas):
    half_stage(canvas)
    half_stage(canvas.at(0, 0, flip_x=True))
    device, heads = tail(canvas)
    vwire(canvas, 1, 0, LOAD_Y + 1.65, STAGE_TOP, 0.4)
    stack(canvas, 0, STAGE_TOP, 1, 2)

    # pair taps on met2 over the pairs' corners to the bank's side taps
    for side in (-1, 1):
        stack(canvas, side * PAIR_TAP_X, PAIR_TAP_Y, 1, 2)
        hwire(canvas, 2, side * PAIR_TAP_X, side * SIDE_TAP, PAIR_TAP_Y, 0.3)
        stack(canvas, side * SIDE_TAP, PAIR_TAP_Y, 1, 2)

    # tail node: every drain strip up to the pair sources
    drains = [TAIL_Y + y for y in device["columns"][1::2]]
    for x in DRAIN_X:
        stack(canvas, x, PAIR_Y - 0.88, 1, 2)
        vwire(canvas, 2, x, drains[0], PAIR_Y - 0.88, 0.3)
        for y in drains:
            stack(canvas, x, y, 1, 2)
    return heads


def reference(canvas):
    """The mirror's reference, drawn as a tail, its drain strips joined on met2 and taken down on
    met1 below the device to meet the gate on the vbn rail."""
    device, heads = tail(canvas)
    top = TAIL_Y + device["length"]
    drains = [TAIL_Y + y for y in device["columns"][1::2]]

    # without pairs above it, the reference needs a second substrate tap within reach of its right end
    tap(canvas, "ptap", RIGHT_TAP_X - 0.205, TAIL_Y, RIGHT_TAP_X + 0.205, top)
    vwire(canvas, 1, RIGHT_TAP_X, STAGE_BOTTOM, TAIL_Y + 0.5, 0.29)
    for x in DRAIN_X:
        vwire(canvas, 2, x, DRAIN_JOIN, drains[-1], 0.3)
        for y in drains:
            stack(canvas, x, y, 1, 2)
    hwire(canvas, 2, DRAIN_X[0], DRAIN_X[-1], DRAIN_JOIN, 0.3)
    stack(canvas, 0, DRAIN_JOIN, 1, 2)
    return heads


# rows of small devices on either side of their own horizontal tracks

TRACK_PITCH = 0.7
TRACK_WIDTH = 0.34
SOURCE_WIRE = 0.8
# outer edges of a tap ring around long fingers, from the device's diffusion: clear of the gate
# pad, the source and drain buses and the body pin
RING_LEFT = -1.255
RING_RIGHT = 0.805
RING_BELOW = -1.57
RING_ABOVE = 1.13


def riser(place, x, y, track, width, track_width, bus=False):
    """A met2 riser from a pin on its bus at height y to its track, its left edge 0.1 left of the
    pin; one wider than a via stack gets rows of vias at both ends. bus says that the pin's bus
    already has met2 and vias along it."""
    if not bus:
        stack(place, x, y, 1, 2)
    vwire(place, 2, x, y, track, 0.2)
    stack(place, x, track, 2, 3)
    if width <= 0.2:
        return
    x1, x2 = x - 0.1, x - 0.1 + width
    reach = max(0.19, track_width / 2)
    place.rect(MET2, x1, min(y, track) - reach, x2, max(y, track) + reach)
    place.rect(MET1, x1, y - 0.18, x2, y + 0.18)
    place.rect(MET3, x1, track - reach, x2, track + reach)
    if width > 0.5:
        via_grid(place, x + 0.22, y - 0.18, x2, y + 0.18)
        via_grid(place, x + 0.22, track - reach, x2, track + reach, low=2)


def joint(canvas, x, y, width, height, low=2):
    """Vias between a vertical wire of the given width on metal low or low + 1 and a horizontal one
    of the given height on the other, crossing at (x, y): one stack, or a grid over the whole
    crossing once both are wide."""
    if min(width, height) < 0.5:
        stack(canvas, x, y, low, low + 1)
        return
    x1, y1, x2, y2 = x - width / 2, y - height / 2, x + width / 2, y + height / 2
    canvas.rect(METALS[low], x1, y1, x2, y2)
    canvas.rect(METALS[low + 1], x1, y1, x2, y2)
    via_grid(canvas, x1, y1, x2, y2, low=low)


def landing(canvas, x, y1, y2, width):
    """A met4 column of the given width onto a met2 rail between y1 and y2, through met3."""
    if min(width, y2 - y1) < 0.5:
        stack(canvas, x, (y1 + y2) / 2, 2, 4)
        return
    for level in (2, 3, 4):
        canvas.rect(METALS[level], x - width / 2, y1, x + width / 2, y2)
    for level in (2, 3):
        via_grid(canvas, x - width / 2, y1, x + width / 2, y2, low=level)


def block(canvas, lower, upper, nets, widths=None):
    """Lower items face up and upper items (flipped) face down onto met3 tracks between them.
    An item is (kind, size, nets, gap): mos kinds with (w, l, nf) and nets d g s; "res" with
    (segment length, count) or (segment length, count, width) and nets a b. A net in widths gets a track of that width, and each
    source or drain on it a riser from every column of its bus, as wide as the fingers allow.
    Returns the track heights and the block's width."""
    widths = widths or {}
    low_top = max(item[1][0] / item[1][2] + 0.56 if item[0] != "res" else item[1][0] + HEAD for item in lower)
    used = [{net for item in items for net in item[2].values()} for items in (lower, upper)]
    used[0].add("vss")
    for band, items in zip(used, (lower, upper)):
        if any(item[0].startswith("pfet") for item in items):
            band.add("vdd")
        if any(item[0].startswith("nfet") for item in items):
            band.add("vss")
    bands = [[net for net in nets if net in band] for band in used]
    heights = [{}, {}]
    edge = low_top + 1.2 - TRACK_WIDTH / 2
    for i, net in enumerate(bands[0] + bands[1]):
        size = widths.get(net, TRACK_WIDTH)
        heights[i >= len(bands[0])][net] = edge + size / 2
        edge += size + TRACK_PITCH - TRACK_WIDTH
    last = edge - TRACK_PITCH + TRACK_WIDTH / 2
    right = 0.0
    for items, flip in ((lower, False), (upper, True)):
        x = 1.0
        previous = well = None
        for kind, size, connect, gap in items:
            x += gap
            if previous and {kind[:4], previous[:4]} == {"nfet", "pfet"}:
                # a well must clear the substrate taps beside it
                x += 0.4
            wide = kind != "res" and size[0] / size[2] > 12
            if wide and previous == "res":
                # a precision resistor keeps 0.525 um from n+ taps
                x += 0.25
            elif wide and previous:
                # a tap ring keeps the implant spacing from the taps of the device before it
                x += 0.7
            previous = kind
            columns = {}
            if kind == "res":
                length, count, width = (size + (0.35,))[:3]
                base = last + 1.2 + length + HEAD if flip else 0.0
                place = canvas.at(x + width / 2 - 0.175, base, flip_y=flip)
                ends = serpentine(place, length, count, width)
                x += (width + 1.85) * count
            else:
                w, l, nf = size
                base = last + 1.2 + w / nf + 0.56 if flip else 0.0
                place = canvas.at(x, base, flip_y=flip)
                device = mos(place, kind, w / nf, l, nf, strap=w / nf >= 10)
                ends = pins(device, w / nf)
                columns = {"s": device["columns"][0::2], "d": device["columns"][1::2]}
                origin = x
                x += device["length"] + 2.0
                body = "vdd" if kind.startswith("pfet") else "vss"
                length = device["length"]
                if wide:
                    # a ring close around long fingers keeps fingers of up to 28 um within the
                    # latch-up rules' 15 um of a tap contact, from its ends or from its sides
                    ring(place, "ntap" if body == "vdd" else "ptap", RING_LEFT, RING_BELOW, length + RING_RIGHT, w / nf + RING_ABOVE)
                    ends["t"] = (length + RING_RIGHT - 0.205, RING_BELOW + 0.205)
                else:
                    tap(place, "ntap" if body == "vdd" else "ptap", 0, -2.2, length + 0.8, -1.79)
                    ends["t"] = (length + 0.6, -1.995)
                connect = dict(connect, t=body)
                if body == "vdd":
                    if wide:
                        left, bottom, top = RING_LEFT - 0.2, RING_BELOW - 0.2, w / nf + RING_ABOVE + 0.2
                    else:
                        left, bottom, top = -1.3, -2.6, w / nf + 0.6
                    if well is not None and origin + left - well < 1.27:
                        # wells closer than their spacing merge
                        left = well - origin
                    place.rect(NWELL, left, bottom, length + 1.2, top)
                    well = origin + length + 1.2
                else:
                    well = None
            for pin, net in connect.items():
                px, py = ends[pin]
                ty = (canvas.point(0, heights[flip][net], rounded=False)[1] - place.origin[1]) * place.matrix[3]
                if net in widths and pin in columns:
                    # every column gets its own riser, so that no via carries more than its share;
                    # the source bus, which no other riser crosses, also gets met2 and vias along it
                    width = min(SOURCE_WIRE, l + SD - 0.23, 0.5)
                    strip = pin == "s" and len(columns["s"]) > 1
                    if strip:
                        x1, x2 = columns["s"][0] - 0.115, columns["s"][-1] + 0.115
                        place.rect(MET2, x1, -1.06, x2, -0.7)
                        via_grid(place, x1, -1.06, x2, -0.7)
                    for column_x in columns[pin]:
                        riser(place, column_x, py, ty, width, widths[net], bus=strip)
                elif pin == "s" and kind != "res" and l >= 0.75:
                    # the source of a long-gate device carries up to 0.7 mA, which in the V-to-I's
                    # input flows in series with its 1.33 kohm, so it gets a wide wire and vias in pairs
                    riser(place, px, py, ty, SOURCE_WIRE, TRACK_WIDTH)
                elif kind == "res" and width > 0.35:
                    riser(place, px - 0.15, py, ty, 0.5, widths.get(net, TRACK_WIDTH), bus=True)
                else:
                    riser(place, px, py, ty, 0.2, TRACK_WIDTH)
        right = max(right, x)
    shared = [net for net in nets if net in heights[0] and net in heights[1]]
    jumpers = []
    end = right + 0.6
    for net in shared:
        size = max(0.2, widths.get(net, 0.2))
        jumpers.append((net, end + size / 2 - 0.1, size))
        end += size + 0.4
    for band in heights:
        for net, y in band.items():
            hwire(canvas, 3, 0, end, y, widths.get(net, TRACK_WIDTH))
    for net, x, size in jumpers:
        low, high = heights[0][net], heights[1][net]
        vwire(canvas, 2, x, low, high, size)
        for y in (low, high):
            joint(canvas, x, y, size, widths.get(net, TRACK_WIDTH))
    return dict(heights[1], **heights[0]), end


def serpentine(canvas, length, count, width=0.35):
    """count res_high_po segments of the given width in series, joined head to head on met1."""
    pitch = width + 1.85
    for i in range(count):
        if width > 0.35:
            edge = wide_resistor(canvas.at(pitch * i, 0), width, length)["right"]
        else:
            resistor(canvas.at(pitch * i, 0), length)
            edge = 0.125
    for i in range(count - 1):
        y = length + HEAD / 2 if i % 2 == 0 else -HEAD / 2
        canvas.rect(MET1, pitch * i - edge, y - 0.6, pitch * (i + 1) + edge, y + 0.6)
    end = pitch * (count - 1)
    # the lower heads' pins sit on stubs beside the body, so that a riser passes no other pin
    stub = 0.6 if width <= 0.35 else edge + 0.45
    ends = {"a": (stub, -HEAD / 2), "b": (end, length + HEAD / 2) if count % 2 else (end + stub, -HEAD / 2)}
    if width > 0.35:
        # a wide resistor carries a leg's current, so each pin gets a 0.5 um pad of met1 and met2
        # over the head's height with a column of vias
        for (x, y), centre in zip(ends.values(), (0.0, end)):
            low, high = (-HEAD + 0.1, -0.1) if y < 0 else (length + 0.1, length + HEAD - 0.1)
            canvas.rect(MET1, min(centre, x - 0.25), low, x + 0.25, high)
            canvas.rect(MET2, x - 0.25, low, x + 0.25, high)
            via_grid(canvas, x - 0.25, low, x + 0.25, high)
        return ends
    canvas.rect(MET1, -edge, -HEAD / 2 - 0.16, stub + 0.16, -HEAD / 2 + 0.16)
    if count % 2 == 0:
        canvas.rect(MET1, end - edge, -HEAD / 2 - 0.16, end + stub + 0.16, -HEAD / 2 + 0.16)
    return ends


# converter: the first block from CONVERTER_TOP with its right edge beside the reference, the next
# ones stacked under the ring; each block's vdd, vss and vbn tracks run right to that net's column,
# and the nets that several blocks or the capacitors share run on met4 spines at the left

CONVERTER_RIGHT = -59.3
CONVERTER_TOP = 21.25
FLOOR_TOP = -79.8
FLOOR_RIGHT = 125.0
BLOCK_GAP = 1.5
SPINE_PITCH = 1.5
RAIL_GAP = 0.6
PORTS = ("vctrl", "vtrk", "ivco")


def extent(lower, upper, nets, widths):
    """Width, lowest and highest point of a block drawn at the origin."""
    scratch = Canvas(gdstk.Cell("scratch"))
    tracks, width = block(scratch, lower, upper, nets, widths)
    (x1, y1), (x2, y2) = scratch.cell.bounding_box()
    return width, y1, y2


def converter(top, blocks, capacitors, widths):
    """blocks are (lower, upper, nets) from the top down; capacitors are (top plate net, bottom plate
    net, w, l), in a row under the blocks for each top plate net, their bottom plates on one met3
    strip along the row's lower edge. Returns each rail column's centre and width, and the
    converter's left edge."""
    placed = []
    ceiling, right = CONVERTER_TOP, CONVERTER_RIGHT
    for lower, upper, nets in blocks:
        width, low, high = extent(lower, upper, nets, widths)
        x, y = snap(right - width), snap(ceiling - high)
        tracks, width = block(top.at(x, y), lower, upper, nets, widths)
        placed.append((x, x + width, {net: y + height for net, height in tracks.items()}))
        # the next block stands under the ring, as wide as the ring allows
        ceiling, right = min(y + low, FLOOR_TOP) - BLOCK_GAP, FLOOR_RIGHT
    left = min(x for x, right, tracks in placed)

    # port labels at the left end of each port's first track
    for net in PORTS:
        for x, right, tracks in placed:
            if net in tracks:
                top.label(MET3, net, x + 0.2, tracks[net])
                break

    # rail columns right of the blocks, on met4, so that they cross the rails and the other nets'
    # tracks; vbn lands on a strip over its rail widened upward to carry the reference's current,
    # vss on its rail under the strap, and vdd, the outermost, on both vdd rails
    columns = {}
    x = CONVERTER_RIGHT + RAIL_GAP
    for net in ("vbn", "vss", "vdd"):
        size = max(0.5, widths.get(net, 0.5))
        columns[net] = (x + size / 2, size)
        x += size + RAIL_GAP
    vbn_top = VBN_RAIL + 0.85
    landings = {
        "vdd": [(y - 0.25, y + 0.25) for y in (LOWER_Y - STAGE_TOP, STAGE_TOP)],
        "vbn": [(VBN_RAIL - 0.15, vbn_top)],
        "vss": [(VSS_RAIL - VSS_WIDTH / 2, VSS_RAIL + VSS_WIDTH / 2)],
    }
    runs = []
    for net, (column, size) in columns.items():
        track = widths.get(net, TRACK_WIDTH)
        ends = [y for pair in landings[net] for y in pair]
        for x, right, tracks in placed:
            if net in tracks:
                y = tracks[net]
                ends += [y - track / 2, y + track / 2]
                hwire(top, 3, right, column + size / 2, y, track)
                runs.append((net, column + size / 2, y, track))
                # a track that runs into a landing joins the column through the landing's vias
                near = [i for i, (y1, y2) in enumerate(landings[net]) if y1 - 0.4 < y + track / 2 and y - track / 2 < y2 + 0.4]
                for i in near:
                    y1, y2 = landings[net][i]
                    landings[net][i] = (min(y1, y - track / 2), max(y2, y + track / 2))
                if not near:
                    joint(top, column, y, size, track, low=3)
        vwire(top, 4, column, min(ends), max(ends), size)
        for y1, y2 in landings[net]:
            landing(top, column, y1, y2, size)
    for net, (column, size) in columns.items():
        for y1, y2 in landings[net]:
            for other, reach, y, track in runs:
                if other != net and reach > column - size / 2:
                    assert y + track / 2 + 0.4 < y1 or y - track / 2 - 0.4 > y2, (net, other)
    column, size = columns["vbn"]
    hwire(top, 2, column, STAGE_PITCH + VBN_X + 0.15, VBN_RAIL, 0.3)
    top.rect(MET2, column - size / 2, VBN_RAIL - 0.15, REFERENCE_X, vbn_top)
    # the reference's drain strips already meet on met2 at DRAIN_JOIN; a plate under all three
    # takes their current down to the rail
    top.rect(MET2, REFERENCE_X + DRAIN_X[0] - 0.15, VBN_RAIL - 0.15, REFERENCE_X + DRAIN_X[-1] + 0.15, DRAIN_JOIN + 0.15)

    # spines at the left for nets that two blocks or a capacitor share
    users = {}
    for x, right, tracks in placed:
        for net in tracks:
            users.setdefault(net, []).append(tracks[net])
    cap_nets = [net for cap in capacitors for net in cap[:2]]
    shared = [net for net in users if (net not in columns and len(users[net]) > 1) or net in cap_nets]
    # nets on the capacitors' top plates go nearest the blocks, so their links to the plates cross
    # no other spine
    shared.sort(key=lambda net: net not in [cap[0] for cap in capacitors])
    spines = {net: left - SPINE_PITCH * (i + 1) for i, net in enumerate(shared)}
    for net, spine in spines.items():
        for x, right, tracks in placed:
            if net in tracks:
                hwire(top, 3, spine, x, tracks[net], widths.get(net, TRACK_WIDTH))
                stack(top, spine, tracks[net], 3, 4)

    # capacitors in rows under the lowest block, one row for each top plate net
    for net in dict.fromkeys(cap[0] for cap in capacitors):
        row = [cap for cap in capacitors if cap[0] == net]
        bottom = row[0][1]
        assert all(cap[1] == bottom for cap in row), net
        y = ceiling - max(cap[3] for cap in row) - 0.2
        x = left
        link = spines[net] - 0.2
        for top_net, bottom_net, w, l in row:
            mim(top.at(x, y), w, l)
            users[net].append(y + l / 2)
            hwire(top, 4, link, x + 1.0, y + l / 2, 0.4)
            link = x + w - 1.0
            x += w + 3.5
        strip = y - 1.2
        top.rect(MET3, spines[bottom] - 0.2, strip, x - 3.3, y - 0.2)
        stack(top, spines[bottom], strip + 0.5, 3, 4)
        users[bottom].append(strip + 0.5)
        ceiling = strip - BLOCK_GAP
    for net, spine in spines.items():
        vwire(top, 4, spine, min(users[net]) - 0.2, max(users[net]) + 0.2, 0.4)
    return columns, left


# floorplan: stages 1 2 on the upper row, 4 3 mirrored below, supply rails in the channel between

STAGE_PITCH = 40.0
LOWER_Y = -58.55
VBN_RAIL = -27.9
VSS_RAIL = -29.45
VSS_WIDTH = 2.2
REFERENCE_X = -40.0
BAND = (2.5, 6.46)
CHANNEL = (-22.8, -24.0)


DECODER_N = [
    ("th6", "b2", "d6a"), ("d6a", "b1", "d6b"), ("d6b", "b0", "vss"),
    ("th5", "b2", "d5a"), ("d5a", "b1", "vss"),
    ("th4", "b2", "d4a"), ("d4a", "b1", "vss"), ("d4a", "b0", "vss"),
    ("th3", "b2", "vss"),
    ("th2", "b2", "vss"), ("th2", "b1", "d2a"), ("d2a", "b0", "vss"),
    ("th1", "b2", "vss"), ("th1", "b1", "vss"),
    ("th0", "b2", "vss"), ("th0", "b1", "vss"), ("th0", "b0", "vss"),
]
DECODER_P = [
    ("th6", "b2", "vdd"), ("th6", "b1", "vdd"), ("th6", "b0", "vdd"),
    ("th5", "b2", "vdd"), ("th5", "b1", "vdd"),
    ("th4", "b2", "vdd"), ("th4", "b1", "d4b"), ("d4b", "b0", "vdd"),
    ("th3", "b2", "vdd"),
    ("th2", "b2", "d2b"), ("d2b", "b1", "vdd"), ("d2b", "b0", "vdd"),
    ("th1", "b2", "d1a"), ("d1a", "b1", "vdd"),
    ("th0", "b2", "d0a"), ("d0a", "b1", "d0b"), ("d0b", "b0", "vdd"),
]
DECODER_INNER = ["d6a", "d6b", "d5a", "d4a", "d4b", "d2a", "d2b", "d1a", "d0a", "d0b"]


# converter, multiplier and clamp in two blocks: the threshold-cancelled v-to-i with its tap
# ladders, and the legs with their steering pairs and the clamp

N, P, N_LVT, P_LVT = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"
CONVERTER = [
    (
        [
            (N, (8, 8, 1), dict(d="ivco", g="ivco", s="vss"), 0.0),  # xmdi
            ("res", (4, 2), dict(a="vss", b="t20"), 1.0),  # xrd0 xrd1
            ("res", (4, 1), dict(a="t20", b="t30"), 0.0),  # xrd2
            ("res", (4, 1), dict(a="t30", b="t40"), 0.0),  # xrd3
            ("res", (4, 1), dict(a="t40", b="t50"), 0.0),  # xrd4
            ("res", (4, 1), dict(a="t50", b="t60"), 0.0),  # xrd5
            ("res", (4, 1), dict(a="t60", b="t70"), 0.0),  # xrd6
            ("res", (4, 1), dict(a="t70", b="t80"), 0.0),  # xrd7
            ("res", (4, 2), dict(a="t80", b="vdd"), 0.0),  # xrd8 xrd9
            (N_LVT, (300, 0.5, 11), dict(d="vi", g="vctrl", s="vs1"), 1.0),  # xmvi
            ("res", (14.6, 1, 1.41), dict(a="vs1", b="vss"), 0.0),  # xrs1
            (N_LVT, (430, 0.5, 16), dict(d="vi", g="k80", s="vs3"), 0.0),  # xmvh
            ("res", (7.601, 1, 1.41), dict(a="vs3", b="vss"), 0.0),  # xrs3
            (N_LVT, (730, 0.5, 27), dict(d="vy", g="k50", s="vs2"), 0.0),  # xmvm
            ("res", (14.6, 1, 1.41), dict(a="vs2", b="vss"), 0.0),  # xrs2a
            ("res", (7.601, 1, 1.41), dict(a="vs2", b="vss"), 0.0),  # xrs2b
        ],
        [
            ("res", (4, 5), dict(a="vss", b="k50"), 0.0),  # xrk0 to xrk4
            ("res", (4, 3), dict(a="k50", b="k80"), 0.0),  # xrk5 to xrk7
            ("res", (4, 2), dict(a="k80", b="vdd"), 0.0),  # xrk8 xrk9
            (P_LVT, (600, 2, 22), dict(d="vy", g="vy", s="vys"), 1.0),  # xmpy
            ("res", (1.835, 1, 1.41), dict(a="vdd", b="vys"), 0.0),  # xrpy
            (P_LVT, (600, 2, 22), dict(d="vi", g="vy", s="vys2"), 0.0),  # xmpy2
            ("res", (1.835, 1, 1.41), dict(a="vdd", b="vys2"), 0.0),  # xrpy2
            (P_LVT, (200, 1, 8), dict(d="vi", g="vi", s="vis"), 0.0),  # xmpi
            ("res", (2.305, 1, 5.73), dict(a="vdd", b="vis"), 0.0),  # xrpi
            (P_LVT, (75, 1, 3), dict(d="pf", g="vi", s="mpfs"), 0.0),  # xmpf
            ("res", (8.29, 1, 5.73), dict(a="vdd", b="mpfs"), 0.0),  # xrpf
            (P_LVT, (156.825, 1, 6), dict(d="vf", g="t30", s="pf"), 0.0),  # xmcpf
        ],
        ['vss', 'vdd', 'ivco', 'vctrl', 'vs1', 'vs2', 'vs3', 't20', 't30', 't40', 't50', 't60', 't70', 't80', 'k50', 'k80', 'vi', 'vy', 'vys', 'vys2', 'vis', 'mpfs', 'pf', 'vf'],
    ),
    (
        [
            (P_LVT, (154.316, 1, 6), dict(d="vbn", g="t20", s="pl20"), 0.0),  # xmla20
            (P_LVT, (154.316, 1, 6), dict(d="vss", g="vtrk", s="pl20"), 0.0),  # xmlb20
            (P_LVT, (212.027, 1, 8), dict(d="vbn", g="t30", s="pl30"), 0.0),  # xmla30
            (P_LVT, (212.027, 1, 8), dict(d="vss", g="vtrk", s="pl30"), 0.0),  # xmlb30
            (P_LVT, (292.322, 1, 11), dict(d="vbn", g="t40", s="pl40"), 0.0),  # xmla40
            (P_LVT, (292.322, 1, 11), dict(d="vss", g="vtrk", s="pl40"), 0.0),  # xmlb40
            (P_LVT, (600, 1, 22), dict(d="vbn", g="t40", s="pu"), 0.0),  # xmcu
            (N_LVT, (150, 1, 6), dict(d="vf", g="t60", s="vfd"), 0.0),  # xmcn
            (N_LVT, (30, 0.5, 2), dict(d="vfd", g="vf", s="vss"), 0.0),  # xmnf
            (N_LVT, (77.04, 0.5, 3), dict(d="pu50", g="vf", s="vss"), 0.0),  # xmu50
            (N_LVT, (106.08, 0.5, 4), dict(d="pu60", g="vf", s="vss"), 0.0),  # xmu60
            (N_LVT, (108, 0.5, 4), dict(d="pu70", g="vf", s="vss"), 0.0),  # xmu70
            (N_LVT, (140.4, 0.5, 6), dict(d="pu80", g="vf", s="vss"), 0.0),  # xmu80
            (N, (15.625, 0.5, 1), dict(d="cmp", g="vbn", s="cms"), 0.0),  # xmcs
            ("res", (1.16, 1, 1.41), dict(a="cms", b="vss"), 0.0),  # xrcs
            (N, (31, 8, 1), dict(d="vq", g="ivco", s="vss"), 0.0),  # xmcb
            (N_LVT, (60, 0.5, 3), dict(d="vq", g="t40", s="crs"), 0.0),  # xmcr
            ("res", (4.5, 1), dict(a="crs", b="vss"), 0.0),  # xrcr
            (P_LVT, (240, 1, 9), dict(d="vq", g="vq", s="cqs"), 0.0),  # xmcq
            ("res", (5.0, 1, 5.73), dict(a="vdd", b="cqs"), 0.0),  # xrcq
            (P_LVT, (240, 1, 9), dict(d="cmp", g="vq", s="cqs2"), 0.0),  # xmcq2
            ("res", (5.0, 1, 5.73), dict(a="vdd", b="cqs2"), 0.0),  # xrcq2
            (P_LVT, (400, 0.5, 15), dict(d="vu", g="cmp", s="vdd"), 0.0),  # xmsh
        ],
        [
            (P_LVT, (198, 1, 8), dict(d="vbn", g="vi", s="mlfs"), 0.0),  # xmlf
            ("res", (2.341, 1, 5.73), dict(a="vdd", b="mlfs"), 0.0),  # xrlf
            (P_LVT, (73.8, 1, 3), dict(d="pl20", g="vi", s="ml20s"), 0.0),  # xml20
            ("res", (8.446, 1, 5.73), dict(a="vdd", b="ml20s"), 0.0),  # xrl20
            (P_LVT, (101.4, 1, 4), dict(d="pl30", g="vi", s="ml30s"), 0.0),  # xml30
            ("res", (5.797, 1, 5.73), dict(a="vdd", b="ml30s"), 0.0),  # xrl30
            (P_LVT, (139.8, 1, 5), dict(d="pl40", g="vi", s="ml40s"), 0.0),  # xml40
            ("res", (3.851, 1, 5.73), dict(a="vdd", b="ml40s"), 0.0),  # xrl40
            (P_LVT, (250, 0.5, 9), dict(d="vu", g="vu", s="vdd"), 0.0),  # xmpu
            (P_LVT, (250, 0.5, 9), dict(d="pu", g="vu", s="vdd"), 0.0),  # xmpu2
            (N_LVT, (189.518, 1, 7), dict(d="vu", g="vtrk", s="pu50"), 0.0),  # xmua50
            (N_LVT, (189.518, 1, 7), dict(d="vdd", g="t50", s="pu50"), 0.0),  # xmub50
            (N_LVT, (260.957, 1, 10), dict(d="vu", g="vtrk", s="pu60"), 0.0),  # xmua60
            (N_LVT, (260.957, 1, 10), dict(d="vdd", g="t60", s="pu60"), 0.0),  # xmub60
            (N_LVT, (265.68, 1, 10), dict(d="vu", g="vtrk", s="pu70"), 0.0),  # xmua70
            (N_LVT, (265.68, 1, 10), dict(d="vdd", g="t70", s="pu70"), 0.0),  # xmub70
            (N_LVT, (345.4, 1, 13), dict(d="vu", g="vtrk", s="pu80"), 0.0),  # xmua80
            (N_LVT, (345.4, 1, 13), dict(d="vdd", g="t80", s="pu80"), 0.0),  # xmub80
        ],
        ['vss', 'vbn', 'vdd', 't20', 't30', 't40', 'vtrk', 'pl20', 'pl30', 'pl40', 'pu', 'vu', 'vi', 'mlfs', 'ml20s', 'ml30s', 'ml40s', 'vf', 'vfd', 't60', 'pu50', 'pu60', 'pu70', 'pu80', 'cms', 'crs', 'ivco', 'vq', 'cmp', 't50', 't70', 't80', 'cqs', 'cqs2'],
    ),
]
FILTER = []
# nets that carry a tail reference's current or a leg's share of it
CONVERTER_WIDTHS = {"vdd": 1.5, "vss": 1.5, "vbn": 1.0, "vu": 0.8, "pu": 0.8, "pl20": 0.5, "pl30": 0.5,
                    "pl40": 0.5, "pu50": 0.5, "pu60": 0.5, "pu70": 0.6, "pu80": 0.8}


def main(path):
    library = gdstk.Library()
    cell = library.new_cell("vco")
    top = Canvas(cell)

    stages = {
        1: top.at(0, 0),
        2: top.at(STAGE_PITCH, 0, flip_x=True),
        3: top.at(STAGE_PITCH, LOWER_Y, flip_y=True),
        4: top.at(0, LOWER_Y, flip_x=True, flip_y=True),
    }
    def ground(canvas, heads):
        # each resistor's lower head runs on met1 as wide as the head to the vss rail
        for left, right, y in heads:
            (x1, y1), (x2, inside) = canvas.point(left, y), canvas.point(right, y + 0.2)
            half = VSS_WIDTH / 2
            far = VSS_RAIL - half if y1 > VSS_RAIL else VSS_RAIL + half
            top.rect(MET1, min(x1, x2), min(inside, far), max(x1, x2), max(inside, far))
            via_grid(top, min(x1, x2), VSS_RAIL - half, max(x1, x2), VSS_RAIL + half)

    pins = {}
    for k, canvas in stages.items():
        ground(canvas, stage(canvas))
        pins[k] = {
            "n": canvas.point(-NODE_X, NODE_Y),
            "p": canvas.point(NODE_X, NODE_Y),
            "a": canvas.point(-INPUT_X, PAIR_Y - 0.375),
            "b": canvas.point(INPUT_X, PAIR_Y - 0.375),
        }
        for x, rail in ((-VBN_X, VBN_RAIL), (VSS_X, VSS_RAIL), (-SIDE_TAP, VSS_RAIL), (SIDE_TAP, VSS_RAIL)):
            px, py = canvas.point(x, STAGE_BOTTOM)
            vwire(top, 1, px, py, rail, 0.3)
            stack(top, px, rail, 1, 2)
        top.label(MET2, "tail%d" % k, *canvas.point(0, PAIR_Y - 0.88))
        top.label(MET2, "tail%ds" % k, *canvas.point(-RES_X, TAIL_Y - 1.0))

    # the mirror's reference left of stage 1, drawn as a tail on the same rails
    canvas = top.at(REFERENCE_X, 0)
    ground(canvas, reference(canvas))
    for x, rail in ((-VBN_X, VBN_RAIL), (VSS_X, VSS_RAIL), (RIGHT_TAP_X, VSS_RAIL), (0, VBN_RAIL)):
        px, py = canvas.point(x, STAGE_BOTTOM if x else DRAIN_JOIN)
        vwire(top, 1, px, py, rail, 0.3)
        stack(top, px, rail, 1, 2)
    top.label(MET2, "vbn", REFERENCE_X, VBN_RAIL)
    top.label(MET2, "vbns", *canvas.point(-RES_X, TAIL_Y - 1.0))

    # ring wires: met4 from a node, met3 across, met4 to the next stage's gate; along a row the wire
    # with the shorter run across jogs beyond the node and the other crosses between node and gate,
    # so that the two are equally long, and between rows the jogs lie in the channel
    links = [
        ((1, "p"), (2, "a"), BAND[0]), ((1, "n"), (2, "b"), BAND[1]),
        ((2, "p"), (3, "a"), CHANNEL[0]), ((2, "n"), (3, "b"), CHANNEL[1]),
        ((3, "p"), (4, "a"), LOWER_Y - BAND[1]), ((3, "n"), (4, "b"), LOWER_Y - BAND[0]),
        ((4, "p"), (1, "b"), CHANNEL[0]), ((4, "n"), (1, "a"), CHANNEL[1]),
    ]
    crossings = []
    for (k, node), (j, gate), y in links:
        (x1, y1), (x2, y2) = pins[k][node], pins[j][gate]
        vwire(top, 4, x1, y1, y, 0.3)
        stack(top, x1, y, 3, 4)
        hwire(top, 3, x1, x2, y, 0.3)
        stack(top, x2, y, 3, 4)
        vwire(top, 4, x2, y, y2, 0.3)
        crossings += [x for x, low, high in ((x1, y1, y), (x2, y, y2)) if min(low, high) < VSS_RAIL < max(low, high)]
    top.label(MET4, "outn", *pins[4]["n"])
    top.label(MET4, "outp", *pins[4]["p"])

    # band lines across each row, joined right of the ring
    th_x = [64.0 + 0.8 * i for i in range(7)]
    for y0, sign in ((0.0, 1), (LOWER_Y, -1)):
        for x, y in zip(th_x, BANK_Y):
            hwire(top, 3, -19.0, x + 0.3, y0 + sign * y, 0.34)

    # decoder
    n, p = "nfet_01v8", "pfet_01v8"
    small_n, small_p = (1, 0.15, 1), (2, 0.15, 1)
    lower = [(n, small_n, dict(d=d, g=g, s=s), 0.0) for d, g, s in DECODER_N]
    upper = [(p, small_p, dict(d=d, g=g, s=s), 0.0) for d, g, s in DECODER_P]
    nets = ["vss", "vdd", "b0", "b1", "b2"] + ["th%d" % i for i in range(7)] + DECODER_INNER
    decoder_x, decoder_y = 70.0, -28.0
    tracks, width = block(top.at(decoder_x, decoder_y), lower, upper, nets)

    # a decoder band track runs left under the ends of the row lines of higher groups
    for i in range(7):
        for j in range(i + 1, 7):
            for y in (BANK_Y[j], LOWER_Y - BANK_Y[j]):
                assert abs(decoder_y + tracks["th%d" % i] - y) > 0.7, (i, j)
    for i, x in enumerate(th_x):
        y = decoder_y + tracks["th%d" % i]
        hwire(top, 3, x, decoder_x, y, 0.34)
        ends = [BANK_Y[i], LOWER_Y - BANK_Y[i], y]
        vwire(top, 2, x, min(ends), max(ends), 0.2)
        for y in ends:
            stack(top, x, y, 2, 3)
    right = decoder_right = decoder_x + width
    for net in ("b0", "b1", "b2"):
        top.label(MET3, net, right - 0.2, decoder_y + tracks[net])
    y = decoder_y + tracks["vdd"]
    hwire(top, 3, right, right + 0.8, y, 0.34)
    stack(top, right + 0.8, y, 2, 3)
    vwire(top, 2, right + 0.8, LOWER_Y - STAGE_TOP, STAGE_TOP, 0.5)
    y = decoder_y + tracks["vss"]
    hwire(top, 3, decoder_x - 1.0, decoder_x, y, 0.34)
    stack(top, decoder_x - 1.0, y, 3, 4)
    vwire(top, 4, decoder_x - 1.0, min(y, VSS_RAIL) - 0.2, max(y, VSS_RAIL) + 0.2, 0.4)
    hwire(top, 4, 56.0, decoder_x - 1.0, VSS_RAIL, 0.4)
    stack(top, 56.0, VSS_RAIL, 2, 4, wide=True)

    # converter and multiplier
    columns, left = converter(top, CONVERTER, FILTER, CONVERTER_WIDTHS)
    vdd_x = columns["vdd"][0]
    vss_x, size = columns["vss"]
    hwire(top, 2, vss_x, 63.0, VSS_RAIL, VSS_WIDTH)

    # met3 over the vss rail from the reference to the decoder's drop, so that the tails' grounds
    # sit within a millivolt of the reference's; it stops short of the ring wires that cross it,
    # which keeps their capacitance
    half = VSS_WIDTH / 2
    ends = [vss_x + size / 2] + [x + sign for x in sorted(crossings) for sign in (-1.0, 1.0)] + [56.0]
    for x1, x2 in zip(ends[0::2], ends[1::2]):
        top.rect(MET3, x1, VSS_RAIL - half, x2, VSS_RAIL + half)
        via_grid(top, x1, VSS_RAIL - half, min(x2, 55.4), VSS_RAIL + half, low=2)
    for y in (STAGE_TOP, LOWER_Y - STAGE_TOP):
        hwire(top, 2, vdd_x, decoder_right + 0.8, y, 0.5)
    top.label(MET2, "vdd", 0.0, STAGE_TOP)
    top.label(MET2, "vss", 0.0, VSS_RAIL)

    library.write_gds(path)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco.gds"
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    main(target)
