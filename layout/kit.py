# ---------------------------------------------------------------------------------------------
# kit.py: drawing helpers shared by the block scripts
# ---------------------------------------------------------------------------------------------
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


def grid(x):
    """x on the kit's 5 nm drawing grid."""
    return round(x / 0.005) * 0.005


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


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """As many cuts of one size as fit in the box, centred in it."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) // pitch) + 1)
    ny = max(1, int((y2 - y1 - size) // pitch) + 1)
    x0 = grid((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = grid((y1 + y2 - (ny - 1) * pitch - size) / 2)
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


M5_ENC = 0.6     # cmim: Metal5 (bottom plate) beyond the MIM (MIM.c)


def mim(cell, side, x, y, length=None):
    """A cap_cmim side x side um (side along x, length along y where given) with its MIM's lower
    left corner at (x, y); returns its top plate's box (TopMetal1, inside the MIM by 0.07 to 0.9
    um, as the PCell's TopVia1 grid falls). The bottom plate is the MIM plus 0.6 um on Metal5."""
    c = pcell("cmim", w=f"{side}u", l=f"{side if length is None else length}u")
    place(cell, c, x, y)
    b = c.dbbox_per_layer(L("TopMetal1"))
    return (x + b.left, y + b.bottom, x + b.right, y + b.top)


def extent(cell):
    """A cell's bounding box in um."""
    b = cell.dbbox()
    return (b.left, b.bottom, b.right, b.top)


def to_origin(cell, terms):
    """Move a group's content so that its bounding box starts at (0, 0); the terminals follow."""
    x1, y1, _, _ = extent(cell)
    cell.transform(db.Trans(-um(x1), -um(y1)))
    return cell, {n: (m, (a - x1, b - y1, c - x1, d - y1))
                  for n, (m, (a, b, c, d)) in terms.items()}


RING_W = 0.6     # a substrate tie ring: P+ Activ with one row of contacts, under Metal1
RING_GAP = 1.0   # from a ring's inner edge to the devices (EXTBlock, pSD, metal) inside it


def ptap_bar(cell, x1, y1, x2, y2):
    """A substrate tie bar (P+ Activ, one row of contacts, Metal1) on the box, pSD 0.1 um round it;
    returns the box."""
    box(cell, "Activ", x1, y1, x2, y2)
    box(cell, "Metal1", x1, y1, x2, y2)
    box(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    e = 0.07
    cuts(cell, "Cont", x1 + e, y1 + e, x2 - e, y2 - e, 0.16, 0.18)
    return (x1, y1, x2, y2)


def ptap_ring(cell, x1, y1, x2, y2, w=RING_W):
    """A substrate tie ring of four ptap bars whose outer edge is the box; returns its sides
    (bottom, right, top, left)."""
    sides = [(x1, y1, x2, y1 + w), (x2 - w, y1 + w, x2, y2 - w),
             (x1, y2 - w, x2, y2), (x1, y1 + w, x1 + w, y2 - w)]
    return [ptap_bar(cell, *b) for b in sides]


def rppd(cell, w, l, x, y):
    """An rppd bar (b=0, one straight bar) w x l um, its body from (x, y) upward; returns its heads'
    Metal1 (bottom, top)."""
    place(cell, pcell("rppd", w=f"{w}u", l=f"{l}u", b="0"), x, y)
    return ((x + 0.02, y - 0.43, x + w - 0.02, y - 0.13),
            (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43))


def strap(cell, x1, y1, x2, y2):
    """A vss strap: ptap (Activ, pSD, contacts) under Metal1 and Metal2, joined by Via1."""
    box(cell, "Activ", x1, y1, x2, y2)
    box(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    cuts(cell, "Cont", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.16, 0.20)   # Cnt.b1 in arrays
    via(cell, x1, y1, x2, y2, "Metal1", "Metal2")


def keep_out(cell, x1, y1, x2, y2, layers):
    """A fill keep-out: the kit's nofill layer (datatype 23) of each named layer over the box, read
    by the kit's filler (layout/fill.py removes them from the filled core)."""
    for name in layers:
        cell.shapes(ly.layer(LAYER[name][0], 23)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def write(cell, path):
    """Write one cell with the cells under it."""
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(path, opt)

