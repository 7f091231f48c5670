#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# macro.py: the Jeldix macro, blocks placed and wired
# ---------------------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/macro.py GDSDIR OUTDIR"""
import os
import sys

from kit import box, db, ly, pin, um, via, write

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "py"))
import gdspins  # noqa: E402

# ---- floorplan ------------------------------------------------------------------------------
# West to east: buffer | gap 1 | bias | gap 2 | core, all from y = 0. The gaps hold one vertical
# Metal2 track a net; each block's pins reach their track on their own metal (Metal3 from the
# bias and the buffer, Metal4 or Metal2 from the core). ifb runs on TopMetal2 straight from the
# core's west pin over the bias block into the buffer's east pin.
H = 128.0
MARGIN = 1.0            # from a block's edge to the first track
SPACE = 0.8             # between tracks (Metal2 needs 0.21 um)
SIGNAL = 0.6            # signal track width
SUPPLY_BUF = 4.0        # the buffer's 7.2 mA on Metal2 at 2 mA/um (105 C)
SUPPLY = 2.0

# tracks west to east: (net, width). Order matters: a pin's horizontal run crosses only other
# nets' Metal2 tracks, never their pads (checked in route()).
GAP1 = [("vbuf", SIGNAL), ("en", SIGNAL), ("vss", SUPPLY_BUF), ("vdd", SUPPLY_BUF)]
GAP2 = [("vbg", SIGNAL), ("vgg1", SIGNAL), ("vgg2", SIGNAL), ("en", SIGNAL), ("vdd", 1.0),
        ("vss", SUPPLY)]
# macro pins carried by a track of gap 1 to an edge
EDGE_PINS = [("en", "S"), ("vss", "S"), ("vdd", "N")]
PIN_LEN = 1.0


def gap_width(tracks):
    return 2 * MARGIN + sum(w for _, w in tracks) + SPACE * (len(tracks) - 1)


def track_x(x0, tracks):
    """Each net's track centre in a gap that starts at x0."""
    xs, x = {}, x0 + MARGIN
    for net, w in tracks:
        xs[net] = (x + w / 2, w)
        x += w + SPACE
    return xs


def load(gds_dir, name):
    """A block's filled GDS read into the layout (cells renamed where names clash), its pins
    and its size."""
    path = os.path.join(gds_dir, f"jeldix_{name}.gds")
    if not os.path.isfile(path):
        raise SystemExit(f"macro: no block GDS {path} (make layout)")
    opt = db.LoadLayoutOptions()
    opt.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    ly.read(path, opt)
    cell = ly.cell(f"jeldix_{name}")
    if cell is None:
        raise SystemExit(f"macro: {path} holds no cell jeldix_{name}")
    frame = gdspins.cell_frame(ly, cell)
    if frame[:2] != (0.0, 0.0):
        raise SystemExit(f"macro: jeldix_{name}'s boundary does not start at (0, 0)")
    pins = {}
    for p in gdspins.read_pins(path, f"jeldix_{name}"):
        pins.setdefault((p.net, p.edge), []).append(p)
    return cell, pins, frame[2], frame[3]


def one(pins, net, edge, block):
    found = pins.get((net, edge), [])
    if len(found) != 1:
        raise SystemExit(f"macro: {block} has {len(found)} {net} pins on its {edge} edge")
    return found[0]


def moved(p, dx):
    return (p.x1 + dx, p.y1, p.x2 + dx, p.y2)


def route(top, net, x, w, west, east):
    """One net across a gap: each pin's own metal out to the track, vias to Metal2, the track
    between the two pins' heights. west and east are (metal, box) in macro coordinates."""
    ys = []
    for metal, (x1, y1, x2, y2) in (west, east):
        xa, xb = (x1, x + w / 2) if x1 < x else (x - w / 2, x2)
        box(top, metal, xa, y1, xb, y2)
        pad = (x - w / 2, y1, x + w / 2, y2)
        if metal != "Metal2":
            via(top, *pad, "Metal2", metal)
        ys += [y1, y2]
    box(top, "Metal2", x - w / 2, min(ys), x + w / 2, max(ys))


def draw_macro(gds_dir):
    core, core_pins, w_core, h_core = load(gds_dir, "core")
    bias, bias_pins, w_bias, _ = load(gds_dir, "bias")
    buf, buf_pins, w_buf, h_buf = load(gds_dir, "ifbuf")
    if h_core != H or h_buf > H:
        raise SystemExit(f"macro: the core must be {H} um tall and the buffer no taller")

    # ---- placement ----
    x_gap1 = w_buf
    x_bias = x_gap1 + gap_width(GAP1)
    x_gap2 = x_bias + w_bias
    x_core = x_gap2 + gap_width(GAP2)
    W = x_core + w_core
    top = ly.create_cell("jeldix_macro")
    for cell, x in [(buf, 0.0), (bias, x_bias), (core, x_core)]:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), 0)))
    top.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, um(W), um(H)))

    # ---- gap 1: buffer east to bias west ----
    tracks1 = track_x(x_gap1, GAP1)
    for net, _ in GAP1:
        x, w = tracks1[net]
        a, b = one(buf_pins, net, "E", "the buffer"), one(bias_pins, net, "W", "the bias block")
        route(top, net, x, w, (a.layer, moved(a, 0.0)), (b.layer, moved(b, x_bias)))

    # ---- gap 2: bias east to core west ----
    tracks2 = track_x(x_gap2, GAP2)
    for net, _ in GAP2:
        x, w = tracks2[net]
        a, b = one(bias_pins, net, "E", "the bias block"), one(core_pins, net, "W", "the core")
        route(top, net, x, w, (a.layer, moved(a, x_bias)), (b.layer, moved(b, x_core)))

    # ---- ifb: core west pin to buffer east pin on TopMetal2, over the bias block ----
    a, b = one(core_pins, "ifb", "W", "the core"), one(buf_pins, "ifb", "E", "the buffer")
    if a.layer != "TopMetal2" or b.layer != "TopMetal2" or (a.y1, a.y2) != (b.y1, b.y2):
        raise SystemExit("macro: ifb's pins must face each other on TopMetal2 at one height")
    box(top, "TopMetal2", b.x1, a.y1, x_core + a.x2, a.y2)

    # ---- macro pins ----
    # supplies and enable at the edges of gap 1's tracks
    for net, edge in EDGE_PINS:
        x, w = tracks1[net]
        y_pin = one(buf_pins, net, "E", "the buffer")
        ya = 0.0 if edge == "S" else H
        box(top, "Metal2", x - w / 2, min(ya, y_pin.y1), x + w / 2, max(ya, y_pin.y2))
        y1, y2 = (0.0, PIN_LEN) if edge == "S" else (H - PIN_LEN, H)
        pin(top, "Metal2", net, x - w / 2, y1, x + w / 2, y2)
    # iref on the bias block's south edge, ifout on the buffer's west edge
    p = one(bias_pins, "iref", "S", "the bias block")
    pin(top, p.layer, "iref", *moved(p, x_bias))
    p = one(buf_pins, "ifout", "W", "the buffer")
    pin(top, p.layer, "ifout", *moved(p, 0.0))
    # the core's north and south pins: rf, lo, the spirals' nets and the ground mesh's vss
    for (net, edge), found in sorted(core_pins.items()):
        if edge in ("N", "S"):
            for p in found:
                pin(top, p.layer, net, *moved(p, x_core))
    return top, W


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    gds_dir, out = argv[1], argv[2]
    os.makedirs(out, exist_ok=True)
    top, W = draw_macro(gds_dir)
    write(top, os.path.join(out, "jeldix_macro.gds"))
    print(f"jeldix_macro: {W:.2f} x {H:.1f} um = {W * H / 1e6:.4f} mm2, {out}/jeldix_macro.gds")


if __name__ == "__main__":
    main(sys.argv)
