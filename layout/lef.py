#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# lef.py: a block's LEF abstract from its GDS
# ---------------------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/lef.py BLOCK.gds OUT.lef [--cell jeldix_core]"""
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "py"))
import gdspins  # noqa: E402

LAYERS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
          126: "TopMetal1", 134: "TopMetal2"}
METAL_DATATYPES = (0, 2, 22)       # drawing, pin, fill
BOUNDARY = (189, 4)

# pin kinds: inputs, outputs; the rest INOUT
DIRECTIONS = {"jeldix_core":  ({"rf", "lo", "en"}, {"ifb"}),
              "jeldix_bias":  ({"iref", "en"}, {"vgg1", "vgg2", "vbuf", "vbg"}),
              "jeldix_ifbuf": ({"ifb", "vbuf", "en"}, {"ifout"}),
              "jeldix_macro": ({"rf", "lo", "en", "iref"}, {"ifout"})}
USES = {"vss": "GROUND", "vdd": "POWER", "en": "SIGNAL"}


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def rects(region, dbu):
    """A Manhattan region as rectangles."""
    out = []
    for poly in region.decompose_trapezoids_to_region().each():
        box = poly.bbox()
        if db.Region(poly).area() != box.area():
            raise SystemExit("lef: a shape that is not Manhattan")
        out.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return out


def abstract(path, cell_name):
    """The LEF text of the cell: its boundary, its pins, and the rest of every used metal as OBS."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"lef: {path} has no cell {cell_name}")
    frame = db.Region(cell.shapes(layout.layer(*BOUNDARY)))
    if frame.count() != 1 or not frame.is_box():
        raise SystemExit(f"lef: {cell_name} has no single prBoundary box on 189/4")
    edge = frame.bbox()
    dbu = layout.dbu
    if edge.left != 0 or edge.bottom != 0:
        raise SystemExit("lef: the boundary does not start at the origin")
    try:
        pins = gdspins.read_pins(path, cell_name)
    except gdspins.PinError as err:
        raise SystemExit(f"lef: {err}")

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell_name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {um(edge.width() * dbu)} BY {um(edge.height() * dbu)} ;", "  SYMMETRY X Y ;"]

    # pins: every shape of a net a PORT of its one PIN
    nets = sorted({p.net for p in pins}, key=lambda n: (n in USES and USES[n] != "SIGNAL", n))
    if cell_name not in DIRECTIONS:
        raise SystemExit(f"lef: no pin directions for {cell_name}")
    inputs, outputs = DIRECTIONS[cell_name]
    for net in nets:
        direction = "INPUT" if net in inputs else "OUTPUT" if net in outputs else "INOUT"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;",
                  f"    USE {USES.get(net, 'ANALOG')} ;"]
        if USES.get(net) in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        for p in (p for p in pins if p.net == net):
            lines += ["    PORT", f"      LAYER {p.layer} ;",
                      f"        RECT {um(p.x1)} {um(p.y1)} {um(p.x2)} {um(p.y2)} ;", "    END"]
        lines.append(f"  END {net}")

    # obstructions: the whole boundary on every used metal, less that metal's pin shapes
    lines.append("  OBS")
    for number, name in LAYERS.items():
        used = db.Region()
        for datatype in METAL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is not None:
                used += db.Region(cell.begin_shapes_rec(index))
        if used.is_empty():
            continue
        if not used.bbox().inside(edge):
            raise SystemExit(f"lef: {name} reaches outside the boundary")
        holes = db.Region()
        for p in pins:
            if p.layer == name:
                holes.insert(db.Box(round(p.x1 / dbu), round(p.y1 / dbu),
                                    round(p.x2 / dbu), round(p.y2 / dbu)))
        lines.append(f"    LAYER {name} ;")
        for x1, y1, x2, y2 in rects(frame - holes, dbu):
            lines.append(f"      RECT {um(x1)} {um(y1)} {um(x2)} {um(y2)} ;")
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="a LEF abstract of a drawn block from its GDS")
    ap.add_argument("gds")
    ap.add_argument("lef")
    ap.add_argument("--cell", default="jeldix_core")
    args = ap.parse_args(argv)
    if not os.path.isfile(args.gds):
        raise SystemExit(f"lef: no layout {args.gds}")
    text = abstract(args.gds, args.cell)
    os.makedirs(os.path.dirname(os.path.abspath(args.lef)), exist_ok=True)
    with open(args.lef, "w") as f:
        f.write(text)
    print(f"lef: {args.lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
