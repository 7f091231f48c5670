#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# fill.py: the kit's density fill on the drawn core
# ---------------------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/fill.py DRAWN.gds FILLED.gds [--work DIR] [--floating OUT.gds]
                                   [--unfilled OUT.gds]"""
import argparse
import os
import subprocess
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
FILLER = os.path.join(KIT, "libs.tech", "klayout", "tech", "scripts", "filler.py")
BOUNDARY = (189, 4)
EDGE_SEAL = (39, 0)
FRAME = 5.0                        # um of EdgeSeal outside the boundary
FILL, KEEP_OUT = 22, 23
NO_METAL_FILL = (160, 0)           # the kit's NoMetFiller
METALS = (8, 10, 30, 50, 67, 126, 134)
FEOL = (1, 5)                      # Activ, GatPoly

# Keep-outs (datatype 23) are dropped because Magic reads them as shields over the wiring.
# The floating copy draws metal fill as drawn metal, since Magic's fill types shield too.


class FillError(Exception):
    pass


def top_cell(layout, path):
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise FillError(f"{path} has {len(tops)} top cells")
    return layout.cell(tops[0])


def boundary(layout, cell, path):
    region = db.Region(cell.shapes(layout.layer(*BOUNDARY)))
    if region.count() != 1 or not region.is_box():
        raise FillError(f"{path}: no single prBoundary box on {BOUNDARY[0]}/{BOUNDARY[1]}")
    return region.bbox()


def framed_copy(drawn, framed):
    """The drawn core with an EdgeSeal ring whose hole is exactly its boundary: the kit's filler
    fills only the holes of EdgeSeal."""
    layout = db.Layout()
    layout.read(drawn)
    cell = top_cell(layout, drawn)
    edge = boundary(layout, cell, drawn)
    grow = int(round(FRAME / layout.dbu))
    ring = db.Region(edge.enlarged(grow, grow)) - db.Region(edge)
    cell.shapes(layout.layer(*EDGE_SEAL)).insert(ring)
    layout.write(framed)


def run_filler(framed, filled, log):
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT),
               KLAYOUT_PATH=os.path.join(KIT, "libs.tech", "klayout"))
    command = ["klayout", "-n", "sg13g2", "-zz", "-r", FILLER, "-rd", f"output_file={filled}",
               framed]
    if not os.path.isfile(FILLER):
        raise FillError(f"the kit's filler is not at {FILLER}")
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
        except FileNotFoundError:
            raise FillError("no klayout on PATH (the kit's filler runs in KLayout)") from None
    if done.returncode != 0 or not os.path.isfile(filled):
        raise FillError(f"the kit's filler failed (exit {done.returncode}), see {log}")


def clear(layout, datatype, numbers=None):
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        if info.datatype == datatype and (numbers is None or info.layer in numbers):
            layout.clear_layer(index)


def finish(filled, out):
    """The filled copy without its frame and keep-outs, NoMetFiller over its boundary; every fill
    shape inside the boundary."""
    layout = db.Layout()
    layout.read(filled)
    cell = top_cell(layout, filled)
    edge = boundary(layout, cell, filled)
    clear(layout, EDGE_SEAL[1], (EDGE_SEAL[0],))
    clear(layout, KEEP_OUT)
    cell.shapes(layout.layer(*NO_METAL_FILL)).insert(edge)
    count = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != FILL:
            continue
        shapes = db.Region(cell.begin_shapes_rec(index))
        count += shapes.count()
        if not shapes.is_empty() and not shapes.bbox().inside(edge):
            raise FillError(f"fill on {info.layer}/{FILL} reaches outside the boundary")
    if count == 0:
        raise FillError(f"{filled} holds no fill")
    layout.write(out)
    return count


def floating_copy(filled, out):
    """The filled core with its metal fill on the drawing layers, without Activ and GatPoly fill
    (for extraction only)."""
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout = db.Layout()
    layout.read(filled)
    clear(layout, FILL, FEOL)
    for number in METALS:
        index = layout.find_layer(number, FILL)
        if index is not None:
            layout.move_layer(index, layout.layer(number, 0))
    layout.write(out)


def unfilled_copy(drawn, out):
    """The drawn core without keep-outs and without fill (for comparisons)."""
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout = db.Layout()
    layout.read(drawn)
    clear(layout, KEEP_OUT)
    layout.write(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description="the kit's fill on a drawn cell")
    ap.add_argument("drawn")
    ap.add_argument("out")
    ap.add_argument("--work", default=None, help="folder for the framed copy (default: beside out)")
    ap.add_argument("--floating", default=None, help="also write the metal fill as drawn metal")
    ap.add_argument("--unfilled", default=None, help="also write the drawn core, unfilled")
    args = ap.parse_args(argv)
    work = args.work or os.path.join(os.path.dirname(os.path.abspath(args.out)), "fill")
    os.makedirs(work, exist_ok=True)
    framed = os.path.join(work, "framed.gds")
    filled = os.path.join(work, "filled.gds")
    try:
        if not os.path.isfile(args.drawn):
            raise FillError(f"no layout {args.drawn}")
        if os.path.exists(filled):
            os.remove(filled)
        framed_copy(args.drawn, framed)
        run_filler(framed, filled, os.path.join(work, "filler.log"))
        count = finish(filled, args.out)
        if args.floating:
            floating_copy(args.out, args.floating)
        if args.unfilled:
            unfilled_copy(args.drawn, args.unfilled)
    except FillError as err:
        print(f"fill: {err}", file=sys.stderr)
        return 1
    print(f"fill: {count} fill shapes, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
