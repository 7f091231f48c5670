#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# crossings.py: table of the crossings runs
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/crossings.py RUN... > doc/crossings.md"""
import csv
import os
import re
import sys
import tomllib

DIAG = ["vds2_min_v", "iref_pin_v", "iref_compliance_v", "iref_ua"]


def fail(msg):
    raise SystemExit(f"crossings: {msg}")


def read(path):
    if not os.path.isfile(path):
        fail(f"missing {path}")
    with open(path, errors="replace") as f:
        return f.read()


def config_of(config):
    """Rows and drawn cells of a configuration"""
    try:
        data = tomllib.loads(read(config))
    except tomllib.TOMLDecodeError as e:
        fail(f"{config}: {e}")
    rows, drawn = {}, set()
    for inc in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        more, more_drawn = config_of(inc)
        rows.update(more)
        drawn |= more_drawn
    rows.update({r["name"]: r for r in data.get("spec", [])})
    drawn |= {c["name"] for c in data.get("cell", []) if c.get("layout")}
    return rows, drawn


def verdict(row, where, value):
    """The limit's text and what the figure does against it, at this corner and point."""
    lim = " and ".join(t for t in (f">= {row['min']:g}" if "min" in row else "",
                                   f"<= {row['max']:g}" if "max" in row else "") if t)
    if row.get("stretch"):
        return lim, "stretch row: printed only"
    corners = row.get("corners")
    if corners and where.split()[0] not in corners:
        return lim, f"not held here: the row holds at {', '.join(corners)} only"
    ok = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    return lim, "meets" if ok else "**misses**"


def applies(row, bench, where):
    """A row of this bench, at this point of its frf sweep, without mismatch samples."""
    if row["figure"].split(".")[0] != bench or row.get("samples"):
        return False
    frf = re.search(r"\bfrf=([0-9.eE+]+)", where)
    at = row.get("at", {}).get("frf")
    if at is None or frf is None:
        return True
    return float(frf.group(1)) in [float(x) for x in (at if isinstance(at, list) else [at])]


def diagnostics(folder):
    text = read(os.path.join(folder, "run.log"))
    out = {}
    for name in DIAG:
        m = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        try:
            out[name] = f"{float(m[-1]):.4g}" if m else "-"
        except ValueError:
            fail(f"{folder}/run.log: {name} = {m[-1]!r} does not parse")
    return out


def run_table(folder):
    command = read(os.path.join(folder, "command")).strip()
    status = read(os.path.join(folder, "status")).strip()
    words = command.split()
    if "sim" not in words or words.index("sim") + 1 >= len(words) or not status.lstrip("-").isdigit():
        fail(f"{folder}: command or status does not parse")
    rows, drawn = config_of(words[words.index("sim") + 1])
    path, values = os.path.join(folder, "spec", "values.csv"), {}
    reader = csv.DictReader(read(path).splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
        fail(f"{path}: not a values file")
    for r in reader:
        if r["row"] not in rows:
            fail(f"{path}: unknown row {r['row']!r}")
        try:
            values[(r["row"], r["where"])] = (float(r["value"]), r["unit"], r["netlist"])
        except (TypeError, ValueError):
            fail(f"{path}: value {r['value']!r} of {r['row']} does not parse")
    wheres = {w for _, w in values}
    figs, diags = [], []
    spec = os.path.join(folder, "spec")
    for bench in sorted(d for d in os.listdir(spec) if os.path.isdir(os.path.join(spec, d))):
        for run in sorted(os.listdir(os.path.join(spec, bench))):
            where = next((w for w in wheres if re.sub(r"[ =]", "_", w) == run), None)
            log = os.path.join(spec, bench, run)
            diags.append((bench, where or run, diagnostics(log)))
            if where is None:
                figs.append((run, f"every {bench} row", "no figure", "", f"**the run gave no figure** ({log}/run.log)"))
                continue
            for name, row in rows.items():
                if not applies(row, bench, where):
                    continue
                if (name, where) not in values:
                    figs.append((where, name, "no figure", "", f"**the run gave no figure** ({log}/run.log)"))
                    continue
                v, unit, net = values[(name, where)]
                lim, res = verdict(row, where, v)
                figs.append((where, name, f"{v:.4g} {unit}", f"{lim} {unit}", f"{res} ({net})"))
    return command, status, ", ".join(sorted(drawn)) or "none", figs, diags


def main(folders):
    if not folders:
        fail("no run folder given")
    runs = [(f"R{i + 1}", *run_table(f)) for i, f in enumerate(folders)]
    out = ["# Jeldix at the range crossings", "",
           "Generated by `make crossings` (py/crossings.py, from each run's spec/values.csv and its",
           "decks' run.log); do not edit. The Runs table names the blocks that each run simulated from",
           "their extracted layout (those with a layout in its configuration); the word in brackets",
           "after each result is signoff's netlist column, which reads 'schematic' whenever any block",
           "of the bench has no layout.",
           "Each figure is held to its row's limit in signoff/jeldix.limits.toml (or, for the stab_late",
           "and stab_trend rows, signoff/jeldix.toml). Corners: ff_hot with `--at vdd=1.08` is fast and",
           "hot at low supply; ss_bcs_* (ss, 1.08 V, res and cap bcs) and ff_wcs_* (ff, 1.32 V, res and",
           "cap wcs) are passives against transistors (tests/crossings/crossings.toml).", "",
           "## Runs", "", "| run | command | extracted | exit |", "|---|---|---|---|"]
    out += [f"| {t} | `{c}` | {d} | {s} |" for t, c, s, d, _, _ in runs]
    out += ["", "## Figures", "", "| run | where | row | figure | limit | result |", "|---|---|---|---|---|---|"]
    out += [f"| {t} | {w} | {n} | {v} | {l} | {r} |" for t, _, _, _, figs, _ in runs for w, n, v, l, r in figs]
    out += ["", "## Diagnostics", "",
            "Least M2 drain-source voltage over the cg record; the iref pin against the bench mirror's",
            "compliance (pd: asleep, the pin is cut and rises to the mirror's supply, as it should).", "",
            "| run | bench | where | " + " | ".join(DIAG) + " |", "|---|---|---|" + "---|" * len(DIAG)]
    out += [f"| {t} | {b} | {w} | " + " | ".join(d[k] for k in DIAG) + " |"
            for t, _, _, _, _, diags in runs for b, w, d in diags]
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1:])
