#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# cgtable.py: conversion-gain table of a cg run
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/cgtable.py build/signoff/jeldix.sim.cg/spec [signoff/jeldix.toml]"""
import csv
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import config_of  # noqa: E402


def table(folder):
    path = os.path.join(folder, "values.csv")
    if not os.path.isfile(path):
        raise SystemExit(f"cgtable: missing {path}")
    gain, power = {}, {}
    with open(path, newline="") as f:
        for row in csv.DictReader(f):
            m = re.search(r"^(\S+) frf=([0-9.eE+]+)$", row.get("where", ""))
            if not m or row["row"] not in ("cg_band", "p_supply"):
                continue
            key = (m.group(1), float(m.group(2)))
            try:
                val = float(row["value"])
            except ValueError:
                raise SystemExit(f"cgtable: {path}: value {row['value']!r} of {row['row']} does not parse")
            (gain if row["row"] == "cg_band" else power)[key] = (val, row["netlist"])
    if not gain:
        raise SystemExit(f"cgtable: {path} holds no cg_band figure")
    lines = ["| corner | RF (GHz) | LO (GHz) | conversion gain (dB) | supply power (mW) | netlist |",
             "|---|---|---|---|---|---|"]
    for (corner, frf), (g, net) in sorted(gain.items()):
        p = power.get((corner, frf))
        p_txt = f"{p[0]:.2f}" if p else "-"
        lines.append(f"| {corner} | {frf / 1e9:.2f} | {(frf - 650e6) / 1e9:.2f} | {g:.2f} | "
                     f"{p_txt} | {net} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/jeldix.sim.cg/spec"))
    if len(sys.argv) > 2:
        drawn = sorted(config_of(sys.argv[2])[1])
        print(f"\nFrom their extracted layout: {', '.join(drawn) or 'no block'}; the rest schematic.")
