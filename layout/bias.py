#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# bias.py: the drawn replica bias, jeldix_bias
# ---------------------------------------------------------------------------------------------
import os
import sys

from kit import box, cuts, db, grid, keep_out, ly, pcell, pin, place, ptap_ring, strap, um, via, write

# ---------------------------------------------------------------------------------------------
# Floorplan (um, origin at the south-west corner)
# ---------------------------------------------------------------------------------------------
# North: pMOS in one NWell with an ntap ring (vdd)
#   the pMOS mirror, 16 units of 5 fingers in a 4 x 4 common-centroid grid
#   switch pMOS: inverters, TG1 and TG2 pMOS, pref pull-up
# Channel: vss, en and vdd straps on Metal3 from the W edge to the E edge
# South: nMOS in a ptap ring (vss)
#   Rl and Rx
#   replica: M2r and M2d over M1r and Mb, each with a dummy finger at both ends
#   cascodes Mrc and Mnc, 2 x 2 common centroid
#   reference diode Mref and its copy Mn1, ABBA
#   switch nMOS: inverters, TG1 and TG2 nMOS, pull-downs
#
# Every device row lies between two bands of Metal3 tracks, one net a track: each source, drain
# or gate bar reaches its net's track in the band beside it on a Metal2 riser. A net's tracks
# run east to its Metal4 column, which joins the bands; the pins hang off the columns on Metal3
# (iref on Metal4 at the S edge). Rows hold no Metal3, so a pin stub crosses the row field at a
# row's height.

TW, TP = 0.29, 0.5        # Metal3 track and Metal4 column width, pitch
RING = 0.6                # tie ring width
GAP = 1.0                 # ring to devices
SEG_GAP = 0.6             # between device segments in a row
ROW_GAP = 0.35            # band edge to a row's Metal1

# columns, west to east; vdd and vss wide
COLUMNS = ["jr", "xr", "xn", "vxn", "ndr", "nref", "enb", "ena", "pref", "vg2r", "iref", "vbuf", "vbg",
           "vgg2", "vgg1", "en", "vdd", "vss"]
COL_W = {"vdd": 1.2, "vss": 1.2, "iref": 0.5}
COL_GAP = 0.3             # M4.e beside a wide column


# ---------------------------------------------------------------------------------------------
# Tracks and columns
# ---------------------------------------------------------------------------------------------
class Band:
    """A stack of Metal3 tracks from y upward, one a net: first those of the row below, then those
    of the row above, so that risers from the two sides never run side by side."""

    def __init__(self, below, above, y):
        self.tracks = [("below", n) for n in below] + [("above", n) for n in above]
        self.y = {t: y + i * TP for i, t in enumerate(self.tracks)}
        self.bottom, self.top = y, y + (len(self.tracks) - 1) * TP + TW
        self.span = {}

    def reach(self, track, x):
        a, b = self.span.get(track, (x, x))
        self.span[track] = (min(a, x), max(b, x))


BANDS = []
STUBS = []                # (net, y1, y2): extra Metal3 joining a column (pins, straps)


def riser(cell, band, net, x, y):
    """Metal2 from a terminal at (x, y) to the net's track in the band, with its Via2."""
    track = ("below" if band.bottom > y else "above", net)
    if track not in band.y:
        raise SystemExit(f"layout: no track for {net} from {track[0]} in the band at y = {band.bottom}")
    t = band.y[track]
    y2 = t + TW if t > y else t
    box(cell, "Metal2", x - 0.13, y, x + 0.13, y2)
    box(cell, "Via2", x - 0.095, t + 0.05, x + 0.095, t + 0.24)
    band.reach(track, x - 0.2)
    band.reach(track, x + 0.2)


def column_x(x0):
    xs, x = {}, x0
    for n in COLUMNS:
        xs[n] = x
        x += COL_W.get(n, TW) + COL_GAP
    return xs, x - COL_GAP


def draw_columns(cell, xs):
    """Each band's tracks out to their columns, the columns over their reach, Via3 at each."""
    reach = {}
    for band in BANDS:
        for (side, net), (a, b) in band.span.items():
            t = band.y[(side, net)]
            if net in xs:
                c = xs[net]
                box(cell, "Metal3", a, t, c + COL_W.get(net, TW), t + TW)
                cuts(cell, "Via3", c + 0.05, t + 0.05, c + COL_W.get(net, TW) - 0.05, t + TW - 0.05,
                     0.19, 0.29)
                lo, hi = reach.get(net, (t, t + TW))
                reach[net] = (min(lo, t), max(hi, t + TW))
            else:
                box(cell, "Metal3", a, t, b, t + TW)
    for net, y1, y2 in STUBS:
        lo, hi = reach.get(net, (y1, y2))
        reach[net] = (min(lo, y1), max(hi, y2))
        c = xs[net]
        cuts(cell, "Via3", c + 0.05, y1 + 0.05, c + COL_W.get(net, TW) - 0.05, y2 - 0.05, 0.19, 0.29)
    for net, (lo, hi) in reach.items():
        box(cell, "Metal4", xs[net], lo, xs[net] + COL_W.get(net, TW), hi)


# ---------------------------------------------------------------------------------------------
# Device rows
# ---------------------------------------------------------------------------------------------
def mos(cell, kind, x, y, wf, l, strips, gate, flip=False, dummies=False):
    """One PCell of len(strips) - 1 fingers (wf x l um each), Activ from (x, y); strips names each
    source/drain strip's net from the west. The gate bar is on the south (north when flipped),
    the strips' vias on the other side. With dummies the end fingers are tied to their outer
    strips. Returns the terminals: [(net, x, y, 'sd' or 'g')], each where its riser starts."""
    ng = len(strips) - 1
    p = l + 0.38
    s = -1 if flip else 1
    base = y + wf if flip else y

    def Y(v):
        return base + s * v

    def b(layer, x1, y1, x2, y2):
        box(cell, layer, x1, Y(y1), x2, Y(y2))

    place(cell, pcell(kind, w=f"{round(wf * ng, 3)}u", l=f"{l}u", ng=ng), x, base, mirror=flip)
    terms = []

    # sources and drains: Via1 just past the Activ
    for k, net in enumerate(strips):
        c = x + 0.15 + k * p
        b("Metal1", c - 0.105, wf - 0.2, c + 0.105, wf + 0.34)
        b("Via1", c - 0.095, wf + 0.1, c + 0.095, wf + 0.29)
        terms.append((net, c, Y(wf + 0.05), "sd"))

    # gate bar over the real fingers
    i0, i1 = (1, ng - 2) if dummies else (0, ng - 1)
    xa, xb = x + 0.34 + i0 * p, x + 0.34 + i1 * p + l
    if xb - xa < 0.3:
        xm = (xa + xb) / 2
        xa, xb = xm - 0.15, xm + 0.15
    b("GatPoly", xa, -0.60, xb, -0.18)
    cuts(cell, "Cont", xa + 0.07, min(Y(-0.47), Y(-0.31)), xb - 0.07, max(Y(-0.47), Y(-0.31)),
         0.16, 0.18)
    b("Metal1", xa, -0.85, xb, -0.26)
    xm = grid((xa + xb) / 2)
    b("Via1", xm - 0.095, -0.80, xm + 0.095, -0.61)
    terms.append((gate, xm, Y(-0.55), "g"))

    # dummy fingers: gate pad, contact, Metal1 over to the outer strip
    if dummies:
        for i, k in [(0, 0), (ng - 1, ng)]:
            pc = x + 0.34 + i * p + l / 2
            sc = x + 0.15 + k * p
            b("GatPoly", pc - 0.15, -0.60, pc + 0.15, -0.18)
            b("Cont", pc - 0.08, -0.47, pc + 0.08, -0.31)
            b("Metal1", min(sc - 0.08, pc - 0.13), -0.52, max(sc + 0.08, pc + 0.13), -0.26)
            b("Metal1", sc - 0.08, -0.52, sc + 0.08, 0.0)
    return terms


def row(cell, kind, x, y, wf, segments, sd_band, g_band, flip=False):
    """Segments side by side from x: each (l, strips, gate, dummies). Returns the row's east end.
    A pMOS row gets one pSD over all its segments, so that no notch opens between them."""
    x0 = x
    for l, strips, gate, dummies in segments:
        for net, tx, ty, side in mos(cell, kind, x, y, wf, l, strips, gate, flip, dummies):
            riser(cell, sd_band if side == "sd" else g_band, net, tx, ty)
        x += (len(strips) - 1) * (l + 0.38) + 0.3 + SEG_GAP
    if kind == "pmos":
        box(cell, "pSD", x0 - 0.18, y - 0.3, x - SEG_GAP + 0.18, y + wf + 0.3)
    return x - SEG_GAP


def sd(n, source, drain):
    """Strips of an n-finger device, source first."""
    return [source if k % 2 == 0 else drain for k in range(n + 1)]


def row_height(wf):
    """A row from its lower band's top to its upper band's bottom."""
    return ROW_GAP + 0.85 + wf + 0.34 + ROW_GAP


# ---------------------------------------------------------------------------------------------
# jeldix_bias
# ---------------------------------------------------------------------------------------------
def draw_bias():
    top = ly.create_cell("jeldix_bias")
    x_rows = 0.1 + RING + GAP + 0.1                # west edge of the row field
    field_w = 4 * 7.44 + 3 * SEG_GAP               # Mref and Mn1, the widest row
    xs, x_cols_end = column_x(x_rows + field_w + 1.0)
    W = round(x_cols_end + GAP + RING + 0.1, 1)

    def through(cell, net, y, y_tie=None):
        """A Metal3 strap across the block with a pin at both edges, stitched down to the ring
        or tap row at y_tie"""
        box(cell, "Metal3", 0.0, y[0], W, y[1])
        if y_tie is not None:
            for xv in range(2, int(W) - 2, 4):
                via(cell, xv, y_tie, xv + 1.5, y_tie + RING, "Metal1", "Metal3")
        STUBS.append((net, *y))
        pin(cell, "Metal3", net, 0.0, y[0], 1.0, y[1])
        pin(cell, "Metal3", net, W - 1.0, y[0], W, y[1])

    # ---- nMOS, from the south ----
    y = 0.1 + RING + GAP
    B0 = Band([], ["en", "enb", "ena"], y)
    y_r1 = B0.top + ROW_GAP + 0.85                 # Activ of each row: its band + gate bar
    B1 = Band(["vss", "enb", "ena", "vbg", "iref", "ndr", "nref"], ["nref"],
              y_r1 + 2.0 + 0.34 + ROW_GAP)
    y_r2 = B1.top + ROW_GAP + 0.85
    B2 = Band(["vss", "xr", "xn"], ["xr", "ndr", "xn", "pref"], y_r2 + 1.0 + 0.34 + ROW_GAP)
    y_r3 = B2.top + ROW_GAP + 0.34                 # flipped: strips' vias face B2
    B3 = Band(["nref"], ["nref"], y_r3 + 2.0 + 0.85 + ROW_GAP)
    y_r4 = B3.top + ROW_GAP + 0.85
    B4 = Band(["xr", "xn", "ndr", "pref"], ["vgg1", "vbuf"], y_r4 + 2.0 + 0.34 + ROW_GAP)
    y_r5 = B4.top + ROW_GAP + 0.85
    B5 = Band(["vss", "jr", "vbuf"], ["jr", "vgg1", "vxn", "vgg2"], y_r5 + 2.0 + 0.34 + ROW_GAP)
    y_r6 = B5.top + ROW_GAP + 0.34
    B6 = Band(["vg2r", "vgg2"], ["vg2r", "vxn"], y_r6 + 2.0 + 0.85 + ROW_GAP)
    y_r7 = B6.top + ROW_GAP + 0.43                 # resistor bodies
    l_rl, l_rx = 0.76, 3.085                       # ip/bias.sp lrl, lrx on the 5 nm grid
    B7 = Band(["vgg2", "vss"], [], y_r7 + l_rx + 0.43 + ROW_GAP)
    BANDS.extend([B0, B1, B2, B3, B4, B5, B6, B7])

    # switch nMOS: inverters, TG1 (three 2 um fingers) and TG2, pull-downs
    x = x_rows
    row(top, "nmos", x, y_r1, 1.0, [(0.13, ["vss", "enb"], "en", False),
                                    (0.13, ["vss", "ena"], "enb", False),
                                    (0.13, ["vss", "vbg"], "enb", False)], B1, B0)
    x = x_rows + 3 * (0.81 + SEG_GAP)
    x = row(top, "nmos", x, y_r1, 2.0, [(0.13, sd(3, "iref", "ndr"), "ena", False)], B1, B0)
    row(top, "nmos", x + SEG_GAP, y_r1, 0.5, [(0.13, ["iref", "nref"], "ena", False)], B1, B0)
    row(top, "nmos", x + SEG_GAP + 0.81 + SEG_GAP, y_r1, 1.0, [(0.13, ["vss", "nref"], "enb", False)],
        B1, B0)
    row(top, "nmos", x + 2 * (SEG_GAP + 0.81) + SEG_GAP, y_r1, 0.5,
        [(0.13, ["vss", "ndr"], "enb", False)], B1, B0)

    # Mref and Mn1, ABBA, 1 um fingers; the sources face outward at both ends
    ref, copy = sd(3, "vss", "xr"), sd(3, "vss", "xn")
    row(top, "nmos", x_rows, y_r2, 1.0, [(2.0, ref, "nref", False), (2.0, copy, "nref", False),
                                         (2.0, copy[::-1], "nref", False), (2.0, ref[::-1], "nref", False)],
        B2, B1)

    # Mrc and Mnc, 2 x 2: AB over BA
    rc, nc = sd(10, "xr", "ndr"), sd(10, "xn", "pref")
    row(top, "nmos", x_rows, y_r3, 2.0, [(1.0, rc, "nref", False), (1.0, nc, "nref", False)], B2, B3,
        flip=True)
    row(top, "nmos", x_rows, y_r4, 2.0, [(1.0, nc, "nref", False), (1.0, rc, "nref", False)], B4, B3)

    # replica: M1r under M2r (the cell's finger and orientation), M2d beside M2r, Mb beside M1r
    row(top, "nmos", x_rows, y_r5, 2.0, [(0.13, ["vss", "vss", "jr", "vss", "vss"], "vgg1", True)],
        B5, B4)
    row(top, "nmos", x_rows, y_r6, 2.0, [(0.13, ["jr", "jr", "vgg1", "jr", "jr"], "vg2r", True),
                                         (0.13, ["vxn", "vxn", "vgg2", "vxn", "vxn"], "vgg2", True)],
        B5, B6, flip=True)
    row(top, "nmos", x_rows + 2 * (2.34 + SEG_GAP) + 1.0, y_r5, 2.0,
        [(0.5, sd(5, "vss", "vbuf"), "vbuf", False)], B5, B4)

    # Rl (vg2r to vgg2) and Rx (vxn to vss), rppd one bar each
    xr1 = x_rows + 1.0
    xr2 = xr1 + 4.0 + 1.5
    for xr, w, l, lo, hi in [(xr1, 4.0, l_rl, "vg2r", "vgg2"), (xr2, 1.0, l_rx, "vxn", "vss")]:
        place(top, pcell("rppd", w=f"{w}u", l=f"{l}u", b="0"), xr, y_r7)
        xc = round(xr + w / 2, 3)
        box(top, "Via1", xc - 0.095, y_r7 - 0.375, xc + 0.095, y_r7 - 0.185)
        riser(top, B6, lo, xc, y_r7 - 0.13)
        yt = y_r7 + l
        box(top, "Metal1", xr + 0.02, yt + 0.13, xr + w - 0.02, yt + 0.43)
        box(top, "Via1", xc - 0.095, yt + 0.185, xc + 0.095, yt + 0.375)
        riser(top, B7, hi, xc, yt + 0.13)

    # ptap ring and the vss strap over its north side
    y_ring = B7.top + GAP
    ptap_ring(top, 0.1, 0.1, W - 0.1, y_ring + RING)
    # the column field's floor: a substrate tie under Metal1 and Metal2, joined to the ring
    x_field = xs[COLUMNS[0]] - 0.6
    x_inner = W - 0.1 - RING
    strap(top, x_field, 0.1 + RING + 0.3, x_inner - 0.3, y_ring - 0.3)
    box(top, "Metal1", x_field, 0.1, W - 0.1, y_ring + RING)
    box(top, "pSD", x_field - 0.1, 0.0, W - 0.0, y_ring + RING + 0.1)
    y_vss = (y_ring - 0.7, y_ring + 1.3)
    through(top, "vss", y_vss, y_ring)

    # en strap
    y_en = (y_vss[1] + 0.5, y_vss[1] + 1.0)
    through(top, "en", y_en)

    # ---- pMOS, from the channel north ----
    y_nw = y_en[1] + 0.5
    y_ntap = y_nw + 0.4
    y_vdd = (y_en[1] + 0.3, y_en[1] + 2.2)
    y = y_ntap + RING + GAP
    P0 = Band([], ["en", "enb", "ena"], y)
    y_q1 = P0.top + ROW_GAP + 0.85
    P1 = Band(["vdd", "enb", "ena", "vbg", "iref", "ndr", "nref", "pref"], ["pref"],
              y_q1 + 2.0 + 0.34 + ROW_GAP)
    drain = {"A": "pref", "B": "vgg1", "C": "vg2r", "D": "vbuf"}
    units = ["BCAB", "CBDC", "CDBC", "BACB"]
    nets = [["vdd"] + sorted({drain[u] for u in g}) for g in units]
    rows = []
    yb = P1
    for r in range(4):
        if r % 2 == 0:
            yr = yb.top + ROW_GAP + 0.85
            nb = Band(nets[r], nets[r + 1], yr + 4.0 + 0.34 + ROW_GAP)
        else:
            yr = yb.top + ROW_GAP + 0.34
            nb = Band(["pref"], ["pref"] if r < 3 else [], yr + 4.0 + 0.85 + ROW_GAP)
        rows.append((yr, yb, nb))
        BANDS.append(nb)
        yb = nb
    BANDS.extend([P0, P1])

    # switch pMOS: inverters, TG1 (four 2 um fingers) and TG2, pref pull-up
    x = x_rows
    x = row(top, "pmos", x, y_q1, 2.0, [(0.13, ["vdd", "enb"], "en", False),
                                        (0.13, ["vdd", "ena"], "enb", False),
                                        (0.13, ["vdd", "vbg"], "enb", False),
                                        (0.18, sd(4, "iref", "ndr"), "enb", False)], P1, P0)
    x = row(top, "pmos", x + SEG_GAP, y_q1, 0.5, [(0.13, ["iref", "nref"], "enb", False)], P1, P0)
    x = row(top, "pmos", x + SEG_GAP, y_q1, 1.0, [(0.13, ["vdd", "pref"], "ena", False)], P1, P0)
    box(top, "pSD", x_rows - 0.18, y_q1 - 0.3, x + 0.18, y_q1 + 2.3)

    # the pMOS mirror: A = Mpd (pref), B = Mp1 (vgg1), C = Mp2 (vg2r), D = Mpb (vbuf); each
    # device's units are symmetric about the grid's centre
    for r, (yr, below, above) in enumerate(rows):
        flip = r % 2 == 1
        segs = [(1.0, sd(5, "vdd", drain[u]), "pref", False) for u in units[r]]
        row(top, "pmos", x_rows, yr, 4.0, segs, below if flip else above, above if flip else below,
            flip=flip)

    # NWell, ntap ring, the vdd strap over its south side
    H = round(rows[-1][2].top + GAP + RING + 0.5, 1)
    box(top, "NWell", 0.1, y_nw, W - 0.1, H - 0.1)
    ntap_ring(top, 0.5, y_ntap, W - 0.5, H - 0.5)
    x_inner = W - 0.5 - RING
    ntap_strap(top, x_field, y_ntap + RING + 0.3, x_inner - 0.3, H - 0.5 - RING - 0.3)
    box(top, "Metal1", x_field, y_ntap, W - 0.5, H - 0.5)
    # an ntap strip under the pref tracks at the grid's middle: no P+ Activ is then more than
    # 20 um from a well tie (LU.a)
    mid = rows[1][2]
    ym = (mid.bottom + mid.top) / 2
    ntap_strap(top, 0.5 + RING + 0.3, ym - 0.3, x_field - 0.3, ym + 0.3, m2=False)
    box(top, "Metal1", 0.5 + RING - 0.1, ym - 0.3, 0.5 + RING + 0.4, ym + 0.3)
    box(top, "Metal1", x_field - 0.4, ym - 0.3, x_field + 0.1, ym + 0.3)
    # Metal3 over the grid's rows, on vdd (density)
    for yr, below, above in rows:
        a, b = below.top + 0.3, above.bottom - 0.3
        box(top, "Metal3", 0.5, a, xs["vdd"] + COL_W["vdd"], b)
        STUBS.append(("vdd", a, b))
    through(top, "vdd", y_vdd, y_ntap)

    # ---- columns and pins ----
    def east(net, y1):
        c = xs[net]
        box(top, "Metal3", c, y1, W, y1 + 0.4)
        STUBS.append((net, y1, y1 + 0.4))
        pin(top, "Metal3", net, W - 1.0, y1, W, y1 + 0.4)

    east("vgg1", y_r2 + 0.3)
    east("vbg", y_r1 + 0.8)
    east("vgg2", y_r7 + 1.0)
    c = xs["vbuf"]
    y_buf = y_r4 + 0.8
    box(top, "Metal3", 0.0, y_buf, c + TW, y_buf + 0.4)
    STUBS.append(("vbuf", y_buf, y_buf + 0.4))
    pin(top, "Metal3", "vbuf", 0.0, y_buf, 1.0, y_buf + 0.4)
    draw_columns(top, xs)
    c = xs["iref"]
    box(top, "Metal4", c, 0.0, c + COL_W["iref"], B1.y[("below", "iref")] + TW)
    pin(top, "Metal4", "iref", c, 0.0, c + COL_W["iref"], 1.0)

    # ---- boundary; the top metals kept free over the north 12 um ----
    top.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, um(W), um(H)))
    keep_out(top, 0.0, H - 12.0, W, H, ["TopMetal1", "TopMetal2"])
    return top, W, H


def ntap_ring(cell, x1, y1, x2, y2, w=RING):
    """An NWell tie ring (N+ Activ, contacts, Metal1) whose outer edge is the box."""
    for b in [(x1, y1, x2, y1 + w), (x2 - w, y1 + w, x2, y2 - w),
              (x1, y2 - w, x2, y2), (x1, y1 + w, x1 + w, y2 - w)]:
        box(cell, "Activ", *b)
        box(cell, "Metal1", *b)
        cuts(cell, "Cont", b[0] + 0.07, b[1] + 0.07, b[2] - 0.07, b[3] - 0.07, 0.16, 0.18)


def ntap_strap(cell, x1, y1, x2, y2, m2=True):
    """A vdd strap in the NWell: N+ Activ and contacts under Metal1, with Metal2 over it."""
    box(cell, "Activ", x1, y1, x2, y2)
    cuts(cell, "Cont", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.16, 0.20)
    box(cell, "Metal1", x1, y1, x2, y2)
    if m2:
        via(cell, x1, y1, x2, y2, "Metal1", "Metal2")


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds/drawn"
    os.makedirs(out, exist_ok=True)
    cell, W, H = draw_bias()
    write(cell, os.path.join(out, "jeldix_bias.gds"))
    print(f"jeldix_bias: {W} x {H} um")


if __name__ == "__main__":
    main(sys.argv)
