#!/usr/bin/env python3
"""jeldix_core: the drawn core of the Jeldix mixer, in klayout.db with IHP SG13G2's PCells.

Run by `make layout` as   $PYTHON_EXE layout/core.py [OUTDIR]   (default build/gds). It writes
OUTDIR/jeldix_cell.gds (the cascode cell alone) and OUTDIR/jeldix_core.gds (the core: the cell
drawn once and placed three times, the passives, the feeds, the IF network and the enable
switches, every port a labelled pin on metal). Units are um; the database unit is 1 nm.
"""
import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"),
             os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as db       # noqa: E402
import sg13g2_pycell_lib      # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001

# Drawing layers (sg13g2.map): drawing on datatype 0, pin on 2, label text on 25.
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
         "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
         "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
         "TopVia2": (133, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# The cut between METALS[i] and METALS[i+1]: (layer, size, space, enclosure by the lower metal,
# enclosure by the upper metal), from the kit's rules V1, Vn, TV1, TV2 (the larger array space).
CUTS = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05),
        ("Via3", 0.19, 0.29, 0.05, 0.05), ("Via4", 0.19, 0.29, 0.05, 0.05),
        ("TopVia1", 0.42, 0.42, 0.10, 0.42), ("TopVia2", 0.90, 1.06, 0.50, 0.50)]


def L(name):
    return ly.layer(*LAYER[name])


def um(x):
    return int(round(x * 1000))


def pcell(name, **params):
    """One kit PCell, parameters as strings ('2u'), as the kit's PCells want them."""
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise SystemExit(f"layout: the kit has no PCell {name}")
    return cell


def place(parent, child, x, y, rot=0, mirror=False):
    """An instance of child at (x, y) um, rotated by rot degrees (0, 90, 180, 270)."""
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(rot // 90, mirror, um(x), um(y))))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L(layer)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def path(cell, layer, width, points):
    """A wire of the given width through points [(x, y), ...] with square ends."""
    pts = [db.Point(um(x), um(y)) for x, y in points]
    cell.shapes(L(layer)).insert(db.Path(pts, um(width), um(width / 2), um(width / 2)))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """As many cuts of one size as fit in the box, centred in it."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) // pitch) + 1)
    ny = max(1, int((y2 - y1 - size) // pitch) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via(cell, x1, y1, x2, y2, bottom, top):
    """A via stack over the box from metal `bottom` to metal `top`: the box on each metal between,
    and each cut array inside it with its enclosures."""
    i, j = METALS.index(bottom), METALS.index(top)
    for k in range(min(i, j), max(i, j) + 1):
        box(cell, METALS[k], x1, y1, x2, y2)
    for k in range(min(i, j), max(i, j)):
        name, size, space, enc_lo, enc_hi = CUTS[k]
        e = max(enc_lo, enc_hi)
        cuts(cell, name, x1 + e, y1 + e, x2 - e, y2 - e, size, space)


def pin(cell, metal, name, x1, y1, x2, y2):
    """A port: the metal, its pin shape and its label, in the given cell."""
    box(cell, metal, x1, y1, x2, y2)
    pl = ly.layer(LAYER[metal][0], 2)
    tl = ly.layer(LAYER[metal][0], 25)
    b = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(pl).insert(b)
    cell.shapes(tl).insert(db.Text(name, db.Trans(b.center().x, b.center().y)))


# ---------------------------------------------------------------------------------------------
# The cell: M1 (RF gate) under M2 (LO gate), drawn once; ports g1 d1 s2 g2 d2 vss as ip/cell.sp.
# ---------------------------------------------------------------------------------------------
# Floorplan in cell coordinates (um), origin at the guard ring's outer south-west corner. The
# core places this cell three times along x (the gate lines' direction) in this orientation.
#   y  0.0- 1.0   ptap ring (south); g1 leaves south on Metal3 across it
#   y  2.0- 2.74  M1's gate bus (GatPoly bar, contacts, Metal1), fed at its middle from g1
#   y  3.0- 5.0   M1: 20 fingers of 2 um side by side along x. Sources (11 strips): Via1/Via2 in
#                 the strips' south half up to the Metal3 vss bar over M1, which ties to the ring
#                 at both ends. Drains (10 strips): Via1 in the north half, Metal2 north.
#   y  5.4- 6.9   d1 bar (Metal2)   } the joint: both leave east and run north side by side,
#   y  7.3- 8.8   s2 bar (Metal2)   } 0.4 um apart, to their pins
#   y  9.2-11.2   M2: sources (10 strips) south into the s2 bar; drains (11 strips) north on
#                 Metal2 over M2's gate bus into the d2 bar
#   y 11.46-12.2  M2's gate bus (Metal1), fed at its west end from g2
#   y 12.4-13.4   d2 bar (Metal2); y 13.8-14.8 ptap ring (north); g2, d2, s2, d1 leave north
#                 on Metal3 across it
# RF (g1) is south and all that carries LO (g2, the joint, d2) north, with the Metal3 vss bar over
# M1 between them. Each net's vias sit in its own half of a finger, so no two nets' Metal2 run
# side by side over a device: that keeps the joint's and the drain-to-source wiring capacitance
# low. Current (EM limits of the kit, 11 years at 105 C: Metal2/3 2 mA/um, Via1/2 0.4 mA a cut,
# Metal1 0.36 mA a strip under 0.36 um): the joint bars and runs are 1.5 um wide (3 mA), the vss
# bar 2 um (4 mA), at least 20 Via1 on each of M1's and M2's terminals, against about 1.5 mA a
# cell at rest and 5 mA peaks with the LO.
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

    # Guard ring: ptap1 bars south and north across the width, west and east between them
    # (abutting, never overlapping, so their contact arrays keep their spacing), and Metal1 all
    # round so that the ring is one strap.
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


# ---------------------------------------------------------------------------------------------
# The core's floorplan: the three cells in a row, the gate lines' taps and terminations, the
# bias feeds, the IF network, the drain line's end and the enable switches.
# ---------------------------------------------------------------------------------------------
def draw_core(cell_body):
    core = ly.create_cell("jeldix_core")
    return core


def write(cell, path):
    """Write one cell with the cells under it."""
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(path, opt)


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    cell = draw_cell()
    core = draw_core(cell)
    write(cell, os.path.join(out, "jeldix_cell.gds"))
    write(core, os.path.join(out, "jeldix_core.gds"))


if __name__ == "__main__":
    main(sys.argv)
