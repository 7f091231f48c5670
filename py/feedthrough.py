#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# feedthrough.py: RF-to-IF feedthrough at the IF frequency
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/feedthrough.py post [FOLDER]
       python3 py/feedthrough.py table RUN... --frf HZ --flo HZ --out FILE"""
import glob
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ifpower  # noqa: E402
import runlog  # noqa: E402

BENCH = "feedthrough"


class Refused(Exception):
    """The run or the table gives no figure."""


def other_products(k_rf, k_lo, orders=ifpower.RF_ORDERS):
    """(m, n) other than (0, +-1) with |m k_lo + n k_rf| == k_rf, for |n| <= orders."""
    found = []
    m_max = (k_rf + orders * k_rf) // k_lo + 1
    for n in range(-orders, orders + 1):
        for m in range(-m_max, m_max + 1):
            if (m, abs(n)) == (0, 1):
                continue
            if abs(m * k_lo + n * k_rf) == k_rf:
                found.append((m, n))
    return found


def analyse(meta, names, cols):
    frf, flo = meta["frf"], meta["flo"]
    if frf <= 0 or flo <= 0:
        raise Refused("frf and flo must be positive")
    t_start, t_stop = meta["t_start"], meta["t_stop"]
    if t_stop <= t_start:
        raise Refused("t_stop must be after t_start")
    fbin = 1.0 / (t_stop - t_start)
    bins = {}
    for name, f in (("frf", frf), ("flo", flo)):
        k = f / fbin
        if abs(k - round(k)) > 1e-6:
            raise Refused(f"{name} = {f:.6g} Hz is not on a {fbin:.6g} Hz bin: record not coherent")
        bins[name] = int(round(k))
    clash = other_products(bins["frf"], bins["flo"])
    if clash:
        m, n = clash[0]
        raise Refused(f"the RF bin is also the product {m} x LO {n:+d} x RF: the line there is "
                      "not the direct path alone")
    if "v(pin_ifout)" not in cols:
        raise Refused("the waveform has no v(pin_ifout) column")
    try:
        x, _ = ifpower.take_record(cols["time"], cols["v(pin_ifout)"], t_start, t_stop)
    except ifpower.Refused as e:
        raise Refused(str(e))
    amp = ifpower.line_amplitudes(x)
    if max(bins.values()) >= len(amp):
        raise Refused("sampling too coarse for the LO")
    a_ft = amp[bins["frf"]]
    if not a_ft > 0:
        raise Refused("no line at the RF frequency in the record")
    on = ifpower.grid_bins(bins["flo"], bins["frf"], len(amp))
    off = np.flatnonzero(~on)
    worst = float(np.max(amp[off])) if len(off) else 0.0
    if worst > a_ft:
        k = int(off[np.argmax(amp[off])])
        raise Refused(f"a tone off the mixing grid at {k * fbin / 1e9:.4g} GHz stands "
                      f"{20 * math.log10(worst / a_ft):.1f} dB above the RF line: oscillation "
                      "suspected")
    p_ft = a_ft ** 2 / (2.0 * meta["rload"])
    p_lo = amp[bins["flo"]] ** 2 / (2.0 * meta["rload"])
    p_av = 1e-3 * 10 ** (meta["prf_dbm"] / 10.0)
    return {
        "ft_db": 10 * math.log10(p_ft / p_av),
        "ft_dbm": 10 * math.log10(p_ft / 1e-3),
        "lo_ifout_dbm": 10 * math.log10(p_lo / 1e-3) if p_lo > 0 else -300.0,
        "worst_offgrid_dbc": 20 * math.log10(worst / a_ft) if worst > 0 else -300.0,
        "frf_ghz": frf / 1e9,
        "flo_ghz": flo / 1e9,
    }


def main_post(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        res = analyse(*ifpower.read_run(folder))
    except (Refused, ifpower.Refused, runlog.Refused) as e:
        print(f"feedthrough: refused: {e}", file=sys.stderr)
        return 1
    for key in ("ft_db", "ft_dbm", "lo_ifout_dbm", "worst_offgrid_dbc", "frf_ghz", "flo_ghz"):
        print(f"{key} = {res[key]:.4f}")
    return 0


# ---- the table over the corners ----------------------------------------------------------------

def read_figures(path):
    """Every 'name = number' line of a post.log, each name once; a garbled value refuses."""
    figs = {}
    with open(path, errors="replace") as f:
        for n, line in enumerate(f, 1):
            if "=" not in line:
                continue
            name, val = (s.strip() for s in line.split("=", 1))
            if name not in ("ft_db", "ft_dbm", "lo_ifout_dbm", "worst_offgrid_dbc", "frf_ghz",
                            "flo_ghz"):
                continue
            try:
                v = float(val)
            except ValueError:
                raise Refused(f"{path}:{n}: {name} is not a number: {val!r}")
            if not math.isfinite(v):
                raise Refused(f"{path}:{n}: {name} is not finite")
            if name in figs:
                raise Refused(f"{path}: {name} is given twice")
            figs[name] = v
    return figs


def read_run(folder, frf, flo):
    """(command, status, corner, figures or None, why not) of one run folder."""
    for name in ("command", "status"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise Refused(f"{folder}: missing {name}")
    with open(os.path.join(folder, "command")) as f:
        command = f.read().strip()
    if not command:
        raise Refused(f"{folder}: empty command")
    with open(os.path.join(folder, "status")) as f:
        text = f.read().strip()
    try:
        status = int(text)
    except ValueError:
        raise Refused(f"{folder}: status is not an exit code: {text!r}")
    args = command.split()
    if "--corner" not in args or args.index("--corner") + 1 >= len(args):
        raise Refused(f"{folder}: the command names no --corner")
    corner = args[args.index("--corner") + 1]
    if "," in corner:
        raise Refused(f"{folder}: one corner a run, not {corner}")
    runs = sorted(glob.glob(os.path.join(folder, "spec", BENCH, f"{corner}*")))
    if len(runs) != 1:
        return command, status, corner, None, f"{len(runs)} run folders of the {BENCH} bench"
    log = os.path.join(runs[0], "post.log")
    if not os.path.isfile(log):
        return command, status, corner, None, f"no post.log in {runs[0]}"
    figs = read_figures(log)
    missing = [k for k in ("ft_db", "ft_dbm", "lo_ifout_dbm", "frf_ghz", "flo_ghz") if k not in figs]
    if missing:
        return command, status, corner, None, f"no {', '.join(missing)} in {log}"
    for key, want in (("frf_ghz", frf), ("flo_ghz", flo)):
        if abs(figs[key] * 1e9 - want) > 1e-6 * want:
            return command, status, corner, None, (f"{key} = {figs[key]:g} in {log}, where "
                                                   f"{want / 1e9:g} is asked")
    return command, status, corner, figs, ""


def table(folders, frf, flo):
    """(Markdown text, every run gave its figure)."""
    rows, cmds, ok = [], [], True
    for i, folder in enumerate(folders, 1):
        command, status, corner, figs, why = read_run(folder, frf, flo)
        cmds.append(f"| R{i} | `{command}` | {folder} | {status} |")
        if figs is None:
            ok = False
            rows.append(f"| {corner} | no figure | | | **the run gave no figure** ({why}) | R{i} |")
        else:
            rows.append(f"| {corner} | {figs['ft_db']:+.2f} | {figs['ft_dbm']:.2f} | "
                        f"{figs['lo_ifout_dbm']:.2f} | {'exit ' + str(status) if status else ''} | R{i} |")
        if status != 0:
            ok = False
    lines = [
        "# RF-to-IF feedthrough at the IF frequency",
        "",
        "Generated by `make feedthrough` (py/feedthrough.py table). The cg deck (benches/cg.sp,",
        f"benches/cg_body.inc) with the RF at {frf / 1e6:g} MHz, -30 dBm from 50 ohm, the LO on at "
        f"{flo / 1e9:g} GHz,",
        f"4 dBm (the LO that receives RF {(flo + frf) / 1e9:g} GHz), the IF into 50 ohm; the core from "
        "its extraction",
        "with each RF transistor's fingers merged (build/merged/jeldix_core.spice), lines, bias and",
        "buffer as schematics. Feedthrough gain: the line at the RF's own frequency at ifout, as",
        "power into 50 ohm, against the available RF power (py/feedthrough.py post).",
        "",
        "| corner | feedthrough gain (dB) | ifout at the RF frequency (dBm) | LO at ifout (dBm) | note | run |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        "## Runs",
        "",
        "| run | command | folder | exit status |",
        "|---|---|---|---|",
        *cmds,
    ]
    return "\n".join(lines) + "\n", ok


def main_table(argv):
    out, frf, flo, folders = None, None, None, []
    i = 0
    try:
        while i < len(argv):
            if argv[i] in ("--out", "--frf", "--flo") and i + 1 < len(argv):
                if argv[i] == "--out":
                    out = argv[i + 1]
                elif argv[i] == "--frf":
                    frf = float(argv[i + 1])
                else:
                    flo = float(argv[i + 1])
                i += 2
            else:
                folders.append(argv[i])
                i += 1
    except ValueError:
        print("feedthrough: --frf and --flo take a number in Hz", file=sys.stderr)
        return 2
    if not folders or out is None or frf is None or flo is None:
        print("usage: feedthrough.py table RUN... --frf HZ --flo HZ --out FILE", file=sys.stderr)
        return 2
    try:
        for folder in folders:
            if not os.path.isdir(folder):
                raise Refused(f"missing run folder {folder}")
        text, ok = table(folders, frf, flo)
    except Refused as e:
        print(f"feedthrough: refused: {e}", file=sys.stderr)
        return 1
    with open(out, "w") as f:
        f.write(text)
    sys.stdout.write(text)
    if not ok:
        print(f"feedthrough: a run failed or gave no figure ({out})", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "post":
        return main_post(argv[1:])
    if argv and argv[0] == "table":
        return main_table(argv[1:])
    print("usage: feedthrough.py post [FOLDER] | feedthrough.py table RUN... --frf HZ --flo HZ "
          "--out FILE", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
