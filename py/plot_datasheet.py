#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# plot_datasheet.py: the datasheet's plots from a sign-off run
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/plot_datasheet.py RUN DOC [PLOT ...]   (PLOT: sp_band wake model_band, default all)"""
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (7.0, 4.5)      # inches at 100 dpi: 700 x 450 px
DPI = 100
EN_RISE_S = 100e-9     # en rises at 100 ns in benches/wake_body.inc (Ven's pulse)
RUN_CMD = "signoff run signoff/jeldix.toml"

CAPTIONS = {
    "sp_band": "RF return loss (S11) and LO-to-RF isolation of Jeldix by .ac, LO port at DC bias, "
               "every corner; core, bias block and buffer extracted, the lines schematic. "
               "Run: {cmd} (folder {run}, bench sp).",
    "wake": "Wake-up of Jeldix at the worst corner ({corner}, t_wake {t_wake:.0f} ns): delivered "
            "supply current and the cells' RF and LO gate biases from en rising; core, bias block "
            "and buffer extracted, the lines schematic. Run: {cmd} (folder {run}, bench wake).",
    "model_band": "Verilog-A model of Jeldix against the transistors: the model's conversion "
                  "gain (lines; model) over the cg_band points of the transistor benches "
                  "(markers; extracted blocks), and the model's Pout against Pin at RF 7.0 GHz "
                  "with its 1 dB point (model). Run: {cmd} (folder {run}, benches model and cg).",
}


class Refused(Exception):
    """An input is missing or garbled: no plot."""


# ---------------------------------------------------------------- loaders

def read_values(path):
    """Rows of values.csv as dicts with a float 'value'."""
    if not os.path.isfile(path):
        raise Refused(f"missing {path} (is this a signoff run folder?)")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        need = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            raise Refused(f"{path}: the header must name row, where, value, unit")
        rows = []
        for n, r in enumerate(reader, 2):
            if None in r or any(r[k] is None for k in need):
                raise Refused(f"{path}:{n}: wrong number of fields")
            try:
                r["value"] = float(r["value"])
            except ValueError:
                raise Refused(f"{path}:{n}: value is not a number: {r['value']!r}")
            if not math.isfinite(r["value"]):
                raise Refused(f"{path}:{n}: value is not finite")
            rows.append(r)
    if not rows:
        raise Refused(f"{path}: no figures")
    return rows


def by_corner(rows, row):
    """{corner: value} of a row without frequency or sample (where = the corner alone)."""
    out = {}
    for r in rows:
        if r["row"] == row and re.fullmatch(r"\S+", r["where"]):
            out[r["where"]] = r["value"]
    return out


def band_points(rows, row="cg_band"):
    """{corner: [(frf_hz, value), ...]} of a row at frf=..., sorted by frequency."""
    out = {}
    for r in rows:
        m = re.fullmatch(r"(\S+) frf=([0-9.eE+]+)", r["where"])
        if r["row"] == row and m:
            out.setdefault(m.group(1), []).append((float(m.group(2)), r["value"]))
    return {c: sorted(p) for c, p in out.items()}


def worst_corner(values, largest=True):
    """The corner with the largest (or smallest) value of {corner: value}."""
    if not values:
        raise Refused("no corner to pick the worst from")
    pick = max if largest else min
    return pick(sorted(values), key=lambda c: values[c])


def read_table(path, columns, sep=None):
    """Columns of a whitespace (wrdata) or comma-separated table with a header naming them."""
    if not os.path.isfile(path):
        raise Refused(f"missing {path}")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if not lines:
        raise Refused(f"empty file {path}")
    split = (lambda s: [p.strip() for p in s.split(",")]) if sep == "," else str.split
    names = split(lines[0])
    for c in columns:
        if c not in names:
            raise Refused(f"{path}: no column {c!r} in the header {names}")
    data = {c: [] for c in columns}
    for n, line in enumerate(lines[1:], 2):
        parts = split(line)
        if len(parts) != len(names):
            raise Refused(f"{path}:{n}: {len(parts)} fields where the header names {len(names)}")
        for c in columns:
            try:
                v = float(parts[names.index(c)])
            except ValueError:
                raise Refused(f"{path}:{n}: unparsed value {parts[names.index(c)]!r}")
            if not math.isfinite(v):
                raise Refused(f"{path}:{n}: NaN or infinite value")
            data[c].append(v)
    if len(data[columns[0]]) < 2:
        raise Refused(f"{path}: fewer than two points")
    x = data[columns[0]]
    if any(b <= a for a, b in zip(x, x[1:])):
        raise Refused(f"{path}: {columns[0]} is not strictly increasing")
    return data


def corner_runs(spec, bench, corners):
    """{corner: folder} of a bench's runs at the corners that values.csv names for its row."""
    if not corners:
        raise Refused(f"{spec}/values.csv: no figure of the {bench} bench at any corner")
    runs = {}
    for corner in sorted(corners):
        d = os.path.join(spec, bench, corner)
        if not os.path.isdir(d):
            raise Refused(f"missing {d}: values.csv has a {bench} figure at {corner}")
        runs[corner] = d
    return runs


# ---------------------------------------------------------------- plots

def run_command(run):
    """The command that made the folder: a sign-off run leaves report.json, signoff sim does not."""
    if os.path.isfile(os.path.join(run, "report.json")):
        return RUN_CMD
    return "signoff sim, not a sign-off run"


def caption(fig, name, **kw):
    text = CAPTIONS[name].format(cmd=run_command(kw["run"]), **kw)
    fig.text(0.01, 0.01, text, fontsize=6, wrap=True, va="bottom")
    return text


def plot_sp_band(run, docs):
    spec = os.path.join(run, "spec")
    rows = read_values(os.path.join(spec, "values.csv"))
    runs = corner_runs(spec, "sp", by_corner(rows, "rl_rf"))
    curves = {}
    for corner, d in runs.items():
        s11 = read_table(os.path.join(d, "sp_s11.txt"), ["frequency", "rl"])
        iso = read_table(os.path.join(d, "sp_iso.txt"), ["frequency", "iso"])
        curves[corner] = (s11, iso)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner, (s11, iso) in curves.items():
        a1.plot([f / 1e9 for f in s11["frequency"]], [-v for v in s11["rl"]], label=corner)
        a2.plot([f / 1e9 for f in iso["frequency"]], iso["iso"], label=corner)
    a1.plot([6.0, 8.5], [-8, -8], "k--", lw=0.8)
    a1.text(6.05, -7.3, "row: S11 <= -8 dB, 6.0-8.5 GHz", fontsize=7)
    a1.set_xlabel("RF (GHz)")
    a1.set_ylabel("S11 (dB)")
    a2.plot([5.35, 7.85], [20, 20], "k--", lw=0.8)
    a2.text(5.4, 21, "row: >= 20 dB, 5.35-7.85 GHz", fontsize=7)
    a2.set_xlabel("LO (GHz)")
    a2.set_ylabel("LO-to-RF isolation (dB)")
    for a in (a1, a2):
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    fig.suptitle("Jeldix S11 and LO-to-RF isolation (extracted blocks)", fontsize=9)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    text = caption(fig, "sp_band", run=run)
    return save(fig, docs, "sp_band.png", text)


def plot_wake(run, docs):
    spec = os.path.join(run, "spec")
    rows = read_values(os.path.join(spec, "values.csv"))
    t_wake = by_corner(rows, "t_wake")
    if not t_wake:
        raise Refused(f"{spec}/values.csv: no t_wake figure")
    corner = worst_corner(t_wake, largest=True)
    corner_runs(spec, "wake", [corner])
    path = os.path.join(spec, "wake", corner, "wake_wave.txt")
    cols = ["time", "i(vam_vdd)"] + [f"v(xdut.g{g}_{k})" for g in (1, 2) for k in (1, 2, 3)]
    w = read_table(path, cols)
    t_ns = [(t - EN_RISE_S) * 1e9 for t in w["time"]]
    keep = [i for i, t in enumerate(t_ns) if -50 <= t <= 1000]
    if not keep:
        raise Refused(f"{path}: no samples from 50 ns before en rises to 1 us after")
    tt = [t_ns[i] for i in keep]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    a1.plot(tt, [w["i(vam_vdd)"][i] * 1e3 for i in keep], "k")
    a1.set_ylabel("supply current (mA)")
    for g, style in ((1, "-"), (2, "--")):
        for k in (1, 2, 3):
            v = w[f"v(xdut.g{g}_{k})"]
            a2.plot(tt, [v[i] for i in keep], ls=style, label=f"g{g}_{k}")
    a2.set_ylabel("gate bias (V)")
    a2.set_xlabel("time from en rising (ns)")
    a2.legend(fontsize=7, ncol=6, loc="lower right")
    for a in (a1, a2):
        a.axvline(t_wake[corner], color="r", lw=0.8)
        a.grid(alpha=0.3)
    a1.text(t_wake[corner] + 10, a1.get_ylim()[0] * 0.9 + a1.get_ylim()[1] * 0.1,
            f"t_wake {t_wake[corner]:.0f} ns (2 % of settled)", fontsize=7, color="r")
    fig.suptitle(f"Jeldix wake-up at {corner}, the worst corner (extracted blocks)", fontsize=9)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    text = caption(fig, "wake", run=run, corner=corner, t_wake=t_wake[corner])
    return save(fig, docs, "wake.png", text)


def plot_model_band(run, docs):
    spec = os.path.join(run, "spec")
    rows = read_values(os.path.join(spec, "values.csv"))
    points = band_points(rows, "cg_band")
    if not points:
        raise Refused(f"{spec}/values.csv: no cg_band figures")
    ip1 = by_corner(rows, "ip1db_model")
    runs = corner_runs(spec, "model", by_corner(rows, "model_cg_err"))
    bands, p1db = {}, {}
    for corner, d in runs.items():
        bands[corner] = read_table(os.path.join(d, "model_band.csv"), ["frf_hz", "cg_model_db"],
                                   sep=",")
        p1db[corner] = read_table(os.path.join(d, "model_p1db.csv"), ["prf_dbm", "pout_dbm"],
                                  sep=",")
        if corner not in ip1:
            raise Refused(f"{spec}/values.csv: no ip1db_model figure at {corner}")
    missing = sorted(set(points) - set(bands))
    if missing:
        raise Refused(f"{spec}/model: no model run at {', '.join(missing)}, where cg_band has points")
    fig, (a1, a2) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for n, corner in enumerate(sorted(bands)):
        color = f"C{n}"
        b = bands[corner]
        a1.plot([f / 1e9 for f in b["frf_hz"]], b["cg_model_db"], color=color, label=corner)
        if corner in points:
            a1.plot([p[0] / 1e9 for p in points[corner]], [p[1] for p in points[corner]], "o",
                    color=color, ms=4)
        p = p1db[corner]
        a2.plot(p["prf_dbm"], p["pout_dbm"], color=color, label=corner)
        x1 = ip1[corner]
        y1 = interp(p["prf_dbm"], p["pout_dbm"], x1)
        a2.plot([x1], [y1], "v", color=color, ms=6)
    a1.set_xlabel("RF (GHz), LO 650 MHz below")
    a1.set_ylabel("conversion gain (dB)")
    a1.set_title("model (lines), transistors (markers)", fontsize=8)
    a2.set_xlabel("available RF power (dBm), 7.0 GHz")
    a2.set_ylabel("IF power into 50 ohm (dBm)")
    a2.set_title("model; markers: input 1 dB point", fontsize=8)
    for a in (a1, a2):
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    fig.suptitle("Jeldix model against transistors", fontsize=9)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    text = caption(fig, "model_band", run=run)
    return save(fig, docs, "model_band.png", text)


def interp(xs, ys, x):
    """Linear interpolation of y at x inside xs (strictly increasing); refuses outside."""
    if not xs[0] <= x <= xs[-1]:
        raise Refused(f"the 1 dB point {x:.3g} dBm lies outside the swept power {xs[0]:.3g}.."
                      f"{xs[-1]:.3g} dBm")
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def save(fig, docs, name, text):
    path = os.path.join(docs, name)
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}: {text}")
    return path


PLOTS = {"sp_band": plot_sp_band, "wake": plot_wake, "model_band": plot_model_band}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or any(a not in PLOTS for a in argv[2:]):
        print(f"usage: plot_datasheet.py RUN DOCS [{' '.join(PLOTS)}]", file=sys.stderr)
        return 2
    run, docs = argv[0], argv[1]
    try:
        if not os.path.isdir(os.path.join(run, "spec")):
            raise Refused(f"no sign-off run in {run} (run: {RUN_CMD})")
        for name in argv[2:] or list(PLOTS):
            PLOTS[name](run, docs)
    except Refused as e:
        print(f"plot_datasheet: refused: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
