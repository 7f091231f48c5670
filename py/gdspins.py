#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# gdspins.py: a drawn cell's pins, read from its GDS
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/gdspins.py GDS [--cell NAME] [--count NET]"""
import argparse
import csv
import os
import sys
from collections import namedtuple

# pin shapes on datatype 2, their labels on datatype 25 (sg13g2.map)
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
          126: "TopMetal1", 134: "TopMetal2"}
PIN, TEXT = 2, 25
BOUNDARY = (4, 0)          # prBoundary 189/4, then 189/0
TOL = 0.001

Pin = namedtuple("Pin", "net layer edge pos x1 y1 x2 y2")


class PinError(Exception):
    pass


def edges(box, frame):
    """The cell edges that a pin box touches: N, S, E, W, or 'inside'."""
    x1, y1, x2, y2 = box
    fx1, fy1, fx2, fy2 = frame
    hit = [e for e, on in [("N", abs(y2 - fy2) < TOL), ("S", abs(y1 - fy1) < TOL),
                           ("E", abs(x2 - fx2) < TOL), ("W", abs(x1 - fx1) < TOL)] if on]
    return ",".join(hit) if hit else "inside"


def cell_frame(layout, cell):
    """The cell's boundary (prBoundary) where it has one, else the extent of its metal."""
    for datatype in BOUNDARY:
        b = cell.dbbox_per_layer(layout.layer(189, datatype))
        if not b.empty():
            return (b.left, b.bottom, b.right, b.top)
    b = None
    for number in METALS:
        for datatype in (0, PIN):
            m = cell.dbbox_per_layer(layout.layer(number, datatype))
            if not m.empty():
                b = m if b is None else b + m
    if b is None:
        raise PinError(f"cell {cell.name} has no metal")
    return (b.left, b.bottom, b.right, b.top)


def read_pins(path, cell_name=None):
    """Every labelled pin of the cell's top level, sorted by edge and position along it."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise PinError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise PinError(f"{path} is not a readable GDS: {err}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise PinError(f"{path} has no cell {cell_name}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise PinError(f"{path} has {len(tops)} top cells: name one with --cell")
        cell = layout.cell(tops[0])

    frame = cell_frame(layout, cell)
    pins = []
    for number, metal in METALS.items():
        boxes = [s.dbox for s in cell.shapes(layout.layer(number, PIN)).each() if s.is_box()]
        texts = [s.dtext for s in cell.shapes(layout.layer(number, TEXT)).each() if s.is_text()]
        texts += [s.dtext for s in cell.shapes(layout.layer(number, PIN)).each() if s.is_text()]
        used = set()
        for b in boxes:
            inside = [i for i, t in enumerate(texts) if b.contains(db.DPoint(t.x, t.y))]
            names = {texts[i].string for i in inside}
            if len(names) != 1:
                raise PinError(f"{metal} pin at ({b.left:.3f}, {b.bottom:.3f}) carries "
                               f"{len(names)} labels ({', '.join(sorted(names)) or 'none'})")
            used.update(inside)
            box = (b.left, b.bottom, b.right, b.top)
            edge = edges(box, frame)
            along_y = edge in ("E", "W")
            pos = (b.bottom + b.top) / 2 if along_y else (b.left + b.right) / 2
            pins.append(Pin(names.pop(), metal, edge, pos, *box))
        stray = [texts[i].string for i in range(len(texts)) if i not in used]
        if stray:
            raise PinError(f"{metal} labels off any pin shape: {', '.join(sorted(stray))}")
    if not pins:
        raise PinError(f"{path}: cell {cell.name} has no labelled pins")
    order = {"N": 0, "E": 1, "S": 2, "W": 3}
    return sorted(pins, key=lambda p: (order.get(p.edge.split(",")[0], 4), p.pos, p.net))


def main(argv=None):
    ap = argparse.ArgumentParser(description="List a drawn cell's pins from its GDS.")
    ap.add_argument("gds")
    ap.add_argument("--cell")
    ap.add_argument("--count", metavar="NET", help="print only how many pins NET has")
    args = ap.parse_args(argv)
    try:
        pins = read_pins(args.gds, args.cell)
    except PinError as err:
        print(f"gdspins: {err}", file=sys.stderr)
        return 1
    if args.count:
        n = sum(p.net == args.count for p in pins)
        if n == 0:
            print(f"gdspins: no pin of net {args.count}", file=sys.stderr)
            return 1
        print(n)
        return 0
    out = csv.writer(sys.stdout, lineterminator="\n")
    out.writerow(["net", "layer", "edge", "pos_um", "x1", "y1", "x2", "y2"])
    for p in pins:
        out.writerow([p.net, p.layer, p.edge] + [f"{v:.3f}" for v in (p.pos, p.x1, p.y1, p.x2, p.y2)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
