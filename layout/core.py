#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# core.py: the drawn core of the mixer
# ---------------------------------------------------------------------------------------------
import os
import sys

from kit import (METALS, M5_ENC, RING_GAP, RING_W, box, cuts, db,
                 extent, keep_out, ly, mim, pcell, pin, place, ptap_ring, rppd, strap, to_origin,
                 um, via, write)

# ---- cell -----------------------------------------------------------------------------------
# M1 south, M2 north, RF leaves south and all that carries LO north
CELL_W, CELL_H = 18.8, 14.8
RING = 1.0                              # ptap ring width
FINGERS, PITCH, FW = 20, 0.51, 2.0      # ip/cell.sp: w=40u ng=20 l=0.13u, 2 um fingers
XD = 3.0                                # x of both devices' Activ (20 x 0.51 + 0.3 = 10.5 um)
XC = XD + 5.25                          # device centre
SD = [XD + 0.15 + PITCH * k for k in range(FINGERS + 1)]  # source/drain strip centres
Y1, Y2 = 3.0, 9.2                       # y of M1's and M2's Activ
JB = 1.5                                # joint bar and run width
D1_Y, S2_Y = (5.4, 5.4 + JB), (7.3, 7.3 + JB)     # joint bars
S2_X, D1_X = (14.0, 14.0 + JB), (15.9, 15.9 + JB) # joint runs north
D2_Y = (12.4, 13.4)                     # d2 bar
G2_X = (1.4, 2.4)                       # g2's via stack and run north
# Ports: the metal rectangle that the core lands on, in cell coordinates (um); each carries its
# label in the cell's own GDS.
CELL_PINS = {
    "g1": ("Metal3", (XC - 0.5, 0.0, XC + 0.5, 2.6)),               # south edge, middle
    "vss": ("Metal3", (0.1, Y1, 0.9, Y1 + FW)),                     # west ring, end of the vss bar
    "g2": ("Metal3", (G2_X[0], 11.46, G2_X[1], CELL_H)),            # north edge, west
    "d2": ("Metal3", (XC - 1.0, D2_Y[0], XC + 1.0, CELL_H)),        # north edge, middle
    "s2": ("Metal3", (S2_X[0], 13.4, S2_X[1], CELL_H)),             # north edge, east, beside d1
    "d1": ("Metal3", (D1_X[0], 13.4, D1_X[1], CELL_H)),             # north edge, east
}


def sd_strips(cell, ks, ya, yb, m2=None, m3=False):
    """Source/drain strips k in ks: the PCell's 0.16 um Metal1 widened to 0.21 um from ya to yb,
    a column of Via1 there, Metal2 from m2[0] to m2[1] (default ya..yb), and with m3 a column of
    Via2 to Metal3."""
    y1, y2 = m2 if m2 else (ya, yb)
    for k in ks:
        x = SD[k]
        box(cell, "Metal1", x - 0.105, ya, x + 0.105, yb)
        cuts(cell, "Via1", x - 0.095, ya + 0.05, x + 0.095, yb - 0.05, 0.19, 0.22)
        box(cell, "Metal2", x - 0.13, y1, x + 0.13, y2)
        if m3:
            cuts(cell, "Via2", x - 0.095, ya + 0.05, x + 0.095, yb - 0.05, 0.19, 0.22)


def gate_bus(cell, y1, y2, m1_y1, m1_y2, x1, x2):
    """A GatPoly bar y1..y2 across every finger's end with a row of contacts, and Metal1
    m1_y1..m1_y2 over it from x1 to x2: each finger is contacted, the gate fed along its width."""
    xa, xb = XD + 0.34, XD + 0.34 + PITCH * (FINGERS - 1) + 0.13
    box(cell, "GatPoly", xa, y1, xb, y2)
    ym = (y1 + y2) / 2
    cuts(cell, "Cont", xa + 0.07, ym - 0.08, xb - 0.07, ym + 0.08, 0.16, 0.18)
    box(cell, "Metal1", x1, m1_y1, x2, m1_y2)


def draw_cell():
    """jeldix_cell with its port labels. The core places this same cell: signoff's LVS flattens a
    layout with the top cell's labels only, so the three cells' g1 ... labels join nothing (a
    three-cell test top matched with its own labels g1_1 ..., and with cells 2 and 3 left
    unlabelled their nets stayed apart)."""
    cell = ly.create_cell("jeldix_cell")
    nmos = pcell("nmos", w="40u", l="0.13u", ng=FINGERS)
    place(cell, nmos, XD, Y1)                                  # M1 (RF gate)
    place(cell, nmos, XD, Y2)                                  # M2 (LO gate)
    evens, odds = range(0, FINGERS + 1, 2), range(1, FINGERS + 1, 2)

    # Guard ring: the ptap1 bars abut and never overlap, so their contact arrays keep their
    # spacing
    we = pcell("ptap1", w=f"{RING}u", l=f"{CELL_H - 2 * RING}u")
    sn = pcell("ptap1", w=f"{CELL_W}u", l=f"{RING}u")
    place(cell, sn, 0, 0)
    place(cell, sn, 0, CELL_H - RING)
    place(cell, we, 0, RING)
    place(cell, we, CELL_W - RING, RING)
    e, w, h = 0.1, CELL_W - 0.1, CELL_H - 0.1       # Metal1 kept 0.1 um inside the ring's edge
    for x1, y1, x2, y2 in [(e, e, w, RING), (e, CELL_H - RING, w, h),
                           (e, e, RING, h), (CELL_W - RING, e, w, h)]:
        box(cell, "Metal1", x1, y1, x2, y2)

    # M1: gate bus south, fed at its middle straight from g1.
    gate_bus(cell, Y1 - 0.60, Y1 - 0.18, Y1 - 1.0, Y1 - 0.26, XD + 0.2, XD + 10.3)
    via(cell, XC - 0.5, 1.4, XC + 0.5, Y1 - 0.4, "Metal1", "Metal3")
    # M1's sources: up to the Metal3 vss bar over M1, tied to the ring at both ends.
    sd_strips(cell, evens, Y1, Y1 + 0.9, m3=True)
    box(cell, "Metal3", 0.1, Y1, CELL_W - 0.1, Y1 + FW)
    via(cell, 0.1, Y1, 0.9, Y1 + FW, "Metal1", "Metal3")
    via(cell, CELL_W - 0.9, Y1, CELL_W - 0.1, Y1 + FW, "Metal1", "Metal3")
    # M1's drains (d1): Metal2 north into the d1 bar, which leaves east and turns north.
    sd_strips(cell, odds, Y1 + 1.1, Y1 + FW, m2=(Y1 + 1.1, D1_Y[1]))
    box(cell, "Metal2", SD[1] - 0.13, D1_Y[0], D1_X[1], D1_Y[1])
    box(cell, "Metal2", D1_X[0], D1_Y[0], D1_X[1], CELL_H)

    # M2's sources (s2): Metal2 south into the s2 bar, which leaves east and turns north.
    sd_strips(cell, odds, Y2, Y2 + 0.9, m2=(S2_Y[0], Y2 + 0.9))
    box(cell, "Metal2", SD[1] - 0.13, S2_Y[0], S2_X[1], S2_Y[1])
    box(cell, "Metal2", S2_X[0], S2_Y[0], S2_X[1], CELL_H)
    # M2's drains (d2): Metal2 north over M2's gate bus into the d2 bar.
    sd_strips(cell, evens, Y2 + 1.1, Y2 + FW, m2=(Y2 + 1.1, D2_Y[1]))
    box(cell, "Metal2", SD[0] - 0.13, D2_Y[0], SD[-1] + 0.13, D2_Y[1])
    # M2: gate bus north, fed at its west end from g2.
    yg = Y2 + FW
    gate_bus(cell, yg + 0.18, yg + 0.60, yg + 0.26, yg + 1.0, G2_X[0], XD + 10.3)
    via(cell, G2_X[0], yg + 0.26, G2_X[1], yg + 1.0, "Metal1", "Metal3")

    # Pins: Metal3 to the edges; Via2 from the d2 bar and from the joint runs' ends.
    via(cell, XC - 1.0, D2_Y[0], XC + 1.0, D2_Y[1], "Metal2", "Metal3")
    via(cell, S2_X[0], 13.4, S2_X[1], CELL_H - 0.1, "Metal2", "Metal3")
    via(cell, D1_X[0], 13.4, D1_X[1], CELL_H - 0.1, "Metal2", "Metal3")
    for name, (metal, (x1, y1, x2, y2)) in CELL_PINS.items():
        pin(cell, metal, name, x1, y1, x2, y2)
    return cell


# ---- passive groups -------------------------------------------------------------------------
# Each returns (cell, terminals), terminals = {net: (metal, box)} in the subcell's um
TAB = 2.0        # a plate's tab beyond its Metal5, the terminal that the core's wiring reaches
INTO = 1.0       # how far a wire to a top plate reaches into the plate




def plate_cap(name, side, t, top_name, bot_name):
    """A cap_cmim side um square with two tabs t um wide at mid-height: the top plate's
    (TopMetal1) off its left side, the bottom plate's (Metal5) off its right side. Terminals
    top_name and bot_name."""
    cell = ly.create_cell(name)
    plate = mim(cell, side, 0, 0)
    ym = side / 2
    top = (-M5_ENC - TAB, ym - t / 2, plate[0] + INTO, ym + t / 2)
    bot = (side + M5_ENC - 0.1, ym - t / 2, side + M5_ENC + TAB, ym + t / 2)
    box(cell, "TopMetal1", *top)
    box(cell, "Metal5", *bot)
    return to_origin(cell, {top_name: ("TopMetal1", (top[0], top[1], -M5_ENC, top[3])),
                            bot_name: ("Metal5", (side + M5_ENC, bot[1], bot[2], bot[3]))})


def draw_dcblock():
    """Crf (rf to rfa) or Clo (lo to loa): cap_cmim 51.6 um square, 4.0 pF. Terminals: 'top' (rf or
    lo) on TopMetal1 and 'bot' (rfa or loa) on Metal5, 10 um wide."""
    return plate_cap("jeldix_dcblock", 51.6, 10.0, "top", "bot")


def draw_tap(side, name):
    """One gate-line tap capacitor: cap_cmim side um square from the tap (top plate) to vss (bottom
    plate), with its own stubs, so that every tap of a line is this one cell with the same
    surroundings. Terminals: 'tap' (g1_k or lo_k) on TopMetal1 and 'vss' on Metal5, 4 um wide."""
    return plate_cap(name, side, 4.0, "tap", "vss")


RF_SIDE = 12.0          # the RF tap's MIM (ip/core.sp wtg)
LO_SIDE = 11.0          # the LO tap's MIM (ip/core.sp wtl)


def draw_tap_rf():
    """RF tap: cap_cmim 12 um square (0.22 pF), g1_k to vss (ip/core.sp XCg1-3)."""
    return draw_tap(RF_SIDE, "jeldix_tap_rf")


LO_EAST = 15.0          # the MIM's east edge, fixed, so the tab and lo_k keep their place
LO_TAB = (11.0, 14.0)   # the LO tap's north tab across x
LO_VIA = 3.0            # the north tab's length beyond the bottom plate (a TopVia2 row)


def draw_tap_lo():
    """LO tap: cap_cmim 11 um square (0.18 pF), lo_k to vss (ip/core.sp XCl1-3). Its tabs leave
    north (lo_k, near the plate's east side, so that the lo_k pin lands beside g2_k) and south
    (vss, at mid-width, down to the LO rung). Terminals: 'tap' on TopMetal1 beyond the bottom
    plate, 'vss' on Metal5, 4 um wide; the MIM's east edge is at x = LO_EAST, not moved to the
    origin."""
    cell = ly.create_cell("jeldix_tap_lo")
    side = LO_SIDE
    x0 = LO_EAST - side
    plate = mim(cell, side, x0, 0)
    y_out = side + M5_ENC
    box(cell, "TopMetal1", LO_TAB[0], plate[3] - INTO, LO_TAB[1], y_out + LO_VIA)
    vss = (x0 + side / 2 - 2.0, -M5_ENC - TAB, x0 + side / 2 + 2.0, -M5_ENC)
    box(cell, "Metal5", vss[0], vss[1], vss[2], vss[3] + 0.1)
    return cell, {"tap": ("TopMetal1", (LO_TAB[0], y_out, LO_TAB[1], y_out + LO_VIA)),
                  "vss": ("Metal5", vss)}


PAD = 2.0        # a resistor head's via pad, beyond the head (TopMetal1 needs 1.64 um)
EXT = {"l": 0.61, "w": 0.2}   # rppd b=0: its EXTBlock beyond the body, along and across
DROP = 1.0       # a short rppd's lower pad sits this far below its head: its TopMetal1 then keeps
                 # 1.64 um (TM1.b) from the upper pad's




def rc_to_cap(cell, rw, rl, side, feed=None):
    """A series rppd (rw x rl) into a cap_cmim (side um square) to vss, the resistor in a substrate
    tie ring left of the capacitor; optionally a feed rppd (w, l) from the junction. Returns the
    terminal boxes: the resistor's free end (TopMetal1), the feed's free end (Metal2) and vss
    (Metal5, a tab off the bottom plate's right side); the capacitor's MIM is at (0, 0)."""
    plate = mim(cell, side, 0, 0)
    y0 = -M5_ENC                      # the ring's bottom, level with the bottom plate's
    xr = -M5_ENC                      # the ring's right outer edge, on the bottom plate's edge
    xin = xr - RING_W - RING_GAP      # the right edge of what the ring holds
    ybot = y0 + RING_W + RING_GAP     # the bottom of what the ring holds
    if feed:
        fw, fl = feed
        xf = xin - EXT["w"] - fw
        yf = ybot + EXT["l"]
        xt = xf - EXT["w"] - 1.0 - EXT["w"] - rw
        yt = yf + fl - rl             # the two top heads level
    else:
        xt = xin - EXT["w"] - rw
        yt = ybot + 0.13 + PAD + DROP
    hb, ht = rppd(cell, rw, rl, xt, yt)
    lo = (hb[0], hb[3] - DROP - PAD, hb[2], hb[3] - DROP)   # pad on the free end, below the head
    hi = (ht[0], ht[1], ht[2], ht[1] + PAD)                 # pad on the junction, up from the head
    box(cell, "Metal1", hb[0], lo[3] - 0.1, hb[2], hb[3])
    via(cell, *lo, "Metal1", "TopMetal1")
    via(cell, *hi, "Metal1", "TopMetal1")
    ytop = hi[3] + RING_GAP + RING_W
    xl = xt - EXT["w"] - RING_GAP - RING_W
    sides = ptap_ring(cell, xl, y0, xr, ytop)
    via(cell, *sides[1], "Metal1", "Metal5")     # the ring's right side joins the bottom plate
    box(cell, "TopMetal1", hi[0], hi[1], plate[0] + INTO, hi[3])   # the junction to the top plate
    terms = {"end": ("TopMetal1", (xl - TAB, lo[1], xl, lo[3]))}
    box(cell, "TopMetal1", xl - TAB, lo[1], lo[2], lo[3])
    if feed:
        fb, ft = rppd(cell, fw, fl, xf, yf)
        box(cell, "Metal1", hi[2] - 0.1, ft[1], ft[2], ft[3])   # feed's top head to the junction
        via(cell, *fb, "Metal1", "Metal2")
        m2 = (xl - TAB, fb[1] - 0.05, fb[2], fb[3] + 0.05)
        box(cell, "Metal2", *m2)
        terms["feed"] = ("Metal2", (xl - TAB, m2[1], xl, m2[3]))
    t, ym = 10.0 if side > 30 else 4.0, side / 2
    box(cell, "Metal5", side + M5_ENC - 0.1, ym - t / 2, side + M5_ENC + TAB, ym + t / 2)
    terms["vss"] = ("Metal5", (side + M5_ENC, ym - t / 2, side + M5_ENC + TAB, ym + t / 2))
    return terms


def draw_term():
    """Gate-line termination with its bias feed (ip/core.sp XRtg, XCtg, XRfg; XRtl, XCtl, XRfl):
    Rt rppd 4 x 0.5 um from the line's end to the junction, Ct cap_cmim 57.7 um square from the
    junction to vss, Rfeed rppd 0.5 x 10 um from the bias to the junction. Terminals: 'end' (rft or
    lot) on TopMetal1, 'feed' (vgg1 or vgg2) on Metal2, both on the left; 'vss' on Metal5, right."""
    cell = ly.create_cell("jeldix_term")
    terms = rc_to_cap(cell, 4.0, 0.5, 57.7, feed=(0.5, 10.0))
    return to_origin(cell, terms)


def draw_dlend():
    """The drain line's far-end termination (ip/core.sp XRde, XCde): Rde rppd 2 x 0.5 um from dle to
    dlt, Cde cap_cmim 11.5 um square from dlt to vss. Terminals: 'dle' on TopMetal1 (left), 'vss'
    on Metal5 (right)."""
    cell = ly.create_cell("jeldix_dlend")
    terms = rc_to_cap(cell, 2.0, 0.5, 11.5)
    terms["dle"] = terms.pop("end")
    return to_origin(cell, terms)


RIF_L = 4.6     # R_IF's length (ip/core.sp XRif)


def draw_ifnet(cc_units=4):
    """The IF network on ifn = dl_1 (ip/core.sp XCif, XRif, XCc1-4, XRbg): Cc as cc_units equal
    5.0 pF cap_cmim units, 57.7 um square, two a row (ifb on the top plates, dl_1 on one shared
    bottom plate); C_IF cap_cmim 11.0 um square (dl_1 to vss) and, in a substrate tie ring under
    it, R_IF rppd 2 x 4.6 um (dl_1 to vdd) and R_bg rppd 1 x 13.66 um (vbg to ifb), in a strip on
    the left. cc_units = 2 gives the 10 pF variant. Terminals: 'dl_1' on Metal5 (right), 'ifb' on
    TopMetal1 (top), 'vss' on Metal5 (top, off C_IF's bottom plate), 'vbg' on Metal2 (left), 'vdd'
    on Metal2 (below the ring, reached from below)."""
    assert cc_units % 2 == 0
    cell = ly.create_cell("jeldix_ifnet" if cc_units == 4 else f"jeldix_ifnet{cc_units}")
    s, g, rows = 57.7, 2 * M5_ENC, cc_units // 2
    plates = [mim(cell, s, i * (s + g), j * (s + g)) for j in range(rows) for i in range(2)]
    X, Y = 2 * s + g, rows * s + (rows - 1) * g
    box(cell, "Metal5", -M5_ENC, -M5_ENC, X + M5_ENC, Y + M5_ENC)      # the shared bottom plate
    px1, py1 = min(p[0] for p in plates), min(p[1] for p in plates)
    px2, py2 = max(p[2] for p in plates), max(p[3] for p in plates)
    box(cell, "TopMetal1", px1, py1, px2, py2)                          # the top plates joined
    t = 10.0
    terms = {"dl_1": ("Metal5", (X + M5_ENC, Y / 2 - t / 2, X + M5_ENC + TAB, Y / 2 + t / 2)),
             "ifb": ("TopMetal1", (X / 2 - t / 2, Y + M5_ENC, X / 2 + t / 2, Y + M5_ENC + TAB))}
    box(cell, "Metal5", X + M5_ENC - 0.1, Y / 2 - t / 2, X + M5_ENC + TAB, Y / 2 + t / 2)
    box(cell, "TopMetal1", X / 2 - t / 2, py2 - INTO, X / 2 + t / 2, Y + M5_ENC + TAB)
    # dl_1 reaches the strip on a Metal5 extension of the bottom plate, 3.9 um wide
    xe = -M5_ENC - 3.9
    # C_IF at the strip's top, its bottom plate (vss) 1 um from the extension
    sc = 11.0      # C_IF, 0.18 pF (ip/core.sp wcif)
    xc, yc = xe - 1.0 - M5_ENC - sc, Y - sc
    cp = mim(cell, sc, xc, yc)
    ym = yc + sc / 2
    k = (xe + 0.1, ym - 1.3, -M5_ENC - 1.2, ym + 1.3)                   # C_IF's top plate to dl_1
    via(cell, *k, "Metal5", "TopMetal1")
    box(cell, "TopMetal1", cp[2] - INTO, k[1], k[2], k[3])
    vt = (xc + sc / 2 - 2.0, yc + sc + M5_ENC, xc + sc / 2 + 2.0, yc + sc + M5_ENC + TAB)
    terms["vss"] = ("Metal5", vt)
    box(cell, "Metal5", vt[0], vt[1] - 0.1, vt[2], vt[3])
    # the ring under C_IF: R_IF on the right, R_bg on the left, their upper heads level
    xr, ytop = xc + sc + M5_ENC, yc - M5_ENC
    xi = xr - RING_W - RING_GAP - EXT["w"] - 2.0
    xb = xi - EXT["w"] - 1.0 - EXT["w"] - 1.0
    yhead = ytop - RING_W - RING_GAP - PAD           # both upper heads' pads start here
    yb = yhead - 0.13 - 13.66
    yi = yhead - 0.13 - RIF_L
    bb, bt = rppd(cell, 1.0, 13.66, xb, yb)
    ib, it = rppd(cell, 2.0, RIF_L, xi, yi)
    ybot = yb - EXT["l"] - RING_GAP - RING_W
    xl = xb - EXT["w"] - RING_GAP - RING_W
    sides = ptap_ring(cell, xl, ybot, xr, ytop)
    via(cell, *sides[2], "Metal1", "Metal5")         # the ring's top side joins C_IF's bottom plate
    # R_bg's upper head: ifb, up to TopMetal1 on a 1.8 um pad, over to the top plates
    pb = (xb + 0.5 - 0.9, yhead, xb + 0.5 + 0.9, yhead + PAD)
    box(cell, "Metal1", xb + 0.02, bt[1], xb + 0.98, yhead + 0.1)
    via(cell, *pb, "Metal1", "TopMetal1")
    box(cell, "TopMetal1", pb[0], pb[1], px1 + INTO, pb[3])
    # R_IF's upper head: dl_1, up to Metal5 and over to the extension
    pi = (it[0], yhead, it[2], yhead + PAD)
    box(cell, "Metal1", it[0], it[1], it[2], yhead + 0.1)
    via(cell, *pi, "Metal1", "Metal5")
    box(cell, "Metal5", pi[0], pi[1], xe + 0.1, pi[3])
    box(cell, "Metal5", xe, pi[1], -M5_ENC + 0.1, k[3])
    # lower heads: vbg to the left edge, vdd down below the ring, both on Metal2
    via(cell, *bb, "Metal1", "Metal2")
    m2 = (xc - M5_ENC, bb[1] - 0.05, bb[2], bb[3] + 0.05)
    box(cell, "Metal2", *m2)
    terms["vbg"] = ("Metal2", (m2[0], m2[1], m2[0] + TAB, m2[3]))
    via(cell, *ib, "Metal1", "Metal2")
    v2 = (ib[0], ybot - TAB, ib[0] + 0.6, ib[3])
    box(cell, "Metal2", *v2)
    terms["vdd"] = ("Metal2", (v2[0], v2[1], v2[2], ybot))
    return to_origin(cell, terms)


def nmos_gate(cell, x, y, w):
    """A 0.13 um nmos (ng=1, w um) at (x, y) with a gate contact above its Activ, on a 0.30 um
    poly pad; returns its source and drain Metal1 strips and the gate contact's Metal1 box."""
    place(cell, pcell("nmos", w=f"{w}u", l="0.13u", ng="1"), x, y)
    g0 = y + w + 0.18
    box(cell, "GatPoly", x + 0.255, g0, x + 0.555, g0 + 0.43)
    box(cell, "Cont", x + 0.325, g0 + 0.18, x + 0.485, g0 + 0.34)
    return ((x + 0.07, y, x + 0.23, y + w), (x + 0.58, y, x + 0.74, y + w),
            (x + 0.275, g0 + 0.13, x + 0.535, g0 + 0.39))


def draw_enable():
    """The enable switches (ip/core.sp XMip, XMin, XMs1-3): the inverter of en (pmos 1 um over nmos
    0.5 um, L 0.13 um, one gate, output enb) and three nmos 1 um x 0.13 um pull-downs on vgg1,
    vgg2 and vbg with their gates on enb and sources on vss; the pmos's NWell tied to vdd by an
    n-tap, all in a substrate tie ring (vss). Terminals: 'en' on Metal2 (left), 'vdd' on Metal2
    (top), 'vgg1', 'vgg2', 'vbg' on Metal2 (bottom), 'vss' on Metal5 (right)."""
    cell = ly.create_cell("jeldix_enable")
    # inverter: Min at (0, 0), Mip above at y = 1.6, one poly gate, contacted on the left
    place(cell, pcell("nmos", w="0.5u", l="0.13u", ng="1"), 0, 0)
    yp = 1.6
    place(cell, pcell("pmos", w="1u", l="0.13u", ng="1"), 0, yp)
    box(cell, "GatPoly", 0.34, 0.6, 0.47, yp - 0.1)
    box(cell, "GatPoly", -0.5, 0.9, 0.47, 1.2)
    box(cell, "Cont", -0.43, 0.97, -0.27, 1.13)
    box(cell, "Metal1", -1.5, 0.92, -0.22, 1.18)                 # en
    box(cell, "Metal1", 0.58, 0.0, 0.74, yp + 1.0)               # the drains: enb
    # the n-tap above the pmos, its source up to it; NWell around both
    box(cell, "Activ", -0.1, 3.2, 0.91, 3.7)
    cuts(cell, "Cont", -0.03, 3.27, 0.84, 3.63, 0.16, 0.18)
    box(cell, "Metal1", -0.1, 3.2, 0.91, 3.7)
    box(cell, "Metal1", 0.07, yp + 1.0 - 0.1, 0.23, 3.3)
    box(cell, "NWell", -0.5, 0.9, 1.3, 4.2)
    # pull-downs: 1 um nmos on a 1.6 um pitch from x = 2.0, gates on one Metal1 bus (enb)
    pitch, x0 = 1.6, 2.0
    nets = ["vgg1", "vgg2", "vbg"]
    devs = [nmos_gate(cell, x0 + k * pitch, 0, 1.0) for k in range(3)]
    box(cell, "Metal1", 0.58, devs[0][2][1], devs[-1][2][2], devs[0][2][3])
    # ring
    xl, xr, yb, yt = -1.5 - RING_GAP - RING_W, x0 + 2 * pitch + 0.81 + RING_GAP + RING_W, \
        -0.18 - RING_GAP - RING_W, 4.2 + RING_GAP + RING_W
    sides = ptap_ring(cell, xl, yb, xr, yt)
    via(cell, *sides[1], "Metal1", "Metal5")
    terms = {"vss": ("Metal5", (xr, yb, xr + TAB, yt))}
    box(cell, "Metal5", xr - 0.1, yb, xr + TAB, yt)
    # sources down to the ring: the inverter's nmos and the pull-downs
    box(cell, "Metal1", 0.07, yb + RING_W - 0.1, 0.23, 0.1)
    for (src, drn, gate), net in zip(devs, nets):
        box(cell, "Metal1", src[0], yb + RING_W - 0.1, src[2], src[1] + 0.1)
        d = (drn[0] - 0.07, 0.2, drn[2] + 0.07, 0.8)
        box(cell, "Metal1", *d)
        via(cell, *d, "Metal1", "Metal2")
        box(cell, "Metal2", d[0], yb - TAB, d[2], d[3])
        terms[net] = ("Metal2", (d[0], yb - TAB, d[2], yb))
    # en to the left edge, vdd to the top edge, on Metal2
    via(cell, -1.5, 0.92, -1.0, 1.18, "Metal1", "Metal2")
    box(cell, "Metal2", xl - TAB, 0.87, -1.0, 1.23)
    terms["en"] = ("Metal2", (xl - TAB, 0.87, xl, 1.23))
    via(cell, 0.2, 3.2, 0.7, 3.7, "Metal1", "Metal2")
    box(cell, "Metal2", 0.2, 3.2, 0.7, yt + TAB)
    terms["vdd"] = ("Metal2", (0.2, yt, 0.7, yt + TAB))
    return to_origin(cell, terms)


# ---- core -----------------------------------------------------------------------------------
# One cell placed three times at one pitch, each pin in its own 46 um window
RING_CORE = 3.0          # the core's ptap ring, Metal1 and Metal2
H_CORE = 128.0           # the IF network's 119.8 um, the rings and clearances
W_SIG = 3.0              # TopMetal2 signal wires (TM2.a needs 2.0 um)
PITCH_CELL = 46.0        # cell pitch along the lines
Y_CELL = 78.0            # cells' south edge: near the N edge, so the joint's runs to its pins
                         # (d1_k, s2_k, where the off-core Lp2 lands) are short
Y_RFTAP, Y_LOTAP = 6.0, 105.0
X_LOTAP = -17.0          # the LO tap's MIM from the cell's west edge: its tab lands at x -6..-3
Y_VSS_RF, Y_VSS_LO = 24.0, 100.0     # the ladder's two rungs (3 um wide)
STRAP = 3.0

# ground mesh: TopMetal1 bands (y) and TopMetal2 columns (x from the cell's west edge)
BAND_S, BAND_N = (0.5, 2.5), (125.5, 127.5)
BAND_RF, BAND_LO = (Y_VSS_RF, Y_VSS_RF + STRAP), (99.5, 102.0)
COL_VSS = (-22.3, -18.3)
PIN_LEN = 2.5
# ifn's Metal4 stub in every cell window: along the LO band, then down beside dl_k's stack
IFN_RUN = (100.25, 101.25)
IFN_DROP = (4.0, 5.0)
IFN_WEST = -22.0
IFB_Y = 121.8             # south edge of ifb's run to the W edge, over Cc's top plates


def at(terms, name, x, y, mirror=False):
    """A group's terminal box in the core, for a group placed at (x, y) (mirrored about its x axis
    and placed with its top at y, when mirror)."""
    _, (a, b, c, d) = terms[name]
    return (x + a, y - d, x + c, y - b) if mirror else (x + a, y + b, x + c, y + d)




def edge_pin(cell, name, x1, x2, y_from, y_edge):
    """A TopMetal2 column from y_from to the edge at y_edge (0 or the core's height), with its pin
    there."""
    box(cell, "TopMetal2", x1, min(y_from, y_edge), x2, max(y_from, y_edge))
    if y_edge == 0.0:
        pin(cell, "TopMetal2", name, x1, 0.0, x2, PIN_LEN)
    else:
        pin(cell, "TopMetal2", name, x1, y_edge - PIN_LEN, x2, y_edge)


def vss_stub(cell, x1, y_edge, H):
    """A vss pin on TopMetal2 at an edge, 3 um wide, on the TopMetal1 band there."""
    band = BAND_S if y_edge == 0.0 else BAND_N
    y1, y2 = (0.0, 3.0) if y_edge == 0.0 else (H - 3.0, H)
    box(cell, "TopMetal2", x1, y1, x1 + W_SIG, y2)
    via(cell, x1, band[0], x1 + W_SIG, band[1], "TopMetal1", "TopMetal2")
    pin(cell, "TopMetal2", "vss", x1, 0.0 if y_edge == 0.0 else H - PIN_LEN, x1 + W_SIG,
        PIN_LEN if y_edge == 0.0 else H)




FEOL = ["Activ", "GatPoly"]
# Metal1-4 stay filled under the runs (the core needs 35 % of each); Metal5 is never filled
RUN_LAYERS = ["TopMetal1", "TopMetal2"]


def draw_core(cell):
    core = ly.create_cell("jeldix_core")
    dcb, t_dcb = draw_dcblock()
    tap_rf, t_rf = draw_tap_rf()
    tap_lo, t_lo = draw_tap_lo()
    term, t_term = draw_term()
    dlend, t_dle = draw_dlend()
    ifnet, t_if = draw_ifnet(4)
    enable, t_en = draw_enable()
    R, H = RING_CORE, H_CORE
    w_if = extent(ifnet)[2]
    w_dcb, h_dcb = extent(dcb)[2:]
    w_term, h_term = extent(term)[2:]

    # ---- columns ----
    xi, yi = R + 1.0, R + 1.0                    # IF network
    bx = xi + w_if + 5.0                          # Crf (south) and Clo (north)
    cx = [bx + w_dcb + 32.0 + k * PITCH_CELL for k in range(3)]   # the cells, past ifn's rise
    x4 = cx[2] + PITCH_CELL                       # the window past cell 3 (its post and column)
    xd = x4 - 15.0                                # the drain line's far end
    dx = x4 + 12.0                                # terminations
    W = dx + w_term + 1.0 + R

    # ---- boundary and core ring (ptap, Metal1, Metal2) ----
    core.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, um(W), um(H)))
    # (0.1 um inside the boundary: the ring's pSD reaches 0.1 um beyond its Activ)
    e = 0.1
    for b in [(e, e, W - e, R), (e, H - R, W - e, H - e), (e, R, R, H - R), (W - R, R, W - e, H - R)]:
        strap(core, *b)

    # ---- IF network with the enable switches in its free corner ----
    place(core, ifnet, xi, yi)
    xe, ye = xi + 1.0, 40.0
    place(core, enable, xe, ye)
    # ifb: west over the Cc top plates to the W edge, toward the buffer
    t = at(t_if, "ifb", xi, yi)
    via(core, *t, "TopMetal1", "TopMetal2")
    run = (IFB_Y, IFB_Y + W_SIG)
    box(core, "TopMetal2", t[0], t[1], t[2], run[1])
    box(core, "TopMetal2", 0.0, run[0], t[2], run[1])
    pin(core, "TopMetal2", "ifb", 0.0, run[0], PIN_LEN, run[1])

    # ---- Crf, Clo ----
    place(core, dcb, bx, yi)
    yclo = H - R - 1.0 - h_dcb
    place(core, dcb, bx, yclo)
    rf_top, rf_bot = at(t_dcb, "top", bx, yi), at(t_dcb, "bot", bx, yi)
    lo_top, lo_bot = at(t_dcb, "top", bx, yclo), at(t_dcb, "bot", bx, yclo)
    # rf: the top plate's tab, down to the S edge;  lo: up to the N edge; a vss pin each side
    for tab, y_edge, name in [(rf_top, 0.0, "rf"), (lo_top, H, "lo")]:
        via(core, *tab, "TopMetal1", "TopMetal2")
        xa = tab[0] - 1.0
        edge_pin(core, name, xa, xa + W_SIG, tab[3] if y_edge == 0.0 else tab[1], y_edge)
        vss_stub(core, xa - 2.0 - W_SIG, y_edge, H)
        vss_stub(core, xa + W_SIG + 2.0, y_edge, H)
    # rfa, loa: the bottom plate's tab, 2.5 um further out (TopMetal1 keeps TM1.b from the top
    # plate), then up to TopMetal2 and to the edge
    for tab, y_edge, name in [(rf_bot, 0.0, "rfa"), (lo_bot, H, "loa")]:
        ext = (tab[2], tab[1], tab[2] + 3.5, tab[3])
        box(core, "Metal5", tab[0], tab[1], ext[2], tab[3])
        s = (ext[2] - W_SIG, tab[1], ext[2], tab[3])
        via(core, *s, "Metal5", "TopMetal2")
        edge_pin(core, name, s[0], s[2], s[3] if y_edge == 0.0 else s[1], y_edge)

    # ---- the cells, their taps and their wiring (one pattern, three times) ----
    pins = CELL_PINS
    top = Y_CELL + CELL_H
    ys = (top + 0.5, top + 3.5)                   # the via stacks above the cell, Metal3 to TopMetal2
    stacks = {"g2": (-1.0, 2.4), "d2": (6.7, 9.8), "s2": (12.4, 15.5), "d1": (17.6, 20.7)}
    names = {"g2": "g2_{}", "d2": "dl_{}", "s2": "s2_{}", "d1": "d1_{}"}
    for k, x in enumerate(cx, 1):
        place(core, cell, x, Y_CELL)
        # north: g2, d2 (drain line), s2 and d1 (the joint), each up to its stack and the N edge
        for p, (a, b) in stacks.items():
            _, (p1, _, p2, p3) = pins[p]
            box(core, "Metal3", x + min(a, p1), Y_CELL + p3 - 0.1, x + max(b, p2), ys[1])
            via(core, x + a, ys[0], x + b, ys[1], "Metal3", "TopMetal2")
            edge_pin(core, names[p].format(k), x + a, x + b, ys[0], H)
        # the drain tap's Metal4 stub: west under the LO band to the window's ground column (for
        # cell 1 this is ifn's route)
        a, _ = stacks["d2"]
        box(core, "Metal4", x + IFN_DROP[0], ys[0] + 1.0, x + a, ys[0] + 2.0)
        box(core, "Metal4", x + IFN_DROP[0], ys[0] + 1.0, x + IFN_DROP[1], IFN_RUN[1])
        box(core, "Metal4", x + IFN_WEST, IFN_RUN[0], x + IFN_DROP[1], IFN_RUN[1])
        # south: the RF tap under the cell, its tab up to TopMetal2, on to the cell's g1
        xt = x - 0.2
        place(core, tap_rf, xt, Y_RFTAP)
        tab = at(t_rf, "tap", xt, Y_RFTAP)
        via(core, *tab, "TopMetal1", "TopMetal2")
        _, (g1, _, g2_, _) = pins["g1"]
        ysg = (Y_CELL - 4.0, Y_CELL - 1.0)
        box(core, "Metal3", x + g1, ysg[0], x + g2_, Y_CELL + 1.5)
        via(core, x + g1 - 1.0, ysg[0], x + g2_ + 1.0, ysg[1], "Metal3", "TopMetal2")
        xg = tab[0] - 1.0
        edge_pin(core, f"g1_{k}", xg, xg + W_SIG, ysg[1], 0.0)
        box(core, "TopMetal2", xg, ysg[0], x + g2_ + 1.0, ysg[1])
        # the RF tap's vss: its bottom plate's tab up into the RF rung and band
        v = at(t_rf, "vss", xt, Y_RFTAP)
        box(core, "Metal5", v[0], v[1], v[2], BAND_RF[1])
        via(core, v[0], BAND_RF[0], v[2], BAND_RF[1], "Metal2", "TopMetal1")
        # north: the LO tap west of the cell, its tab up to the N edge beside g2; its vss down
        # into the LO band
        xl = x + X_LOTAP
        place(core, tap_lo, xl, Y_LOTAP)
        tab = at(t_lo, "tap", xl, Y_LOTAP)
        via(core, *tab, "TopMetal1", "TopMetal2")
        edge_pin(core, f"lo_{k}", tab[0], tab[2], tab[1], H)
        v = at(t_lo, "vss", xl, Y_LOTAP)
        box(core, "Metal5", v[0], BAND_LO[0], v[2], v[3])
        via(core, v[0], BAND_LO[0], v[2], BAND_LO[1], "Metal5", "TopMetal1")
        # the cell's ring to the strap on its west, at the level of its vss pin
        _, (_, q1, _, q2) = pins["vss"]
        box(core, "Metal1", x - 1.5, Y_CELL + q1, x + 0.5, Y_CELL + q2)
        box(core, "Metal2", x - 1.5, Y_CELL + q1, x + 0.5, Y_CELL + q2)
        via(core, x + 0.1, Y_CELL + q1, x + 0.9, Y_CELL + q2, "Metal2", "Metal3")
        # fill keep-outs: the cell and its stacks (every layer); the runs north of it with the LO
        # tap, g1's run and the RF tap (the top metals beside and under the runs)
        keep_out(core, x - 3.0, Y_CELL - 5.0, x + 22.0, ys[1] + 1.0, FEOL + METALS)
        keep_out(core, x - 19.0, ys[1] + 1.0, x + 22.7, H, RUN_LAYERS)
        keep_out(core, xg - 3.0, 0.0, xg + W_SIG + 3.0, Y_CELL - 5.0, RUN_LAYERS)
        keep_out(core, xg - 3.0, ysg[0] - 3.0, x + g2_ + 4.0, Y_CELL - 5.0, RUN_LAYERS)
        keep_out(core, xt - 0.5, Y_RFTAP - 0.5, xt + 19.7, Y_RFTAP + 15.7, RUN_LAYERS)

    # ---- ifn (dl_1): from the IF network's tab on Metal4 between Crf and Clo, up under cell 1's
    # ground column into the stub above ----
    t = at(t_if, "dl_1", xi, yi)
    box(core, "Metal5", t[0], t[1], t[2] + 3.5, t[3])
    via(core, t[2] + 0.5, t[1], t[2] + 3.5, t[3], "Metal4", "Metal5")
    ym = (t[1] + t[3]) / 2
    xf = cx[0] + IFN_WEST
    box(core, "Metal4", t[2] + 0.5, ym - 1.0, xf + 2.0, ym + 1.0)
    box(core, "Metal4", xf, ym - 1.0, xf + 2.0, IFN_RUN[1])

    # vss ladder, pieces abutting so their via arrays keep their spacing
    posts = [x - 4.0 for x in cx + [x4]]
    for x in posts:
        strap(core, x, R, x + STRAP, H - R)
    for xa, xb in zip(posts, posts[1:]):
        strap(core, xa + STRAP, Y_VSS_RF, xb, Y_VSS_RF + STRAP)
        strap(core, xa + STRAP, Y_VSS_LO, xb, Y_VSS_LO + STRAP)

    # ground mesh, TopMetal1 bands
    xw = cx[0] + COL_VSS[0] - 0.7
    box(core, "TopMetal1", R + 0.5, BAND_S[0], W - 0.5, BAND_S[1])
    box(core, "TopMetal1", R + 0.5, BAND_N[0], W - 0.5, BAND_N[1])
    box(core, "TopMetal1", xw, BAND_RF[0], x4 - 1.0, BAND_RF[1])
    box(core, "TopMetal1", xw, BAND_LO[0], x4 - 1.0, BAND_LO[1])
    # the ring into the edge bands, about every 20 um from x = 20 (clear of the IF network's
    # ground stack) to the E column
    x_first, x_last = 20.0, W - 8.0
    n = int((x_last - x_first) // 20.0)
    for i in range(n + 1):
        xs = round(x_first + i * (x_last - x_first) / n, 1)
        for band in (BAND_S, BAND_N):
            via(core, xs, band[0], xs + 3.0, band[1], "Metal2", "TopMetal1")
    # the posts into the RF band; the LO rung into the LO band between the cells (ifn's stub
    # passes over the posts there)
    for x in posts:
        via(core, x, BAND_RF[0], x + STRAP, BAND_RF[1], "Metal2", "TopMetal1")
    for x in cx:
        via(core, x + 21.0, BAND_LO[0], x + 23.0, BAND_LO[1], "Metal2", "TopMetal1")
    # TopMetal2 columns: one in every cell window and one past cell 3, S edge to N edge, on each
    # band; a vss pin at each end
    for x in cx + [x4]:
        c1, c2 = x + COL_VSS[0], x + COL_VSS[1]
        box(core, "TopMetal2", c1, 0.0, c2, H)
        for band in (BAND_S, BAND_RF, BAND_LO, BAND_N):
            via(core, c1, band[0], c2, band[1], "TopMetal1", "TopMetal2")
        pin(core, "TopMetal2", "vss", c1, 0.0, c2, PIN_LEN)
        pin(core, "TopMetal2", "vss", c1, H - PIN_LEN, c2, H)
    # and one on the E edge, over the ring and the terminations' ground tabs
    ce = (W - 3.5, W - 0.5)
    box(core, "TopMetal2", ce[0], 0.0, ce[1], H)
    for band in (BAND_S, BAND_N):
        via(core, ce[0], band[0], ce[1], band[1], "TopMetal1", "TopMetal2")
    pin(core, "TopMetal2", "vss", ce[0], 0.0, ce[1], PIN_LEN)
    pin(core, "TopMetal2", "vss", ce[0], H - PIN_LEN, ce[1], H)

    # ---- the drain line's far end, east of cell 3 (its capacitor over the last post); dle up to
    # the N edge from its tab ----
    yd = 77.8
    place(core, dlend, xd, yd)
    tab = at(t_dle, "dle", xd, yd)
    via(core, *tab, "TopMetal1", "TopMetal2")
    edge_pin(core, "dle", tab[0] - 0.5, tab[2] + 0.5, tab[1] - 0.5, H)
    v = at(t_dle, "vss", xd, yd)
    xs = x4 - 4.0
    box(core, "Metal5", xs, v[1], v[2], v[3])
    via(core, xs, v[1], xs + STRAP, v[3], "Metal2", "Metal5")

    # ---- terminations: RF south-east, LO north-east (mirrored); a vss pin each side of rft and
    # lot; the ground tabs into the E column ----
    place(core, term, dx, yi)
    place(core, term, dx, H - R - 1.0, mirror=True)
    ylt = H - R - 1.0
    for y0, mir, y_edge, name in [(yi, False, 0.0, "rft"), (ylt, True, H, "lot")]:
        tab = at(t_term, "end", dx, y0, mir)
        via(core, *tab, "TopMetal1", "TopMetal2")
        xa = tab[0] - 1.0
        edge_pin(core, name, xa, xa + W_SIG, tab[3] if y_edge == 0.0 else tab[1], y_edge)
        vss_stub(core, xa - 2.0 - W_SIG, y_edge, H)
        vss_stub(core, xa + W_SIG + 2.0, y_edge, H)
        keep_out(core, xa - 2.0, min(y_edge, tab[1]), xa + W_SIG + 2.0, max(y_edge, tab[3]),
                 RUN_LAYERS)
        v = at(t_term, "vss", dx, y0, mir)
        box(core, "Metal5", v[0], v[1], W - 0.5, v[3])
        via(core, W - R, v[1], W - 0.5, v[3], "Metal2", "Metal5")
        via(core, ce[0], v[1], ce[1], v[3], "Metal5", "TopMetal2")

    # ---- fill keep-outs over the RF and LO inputs' runs ----
    for tab, (y1, y2) in [(rf_top, (0.0, rf_top[3])), (lo_top, (lo_top[1], H)),
                          (rf_bot, (0.0, rf_bot[3])), (lo_bot, (lo_bot[1], H))]:
        xa = tab[0] - 1.0 if tab in (rf_top, lo_top) else tab[2] + 3.5 - W_SIG
        keep_out(core, xa - 2.0, y1, xa + W_SIG + 2.0, y2, RUN_LAYERS)

    # ---- bias and enable: Metal4 along x, Metal3 along y, pins on the W edge ----
    def m2_to_m4(b):
        via(core, *b, "Metal2", "Metal4")

    f1 = at(t_term, "feed", dx, yi)
    f2 = at(t_term, "feed", dx, ylt, True)
    e = {n: at(t_en, n, xe, ye) for n in ("vgg1", "vgg2", "vbg", "en", "vdd", "vss")}
    w4 = 0.4
    # vgg1: W pin, along y = the RF feed's level, to the RF termination's feed; the pull-down's
    # drain down to it on Metal3
    y1 = (f1[1] + f1[3]) / 2
    m2_to_m4(f1)
    box(core, "Metal4", 0.0, y1 - w4 / 2, f1[2], y1 + w4 / 2)
    pin(core, "Metal4", "vgg1", 0.0, y1 - w4 / 2, 2.0, y1 + w4 / 2)
    b = e["vgg1"]
    via(core, *b, "Metal2", "Metal3")
    box(core, "Metal3", b[0], y1 - w4 / 2, b[2], b[3])
    via(core, b[0], y1 - w4 / 2, b[2], y1 + w4 / 2, "Metal3", "Metal4")
    def down_west_up(b, y_run, x_col, target, pin_name, pin_w):
        """From a pull-down's drain tab b: down on Metal3 to y_run, west on Metal4 to the column
        x_col (over the core ring), up on Metal3 to the target tab's level, and on Metal4 from the
        W edge (its pin) east to the target tab."""
        yt = (target[1] + target[3]) / 2
        via(core, *b, "Metal2", "Metal3")
        box(core, "Metal3", b[0], y_run - w4 / 2, b[2], b[3])
        via(core, b[0], y_run - w4 / 2, b[2], y_run + w4 / 2, "Metal3", "Metal4")
        box(core, "Metal4", x_col, y_run - w4 / 2, b[2], y_run + w4 / 2)
        via(core, x_col, y_run - w4 / 2, x_col + w4, y_run + w4 / 2, "Metal3", "Metal4")
        box(core, "Metal3", x_col, y_run - w4 / 2, x_col + w4, yt + w4 / 2)
        via(core, x_col, yt - w4 / 2, x_col + w4, yt + w4 / 2, "Metal3", "Metal4")
        m2_to_m4(target)
        box(core, "Metal4", 0.0, yt - w4 / 2, target[2], yt + w4 / 2)
        pin(core, "Metal4", pin_name, 0.0, yt - w4 / 2, pin_w, yt + w4 / 2)

    # vgg2: to the LO termination's feed;  vbg: to the IF network's vbg tab (R_bg)
    down_west_up(e["vgg2"], y1 + 2.0, 1.0, f2, "vgg2", 2.0)
    down_west_up(e["vbg"], y1 + 4.0, 2.0, at(t_if, "vbg", xi, yi), "vbg", 0.8)
    # en: west to its pin
    b = e["en"]
    m2_to_m4(b)
    box(core, "Metal4", 0.0, b[1], b[2], b[3])
    pin(core, "Metal4", "en", 0.0, b[1], 2.0, b[3])
    # vdd: the inverter's supply and R_IF's end, up on Metal3, and west to its pin
    b, v = e["vdd"], at(t_if, "vdd", xi, yi)
    via(core, *b, "Metal2", "Metal3")
    via(core, *v, "Metal2", "Metal3")
    box(core, "Metal3", b[0], b[1], b[2], v[1] + 0.5)
    box(core, "Metal3", b[0], v[1], v[2], v[1] + 0.5)
    yv = b[3] + 1.0
    via(core, b[0], yv - 0.25, b[2], yv + 0.25, "Metal3", "Metal4")
    box(core, "Metal4", 0.0, yv - 0.25, b[2], yv + 0.25)
    pin(core, "Metal4", "vdd", 0.0, yv - 0.25, 2.0, yv + 0.25)
    # the enable's vss down to the ring on Metal2; the IF network's vss up to the ring
    b = e["vss"]
    via(core, *b, "Metal2", "Metal5")
    box(core, "Metal2", b[0], R - 0.5, b[2], b[1] + 0.5)
    v = at(t_if, "vss", xi, yi)
    box(core, "Metal5", v[0], v[1], v[2], H - 0.5)
    via(core, v[0], H - R, v[2], H - 0.5, "Metal2", "Metal5")
    pin(core, "Metal2", "vss", 0.0, 60.0, R, 66.0)

    # ---- Metal5 is not filled: the MIM bottom plates alone hold it near 50 % (at most 60 %) ----
    keep_out(core, 0.0, 0.0, W, H, ["Metal5"])
    return core




def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds/drawn"
    os.makedirs(out, exist_ok=True)
    cell = draw_cell()
    core = draw_core(cell)
    write(cell, os.path.join(out, "jeldix_cell.gds"))
    write(core, os.path.join(out, "jeldix_core.gds"))


if __name__ == "__main__":
    main(sys.argv)
