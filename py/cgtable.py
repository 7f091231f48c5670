#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# cgtable.py: conversion-gain table of make run
# ---------------------------------------------------------------------------------------------
import csv
import os
import re
import sys

SHORT = {"jeldix_core": "core", "jeldix_bias": "bias", "jeldix_ifbuf": "buffer",
         "jeldix_leads": "leads", "jeldix_lines": "lines", "jeldix_macro": "macro"}


def blocks(run_folder):
    """Extracted and schematic cells of a run, from cells.spice"""
    path = os.path.join(run_folder, "cells.spice")
    if not os.path.isfile(path):
        raise SystemExit(f"cgtable: missing {path}")
    kind = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^\* (\w+)(, extracted by .*)?$", line.rstrip("\n"))
            if m and m.group(1) in SHORT:
                name = SHORT[m.group(1)]
                if m.group(2):
                    kind[name] = "extracted"
                else:
                    kind.setdefault(name, "schematic")
    extracted = [n for n, k in kind.items() if k == "extracted"]
    schematic = [n for n, k in kind.items() if k == "schematic"]
    if not extracted and not schematic:
        raise SystemExit(f"cgtable: {path} names no block")
    return ", ".join(extracted) or "-", ", ".join(schematic) or "-"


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
            key = (m.group(1), m.group(2))
            try:
                val = float(row["value"])
            except ValueError:
                raise SystemExit(f"cgtable: {path}: value {row['value']!r} of {row['row']} does not parse")
            (gain if row["row"] == "cg_band" else power)[key] = val
    if not gain:
        raise SystemExit(f"cgtable: {path} holds no cg_band figure")
    lines = ["| corner | RF (GHz) | LO (GHz) | conversion gain (dB) | supply power (mW) | extracted | schematic |",
             "|---|---|---|---|---|---|---|"]
    for (corner, frf), g in sorted(gain.items(), key=lambda kv: (kv[0][0], float(kv[0][1]))):
        p = power.get((corner, frf))
        p_txt = f"{p:.2f}" if p is not None else "-"
        drawn, rest = blocks(os.path.join(folder, "cg", f"{corner}_frf_{frf}"))
        f_rf = float(frf)
        lines.append(f"| {corner} | {f_rf / 1e9:.2f} | {(f_rf - 650e6) / 1e9:.2f} | {g:.2f} | "
                     f"{p_txt} | {drawn} | {rest} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/jeldix.sim.cg/spec"))
