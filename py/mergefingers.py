#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# mergefingers.py: parallel fingers merged into multi-finger devices
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/mergefingers.py IN.spice OUT.spice"""
import os
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GEOMETRY = ("as", "ad", "ps", "pd")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?$", re.I)


class Refused(Exception):
    pass


def value(text, where):
    """A SPICE number with an optional scale suffix (2u, 0.38p, 1e15, 4.5meg)."""
    m = NUMBER.match(text.strip())
    if not m:
        raise Refused(f"{where}: '{text}' is not a number")
    return float(m.group(1)) * SI.get((m.group(2) or "").lower(), 1.0)


def fmt(x):
    """A length or area in SPICE units, exact to 1e-6 of the unit (40u, 0.13u, 8.2p)."""
    for suffix, scale in (("u", 1e-6), ("p", 1e-12)):
        if 1e-3 <= abs(x) / scale < 1e6:
            return f"{round(x / scale, 6):g}{suffix}"
    return f"{x:g}"


def parse_device(tokens, lineno):
    """An X line: name, nets, model, name=value parameters (in order)."""
    names = [t for t in tokens[1:] if "=" not in t]
    params = [t for t in tokens[1:] if "=" in t]
    first_param = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    if any("=" in t for t in tokens[1:first_param]) or any("=" not in t for t in tokens[first_param:]):
        raise Refused(f"line {lineno}: parameters must follow the nets and the model")
    if len(names) < 2:
        raise Refused(f"line {lineno}: device {tokens[0]} has no model")
    pairs = []
    for p in params:
        k, _, v = p.partition("=")
        if not k or not v:
            raise Refused(f"line {lineno}: parameter '{p}' is not name=value")
        pairs.append((k.lower(), v))
    return {"name": tokens[0], "nets": names[:-1], "model": names[-1].lower(), "params": pairs,
            "line": lineno}


def read(text):
    """The netlist as a list of items: ('text', line) or ('dev', device)."""
    items, state = [], "before"
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        low = line.lower()
        if not line or line.startswith("*"):
            items.append(("text", raw))
            continue
        if line.startswith("+"):
            raise Refused(f"line {lineno}: continuation lines are not read")
        if low.startswith(".subckt"):
            if state != "before":
                raise Refused(f"line {lineno}: a second .subckt")
            if len(line.split()) < 3:
                raise Refused(f"line {lineno}: .subckt without a name and ports")
            state = "in"
            items.append(("text", raw))
            continue
        if low.startswith(".ends"):
            if state != "in":
                raise Refused(f"line {lineno}: .ends without .subckt")
            state = "after"
            items.append(("text", raw))
            continue
        if state != "in":
            raise Refused(f"line {lineno}: '{line[:40]}' outside the .subckt")
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "x":
            items.append(("dev", parse_device(tokens, lineno)))
        elif kind in "cr":
            if len(tokens) < 4:
                raise Refused(f"line {lineno}: {tokens[0]} needs two nets and a value")
            value(tokens[3], f"line {lineno}")
            items.append(("text", raw))
        else:
            raise Refused(f"line {lineno}: unknown element '{tokens[0]}'")
    if state == "before":
        raise Refused("no .subckt in the netlist")
    if state == "in":
        raise Refused("no .ends: the netlist is cut off")
    return items


def single_finger(dev):
    p = dict(dev["params"])
    return (dev["model"] in MOS_MODELS and len(dev["nets"]) == 4
            and value(p.get("ng", "1"), dev["name"]) == 1 and value(p.get("m", "1"), dev["name"]) == 1
            and "w" in p and "l" in p)


def group_key(dev):
    d, g, s, b = dev["nets"]
    rest = tuple(sorted((k, v) for k, v in dev["params"] if k not in GEOMETRY + ("ng", "m")))
    return (dev["model"], g, b, frozenset((d, s)) if d != s else (d,), rest)


def merge(items):
    """Items with each group of parallel single fingers replaced by one device; (items, groups)."""
    groups = {}
    for kind, it in items:
        if kind == "dev" and single_finger(it):
            groups.setdefault(group_key(it), []).append(it)
    out, written, merged = [], set(), []
    for kind, it in items:
        if kind != "dev" or not single_finger(it) or len(groups[group_key(it)]) < 2:
            out.append((kind, it))
            continue
        key = group_key(it)
        if key in written:
            continue
        written.add(key)
        fingers = groups[key]
        first = fingers[0]
        d, g, s, b = first["nets"]
        area = {d: 0.0, s: 0.0}
        for f in fingers:
            p = dict(f["params"])
            fd, _, fs, _ = f["nets"]
            area[fd] += value(p.get("ad", "0"), f["name"])
            area[fs] += value(p.get("as", "0"), f["name"])
        if area[d] > area[s]:
            d, s = s, d
        p0 = dict(first["params"])
        wsum = sum(value(dict(f["params"])["w"], f["name"]) for f in fingers)
        params = [("w", fmt(wsum)), ("l", p0["l"]), ("ng", str(len(fingers)))]
        params += [(k, v) for k, v in first["params"] if k not in GEOMETRY + ("w", "l", "ng", "m")]
        dev = {"name": first["name"], "nets": [d, g, s, b], "model": first["model"], "params": params}
        out.append(("dev", dev))
        merged.append((dev, [f["name"] for f in fingers]))
    return out, merged


def write(items, merged, source):
    lines = []
    for i, (kind, it) in enumerate(items):
        if kind == "text":
            lines.append(it)
            if i == 0 and it.startswith("*"):
                lines.append(f"* Generated by py/mergefingers.py from {source}: {len(merged)} groups of "
                             "exactly parallel single fingers merged into multi-finger instances")
                lines.append("* (as/ad/ps/pd left for the kit's model to compute from w and ng); every "
                             "other line as extracted. Never committed.")
                for dev, names in merged:
                    lines.append(f"*   {dev['name']}: {len(names)} fingers {' '.join(names)}")
        else:
            lines.append(" ".join([it["name"], *it["nets"], it["model"],
                                   *(f"{k}={v}" for k, v in it["params"])]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    src, dst = argv
    try:
        if not os.path.isfile(src):
            raise Refused(f"no netlist {src}")
        with open(src) as f:
            text = f.read()
        if not text.lstrip().startswith("*"):
            raise Refused(f"{src}: no title comment (an extraction's first line names its cell)")
        items, merged = merge(read(text))
        if not merged:
            raise Refused(f"{src}: no parallel fingers to merge (is it an extraction of the core?)")
    except Refused as e:
        print(f"mergefingers: refused: {e}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(dst)), exist_ok=True)
    with open(dst, "w") as f:
        f.write(write(items, merged, src))
    n = sum(len(names) for _, names in merged)
    print(f"mergefingers: {n} fingers into {len(merged)} devices, {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
