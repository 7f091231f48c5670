#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# ifbuf.py: the drawn IF buffer, jeldix_ifbuf
# ---------------------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/ifbuf.py [OUTDIR]      (writes OUTDIR/jeldix_ifbuf.gds)"""
import os
import sys

from kit import (M5_ENC, box, cuts, db, keep_out, ly, mim, pcell, pin, place, ptap_bar,
                 ptap_ring, um, via, write)

# ---------------------------------------------------------------------------------------------
# Floorplan (um, origin at the south-west corner)
#
#   +-------------------------------+---------+-------------------------------------+
#   | Cout: four 7.5 pF units,      |         | ring      : ifb feed ================ ifb (TopMetal2)
#   | two a row                     |         |           : vdd bar ================= vdd
#   |                               |         |           : follower, 12 rows       |
#   | top plates: src (TopMetal1) ====== src (TopMetal2) == : src bar               |
# ifout bottom plate: ifout (Metal5)|  fill   |     enbb  : switch, 2 rows          |
#   |                               |         |  XCG      : snk bar                 |
#   |                               |         |  8 rows   : sink, 20 rows ========= vbuf
#   |                               |         |           : vss bar =============== vss
#   |                               |         |           : inverters, XMPD ===== en
#   +-------------------------------+---------+-------------------------------------+
#                                                            : the tie column
#
# The width is set by Metal5: Cout's bottom plate is 20,500 um2, and the kit allows 60 % of the
# block (M5.k), so the block cannot be narrower than 268 um at 128 um. At 275 um it is 58.36 %
# (the kit's density deck in signoff run signoff/jeldix_ifbuf.toml). The strip between Cout and
# the ring carries only src on TopMetal2 and the filler's metal.
#
# The transistors sit in one ptap ring east of the capacitors, split by a tie column between XCG
# and the arrays: the kit's LU.b allows at most 20 um from any part of N+Activ outside NWell to a
# substrate tie, and the ring's W side lies 21.3 um from the arrays' W end. The column's E edge is
# 2.1 um from the arrays' W end and the ring's E side 2.4 um from the sink's E end, so no part of
# the 32.9 um sink or the 30.5 um follower is more than 18.7 um from a tie.
#
# Each array is rows of one kit PCell with 2 um fingers; its source/drain strips line up from row
# to row, and every strip has its own Metal2 line: the strips of one net run south into a bar,
# those of the other north into a bar, and each bar between two arrays serves both (follower
# source = switch drain = src, switch source = sink drain = snk). Rows come in pairs: the gate bus
# (poly and Metal1) lies in the gap inside a pair, the dummies' gate contacts in the gap between
# pairs. The gate buses meet Metal1 spines at both row ends. XCG, an nMOS capacitor, is one more
# such array west of the sink, with both its bars on vss.
#
# Current (the kit's EM limits at 105 C, as in layout/core.py: Metal2/3 2 mA/um, Via1/2 0.4 mA a
# cut): each bar is 2.2 um of Metal2 under 2.2 um of Metal3 (8.8 mA) against 7.2 mA; a strip's
# line carries at most 7.2 mA / 18 = 0.4 mA (the sink's drain lines) on 0.26 um (0.52 mA).
# ---------------------------------------------------------------------------------------------
H = 128.0
W = 275.0                # Metal5 58.36 % of the block (M5.k: at most 60 %)
EDGE = 1.0               # Cout's bottom plate from the S edge
PIN_LEN = 2.5
IFB_PIN = (121.8, 124.8)  # on the E edge, level with the core's ifb pin

# Cout: 4 x cap_cmim 80.84 x 61.8 um (4996 um2 each, 30.02 pF in all, ip/ifbuf.sp XCO1-4)
CO_W, CO_L = 80.84, 61.8
CO_X = 4.2               # first MIM's west edge: room for ifout's stack west of it
GAP_MIM = 0.6            # between MIMs on one bottom plate (MIM.b)

# arrays: (l, finger pitch of the kit's PCell, device fingers a row, rows, dummies)
FOLLOWER = (0.2, 0.58, 50, 12, True)       # XMF  1200 um, 600 fingers
SWITCH = (0.13, 0.51, 50, 2, False)        # XMSW  200 um, 100 fingers
SINK = (0.5, 0.88, 35, 20, True)           # XMS  1400 um, 700 fingers
CAP = (1.0, 1.38, 10, 8, False)            # XCG   160 um, 80 fingers
FW = 2.0                 # finger width
GAP = 0.7                # between rows
ROW = FW + GAP           # row pitch
BAR = 2.2                # Metal2 + Metal3 bars
SPINE = 0.8              # gate spines (Metal1)
SPINE_GAP = 0.6          # spine to Activ
RING = 0.6
RING_GAP = 1.0
COLUMN_GAP = 2.0         # XCG's E spine to the arrays' W spines
LINE = 0.13              # half width of a strip's Metal2 line


def array(cell, spec, x0, y0):
    """An array of rows of one device at (x0, y0), the first Activ's lower left corner. Returns
    its geometry: strip centres and nets ('a': the strip at each row's end, 'b': the other), the
    rows' y, and the spines' boxes."""
    l, p, n, rows, dummies = spec
    nf = n + 2 if dummies else n
    dev = pcell("nmos", w=f"{FW * nf:g}u", l=f"{l}u", ng=nf)
    ys = [y0 + r * ROW for r in range(rows)]
    for y in ys:
        place(cell, dev, x0, y)
    length = nf * p + 0.3
    xs = [x0 + 0.15 + k * p for k in range(nf + 1)]
    gx = [x0 + 0.34 + k * p for k in range(nf)]                 # each finger's west edge
    if dummies:
        nets = ["a"] + ["a" if (k - 1) % 2 == 0 else "b" for k in range(1, nf)]
        nets.append(nets[-1])
        active = range(1, nf - 1)
    else:
        nets = ["a" if k % 2 == 0 else "b" for k in range(nf + 1)]
        active = range(nf)
    top, bottom = ys[-1] + FW, ys[0]

    # strips: Metal1 widened, Via1 in each row, Metal2 through the array ('a' south, 'b' north)
    for x, net in zip(xs, nets):
        for y in ys:
            box(cell, "Metal1", x - 0.105, y, x + 0.105, y + FW)
            cuts(cell, "Via1", x - 0.095, y + 0.05, x + 0.095, y + FW - 0.05, 0.19, 0.22)
        if net == "a":
            box(cell, "Metal2", x - LINE, bottom - GAP - BAR, x + LINE, top)
        else:
            box(cell, "Metal2", x - LINE, bottom, x + LINE, top + GAP + BAR)

    # gate buses inside each pair, spines at both ends
    xa, xb = gx[active[0]], gx[active[-1]] + l
    west = (x0 - SPINE_GAP - SPINE, bottom, x0 - SPINE_GAP, top)
    east = (x0 + length + SPINE_GAP, bottom, x0 + length + SPINE_GAP + SPINE, top)
    for y in ys[0::2]:
        yt = y + FW
        box(cell, "GatPoly", xa, yt + 0.18, xb, yt + GAP - 0.18)
        cuts(cell, "Cont", xa + 0.07, yt + 0.27, xb - 0.07, yt + 0.43, 0.16, 0.18)
        box(cell, "Metal1", west[0], yt + 0.22, east[2], yt + 0.48)
    for b in (west, east):
        box(cell, "Metal1", *b)

    # dummies: gate and outer strip on the end strip's net, contacted in the gaps between pairs
    # and beyond the first and last rows
    if dummies:
        pads = [ys[0] - 0.52] + [y + FW + 0.18 for y in ys[1::2]]
        for k, s in ((0, 0), (nf - 1, nf)):
            xc = gx[k] + l / 2
            pa, pb = min(gx[k], xc - 0.15), max(gx[k] + l, xc + 0.15)
            for lo in pads:
                box(cell, "GatPoly", pa, lo, pb, lo + 0.34)
                box(cell, "Cont", xc - 0.08, lo + 0.09, xc + 0.08, lo + 0.25)
                x1, x2 = (xs[s] - 0.105, xc + 0.13) if k == 0 else (xc - 0.13, xs[s] + 0.105)
                box(cell, "Metal1", x1, lo + 0.04, x2, lo + 0.30)
                if lo < ys[0]:                              # below the first row
                    y1, y2 = lo + 0.04, ys[0]
                elif lo > top:                              # above the last row
                    y1, y2 = top, lo + 0.30
                else:                                       # between two rows
                    y1, y2 = lo - 0.18, lo + 0.52
                box(cell, "Metal1", xs[s] - 0.105, y1, xs[s] + 0.105, y2)
    return {"xs": xs, "nets": nets, "ys": ys, "top": top, "bottom": bottom, "west": west,
            "east": east, "x1": x0, "x2": x0 + length}


def bar(cell, ends, x1=None, x2=None):
    """The bar that the arrays' lines run into, Metal2 + Metal3: ends is a list of (array, 'a')
    for the lines that run south into it or (array, 'b') for those that run north. It spans every
    such line and reaches on to x1, x2 where given; returns its box."""
    xs, ys = [], set()
    for g, net in ends:
        xs += [x for x, n in zip(g["xs"], g["nets"]) if n == net]
        ys.add(round(g["bottom"] - GAP - BAR if net == "a" else g["top"] + GAP, 6))
    if len(ys) != 1:
        raise SystemExit(f"ifbuf: the arrays do not meet at one bar ({sorted(ys)})")
    y1 = ys.pop()
    core = (min(xs) - LINE, y1, max(xs) + LINE, y1 + BAR)
    via(cell, *core, "Metal2", "Metal3")
    b = (min(core[0], x1 if x1 is not None else core[0]), y1,
         max(core[2], x2 if x2 is not None else core[2]), y1 + BAR)
    for metal in ("Metal2", "Metal3"):
        box(cell, metal, *b)
    return b


def gate_contact(cell, x, y, pad_left=True):
    """A poly pad with one contact at the gate finger x..x+0.13 (l = 0.13), the pad at height y,
    reaching west (or east); returns the contact's Metal1 box."""
    if pad_left:
        box(cell, "GatPoly", x - 0.84, y, x + 0.13, y + 0.30)
        c = (x - 0.77, y + 0.07, x - 0.61, y + 0.23)
    else:
        box(cell, "GatPoly", x, y, x + 0.97, y + 0.30)
        c = (x + 0.74, y + 0.07, x + 0.90, y + 0.23)
    box(cell, "Cont", *c)
    return (c[0] - 0.05, c[1] - 0.05, c[2] + 0.05, c[3] + 0.05)


def logic(cell, x, y):
    """The enable decode (ip/ifbuf.sp XMIN, XMIP, XMIN2, XMIP2, XMPD), l = 0.13 um: two inverters,
    nmos at y, pmos 1.6 um above in one NWell with an n-tap over them, and the pull-down XMPD east
    of them. Returns the terminals' Metal1 boxes: en, enbb, vbuf, vdd (the n-tap) and vss (the
    nmos sources' feet, at y - 0.6)."""
    yp = y + 1.6
    xa, xb, xd = x, x + 3.0, x + 6.0
    place(cell, pcell("nmos", w="0.5u", l="0.13u", ng=1), xa, y)
    place(cell, pcell("pmos", w="1u", l="0.13u", ng=1), xa, yp)
    place(cell, pcell("nmos", w="0.5u", l="0.13u", ng=1), xb, y)
    place(cell, pcell("pmos", w="2u", l="0.13u", ng=1), xb, yp)
    place(cell, pcell("nmos", w="1u", l="0.13u", ng=1), xd, y)
    yt = yp + 2.0 + 0.6                                     # the n-tap
    for xi, top in ((xa, yp + 1.0), (xb, yp + 2.0)):
        box(cell, "GatPoly", xi + 0.34, y + 0.6, xi + 0.47, yp - 0.1)      # gates joined
        box(cell, "Metal1", xi + 0.58, y, xi + 0.74, top)                   # drains: output
        box(cell, "Metal1", xi + 0.07, yp + 0.5, xi + 0.23, yt + 0.1)       # pmos source up
        box(cell, "Metal1", xi + 0.07, y - 0.6, xi + 0.23, y + 0.25)        # nmos source down
    en = gate_contact(cell, xa + 0.34, y + 0.9)
    enb_in = gate_contact(cell, xb + 0.34, y + 0.9)
    box(cell, "Metal1", xa + 0.58, enb_in[1], enb_in[2], enb_in[3])        # enb into inverter 2
    # n-tap and NWell over both pmos
    box(cell, "Activ", xa - 0.1, yt, xb + 0.91, yt + 0.5)
    cuts(cell, "Cont", xa - 0.03, yt + 0.07, xb + 0.84, yt + 0.43, 0.16, 0.18)
    box(cell, "Metal1", xa - 0.1, yt, xb + 0.91, yt + 0.5)
    box(cell, "NWell", xa - 0.5, y + 0.9, xb + 1.3, yt + 1.0)
    # XMPD: gate contact above its Activ on enb (Metal2 from inverter 1's output), drain vbuf
    g0 = y + 1.0 + 0.18
    box(cell, "GatPoly", xd + 0.255, g0 - 0.05, xd + 0.555, g0 + 0.38)
    box(cell, "Cont", xd + 0.325, g0 + 0.13, xd + 0.485, g0 + 0.29)
    gd = (xd + 0.255, g0 + 0.05, xd + 0.555, g0 + 0.37)
    box(cell, "Metal1", *gd)
    box(cell, "Metal1", xd + 0.07, y - 0.6, xd + 0.23, y + 0.25)            # source down
    e = (xa + 0.58, yp + 0.45, xa + 0.74, yp + 0.95)                        # enb: inverter 1's drain
    via(cell, e[0] - 0.05, e[1], e[2] + 0.05, e[3], "Metal1", "Metal2")
    box(cell, "Metal2", e[0] - 0.05, e[1], gd[2], e[3])
    box(cell, "Metal2", gd[0], gd[1], gd[2], e[3])
    via(cell, gd[0], gd[1], gd[2], gd[3], "Metal1", "Metal2")
    return {"en": en, "enbb": (xb + 0.58, yp + 1.3, xb + 0.74, yp + 2.0),
            "vbuf": (xd + 0.58, y, xd + 0.74, y + 1.0),
            "vdd": (xa - 0.1, yt, xb + 0.91, yt + 0.5), "vss_y": y - 0.6}


def draw():
    top = ly.create_cell("jeldix_ifbuf")

    # ---- Cout: four units on one bottom plate (ifout), top plates joined on TopMetal1 (src) ----
    plates = [mim(top, CO_W, CO_X + i * (CO_W + GAP_MIM), EDGE + M5_ENC + j * (CO_L + GAP_MIM), CO_L)
              for j in range(2) for i in range(2)]
    co_east = CO_X + 2 * CO_W + GAP_MIM                    # the MIMs' east edge
    box(top, "Metal5", CO_X - M5_ENC, EDGE, co_east + M5_ENC, EDGE + 2 * (M5_ENC + CO_L) + GAP_MIM)
    px1, py1 = min(p[0] for p in plates), min(p[1] for p in plates)
    px2, py2 = max(p[2] for p in plates), max(p[3] for p in plates)
    box(top, "TopMetal1", px1, py1, px2, py2)
    # ifout: the bottom plate up to TopMetal2 west of the MIMs, the pin on the W edge
    yo = (H / 2 - 5.0, H / 2 + 5.0)
    box(top, "Metal5", 0.3, yo[0], CO_X - M5_ENC + 0.1, yo[1])
    via(top, 0.3, yo[0], 2.2, yo[1], "Metal5", "TopMetal2")
    box(top, "TopMetal2", 0.0, yo[0], 2.2, yo[1])
    pin(top, "TopMetal2", "ifout", 0.0, yo[0], 2.2, yo[1])

    # ---- the transistors' ring at the E edge; west of it src's via stack ----
    xre = W - 0.5                                          # ring's E outer edge
    sink_len = (SINK[2] + 2) * SINK[1] + 0.3
    cap_len = CAP[2] * CAP[1] + 0.3
    x0 = xre - RING - RING_GAP - SPINE - SPINE_GAP - sink_len      # the arrays' first Activ edge
    xc = x0 - SPINE_GAP - SPINE - COLUMN_GAP - SPINE - SPINE_GAP - cap_len   # XCG's
    xr = xc - SPINE_GAP - SPINE - RING_GAP - RING          # ring's W outer edge
    sx = (xr - 2.3, xr - 0.3)
    top.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, um(W), um(H)))
    ring = ptap_ring(top, xr, 0.5, xre, H - 0.5)

    # ---- arrays, top down: vdd bar, follower, src bar, switch, snk bar, sink, vss bar ----
    y_vdd = H - 0.5 - RING - RING_GAP - 4.6 - BAR          # room for ifb's feed above the bar
    y_f = y_vdd - GAP - FOLLOWER[3] * ROW + GAP
    f = array(top, FOLLOWER, x0, y_f)
    y_sw = f["bottom"] - GAP - BAR - GAP - SWITCH[3] * ROW + GAP
    sw = array(top, SWITCH, x0, y_sw)
    y_s = sw["bottom"] - GAP - BAR - GAP - SINK[3] * ROW + GAP
    s = array(top, SINK, x0, y_s)
    # XCG level with the sink's upper half, its bars on vss at the ring's W side
    y_c = sw["bottom"] - 2 * (GAP + BAR + GAP) - CAP[3] * ROW + GAP
    c = array(top, CAP, xc, y_c)

    vdd_bar = bar(top, [(f, "b")], x2=W)
    src_bar = bar(top, [(f, "a"), (sw, "b")], x1=sx[0])
    bar(top, [(sw, "a"), (s, "b")])
    vss_bar = bar(top, [(s, "a")], x1=xr, x2=W)
    # the tie column, centred in the gap between XCG's E spine and the arrays' W spines, from the
    # ring's S side to its N side (LU.b: no part of the arrays beyond 20 um of a tie)
    xt = x0 - SPINE_GAP - SPINE - COLUMN_GAP / 2 - RING / 2
    column = ptap_bar(top, xt, 0.5 + RING, xt + RING, H - 0.5 - RING)   # abuts the ring
    for side in (ring[1], ring[3], column):                # the ring and column onto the vss bar
        via(top, side[0], vss_bar[1], side[2], vss_bar[3], "Metal1", "Metal2")
    for net in ("a", "b"):
        b = bar(top, [(c, net)], x1=xr)
        via(top, ring[3][0], b[1], ring[3][2], b[3], "Metal1", "Metal2")

    # ---- ifb: the follower's spines up to a Metal4 strap, TopMetal2 to the E edge ----
    yi = (IFB_PIN[0] + 0.5, IFB_PIN[1] - 0.5)
    for sp in (f["west"], f["east"]):
        box(top, "Metal1", sp[0], sp[1], sp[2], yi[1])
    fw, fe = f["west"], f["east"]
    via(top, fw[0], yi[0], fw[0] + 2.0, yi[1], "Metal1", "Metal4")
    via(top, fe[2] - 2.0, yi[0], fe[2], yi[1], "Metal1", "TopMetal2")
    box(top, "Metal4", fw[0], yi[0], fe[2], yi[1])
    box(top, "TopMetal2", fe[2] - 2.0, IFB_PIN[0], W, IFB_PIN[1])
    pin(top, "TopMetal2", "ifb", W - PIN_LEN, IFB_PIN[0], W, IFB_PIN[1])

    # ---- src: the bar west, up to TopMetal2, over the strip onto Cout's top plates ----
    ys = (src_bar[1], src_bar[3])
    via(top, sx[0], ys[0] - 0.4, sx[1], ys[1] + 0.4, "Metal2", "TopMetal2")
    tab = (px2 - 1.0, ys[0] - 0.4, co_east + 2.2, ys[1] + 0.4)
    box(top, "TopMetal1", *tab)
    via(top, co_east + 0.2, tab[1], tab[2], tab[3], "TopMetal1", "TopMetal2")
    box(top, "TopMetal2", co_east + 0.2, tab[1], sx[1], tab[3])

    # ---- enbb: XCG's E spine up to the switch's W spine (Metal3) ----
    ye = (sw["ys"][0] + FW + 0.05, sw["ys"][0] + FW + 0.65)
    ce = c["east"]
    via(top, ce[0], ce[3] - 0.6, ce[2], ce[3], "Metal1", "Metal3")
    box(top, "Metal3", ce[0], ce[3] - 0.6, ce[2], ye[1])
    box(top, "Metal3", ce[0], ye[0], sw["west"][2], ye[1])
    via(top, sw["west"][0], ye[0], sw["west"][2], ye[1], "Metal1", "Metal3")

    # ---- enable decode under the sink ----
    lg = logic(top, x0 + 20.0, 5.0)
    # nmos sources to the ring's S side
    box(top, "Metal1", x0 + 19.0, 0.5 + RING - 0.1, x0 + 27.0, lg["vss_y"] + 0.1)
    # en: the E edge on Metal3 to inverter 1's gate
    e = lg["en"]
    ey = (e[1] + e[3]) / 2
    via(top, e[0] - 0.2, e[1] - 0.12, e[2], e[3] + 0.12, "Metal1", "Metal3")
    box(top, "Metal3", e[0] - 0.2, ey - 0.5, W, ey + 0.5)
    pin(top, "Metal3", "en", W - PIN_LEN, ey - 0.5, W, ey + 0.5)
    # vbuf: XMPD's drain up the sink's E spine; the pin on the E edge at the sink's middle
    v = lg["vbuf"]
    se = s["east"]
    box(top, "Metal1", se[0], v[3] - 0.3, se[2], se[1])
    box(top, "Metal1", v[0], v[3] - 0.3, se[2], v[3])
    r = len(s["ys"]) // 2
    yb = (s["ys"][r] - GAP + 0.05, s["ys"][r] - 0.05)
    via(top, se[0], yb[0], se[2], yb[1], "Metal1", "Metal3")
    box(top, "Metal3", se[0], yb[0] - 1.0, W, yb[1] + 1.0)
    pin(top, "Metal3", "vbuf", W - PIN_LEN, yb[0] - 1.0, W, yb[1] + 1.0)
    # enbb: inverter 2's drain up on Metal4 to the switch's E spine
    b = lg["enbb"]
    xq = sw["east"][0]
    via(top, b[0] - 0.05, b[1], b[2] + 0.05, b[3], "Metal1", "Metal4")
    box(top, "Metal4", b[0] - 0.05, b[3] - 0.5, xq + 0.8, b[3])
    box(top, "Metal4", xq, b[3] - 0.5, xq + 0.8, ye[1])
    via(top, xq, ye[0], xq + 0.8, ye[1], "Metal1", "Metal4")
    # vdd: the bar east to its pin; a Metal4 run down the E side to the n-tap
    box(top, "Metal3", f["east"][2] + 0.5, vdd_bar[3] - 6.0, W, vdd_bar[3])
    pin(top, "Metal3", "vdd", W - PIN_LEN, vdd_bar[3] - 6.0, W, vdd_bar[3])
    vt = lg["vdd"]
    xv = (W - 3.0, W - 2.0)
    via(top, xv[0], vdd_bar[3] - 6.0, xv[1], vdd_bar[3], "Metal3", "Metal4")
    box(top, "Metal4", xv[0], vt[1], xv[1], vdd_bar[3])
    via(top, vt[2] - 1.0, vt[1], vt[2], vt[3], "Metal1", "Metal3")
    box(top, "Metal3", vt[2] - 1.0, vt[1], xv[1], vt[3])
    via(top, xv[0], vt[1], xv[1], vt[3], "Metal3", "Metal4")
    # vss: the bar's E end is the pin
    box(top, "Metal3", W - PIN_LEN, vss_bar[3] - 6.0, W, vss_bar[3])
    pin(top, "Metal3", "vss", W - PIN_LEN, vss_bar[3] - 6.0, W, vss_bar[3])

    # ---- fill: none over the transistors; Metal5 and TopMetal1 are the plates (M5.k, TM1.d) ----
    # The ring's W part is filled outside XCG: kept out whole, it left Metal4 at 34.98 % of the
    # filled block, under the kit's 35 % (M4.j).
    front_end = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"]
    keep_out(top, x0 - SPINE_GAP - SPINE - 1.0, 0.0, W, H, front_end)
    keep_out(top, xr, c["bottom"] - GAP - BAR - 1.0, x0, c["top"] + GAP + BAR + 1.0, front_end)
    keep_out(top, 0.0, 0.0, W, H, ["Metal5", "TopMetal1"])
    # no floating TopMetal2 beside ifb, where the macro's run arrives
    keep_out(top, fe[2] - 12.0, IFB_PIN[0] - 6.0, W, H, ["TopMetal2"])
    return top, W


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds/drawn"
    os.makedirs(out, exist_ok=True)
    cell, width = draw()
    write(cell, os.path.join(out, "jeldix_ifbuf.gds"))
    print(f"ifbuf: {width:.2f} x {H:.1f} um, {os.path.join(out, 'jeldix_ifbuf.gds')}")


if __name__ == "__main__":
    main(sys.argv)
