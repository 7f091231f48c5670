#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# plot_cg.py: conversion gain against RF at each corner
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/plot_cg.py build/signoff/jeldix/spec doc/cg_band.png signoff/jeldix.toml"""
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import config_of  # noqa: E402


def main(folder, png, config):
    drawn = sorted(config_of(config)[1])
    path = os.path.join(folder, "values.csv")
    curves = {}
    with open(path, newline="") as f:
        for row in csv.DictReader(f):
            m = re.search(r"^(\S+) frf=([0-9.eE+]+)$", row["where"])
            if row["row"] == "cg_band" and m:
                curves.setdefault(m.group(1), []).append((float(m.group(2)) / 1e9, float(row["value"])))
    if not curves:
        raise SystemExit(f"plot_cg: no cg_band figures in {path}")
    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    for corner in sorted(curves):
        pts = sorted(curves[corner])
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", ms=3, label=corner)
    ax.axhline(-6, color="k", lw=0.8, ls="--")
    ax.plot([7.0], [-3.0], "kv", ms=6)
    ax.text(6.05, -5.6, "row: -6 dB every corner", fontsize=7)
    ax.text(7.08, -2.9, "row: -3 dB at 7 GHz, tt", fontsize=7)
    ax.set_xlabel("RF (GHz), LO 650 MHz below")
    ax.set_ylabel("conversion gain (dB)")
    made = f"extracted {', '.join(drawn)}, other blocks schematic" if drawn else "schematic"
    ax.set_title(f"Jeldix conversion gain, {made} (RF -30 dBm, LO 4 dBm)", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=5, loc="center")
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_cg.py SPEC_FOLDER PNG CONFIG")
    main(*sys.argv[1:4])
