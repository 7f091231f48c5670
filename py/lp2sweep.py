#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# lp2sweep.py: the Lp2 sweep's conversion gain reduced to a table
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/lp2sweep.py RUN... --out FILE"""
import argparse
import glob
import math
import os
import re
import sys

BENCH = "lp2"
BAND = (6.0e9, 6.5e9, 7.0e9, 7.5e9, 8.0e9, 8.5e9)


class Refused(Exception):
    pass


# ---- reading one run ----------------------------------------------------------------------

def read_figures(path, names):
    """The 'name = number' lines of a log for the names asked, each at most once."""
    figs = {}
    with open(path, errors="replace") as f:
        for n, line in enumerate(f, 1):
            m = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if not m or m.group(1) not in names:
                continue
            name, text = m.groups()
            try:
                value = float(text)
            except ValueError:
                raise Refused(f"{path}:{n}: {name} is not a number: {text!r}")
            if not math.isfinite(value):
                raise Refused(f"{path}:{n}: {name} is not finite")
            if name in figs:
                raise Refused(f"{path}: {name} is given twice")
            figs[name] = value
    return figs


def at_values(args, key):
    """The values of --at KEY=V1,V2 in a command's arguments."""
    for i, a in enumerate(args[:-1]):
        if a == "--at" and args[i + 1].startswith(key + "="):
            try:
                return [float(v) for v in args[i + 1].split("=", 1)[1].split(",")]
            except ValueError:
                raise Refused(f"--at {args[i + 1]} does not parse")
    raise Refused(f"the command sets no --at {key}=")


def read_run(folder):
    """(command, status, lp2 in H, {(corner, frf): cg_db or None}, [why a point has no figure])."""
    for name in ("command", "status"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise Refused(f"{folder}: missing {name}")
    with open(os.path.join(folder, "command")) as f:
        command = f.read().strip()
    with open(os.path.join(folder, "status")) as f:
        text = f.read().strip()
    try:
        status = int(text)
    except ValueError:
        raise Refused(f"{folder}: status is not an exit code: {text!r}")
    args = command.split()
    if BENCH not in args or "--corner" not in args or args.index("--corner") + 1 >= len(args):
        raise Refused(f"{folder}: the command is no run of the {BENCH} bench with --corner")
    corners = args[args.index("--corner") + 1].split(",")
    lp2 = at_values(args, "lp2_swept")
    if len(lp2) != 1 or lp2[0] <= 0:
        raise Refused(f"{folder}: one positive lp2_swept a run, not {lp2}")
    lp2 = lp2[0]
    band = at_values(args, "frf")

    gains, why = {}, []
    for corner in corners:
        for frf in band:
            runs = [d for d in glob.glob(os.path.join(folder, "spec", BENCH, f"{corner}_*"))
                    if re.search(r"frf_([0-9.eE+]+)", d)
                    and abs(float(re.search(r"frf_([0-9.eE+]+)", d).group(1)) - frf) < 1e3]
            gains[(corner, frf)] = None
            if len(runs) != 1:
                why.append(f"{corner} {frf / 1e9:g} GHz: {len(runs)} run folders")
                continue
            post, log = os.path.join(runs[0], "post.log"), os.path.join(runs[0], "run.log")
            if not os.path.isfile(post) or not os.path.isfile(log):
                why.append(f"{corner} {frf / 1e9:g} GHz: no post.log or run.log")
                continue
            said = read_figures(log, {"lp2_nh"}).get("lp2_nh")
            if said is None or abs(said * 1e-9 - lp2) > 1e-6 * lp2:
                raise Refused(f"{log}: lp2_nh = {said} where {lp2 * 1e9:g} nH was asked")
            cg = read_figures(post, {"cg_db"}).get("cg_db")
            if cg is None:
                why.append(f"{corner} {frf / 1e9:g} GHz: no cg_db in {post}")
            gains[(corner, frf)] = cg
    return command, status, lp2, gains, why


# ---- the table ----------------------------------------------------------------------------

def weakest(gains, corner, band):
    """(gain, frf) of the band's weakest point at a corner, or None when a point is missing."""
    points = [(gains.get((corner, f)), f) for f in band]
    if any(g is None for g, _ in points):
        return None
    return min(points)


def reduce(runs):
    """Rows and the kept Lp2. Only values with a figure at every point and corner compete."""
    corners = sorted({c for _, _, _, gains, _ in runs for c, _ in gains})
    band = sorted({f for _, _, _, gains, _ in runs for _, f in gains})
    rows, worst = [], {}
    for _, _, lp2, gains, _ in sorted(runs, key=lambda r: r[2]):
        lows = []
        for corner in corners:
            low = weakest(gains, corner, band)
            rows.append((lp2, corner, [gains.get((corner, f)) for f in band], low))
            lows.append(low)
        if all(low is not None for low in lows):
            worst[lp2] = min(lows)
    kept = max(worst, key=lambda k: worst[k][0]) if worst else None
    return corners, band, rows, worst, kept


def table(folders):
    runs = [read_run(f) for f in folders]
    lp2s = [r[2] for r in runs]
    if len(set(lp2s)) != len(lp2s):
        raise Refused("two runs at the same Lp2")
    corners, band, rows, worst, kept = reduce(runs)
    head = "| Lp2 (nH) | corner | " + " | ".join(f"{f / 1e9:.1f} GHz" for f in band) + \
           " | weakest (dB) | at |"
    out = ["# Lp2 sweep", "",
           "Generated by `make lp2` (py/lp2sweep.py). Conversion gain (dB) of benches/lp2.sp, cg's run",
           "with jeldix_lines' Lp2 set, on the extracted core with its fingers merged and the budgeted",
           "leads of ip/leads.sp; lines, bias and buffer schematic.", "",
           head, "|" + "---|" * (len(band) + 4)]
    for lp2, corner, gains, low in rows:
        cells = " | ".join("no figure" if g is None else f"{g:.2f}" for g in gains)
        low_txt = "-" if low is None else f"{low[0]:.2f} | {low[1] / 1e9:.1f} GHz"
        out.append(f"| {lp2 * 1e9:.2f} | {corner} | {cells} | {low_txt}" +
                   (" | - |" if low is None else " |"))
    out += ["", "The band's weakest point over the corners, by Lp2:", "",
            "| Lp2 (nH) | weakest (dB) | where |", "|---|---|---|"]
    for lp2 in sorted(worst):
        corner = next(c for l2, c, _, low in rows if l2 == lp2 and low == worst[lp2])
        out.append(f"| {lp2 * 1e9:.2f} | {worst[lp2][0]:.2f} | {corner}, {worst[lp2][1] / 1e9:.1f} GHz |")
    out.append("")
    out.append(f"Kept: Lp2 = {kept * 1e9:.2f} nH." if kept is not None else
               "Kept: none (no Lp2 has a figure at every point).")
    ok = True
    out += ["", "## Runs", "", "| run | command | exit status | points without a figure |",
            "|---|---|---|---|"]
    for i, (folder, (command, status, _, _, why)) in enumerate(zip(folders, runs), 1):
        out.append(f"| {folder} | `{command}` | {status} | {'; '.join(why) or '-'} |")
        ok = ok and status == 0 and not why
    return "\n".join(out) + "\n", ok, kept


def main(argv=None):
    ap = argparse.ArgumentParser(description="Reduce the Lp2 sweep to a table.")
    ap.add_argument("runs", nargs="+")
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    try:
        for folder in args.runs:
            if not os.path.isdir(folder):
                raise Refused(f"missing run folder {folder}")
        text, ok, kept = table(args.runs)
    except Refused as err:
        print(f"lp2sweep: refused: {err}", file=sys.stderr)
        return 2
    with open(args.out, "w") as f:
        f.write(text)
    sys.stdout.write(text)
    if not ok:
        print(f"lp2sweep: a run failed or left a point without a figure ({args.out})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
