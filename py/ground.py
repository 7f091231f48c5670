#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# ground.py: isolation and return loss against the ground lead
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/ground.py RUN... --config CONFIG --pins N --out FILE"""
import glob
import math
import os
import re
import sys
import tomllib

ROWS = {"iso": ("iso_lo_rf", "iso_lo_rf_db"), "rl": ("rl_rf", "rl_rf_db")}
LEAD_KEYS = ("lead_ph", "lead_ohm", "n_leads")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class Refused(Exception):
    """The input is garbled: no table."""


# ---- configuration ----------------------------------------------------------------------------

def read_config(path):
    """(corner names in order, {row: min}) of a configuration and its includes."""
    if not os.path.isfile(path):
        raise Refused(f"no configuration {path}")
    try:
        data = tomllib.loads(open(path).read())
    except tomllib.TOMLDecodeError as err:
        raise Refused(f"{path}: {err}") from None
    corners, mins = [], {}
    inc = data.get("include", [])
    for sub in [inc] if isinstance(inc, str) else inc:
        c, m = read_config(sub)
        corners += c
        mins.update(m)
    corners += [c["name"] for c in data.get("corner", [])]
    for spec in data.get("spec", []):
        if "min" in spec:
            mins[spec["name"]] = float(spec["min"])
    return corners, mins


# ---- one run folder ---------------------------------------------------------------------------

def read_text(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise Refused(f"{folder}: missing {name}")
    with open(path, errors="replace") as f:
        text = f.read().strip()
    if not text:
        raise Refused(f"{folder}: empty {name}")
    return text


def parse_command(folder, command):
    """(bench, corners, {key: value}) of a `signoff sim` command line."""
    args = command.split()
    if "sim" not in args or args.index("sim") + 2 >= len(args):
        raise Refused(f"{folder}: not a signoff sim command: {command!r}")
    bench = args[args.index("sim") + 2]
    if bench not in ("sp", "ground"):
        raise Refused(f"{folder}: bench {bench!r}, where sp or ground is read")
    corners, at, out = None, {}, None
    for i, arg in enumerate(args[:-1]):
        nxt = args[i + 1]
        if arg == "--corner":
            corners = nxt.split(",")
        elif arg == "--out":
            out = nxt
        elif arg == "--at":
            key, _, val = nxt.partition("=")
            if "," in val:
                raise Refused(f"{folder}: one value of {key} a run, not {val}")
            try:
                at[key] = float(val)
            except ValueError:
                raise Refused(f"{folder}: --at {nxt} is not a number") from None
    if not corners or not all(corners):
        raise Refused(f"{folder}: the command names no --corner")
    if out is None or os.path.normpath(out) != os.path.normpath(folder):
        raise Refused(f"{folder}: the command writes to {out}, not to this folder")
    if bench == "ground":
        missing = [k for k in LEAD_KEYS if k not in at]
        if missing:
            raise Refused(f"{folder}: the ground command sets no {', '.join(missing)}")
    elif any(k in at for k in LEAD_KEYS):
        raise Refused(f"{folder}: the sp command sets a lead")
    return bench, corners, at


def read_figures(path, names):
    """{name: value} of every 'name = number' line of a run log for the names asked."""
    figs = {}
    with open(path, errors="replace") as f:
        for n, line in enumerate(f, 1):
            m = FIGURE.match(line)
            if not m or m.group(1) not in names:
                continue
            name, text = m.groups()
            try:
                v = float(text)
            except ValueError:
                raise Refused(f"{path}:{n}: {name} is not a number: {text!r}") from None
            if not math.isfinite(v):
                raise Refused(f"{path}:{n}: {name} is not finite")
            if name in figs:
                raise Refused(f"{path}: {name} is given twice")
            figs[name] = v
    return figs


def read_corner(folder, bench, corner, at):
    """(figures or None, why not) of one corner of a run."""
    found = sorted(glob.glob(os.path.join(folder, "spec", bench, corner)) +
                   glob.glob(os.path.join(folder, "spec", bench, corner + "_*")))
    if len(found) != 1:
        return None, f"{len(found)} run folders at {corner}"
    sub = found[0]
    if not os.path.isfile(os.path.join(sub, "post.log")):
        return None, f"no post.log in {sub}: the run did not finish"
    if not os.path.isfile(os.path.join(sub, "run.log")):
        return None, f"no run.log in {sub}"
    names = [r[1] for r in ROWS.values()]
    if bench == "ground":
        names += ["vss_rise_mv", *LEAD_KEYS]
    figs = read_figures(os.path.join(sub, "run.log"), names)
    missing = [n for n in names if n not in figs]
    if missing:
        return None, f"no {', '.join(missing)} in {sub}/run.log"
    for key, want in at.items():
        if key in LEAD_KEYS and abs(figs[key] - want) > 1e-9 * max(1.0, abs(want)):
            return None, f"{key} = {figs[key]:g} in {sub}/run.log, where {want:g} is asked"
    return figs, ""


def read_run(folder):
    """One run: its command, status, lead (None for the ideal ground) and corners' figures."""
    if not os.path.isdir(folder):
        raise Refused(f"missing run folder {folder}")
    command = read_text(folder, "command")
    text = read_text(folder, "status")
    try:
        status = int(text)
    except ValueError:
        raise Refused(f"{folder}: status is not an exit code: {text!r}") from None
    bench, corners, at = parse_command(folder, command)
    lead = None
    if bench == "ground":
        lead = (at["lead_ph"], at["lead_ohm"], at["n_leads"])
    per = {c: read_corner(folder, bench, c, at) for c in corners}
    return {"folder": folder, "command": command, "status": status, "lead": lead, "per": per}


# ---- the table --------------------------------------------------------------------------------

def worst(values):
    """(value, corner) of the least figure; the first corner listed wins a tie."""
    best = None
    for corner, v in values:
        if best is None or v < best[0]:
            best = (v, corner)
    return best


def num(v):
    return f"{v:.2f}"


def place(w):
    return f"{num(w[0])} ({w[1]})" if w else "-"


def lead_name(lead):
    if lead is None:
        return "ideal"
    return f"{lead[0]:g} pH + {lead[1]:g} ohm"


def judge(runs, corners, mins, pins):
    """Table lines and the verdict"""
    leads = {}
    for i, run in enumerate(runs, 1):
        if run["lead"] in leads:
            raise Refused(f"{run['folder']}: a second run of {lead_name(run['lead'])}")
        if run["lead"] is not None and run["lead"][2] != pins:
            raise Refused(f"{run['folder']}: n_leads = {run['lead'][2]:g}, where the GDS has "
                          f"{pins} vss pins")
        leads[run["lead"]] = i
    ohms = {lead[1] for lead in leads if lead is not None}
    if len(ohms) > 1:
        raise Refused(f"leads of several resistances ({', '.join(f'{o:g}' for o in sorted(ohms))} "
                      "ohm): one a table")
    if not ohms:
        raise Refused("no ground run")

    lines, undecided = [], []
    for lead in sorted(leads, key=lambda k: -1.0 if k is None else k[0]):
        i = leads[lead]
        run = runs[i - 1]
        if run["status"] != 0:
            undecided.append(f"run R{i} exited {run['status']}")
        cells, iso, rl = {}, [], []
        for c in corners:
            figs, why = run["per"].get(c, (None, "corner not run"))
            cells[c] = figs if figs is not None else why
            if figs is None:
                undecided.append(f"{lead_name(lead)} gave no figure at {c} ({why})")
                continue
            iso.append((c, figs[ROWS["iso"][1]]))
            rl.append((c, figs[ROWS["rl"][1]]))
        extra = [c for c in run["per"] if c not in corners]
        if extra:
            raise Refused(f"{run['folder']}: corner {extra[0]} is not in the configuration")
        complete = len(iso) == len(corners) and run["status"] == 0
        w_iso, w_rl = worst(iso), worst(rl)
        holds = None
        if complete:
            holds = w_iso[0] >= mins[ROWS["iso"][0]] and w_rl[0] >= mins[ROWS["rl"][0]]
        lines.append((lead, i, cells, w_iso, w_rl, holds))

    tested = [ln for ln in lines if ln[0] is not None]
    ohm = tested[0][0][1]
    count = f"{pins} vss pin" + ("s" if pins != 1 else "")
    if undecided:
        more = f"; {len(undecided) - 3} more below" if len(undecided) > 3 else ""
        return lines, "undecided: " + "; ".join(undecided[:3]) + more
    largest, broke = None, False
    for ln in tested:
        if not ln[5]:
            broke = True
        elif not broke:
            largest = ln[0][0]
    again = [ln[0][0] for ln in tested if broke and ln[5] and largest is not None
             and ln[0][0] > largest]
    if largest is None:
        text = (f"none: both rows do not hold at every corner even at {tested[0][0][0]:g} pH + "
                f"{ohm:g} ohm a pin")
    elif not broke:
        text = (f"{largest:g} pH + {ohm:g} ohm a pin or more ({count}): every lead run holds "
                "both rows, up to the largest")
    else:
        text = f"{largest:g} pH + {ohm:g} ohm a pin ({count})"
    if again:
        text += f"; a larger lead holds again ({', '.join(f'{v:g} pH' for v in again)})"
    return lines, text


def table(runs, corners, mins, pins):
    """(Markdown text, every run gave every figure)."""
    lines, verdict = judge(runs, corners, mins, pins)
    iso_min, rl_min = mins[ROWS["iso"][0]], mins[ROWS["rl"][0]]
    ok = not verdict.startswith("undecided")

    def grid(key):
        out = ["| lead a pin | " + " | ".join(corners) + " | worst | run |",
               "|---|" + "---|" * (len(corners) + 2)]
        for lead, i, cells, w_iso, w_rl, _ in lines:
            w = w_iso if key == "iso" else w_rl
            vals = [num(cells[c][ROWS[key][1]]) if isinstance(cells[c], dict) else "no figure"
                    for c in corners]
            out.append(f"| {lead_name(lead)} | " + " | ".join(vals) + f" | {place(w)} | R{i} |")
        return out

    summary = ["| lead a pin | as one lead | worst iso_lo_rf (dB) | worst rl_rf (dB) | "
               "largest vss rise (mV) | both rows |",
               "|---|---|---|---|---|---|"]
    for lead, i, cells, w_iso, w_rl, holds in lines:
        one = "ideal" if lead is None else f"{lead[0] / pins:g} pH + {lead[1] / pins:g} ohm"
        rise = [cells[c]["vss_rise_mv"] for c in corners
                if isinstance(cells[c], dict) and "vss_rise_mv" in cells[c]]
        state = {True: "hold", False: "**fail**", None: "undecided"}[holds]
        summary.append(f"| {lead_name(lead)} | {one} | {place(w_iso)} | {place(w_rl)} | "
                       f"{f'{max(rise):.1f}' if rise else '-'} | {state} |")

    cmds = ["| run | command | exit status |", "|---|---|---|"]
    for i, run in enumerate(runs, 1):
        cmds.append(f"| R{i} | `{run['command']}` | {run['status']} |")
    why = []
    for lead, i, cells, *_ in lines:
        for c in corners:
            if not isinstance(cells[c], dict):
                why.append(f"- {lead_name(lead)} at {c}: {cells[c]}")

    text = [
        "# LO-to-RF isolation and RF return loss against the ground lead",
        "",
        "Generated by `make ground` (py/ground.py). The sp measurement (benches/sp_body.inc) on the",
        "extracted core with its fingers merged (build/merged/jeldix_core.spice), lines, bias and",
        "buffer as schematics. The macro's vss reaches the ideal ground through one series L + R",
        f"lead per vss pin of the drawn core, N = {pins} here (benches/ground.sp). The core's vss is",
        "one ideal node in a capacitance-only extraction, so the N leads act as one lead of L/N and",
        "R/N. The ground mesh's impedance and the leads' mutual inductance are not simulated. The",
        "line 'ideal' is benches/sp.sp, vss on the ideal ground, as the rows are signed off.",
        "",
        f"Largest ground lead for which iso_lo_rf >= {iso_min:g} dB and rl_rf >= {rl_min:g} dB hold "
        f"at every corner: **{verdict}**.",
        "",
        "The worst corner of each lead, and the DC rise of the macro's vss from its own current:",
        "",
        *summary,
        "",
        "LO-to-RF isolation iso_lo_rf (dB, worst over 5.35-7.85 GHz) at each corner:",
        "",
        *grid("iso"),
        "",
        "RF return loss rl_rf (dB, worst over 6.0-8.5 GHz) at each corner:",
        "",
        *grid("rl"),
        "",
        "Each run's command and exit status:",
        "",
        *cmds,
    ]
    if why:
        text += ["", "Leads and corners that gave no figure:", "", *why]
    return "\n".join(text) + "\n", ok


# A run that failed or gave no figure: the table is written, and the exit status is 1
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folders, opts = [], {}
    i = 0
    while i < len(argv):
        if argv[i] in ("--config", "--pins", "--out"):
            if i + 1 >= len(argv):
                folders = []
                break
            opts[argv[i]] = argv[i + 1]
            i += 2
        else:
            folders.append(argv[i])
            i += 1
    if not folders or len(opts) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        pins = int(opts["--pins"])
        if pins < 1:
            raise ValueError
    except ValueError:
        print(f"ground: --pins takes a whole number of vss pins, not {opts['--pins']!r}",
              file=sys.stderr)
        return 2
    try:
        corners, mins = read_config(opts["--config"])
        for key in ROWS.values():
            if key[0] not in mins:
                raise Refused(f"{opts['--config']} has no minimum of the row {key[0]}")
        runs = [read_run(f) for f in folders]
        text, ok = table(runs, corners, mins, pins)
    except Refused as err:
        print(f"ground: refused: {err}", file=sys.stderr)
        return 1
    with open(opts["--out"], "w") as f:
        f.write(text)
    sys.stdout.write(text)
    if not ok:
        print(f"ground: a run failed or gave no figure ({opts['--out']})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
