#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# dr21.py: fingers against merged devices, a table
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/dr21.py FINGERS_CG FINGERS_SP MERGED_CG MERGED_SP

Each argument is a run's spec folder."""
import csv
import os
import re
import sys

FIGURES = [  # (label, row, where must match, unit)
    ("cg at 6.0 GHz", "cg_band", r"frf=6000000000\.0$", "dB"),
    ("cg at 7.0 GHz", "cg_band", r"frf=7000000000\.0$", "dB"),
    ("cg at 8.5 GHz", "cg_band", r"frf=8500000000\.0$", "dB"),
    ("rl_rf", "rl_rf", r"^tt$", "dB"),
    ("iso_lo_rf", "iso_lo_rf", r"^tt$", "dB"),
]


class Refused(Exception):
    pass


def read(folder):
    path = os.path.join(folder, "values.csv")
    if not os.path.isfile(path):
        raise Refused(f"missing {path}")
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or set(("row", "where", "value")) - set(rows[0]):
        raise Refused(f"{path}: not signoff's values table")
    out = []
    for r in rows:
        try:
            out.append((r["row"], r["where"], float(r["value"])))
        except (TypeError, ValueError):
            raise Refused(f"{path}: unreadable value {r.get('value')!r} for {r.get('row')}")
    return out


def pick(values, row, where, label):
    hits = [v for r, w, v in values if r == row and re.search(where, w)]
    if len(hits) != 1:
        raise Refused(f"{label}: {len(hits)} values for row {row} at {where}")
    return hits[0]


def table(fingers, merged, names):
    lines = ["| figure at tt | fingers (20 x 1 a device) | merged (1 x 20) | merged - fingers |",
             "|---|---|---|---|"]
    for label, row, where, unit in FIGURES:
        a = pick(fingers, row, where, label)
        b = pick(merged, row, where, label)
        lines.append(f"| {label} | {a:.2f} {unit} | {b:.2f} {unit} | {b - a:+.2f} {unit} |")
    lines.append("")
    lines.append("Runs: " + "; ".join(names) + ".")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-3], file=sys.stderr)
        return 2
    try:
        f = read(argv[0]) + read(argv[1])
        m = read(argv[2]) + read(argv[3])
        sys.stdout.write(table(f, m, argv))
    except Refused as e:
        print(f"dr21: refused: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
