#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# foldfloat.py: floating conductors folded into the nets' capacitances
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/foldfloat.py IN.spice OUT.spice [--min-af 0.01]"""
import argparse
import os
import re
import sys

import numpy as np
from scipy.sparse import csc_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
      "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[afpnumkg])?$", re.I)
FLOAT_TIE = re.compile(r"^rfloat", re.I)     # Rfloat<n> NET 0 1e15, the tie of a floating net
NEGATIVE = 1e-21                             # F: a folded capacitance below -this is an error


class FoldError(Exception):
    pass


def value(text, where):
    m = NUMBER.match(text.strip())
    if not m:
        raise FoldError(f"{where}: '{text}' is not a number")
    return float(m.group(1)) * SI.get((m.group(2) or "").lower(), 1.0)


def read(path):
    """Lines, ports, capacitors and held nets"""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as err:
        raise FoldError(f"cannot read {path}: {err.strerror}") from None
    for i, text in enumerate(lines):
        if text.lstrip().startswith("+"):
            raise FoldError(f"{path}:{i + 1}: continuation lines are not read")
    ports, caps, held = None, [], set()
    inside = ended = False
    for i, text in enumerate(lines):
        tokens = text.split()
        where = f"{path}:{i + 1}"
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise FoldError(f"{where}: a second subcircuit")
            ports, inside = [t.lower() for t in tokens[2:] if "=" not in t], True
            continue
        if head == ".ends":
            inside, ended = False, True
            continue
        if not inside:
            continue
        if head[0] == "c":
            if len(tokens) != 4:
                raise FoldError(f"{where}: capacitor without exactly two nets and a value")
            caps.append((i, tokens[1].lower(), tokens[2].lower(), value(tokens[3], where)))
        elif FLOAT_TIE.match(head):
            if len(tokens) != 4 or tokens[2] != "0":
                raise FoldError(f"{where}: a floating net's tie is not 'Rfloat NET 0 VALUE'")
        elif head[0] in "xrml":
            held.update(t.lower() for t in tokens[1:] if "=" not in t)
        else:
            raise FoldError(f"{where}: element {tokens[0]} is not read")
    if ports is None or not ended:
        raise FoldError(f"{path}: no complete .subckt")
    if not caps:
        raise FoldError(f"{path}: no capacitor")
    return lines, ports, caps, held


def fold(caps, kept):
    """Kron reduction onto the kept nets, exact for capacitors. A floating group that reaches no
    kept net is dropped."""
    names = sorted({n for _, a, b, _ in caps for n in (a, b)})
    index = {n: i for i, n in enumerate(names)}
    n = len(names)
    rows, cols, vals = [], [], []
    for _, a, b, c in caps:
        if c < 0:
            raise FoldError(f"negative capacitor {a} {b}")
        if a == b:
            continue
        i, j = index[a], index[b]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [c, c, -c, -c]
    y = csc_matrix((vals, (rows, cols)), shape=(n, n))
    k = [index[m] for m in names if m in kept]
    f = [index[m] for m in names if m not in kept]
    y_kk = y[k][:, k].toarray()
    if f:
        y_ff = y[f][:, f].tocsc()
        y_kf = y[k][:, f].tocsc()
        # floating groups with no capacitor to a kept net carry no charge from the circuit
        count, group = connected_components(y_ff, directed=False)
        reaches = np.zeros(count, dtype=bool)
        touched = np.asarray(abs(y_kf).sum(axis=0)).ravel() > 0
        reaches[np.unique(group[touched])] = True
        live = np.flatnonzero(reaches[group])
        if live.size:
            y_ff = y_ff[live][:, live].tocsc()
            y_kf = y_kf[:, live].tocsc()
            solved = splu(y_ff).solve(y_kf.T.toarray())
            y_kk = y_kk - y_kf @ solved
    out = {}
    kept_names = [names[i] for i in k]
    for i in range(len(k)):
        for j in range(i + 1, len(k)):
            c = -y_kk[i, j]
            if c < -NEGATIVE:
                raise FoldError(f"folded capacitance {kept_names[i]} {kept_names[j]} is negative")
            if c > 0:
                out[(kept_names[i], kept_names[j])] = c
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="fold floating conductors into net capacitances")
    ap.add_argument("netlist")
    ap.add_argument("out")
    ap.add_argument("--min-af", type=float, default=0.01, help="drop folded capacitors below this")
    args = ap.parse_args(argv)
    try:
        lines, ports, caps, held = read(args.netlist)
        kept = set(ports) | held
        folded = fold(caps, kept)
    except FoldError as err:
        print(f"foldfloat: {err}", file=sys.stderr)
        return 1

    floating = {n for _, a, b, _ in caps for n in (a, b)} - kept
    drop = {i for i, *_ in caps}
    body, small = [], 0.0
    for i, text in enumerate(lines):
        tokens = text.split()
        if i in drop:
            continue
        if tokens and FLOAT_TIE.match(tokens[0]) and tokens[1].lower() in floating:
            continue
        if tokens and tokens[0].lower() == ".ends":
            for number, ((a, b), c) in enumerate(sorted(folded.items())):
                if c < args.min_af * 1e-18:
                    small += c
                    continue
                body.append(f"Cf{number} {a} {b} {c:.6g}")
        body.append(text)
    before = sum(c for _, a, b, c in caps if a in kept and b in kept)
    after = sum(folded.values())
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as f:
        f.write("\n".join(body) + "\n")
    print(f"foldfloat: {len(floating)} floating nets folded; {after * 1e15:.1f} fF between the "
          f"nets ({before * 1e15:.1f} fF directly), {small * 1e15:.4f} fF under the floor dropped, "
          f"{args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
