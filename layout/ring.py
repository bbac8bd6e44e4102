# Ring oscillator layout
import os
import sys

import gdstk

LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
         "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
         "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
         "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
         "nsdm": (93, 44), "psdm": (94, 20)}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
GRID = 0.005
PITCH = 0.46          # met2 track pitch (0.32 track, 0.14 space)


def snap(v):
    return round(v / GRID) * GRID


class Frame:
    """Draws into a cell through an offset and optional mirrors (mx, my = -1)."""

    def __init__(self, cell, ox=0.0, oy=0.0, mx=1, my=1):
        self.cell, self.ox, self.oy, self.mx, self.my = cell, ox, oy, mx, my

    def at(self, x, y):
        return self.ox + self.mx * x, self.oy + self.my * y

    def sub(self, ox, oy, mx=1, my=1):
        x, y = self.at(ox, oy)
        return Frame(self.cell, x, y, self.mx * mx, self.my * my)

    def box(self, layer, x0, y0, x1, y1):
        (a, b), (c, d) = self.at(x0, y0), self.at(x1, y1)
        layer_, type_ = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(a, c)), snap(min(b, d))),
                                      (snap(max(a, c)), snap(max(b, d))),
                                      layer=layer_, datatype=type_))

    def label(self, layer, text, x, y):
        layer_, type_ = LABEL[layer]
        self.cell.add(gdstk.Label(text, self.at(x, y), layer=layer_, texttype=type_))

    # cuts and stacked vias (pads big enough for every enclosure and minimum area)
    def cuts(self, layer, x0, y0, x1, y1, size, space):
        nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-9))
        ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-9))
        sx = (x0 + x1 - nx * size - (nx - 1) * space) / 2
        sy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m2", x - 0.2, y - 0.14, x + 0.2, y + 0.14)
        self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("m4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via12(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    # met1 strip (0.26 wide, x-centred) and met2/met3 lines (y- or x-centred)
    def strip(self, x, y0, y1):
        self.box("m1", x - 0.13, y0, x + 0.13, y1)

    def hline(self, layer, y, x0, x1, width=0.32):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width=0.32):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    # MOSFET: nf fingers of width w along x, gates joined by a poly bar above the
    # diffusion (or below it with bar="down"); source/drain columns on met1. groups splits the
    # fingers, in order, between separate gate bars.
    def mos(self, x0, y0, w, l, nf, pmos, bar="up", groups=None):
        groups = groups or (nf,)
        assert sum(groups) == nf
        f = self.sub(x0, y0) if bar == "up" else self.sub(x0, y0 + w, my=-1)
        inner, end = 0.28, 0.29
        length = 2 * end + nf * l + (nf - 1) * inner
        gates = [end + k * (l + inner) for k in range(nf)]
        cols = [0.145] + [g + l + inner / 2 for g in gates[:-1]] + [length - 0.145]
        f.box("diff", 0, 0, length, w)
        f.box("psdm" if pmos else "nsdm", -0.125, -0.125, length + 0.125, w + 0.125)

        # contacts on every source/drain column
        n = int((w - 0.29) / 0.34 + 1e-9) + 1
        yl = (w - (2 * n - 1) * 0.17) / 2
        nm = max(1, int((w + 0.02) / 0.36 + 1e-9))
        ym = (w - nm * 0.17 - (nm - 1) * 0.19) / 2
        for x in cols:
            for k in range(n):
                f.box("licon", x - 0.085, yl + k * 0.34, x + 0.085, yl + k * 0.34 + 0.17)
            f.box("li", x - 0.085, min(yl - 0.08, ym), x + 0.085,
                  max(yl + (n - 1) * 0.34 + 0.25, ym + (nm - 1) * 0.36 + 0.17))
            for k in range(nm):
                f.box("mcon", x - 0.085, ym + k * 0.36, x + 0.085, ym + k * 0.36 + 0.17)
            f.box("m1", x - 0.13, min(ym - 0.06, 0), x + 0.13,
                  max(ym + (nm - 1) * 0.36 + 0.23, w))

        # gates and their bars, one a group
        yb = w + 0.2
        for g in gates:
            f.box("poly", g, -0.13, g + l, yb)
        pads, spans, first = [], [], 0
        for count in groups:
            gx0, gx1 = gates[first], gates[first + count - 1] + l
            if count == 1:
                gx0, gx1 = gx0 + l / 2 - 0.165, gx0 + l / 2 + 0.165
            f.box("poly", gx0, yb, gx1, yb + 0.35)
            nb = max(1, int((gx1 - gx0 + 0.07) / 0.34 + 1e-9))
            xs = (gx0 + gx1 - (2 * nb - 1) * 0.17) / 2
            for k in range(nb):
                f.box("licon", xs + k * 0.34, yb + 0.09, xs + k * 0.34 + 0.17, yb + 0.26)
            f.box("npc", gx0 - 0.1, yb - 0.01, gx1 + 0.1, yb + 0.36)
            nmc = max(1, int((gx1 - gx0 + 0.07) / 0.36 + 1e-9))
            xm = (gx0 + gx1 - nmc * 0.17 - (nmc - 1) * 0.19) / 2
            f.box("li", min(xs, xm) - 0.08, yb + 0.09,
                  max(xs + (nb - 1) * 0.34, xm + (nmc - 1) * 0.36) + 0.25, yb + 0.26)
            for k in range(nmc):
                f.box("mcon", xm + k * 0.36, yb + 0.09, xm + k * 0.36 + 0.17, yb + 0.26)
            px0 = min(xm - 0.06, (gx0 + gx1) / 2 - 0.2)
            px1 = max(xm + (nmc - 1) * 0.36 + 0.23, (gx0 + gx1) / 2 + 0.2)
            f.box("m1", px0, yb + 0.06, px1, yb + 0.29)
            pads.append((x0 + px0, x0 + px1))
            spans.append((gx0, gx1))
            first += count

        # npc in one piece over split bars: the gaps between bars are below its spacing
        if len(groups) > 1:
            f.box("npc", spans[0][0] - 0.1, yb - 0.01, spans[-1][1] + 0.1, yb + 0.36)
        sign = 1 if bar == "up" else -1
        base = y0 if bar == "up" else y0 + w
        return {"cols": [x0 + x for x in cols], "length": length,
                "bar_y": base + sign * (yb + 0.175), "bar_x": (pads[0][0], pads[-1][1]),
                "bars": pads, "bottom": y0, "top": y0 + w}

    # tap strip: ptap (psdm) or ntap (nsdm) with contacts up to a met1 bus of the same extent
    def tap(self, x0, y0, x1, y1, ntap):
        self.box("tap", x0, y0, x1, y1)
        self.box("nsdm" if ntap else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.cuts("licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06, 0.17, 0.17)
        self.box("li", x0 + 0.04, y0 + 0.02, x1 - 0.04, y1 - 0.02)
        self.cuts("mcon", x0 + 0.1, y0 + 0.06, x1 - 0.1, y1 - 0.06, 0.17, 0.19)


# ---- stage ----
# Frame: inputs ip (lower) and in enter on met2 at the left edge, outputs op and on leave on
# met3 at the bottom edge; the b half is the mirror image of the a half about x = W / 2.
W, H = 18.0, 22.2
Y_IP, Y_IN = 9.15, 10.65       # input lines, 1.18 um apart against p/n coupling
X_OP = 8.25                    # op output (on at W - X_OP, so outputs match inputs)
Y_JOG = 9.9                    # cross-coupled gate to its own output
Y_FEED = 2.0                   # vdd feed to the centre
ROW_D, ROW_C, ROW_B, ROW_A = 1.2, 8.55, 11.25, 16.8
SPLIT = (4, 8)                 # source fingers: fast (outer, vbp/vbn), slow (inner, vbps/vbns)
Y_VBN = 0.35                   # fast vbn line on met2, over the vss bus
# op and on tracks 0.48 um apart: their swings are opposite, so their coupling counts twice
TRACK_CD = {"vss_d": 3.55, "sn": 4.01, "vss_c": 4.47, "on": 4.93, "op": 5.73}
TRACK_AB = {"op": 14.1, "on": 14.9, "vdd_b": 15.36, "sp": 15.82, "vdd_a": 16.28}


def wire_columns(f, dev, nets, tracks, upward, vias):
    """Run each source/drain column to its track; nets = (source, drain).

    Columns from the rows on either side of a channel can land on one track close together:
    the second then joins the first's pad on met1, because two via1 cuts would be too close.
    """
    for k, x in enumerate(dev["cols"]):
        y = tracks[nets[k % 2]]
        if upward:
            f.strip(x, dev["top"] - 0.1, y + 0.16)
        else:
            f.strip(x, y - 0.16, dev["bottom"] + 0.1)
        near = [v for v in vias.setdefault(y, []) if abs(v - x) < 0.33]
        if near:
            f.box("m1", min(x, near[0]) - 0.13, y - 0.16, max(x, near[0]) + 0.13, y + 0.16)
        else:
            f.via1(x, y)
            vias[y].append(x)


def stage_half(f, own, other, own_in):
    # devices: starved sources (rows A, D), starved switches, fast inverter and cross pair
    mpc = f.mos(1.0, ROW_A, 4.0, 0.3, 12, True, "up", SPLIT)
    mps = f.mos(1.0, ROW_B, 2.5, 0.15, 4, True, "down")
    mpf = f.mos(3.32, ROW_B, 2.0, 0.15, 2, True, "down")
    mxp = f.mos(5.38, ROW_B, 2.5, 0.15, 2, True, "down")
    mns = f.mos(1.0, ROW_C - 2.5, 2.5, 0.15, 2, False, "up")
    mnf = f.mos(2.46, ROW_C - 2.0, 2.0, 0.15, 1, False, "up")
    mxn = f.mos(5.38, ROW_C - 2.5, 2.5, 0.15, 2, False, "up")
    mnc = f.mos(1.0, ROW_D, 2.0, 0.3, 12, False, "down", SPLIT)
    f.box("psdm", 0.875, ROW_B - 0.125, 6.665, ROW_B + 2.625)
    f.box("nsdm", 0.875, ROW_C - 2.625, 6.665, ROW_C + 0.125)

    ab = dict(TRACK_AB, own=TRACK_AB[own], other=TRACK_AB[other])
    cd = dict(TRACK_CD, own=TRACK_CD[own], other=TRACK_CD[other])

    # source/drain columns to their tracks
    vias = {}
    wire_columns(f, mpc, ("vdd_a", "sp"), ab, False, vias)
    wire_columns(f, mps, ("sp", "own"), ab, True, vias)
    wire_columns(f, mpf, ("vdd_b", "own"), ab, True, vias)
    wire_columns(f, mxp, ("vdd_b", "other"), ab, True, vias)
    wire_columns(f, mns, ("sn", "own"), cd, False, vias)
    wire_columns(f, mnf, ("vss_c", "own"), cd, False, vias)
    wire_columns(f, mxn, ("vss_c", "other"), cd, False, vias)
    wire_columns(f, mnc, ("vss_d", "sn"), cd, True, vias)

    # tracks only as long as their columns need: supplies from the left risers and op, on to
    # the centre (the other half's cross pair and the outputs), sp and sn within the half
    for tracks in (TRACK_AB, TRACK_CD):
        for name, y in tracks.items():
            xs = vias.get(y, [])
            if name in ("sp", "sn"):
                f.hline("m2", y, min(xs) - 0.16, max(xs) + 0.16)
            elif name in ("op", "on"):
                f.hline("m2", y, min(xs + [X_OP]) - 0.16, W / 2)
            else:
                f.hline("m2", y, 0.24, W / 2)

    # input gates: bridges between the bars, one riser to the input line
    for a, b in ((mps, mpf), (mns, mnf)):
        f.box("poly", a["bar_x"][1] - 0.2, a["bar_y"] - 0.175, b["bar_x"][0] + 0.2, b["bar_y"] + 0.175)
        f.box("m1", a["bar_x"][1] - 0.2, a["bar_y"] - 0.115, b["bar_x"][0] + 0.2, b["bar_y"] + 0.115)
    f.strip(2.2, mns["bar_y"] - 0.115, mps["bar_y"] + 0.115)
    f.via1(2.2, own_in)

    # cross pair gates: riser between the bars, jog to the own output
    xc = (mxp["bar_x"][0] + mxp["bar_x"][1]) / 2
    f.strip(xc, mxn["bar_y"] - 0.115, mxp["bar_y"] + 0.115)
    f.box("m1", xc - 0.13, Y_JOG - 0.16, X_OP, Y_JOG + 0.16)
    f.via1(X_OP, Y_JOG)
    f.box("m2", X_OP - 0.25, Y_JOG - 0.16, X_OP + 0.25, Y_JOG + 0.16)
    f.via2(X_OP, Y_JOG)

    # own output on met3 down to the bottom edge
    f.vline("m3", X_OP, 0, TRACK_AB[own] + 0.25, 0.4)
    f.via2(X_OP, TRACK_AB[own])
    f.via2(X_OP, TRACK_CD[own])

    # source gate bars: slow ones on met1 to the centre, fast ones onto their lines
    for dev in (mpc, mnc):
        f.box("m1", dev["bars"][1][0], dev["bar_y"] - 0.115, W / 2, dev["bar_y"] + 0.115)
    xp, xn = sum(mpc["bars"][0]) / 2, sum(mnc["bars"][0]) / 2
    f.via12(xp, mpc["bar_y"])
    f.via1(xn, mnc["bar_y"])
    f.vline("m2", xn, Y_VBN - 0.16, mnc["bar_y"] + 0.16)
    return mpc, mnc


def stage_cell(lib):
    cell = lib.new_cell("ring_stage")
    fa = Frame(cell)
    fb = Frame(cell, ox=W, mx=-1)
    mpc_a, mnc_a = stage_half(fa, "op", "on", Y_IP)
    mpc_b, mnc_b = stage_half(fb, "on", "op", Y_IN)

    # input lines from the left edge to each half's gate riser
    fa.hline("m2", Y_IP, 0, 2.2 + 0.16)
    fa.hline("m2", Y_IN, 0, W - 2.2 + 0.16)

    # fast bias lines to the right edge: vbp on met3 along the row A bars, vbn on met2 over
    # the vss bus, clear of the vias that take the slow vbns line up
    xp = sum(mpc_a["bars"][0]) / 2
    xn = sum(mnc_a["bars"][0]) / 2
    fa.hline("m3", mpc_a["bar_y"], xp - 0.25, W)
    fa.hline("m2", Y_VBN, xn - 0.16, W)

    # slow bias lines: vbps up through the top edge from the centre of row A, vbns on met3
    # to the right edge from the b half's slow bar (right of the on output's riser)
    fa.via1(W / 2, mpc_a["bar_y"])
    fa.vline("m2", W / 2, mpc_a["bar_y"] - 0.16, H)
    xs = sum(mnc_b["bars"][1]) / 2
    fb.via12(xs, mnc_b["bar_y"])
    fb.hline("m3", mnc_b["bar_y"], 0, xs + 0.25)

    # supply buses with their taps; left-edge risers from the channels' supply tracks
    fa.box("m1", 0, 0, W, 0.5)
    fa.tap(0.3, 0.1, W - 0.3, 0.4, False)
    fa.box("m1", 0, H - 0.7, W, H - 0.2)
    fa.tap(0.3, H - 0.6, W - 0.3, H - 0.3, True)
    fa.box("nwell", 0, ROW_B - 0.3, W, H)
    fa.strip(0.4, 0, TRACK_CD["vss_c"] + 0.16)
    fa.via1(0.4, TRACK_CD["vss_c"])
    fa.via1(0.4, TRACK_CD["vss_d"])
    fa.strip(0.4, TRACK_AB["vdd_b"] - 0.16, H - 0.2)
    fa.via1(0.4, TRACK_AB["vdd_b"])
    fa.via1(0.4, TRACK_AB["vdd_a"])

    # feeds to the centre: vss bus and a met3 vdd line past the left edge
    fa.box("m1", -1.5, 0, 0, 0.5)
    fa.via2(0.4, TRACK_AB["vdd_b"])
    fa.vline("m3", 0.4, Y_FEED - 0.2, TRACK_AB["vdd_b"], 0.4)
    fa.hline("m3", Y_FEED, -1.5, 0.6, 0.4)
    return cell, {"vbp": mpc_a["bar_y"], "vbn": Y_VBN, "vbns": mnc_a["bar_y"], "vbps": W / 2}


# ---- link: one tap's two wires, its two banks and their band switches ----
# Frame: the link runs along +x from the driving stage's outputs (x = 0) to the next stage's
# inputs (x = LINK); wire a (from op) at y = 0, wire b at Y_IN - Y_IP; y grows outward, away
# from the block's centre. Banks sit outward of the wires, switches outward of the banks.
UNIT = 2.3
COLS = [k * 3.14 for k in range(4)]
ROWS = {0: [0.0], 1: [3.78], 2: [7.56], 3: [11.34, 14.48]}       # bank rows by bit
UNITS = {0: [3], 1: [0, 1], 2: [0, 1, 2, 3], 3: [0, 1, 2, 3]}     # columns by bit
BANK_Y = 3.3                     # first capm row: 1.34 um and more clear of the wire stacks
BANK_X = 3.2                     # bank a's first column; bank b mirrors it about LINK / 2
LINK = 33.84
WIRE_B = Y_IN - Y_IP
KEEP_X, KEEP_ROW, KEEP_TAP = 20.85, 21.3, 22.75    # keeper row: x line, PMOS row, n-tap
KEEP_WIRE = 21.8                 # the wire's drop to the x line
KEEP_WELL = (20.95, 23.1)
SW_DRAIN, SW_VSS, SW_ROW = 23.35, 23.85, 24.25
RING_VSS = SW_ROW + 3.2          # vss ring above the switches, with their p-tap under it
RING_PITCH = 0.6
SWITCHES = {0: (1.0, 1), 1: (2.0, 1), 2: (2.0, 2), 3: (2.0, 4)}  # bit: (finger width, fingers)
KEEPER_W, KEEPER_SHIFT = 0.42, 0.6   # keeper drains 0.6 um left of the plate line, clear of
                                     # the gate's via


def bank(f, wire_y):
    """15 units, one met3 island a bit; top plates tied on met4 down to the wire at wire_y."""
    top = max(ROWS[3]) + UNIT
    for bit, rows in ROWS.items():
        xs = [COLS[c] for c in UNITS[bit]]
        for y in rows:
            for x in xs:
                f.box("capm", x, y, x + UNIT, y + UNIT)
                f.cuts("via3", x + 0.14, y + 0.14, x + UNIT - 0.14, y + UNIT - 0.14, 0.2, 0.4)
                f.box("m4", x + 0.075, y + 0.075, x + UNIT - 0.075, y + UNIT - 0.075)
        right = max(xs) + UNIT + (0.8 if bit == 0 else 0)
        f.box("m3", min(xs) - 0.14, min(rows) - 0.14, right + 0.14, max(rows) + UNIT + 0.14)

    # top plates: one met4 strap a column, joined below the first row
    for x in COLS:
        f.box("m4", x + 0.65, -1.2, x + 1.65, top - 0.075)
    f.box("m4", COLS[0] + 0.65, -1.2, COLS[-1] + 1.65, -0.7)
    for x in COLS:
        f.box("m4", x + 0.65, wire_y - 0.25, x + 1.65, -0.7)
        f.via3(x + 1.15, wire_y)
        f.via2(x + 1.15, wire_y)

    # bottom plates: a via2 in a gap of each island (bit 0 on its tab), met2 up to the switches
    taps = {0: COLS[3] + UNIT + 0.5, 1: COLS[0] + UNIT + 0.42, 2: COLS[1] + UNIT + 0.42,
            3: COLS[2] + UNIT + 0.42}
    for bit, x in taps.items():
        y = ROWS[bit][0] + UNIT / 2
        f.via2(x, y)
        f.vline("m2", x, y - 0.2, SW_DRAIN - BANK_Y + 0.16, 0.32)
    return taps


def link_cell(lib, name, twist):
    cell = lib.new_cell(name)
    f = Frame(cell)

    # wires, with the stage output stacks at x = 0
    for y in (0.0, WIRE_B):
        f.via2(0.25, y)
        f.box("m3", 0, y - 0.25, 0.5, y + 0.25)
    if twist:
        x1, x3, x2 = LINK - 3.0, LINK - 2.0, LINK - 1.0
        f.hline("m2", 0.0, 0, x1 + 0.2)
        f.via2(x1, 0.0)
        f.vline("m3", x1, -0.2, WIRE_B + 0.2, 0.4)
        f.hline("m3", WIRE_B, x1 - 0.2, x2 + 0.2, 0.4)
        f.via2(x2, WIRE_B)
        f.hline("m2", WIRE_B, x2 - 0.2, LINK)
        f.hline("m2", WIRE_B, 0, x3 + 0.16)
        f.vline("m2", x3, 0.0 - 0.16, WIRE_B + 0.16)
        f.hline("m2", 0.0, x3 - 0.16, LINK)
    else:
        f.hline("m2", 0.0, 0, LINK)
        f.hline("m2", WIRE_B, 0, LINK)

    # banks: a on wire a, b (mirror image) on wire b
    for mirror, wire in ((False, 0.0), (True, WIRE_B)):
        g = f.sub(LINK - BANK_X, BANK_Y, mx=-1) if mirror else f.sub(BANK_X, BANK_Y)
        taps = bank(g, wire - BANK_Y)
        gs = f.sub(LINK, 0, mx=-1) if mirror else f
        drains = {bit: BANK_X + x for bit, x in taps.items()}
        bars = switch_row(gs, drains)
        keeper_row(gs, drains, bars)
    f.tap(BANK_X - 0.6, RING_VSS - 0.15, LINK - BANK_X + 0.6, RING_VSS + 0.15, False)
    f.hline("m1", RING_VSS, BANK_X - 0.6, LINK - BANK_X + 0.6, 0.5)

    # keepers' n-well and its tap, fed from the vdd ring on met4 at the centre
    f.box("nwell", BANK_X, KEEP_WELL[0], LINK - BANK_X, KEEP_WELL[1])
    f.tap(BANK_X + 0.5, KEEP_TAP - 0.15, LINK - BANK_X - 0.5, KEEP_TAP + 0.15, True)
    f.hline("m1", KEEP_TAP, BANK_X + 0.5, LINK - BANK_X - 0.5, 0.5)
    f.via12(LINK / 2, KEEP_TAP)
    f.via3(LINK / 2, KEEP_TAP)
    f.vline("m4", LINK / 2, KEEP_TAP - 0.25, RING_VSS + 6.2 + 0.4, 0.5)
    return cell


def switch_row(f, drains):
    """Band switches above a bank; drains on the met2 lines from the islands."""
    bars = {}
    for bit, xd in drains.items():
        w, nf = SWITCHES[bit]
        length = 0.58 + nf * 0.15 + (nf - 1) * 0.28
        x0 = xd - (length - 0.145 if nf == 1 else length / 2)
        dev = f.mos(x0, SW_ROW, w, 0.15, nf, False, "up")
        for k, x in enumerate(dev["cols"]):
            if k % 2:
                f.strip(x, SW_DRAIN - 0.16, SW_ROW + 0.1)
                f.via1(x, SW_DRAIN)
            else:
                f.strip(x, SW_VSS - 0.16, SW_ROW + 0.1)
                f.via1(x, SW_VSS)
        drains_x = dev["cols"][1::2]
        f.hline("m2", SW_DRAIN, min(drains_x) - 0.16, max(max(drains_x), xd) + 0.16)
        f.hline("m2", SW_DRAIN, min(drains_x + [xd]) - 0.16, max(drains_x) + 0.16)

        # gate riser to its band line
        xg = (dev["bar_x"][0] + dev["bar_x"][1]) / 2
        ring = RING_VSS + RING_PITCH * (4 - bit)
        f.via1(xg, dev["bar_y"])
        f.vline("m2", xg, dev["bar_y"], ring + 0.16)
        f.via1(xg, ring)
        bars[bit] = (xg, dev["bar_y"])

    # vss: track under the sources, p-tap under the vss ring, joined at the row's ends
    f.hline("m2", SW_VSS, BANK_X - 0.6, LINK / 2 + 0.16)
    for x in (BANK_X - 0.45, LINK / 2):
        f.via1(x, SW_VSS)
        f.strip(x, SW_VSS, RING_VSS)
    return bars


def keeper_row(f, drains, bars):
    """Keepers between the bank and its switches: each PMOS from the bank's wire to a plate.

    Drains join the plates' met2 lines, sources a met1 line fed from the first top-plate strap,
    and each gate drops on met3 from its switch's gate.
    """
    sources = []
    for bit, xd in drains.items():
        xdrain = xd - KEEPER_SHIFT
        dev = f.mos(xdrain - 0.585, KEEP_ROW, KEEPER_W, 0.15, 1, True, "up")
        xs, xk = dev["cols"][0], (dev["bar_x"][0] + dev["bar_x"][1]) / 2
        ym = KEEP_ROW + KEEPER_W / 2
        f.box("m1", xdrain - 0.13, ym - 0.16, xd + 0.16, ym + 0.16)
        f.via1(xd, ym)
        f.strip(xs, KEEP_X, KEEP_ROW + 0.1)
        sources.append(xs)

        # gate: met3 from the keeper's bar up to the switch's bar
        xg, yg = bars[bit]
        f.via12(xk, dev["bar_y"])
        f.vline("m3", xk, dev["bar_y"], yg + 0.25, 0.5)
        f.hline("m3", yg, xk - 0.25, xg + 0.25, 0.5)
        f.via2(xg, yg)

    # sources: the bank's wire, taken up from the first strap on met4 and down 1.34 um and
    # more clear of the capm
    xw = BANK_X + COLS[0] + 0.9
    f.box("m4", xw - 0.5, BANK_Y + max(ROWS[3]) + UNIT - 0.3, xw + 0.5, KEEP_WIRE + 0.25)
    f.via3(xw, KEEP_WIRE)
    f.via12(xw, KEEP_WIRE)
    f.strip(xw, KEEP_X - 0.16, KEEP_WIRE)
    f.hline("m1", KEEP_X, xw - 0.13, max(sources) + 0.13)


# ---- the block: four quarters about the centre ----
# Quarter 0 holds stage 2 at the top right and the link from stage 1 into it along the top;
# quarters 1, 2, 3 are its images turned by 90, 180 and 270 degrees (stages 1, 4, 3). The
# stages' inputs and outputs sit on adjacent edges, so every link is straight and alike; only
# the link into stage 1 carries the twist.
TX = (LINK + Y_IP - X_OP) / 2          # stage 2's origin
TY = LINK - TX
YA = TY + Y_IP                         # wire a of the top link
R_VSS = YA + RING_VSS                  # periphery: vss, band lines, bias, vdd
R_BIT = {bit: YA + RING_VSS + RING_PITCH * (4 - bit) for bit in range(4)}
R_VBN = YA + RING_VSS + 3.2
R_VBNS = YA + RING_VSS + 3.9
R_VBPS = YA + RING_VSS + 4.6
R_VBP = YA + RING_VSS + 5.3
R_VDD = YA + RING_VSS + 6.2
C_VSS = TY + 0.25                      # centre rings fed by the stages
C_VDD = TY + Y_FEED
TAPS = {0: ("o45p", "o45n"), 1: ("o0p", "o0n"), 2: ("o135p", "o135n"), 3: ("o90n", "o90p")}
BIAS = {0: ("vbp12", "vbn12"), 2: ("vbp34", "vbn34")}


def quarter_cell(lib, name, stage, link, pads):
    cell = lib.new_cell(name)
    cell.add(gdstk.Reference(stage, (TX, TY)))
    cell.add(gdstk.Reference(link, (-TY, YA)))
    f = Frame(cell, TX + W, TY)

    # stubs from the stage's right edge to the periphery
    f.box("m1", 0, 0, R_VSS + 0.25 - TX - W, 0.5)
    f.hline("m2", pads["vbn"], -0.3, R_VBN + 0.16 - TX - W)
    f.via1(R_VBN - TX - W, pads["vbn"])
    f.hline("m3", pads["vbns"], -0.3, R_VBNS + 0.25 - TX - W)
    f.via12(R_VBNS - TX - W, pads["vbns"])
    f.hline("m3", pads["vbp"], -0.3, R_VBP + 0.2 - TX - W, 0.4)
    f.via2(R_VBP - TX - W, pads["vbp"])

    # vdd stack 0.3 um clear of the vbp line on met3
    f.via12(-1.2, H - 0.3)
    f.via3(-1.2, H - 0.3)
    f.hline("m4", H - 0.3, -1.45, R_VDD + 0.4 - TX - W, 0.6)

    # vbps stub from the stage's top edge
    f.vline("m2", pads["vbps"] - W, H, R_VBPS + 0.2 - TY)
    return cell


def square(f, layer, r, width):
    f.box(layer, -r - width / 2, -r - width / 2, r + width / 2, -r + width / 2)
    f.box(layer, -r - width / 2, r - width / 2, r + width / 2, r + width / 2)
    f.box(layer, -r - width / 2, -r - width / 2, -r + width / 2, r + width / 2)
    f.box(layer, r - width / 2, -r - width / 2, r + width / 2, r + width / 2)


def centre(f):
    """en inverter, the start kick on o0 (left) and its dummy on o90 (right)."""
    yn, yp = -4.0, 4.5                  # NMOS diff tops, PMOS diff bottoms
    f.box("nwell", -13.0, 3.3, 13.0, 9.3)
    f.tap(-13.0 + 0.5, 8.35, 13.0 - 0.5, 8.65, True)
    f.hline("m1", 8.5, -12.8, 12.8, 0.5)
    f.tap(-14.0, -8.15, 14.0, -7.85, False)
    f.hline("m1", -8.0, -C_VSS - 0.25, C_VSS + 0.25, 0.5)
    for x in (-12.3, 12.3):
        f.via12(x, 8.5)
    f.hline("m3", 8.5, -C_VDD - 0.2, C_VDD + 0.2, 0.4)

    # en inverter (minimum size), gates on the en line, drains on the met3 enb line
    mn = f.mos(-0.365, yn - 0.42, 0.42, 0.15, 1, False, "up")
    mp = f.mos(-0.365, yp, 0.84, 0.15, 1, True, "down")
    f.hline("m2", -1.0, -9.8, 1.0)
    f.strip(0.0, mn["bar_y"], -0.84)
    f.strip(0.0, -1.16, mp["bar_y"])
    f.via1(0.0, -1.0)
    f.strip(mn["cols"][0], -8.0, mn["bottom"] + 0.1)
    f.strip(mn["cols"][1], -7.16, mn["bottom"] + 0.1)
    f.via12(mn["cols"][1], -7.0)
    f.strip(mp["cols"][0], mp["top"] - 0.1, 8.5)
    f.strip(mp["cols"][1], mp["top"] - 0.1, 7.66)
    f.via12(mp["cols"][1], 7.5)
    f.vline("m3", mn["cols"][1], -7.0, 0.2, 0.4)
    f.vline("m3", mp["cols"][1], -0.2, 7.5, 0.4)
    f.hline("m3", 0.0, -9.2, mp["cols"][1], 0.4)

    # kick (left) and dummy (right): mirror images
    for side, g in ((-1, f.sub(0, 0, mx=-1)), (1, f)):
        kn = g.mos(9.0 - 0.58, yn - 2.0, 2.0, 0.15, 2, False, "up")
        kp = g.mos(9.0 - 1.01, yp, 2.0, 0.15, 4, True, "down")
        for k, x in enumerate(kn["cols"]):
            g.strip(x, -8.0 if k % 2 == 0 else -7.16, kn["bottom"] + 0.1)
        g.via1(kn["cols"][1], -7.0)
        g.hline("m2", -7.0, kn["cols"][1] - 0.16, YA + 0.16)
        for k, x in enumerate(kp["cols"]):
            g.strip(x, kp["top"] - 0.1, 8.5 if k % 2 == 0 else 7.66)
        for x in kp["cols"][1::2]:
            g.via1(x, 7.5)
        g.hline("m2", 7.5, kp["cols"][1] - 0.16, YA - 1.0)
        g.via1(YA - 1.0, 7.5)
        g.hline("m1", 7.5, YA - 1.0, YA + WIRE_B, 0.32)
        g.via1(YA + WIRE_B, 7.5)
        if side < 0:
            # kick: NMOS gate on enb (met3), PMOS gate on en (met2)
            g.via12(9.0, kn["bar_y"])
            g.vline("m3", 9.0, kn["bar_y"], 0.2, 0.4)
            g.strip(8.6, -1.16, kp["bar_y"])
            g.via1(8.6, -1.0)
        else:
            # dummy: gates tied off beside the devices
            g.box("m1", kn["bar_x"][1] - 0.1, kn["bar_y"] - 0.115, 10.4, kn["bar_y"] + 0.115)
            g.strip(10.27, -8.0, kn["bar_y"] + 0.115)
            g.box("m1", kp["bar_x"][1] - 0.1, kp["bar_y"] - 0.115, 10.6, kp["bar_y"] + 0.115)
            g.strip(10.47, kp["bar_y"] - 0.115, 8.5)


def ring_cell(lib):
    stage, pads = stage_cell(lib)
    plain = quarter_cell(lib, "ring_quarter", stage, link_cell(lib, "ring_link", False), pads)
    twist = quarter_cell(lib, "ring_quarter_twist", stage,
                         link_cell(lib, "ring_link_twist", True), pads)
    top = lib.new_cell("ring")
    for k in range(4):
        top.add(gdstk.Reference(twist if k == 1 else plain, (0, 0), rotation=k * 3.141592653589793 / 2))
    f = Frame(top)

    # periphery: vss ring over the switches' p-taps, band lines, bias, vdd
    square(f, "m1", R_VSS, 0.5)
    for bit in range(4):
        square(f, "m1", R_BIT[bit], 0.3)
    for k, (vbp, vbn) in BIAS.items():
        g = Frame(top, 0, 0, -1, -1) if k else f
        x0 = -(TY + pads["vbn"])
        g.box("m1", x0 - 0.2, R_VBN - 0.2, R_VBN + 0.2, R_VBN + 0.2)
        g.box("m1", R_VBN - 0.2, TY + pads["vbn"] - 0.2, R_VBN + 0.2, R_VBN + 0.2)
        x0 = -(TY + pads["vbp"])
        g.box("m2", x0 - 0.2, R_VBP - 0.2, R_VBP + 0.2, R_VBP + 0.2)
        g.box("m2", R_VBP - 0.2, TY + pads["vbp"] - 0.2, R_VBP + 0.2, R_VBP + 0.2)
        g.label("m1", vbn, R_VBN, R_VBN)
        g.label("m2", vbp, R_VBP, R_VBP)
    square(f, "m1", R_VBNS, 0.4)
    square(f, "m2", R_VBPS, 0.4)
    square(f, "m4", R_VDD, 0.8)
    square(f, "m1", C_VSS, 0.5)
    square(f, "m3", C_VDD, 0.4)
    centre(f)

    # ports
    f.label("m1", "vss", 0, -R_VSS)
    f.label("m4", "vdd", 0, -R_VDD)
    for bit in range(4):
        f.label("m1", "b%d" % bit, 0, -R_BIT[bit])
    f.label("m1", "vbns", 0, -R_VBNS)
    f.label("m2", "vbps", 0, -R_VBPS)
    f.label("m2", "en", -5.0, -1.0)
    for k, names in TAPS.items():
        for name, y in zip(names, (YA, YA + WIRE_B)):
            x, yy = LINK / 2 - TY, y
            for _ in range(k):
                x, yy = -yy, x
            f.box("m2", x - 0.16, yy - 0.16, x + 0.16, yy + 0.16)
            f.label("m2", name, x, yy)
    return top


if __name__ == "__main__":
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    ring_cell(lib)
    out = sys.argv[1] if len(sys.argv) > 1 else "ring.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
    print("layout: wrote " + out)
