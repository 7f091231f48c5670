#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# coupling.py: the cells' gate couplings in an extracted core
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/coupling.py NETLIST [--cell jeldix_core] [--floor 0.05] [--tolerance 0.10]
                                [--check]"""
import argparse
import re
import sys

SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
      "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[afpnumkg])?f?$", re.I)
GATE = re.compile(r"^g([12])_(\d+)$")

# net groups (ip/jeldix.sp)
DRAIN_LINE = ("dl_1", "dl_2", "dl_3", "dle")
IFN = "dl_1"
IFB = "ifb"
RF_LINE = ("rf", "rfa", "g1_1", "g1_2", "g1_3", "rft")
LO_LINE = ("lo", "loa", "lo_1", "lo_2", "lo_3", "lot", "g2_1", "g2_2", "g2_3")
COLUMNS = ("drain line", "own tap", "ifn", "ifb", "own line", "other line", "total")
# ifn is cell 1's own tap, so its column is shown and not compared across the cells
JUDGED = ("drain line", "own tap", "ifb", "own line", "other line", "total")


class CouplingError(Exception):
    pass


def value(text, where):
    """A SPICE number with an optional scale suffix (1.2e-15, 0.5f, 3fF)."""
    m = NUMBER.match(text.strip())
    if not m:
        raise CouplingError(f"{where}: '{text}' is not a capacitance")
    return float(m.group(1)) * SI.get((m.group(2) or "").lower(), 1.0)


def read_couplings(path, cell=None):
    """Capacitance between each pair of nets"""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as err:
        raise CouplingError(f"cannot read {path}: {err.strerror}") from None

    # logical lines
    lines = []
    for number, text in enumerate(raw, 1):
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise CouplingError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    # the subcircuit
    body, inside, found = [], False, None
    for number, text in lines:
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise CouplingError(f"{path}:{number}: .subckt without a name")
            if found is None and (cell is None or tokens[1].lower() == cell.lower()):
                inside, found = True, tokens[1]
            continue
        if head == ".ends":
            if inside:
                break
            continue
        if inside:
            body.append((number, tokens))
    else:
        if inside:
            raise CouplingError(f"{path}: subcircuit {found} has no .ends")
    if found is None:
        raise CouplingError(f"{path}: no subcircuit" + (f" {cell}" if cell else ""))

    pairs = {}
    for number, tokens in body:
        if tokens[0][0].lower() != "c":
            continue
        where = f"{path}:{number}"
        if len(tokens) < 4:
            raise CouplingError(f"{where}: capacitor without two nets and a value")
        a, b = tokens[1].lower(), tokens[2].lower()
        c = value(tokens[3], where)
        if c < 0:
            raise CouplingError(f"{where}: negative capacitance {tokens[3]}")
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + c
    if not pairs:
        raise CouplingError(f"{path}: subcircuit {found} holds no capacitor")
    return pairs


def gate_table(pairs):
    """{(gate kind 1 or 2, cell k): {column: farads}} for every gate net g1_k and g2_k."""
    by_net = {}
    for (a, b), c in pairs.items():
        by_net.setdefault(a, {})[b] = c
        by_net.setdefault(b, {})[a] = c
    cells = sorted({int(m.group(2)) for m in map(GATE.match, by_net) if m})
    if len(cells) < 2 or cells != list(range(1, len(cells) + 1)):
        raise CouplingError(f"gate nets g1_k, g2_k for cells 1..n not found (cells {cells})")
    table = {}
    for kind in (1, 2):
        own, other = (RF_LINE, LO_LINE) if kind == 1 else (LO_LINE, RF_LINE)
        for k in cells:
            net = f"g{kind}_{k}"
            if net not in by_net:
                raise CouplingError(f"no capacitor on {net}")
            near = by_net[net]
            table[(kind, k)] = {
                "drain line": sum(near.get(n, 0.0) for n in DRAIN_LINE),
                "own tap": near.get(f"dl_{k}", 0.0),
                "ifn": near.get(IFN, 0.0),
                "ifb": near.get(IFB, 0.0),
                "own line": sum(c for n, c in near.items() if n in own and n != net),
                "other line": sum(c for n, c in near.items() if n in other),
                "total": sum(near.values()),
            }
    return cells, table


def spread(values, floor, tolerance):
    """Largest difference across the cells. Below the floor it is judged in absolute terms."""
    high, low = max(values), min(values)
    diff = high - low
    agrees = diff <= max(tolerance * high, floor)
    if high < floor:
        return f"< {floor * 1e15:g} fF", agrees
    return f"{100.0 * diff / high:.1f} %", agrees


def report(path, cell=None, floor=0.05e-15, tolerance=0.10):
    """The table as Markdown lines, and whether every column agrees across the cells."""
    cells, table = gate_table(read_couplings(path, cell))
    head = "| gate | cell | " + " | ".join(f"{c} (fF)" for c in COLUMNS) + " |"
    out = [head, "|" + "---|" * (len(COLUMNS) + 2)]
    ok = True
    for kind in (1, 2):
        for k in cells:
            row = table[(kind, k)]
            out.append(f"| g{kind} | {k} | " + " | ".join(f"{row[c] * 1e15:.3f}" for c in COLUMNS)
                       + " |")
        cols = []
        for c in COLUMNS:
            if c not in JUDGED:
                cols.append("-")
                continue
            text, agrees = spread([table[(kind, k)][c] for k in cells], floor, tolerance)
            ok &= agrees
            cols.append(text if agrees else f"**{text}**")
        out.append(f"| g{kind} | spread | " + " | ".join(cols) + " |")
    return out, ok


def main(argv=None):
    ap = argparse.ArgumentParser(description="gate couplings of an extracted core, per cell")
    ap.add_argument("netlist")
    ap.add_argument("--cell", default=None, help="subcircuit (default: the first)")
    ap.add_argument("--floor", type=float, default=0.05, help="fF; smaller differences agree")
    ap.add_argument("--tolerance", type=float, default=0.10, help="relative, of the largest")
    ap.add_argument("--check", action="store_true", help="exit 1 when a column disagrees")
    args = ap.parse_args(argv)
    try:
        lines, ok = report(args.netlist, args.cell, args.floor * 1e-15, args.tolerance)
    except CouplingError as err:
        print(f"coupling: {err}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"\ncells agree within {args.tolerance:.0%} (differences under {args.floor:g} fF "
          f"judged absolutely): {'yes' if ok else 'no'}")
    return 1 if args.check and not ok else 0


if __name__ == "__main__":
    sys.exit(main())
