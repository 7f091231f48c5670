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
def draw_cell():
    cell = ly.create_cell("jeldix_cell")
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
