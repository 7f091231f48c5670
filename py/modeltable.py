#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# modeltable.py: the datasheet's table of the model's figures
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/modeltable.py SPEC CONFIG --into doc/datasheet.md"""
import csv
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rowtable import corners_of  # noqa: E402

BEGIN, END = "<!-- modeltable: begin -->", "<!-- modeltable: end -->"
BAND = [6.0e9, 6.5e9, 7.0e9, 7.5e9, 8.0e9, 8.5e9]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# (header, model figure, transistors' figure or None, format)
COLUMNS = [
    ("LO at ifout, model / transistors (dBm)", "lo_ifout_model_dbm", "lo_ifout_tr_dbm", "{:.1f}"),
    ("supply power, model / transistors (mW)", "p_supply_model_mw", "p_supply_tr_mw", "{:.1f}"),
    ("wake-up, model / transistors (ns)", "t_wake_model_ns", "t_wake_tr_ns", "{:.0f}"),
    ("sleep current, model (uA)", "i_sleep_model_ua", None, "{:.3f}"),
]


class Refused(Exception):
    pass


def ghz_tag(f):
    return f"{f / 1e9:.1f}".replace(".", "g")


def read_printed(path):
    if not os.path.isfile(path):
        raise Refused(f"missing {path}")
    out = {}
    with open(path, errors="replace") as f:
        for line in f:
            m = VALUE.match(line)
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise Refused(f"{path}: {m.group(1)} = {m.group(2)!r} does not parse")
    return out


def fitted_points(path):
    """The RF points of the conversion fit, from the cv_res_<f> lines of model_params.csv."""
    if not os.path.isfile(path):
        raise Refused(f"missing {path}")
    with open(path, newline="") as f:
        names = [r.get("name", "") for r in csv.DictReader(f)]
    pts = [f for f in BAND if f"cv_res_{ghz_tag(f)}" in names]
    if not pts:
        raise Refused(f"{path}: no cv_res_<f> line names a fitted point")
    return pts


def transistor_band(path):
    """{corner: {frf: cg_db}} from signoff's values.csv (rows cg_band, where 'CORNER frf=F')."""
    if not os.path.isfile(path):
        raise Refused(f"missing {path}")
    band = {}
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            if r.get("row") != "cg_band":
                continue
            m = re.match(r"^(\w+) frf=([0-9.eE+]+)$", r.get("where", ""))
            try:
                band.setdefault(m.group(1), {})[float(m.group(2))] = float(r["value"])
            except (AttributeError, TypeError, ValueError):
                raise Refused(f"{path}: cg_band line {r!r} does not parse")
    return band


def need(vals, name, where):
    if name not in vals:
        raise Refused(f"{where}: no figure {name}")
    return vals[name]


def band_error(model, tr, points, where):
    """The largest-in-size model - transistors over the given band points, and where."""
    worst = None
    for f in points:
        if f not in tr:
            raise Refused(f"{where}: the transistors' cg at {f / 1e9:g} GHz is missing")
        d = need(model, f"cg_model_{ghz_tag(f)}_db", where) - tr[f]
        if worst is None or abs(d) > abs(worst[0]):
            worst = (d, f)
    if worst is None:
        raise Refused(f"{where}: no band point to compare")
    return worst


def table(folder, config):
    band = transistor_band(os.path.join(folder, "values.csv"))
    lines = []
    fitted_all = None
    for corner in corners_of(config):
        run = os.path.join(folder, "model", corner)
        where = f"model/{corner}"
        vals = read_printed(os.path.join(run, "command.log"))
        fitted = fitted_points(os.path.join(run, "model_params.csv"))
        fitted_all = fitted if fitted_all is None else fitted_all
        if fitted != fitted_all:
            raise Refused(f"{where}: fitted at other points than the first corner")
        if corner not in band:
            raise Refused(f"values.csv: no cg_band figure at {corner}")
        outside = [f for f in BAND if f not in fitted]
        if not outside:
            raise Refused(f"{where}: every band point was fitted, none is left to test")
        d, f = band_error(vals, band[corner], outside, where)
        d_in, f_in = band_error(vals, band[corner], fitted, where)
        cells = [corner,
                 f"{need(vals, 'cg_model_db', where):.2f} / {need(vals, 'cg_tr_db', where):.2f}",
                 f"{need(vals, 'cg_err_db', where):.2f}",
                 f"{d:+.2f} at {f / 1e9:g} GHz",
                 f"{d_in:+.2f} at {f_in / 1e9:g} GHz",
                 f"{need(vals, 'ip1db_dbm', where):.1f}",
                 f"{need(vals, 'iso_lo_rf_model_db', where):.1f}",
                 f"{need(vals, 'rl_rf_model_db', where):.1f}"]
        for _, m, t, fmt in COLUMNS:
            cell = fmt.format(need(vals, m, where))
            if t:
                cell += " / " + fmt.format(need(vals, t, where))
            cells.append(cell)
        lines.append("| " + " | ".join(cells) + " |")
    if not lines:
        raise Refused(f"{config}: no corner")
    outside = ", ".join(f"{f / 1e9:g}" for f in BAND if f not in fitted_all)
    inside = ", ".join(f"{f / 1e9:g}" for f in fitted_all)
    head = ["corner", "cg at 7.0 GHz, model / transistors (dB)", "cg_err (dB)",
            f"worst band error outside the fit ({outside} GHz), model - transistors (dB)",
            f"worst band error at the fitted points ({inside} GHz) (dB)",
            "input 1 dB compression, model (dBm)", "LO-to-RF isolation, model (dB)",
            "RF return loss, model (dB)"] + [c[0] for c in COLUMNS]
    return "\n".join(["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + lines)


def fill(path, text):
    if not os.path.isfile(path):
        raise Refused(f"missing {path}")
    with open(path) as f:
        doc = f.read()
    if doc.count(BEGIN) != 1 or doc.count(END) != 1 or doc.index(BEGIN) > doc.index(END):
        raise Refused(f"{path}: needs one '{BEGIN}' line before one '{END}' line")
    head, rest = doc.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + text + "\n" + END + tail


def main(argv):
    if len(argv) < 2:
        print("usage: modeltable.py SPEC_FOLDER CONFIG [--into FILE ...]", file=sys.stderr)
        return 2
    into = argv[argv.index("--into") + 1:] if "--into" in argv else []
    try:
        text = table(argv[0], argv[1])
        new = {p: fill(p, text) for p in into}
    except Refused as e:
        print(f"modeltable: refused: {e}", file=sys.stderr)
        return 1
    for p, doc in new.items():
        with open(p, "w") as f:
            f.write(doc)
    if not into:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
