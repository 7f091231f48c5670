#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# rowtable.py: table of every sign-off row at each corner
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/rowtable.py SPEC CONFIG --into README.md doc/datasheet.md"""
import csv
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import config_of  # noqa: E402

BEGIN, END = "<!-- rowtable: begin -->", "<!-- rowtable: end -->"
LAYOUT = "the bounding box of "
WHERE = re.compile(r"^(\w+)(?: frf=([0-9.eE+]+))?(?: sample (\d+))?$")
# source of each bench's figures
SOURCE = {"model": "model, fitted at the corner from block benches on the extracted blocks"}
SHORT = {"jeldix_core": "core", "jeldix_bias": "bias", "jeldix_ifbuf": "buffer"}


def fail(msg):
    raise SystemExit(f"rowtable: {msg}")


def read_values(folder):
    path = os.path.join(folder, "values.csv")
    if not os.path.isfile(path):
        fail(f"missing {path}")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            fail(f"{path}: not a values file")
        out = []
        for r in reader:
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                fail(f"{path}: value {r['value']!r} of {r['row']} does not parse")
            m = WHERE.match(r["where"] or "")
            if m:
                out.append((r["row"], m.group(1), m.group(2), m.group(3), v, r["unit"]))
            elif (r["where"] or "").startswith(LAYOUT):
                # a drawn cell's own figure (its area): no corner
                out.append((r["row"], None, None, None, v, r["unit"], r["where"]))
            else:
                fail(f"{path}: where {r['where']!r} of {r['row']} does not parse")
    return out


def worse(row, a, b):
    """The worse of two figures of a row: the lower against a minimum, else the higher."""
    return min(a, b) if "min" in row else max(a, b)


def num(v):
    """Four significant figures; whole numbers from 10,000 up (an area in um2)."""
    return f"{v:.0f}" if abs(v) >= 1e4 else f"{v:.4g}"


def place(corner, frf, sample):
    parts = [corner]
    if frf:
        parts.append(f"{float(frf) / 1e9:g} GHz")
    if sample:
        parts.append(f"sample {sample}")
    return ", ".join(parts)


def corners_of(config):
    """The corners' names in the order of the configuration and its includes."""
    data = tomllib.loads(open(config).read())
    inc = data.get("include", [])
    names = [n for i in ([inc] if isinstance(inc, str) else inc) for n in corners_of(i)]
    return names + [c["name"] for c in data.get("corner", [])]


def table(folder, config):
    rows, drawn = config_of(config)
    values = read_values(folder)
    corners = corners_of(config)
    for name, corner, *_ in values:
        if name not in rows:
            fail(f"figure of {name!r}, which is no row of {config}")
        if corner is not None and corner not in corners:
            fail(f"figure of {name} at {corner!r}, which is no corner of {config}")
    named = [SHORT.get(c, c) for c in sorted(drawn, key=lambda c: list(SHORT).index(c) if c in SHORT else 9)]
    made = "extracted " + ", ".join(named) if named else "schematic"
    head = ["row", "limit"] + corners + ["worst", "where", "from"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, row in rows.items():
        mine = [v for v in values if v[0] == name]
        if not mine:
            fail(f"row {name} has no figure in {folder}/values.csv")
        unit = mine[0][5] or row.get("unit", "")
        lim = " and ".join(t for t in (f">= {row['min']:g}" if "min" in row else "",
                                       f"<= {row['max']:g}" if "max" in row else "") if t)
        lim = (f"{lim} {unit}" if lim else "no limit") + (" (stretch)" if row.get("stretch") else "")
        per, worst = {}, None
        for _, corner, frf, sample, v, *text in mine:
            if corner is not None:
                per[corner] = v if corner not in per else worse(row, per[corner], v)
            if worst is None or worse(row, worst[0], v) != worst[0]:
                worst = (v, text[1] if corner is None else place(corner, frf, sample))
        bench = row["figure"].split(".")[0]
        src = "layout" if all(c is None for _, c, *_ in mine) else SOURCE.get(bench, made)
        cells = [num(per[c]) if c in per else "-" for c in corners]
        lines.append("| " + " | ".join([name, lim] + cells +
                                       [f"{num(worst[0])} {unit}".strip(), worst[1], src]) + " |")
    return "\n".join(lines)


def fill(path, text):
    with open(path) as f:
        doc = f.read()
    if doc.count(BEGIN) != 1 or doc.count(END) != 1 or doc.index(BEGIN) > doc.index(END):
        fail(f"{path}: needs one '{BEGIN}' line before one '{END}' line")
    head, rest = doc.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + text + "\n" + END + tail


def main(argv):
    if len(argv) < 2:
        fail("usage: rowtable.py SPEC_FOLDER CONFIG [--into FILE ...]")
    folder, config = argv[0], argv[1]
    into = argv[argv.index("--into") + 1:] if "--into" in argv else []
    text = table(folder, config)
    new = {p: fill(p, text) for p in into}
    for p, doc in new.items():
        with open(p, "w") as f:
            f.write(doc)
    if not into:
        print(text)


if __name__ == "__main__":
    main(sys.argv[1:])
