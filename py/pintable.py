#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# pintable.py: the core's pin table with each pin's lead budget
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/pintable.py GDS [--ip DIR] [--into FILE ...]"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdspins  # noqa: E402

BEGIN, END = "<!-- pintable: begin -->", "<!-- pintable: end -->"
MACRO_BEGIN, MACRO_END = "<!-- macropins: begin -->", "<!-- macropins: end -->"
# macro pins that no budgeted lead of the core reaches: the block port they are
MACRO_ONLY = {"ifout": "jeldix_ifbuf ifout", "iref": "jeldix_bias iref"}
GROUND = "vss"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class TableError(Exception):
    pass


# ---- netlist reading ----------------------------------------------------------------------

def logical_lines(path):
    """A SPICE file's lines with continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise TableError(f"no netlist at {path}")
    out = []
    with open(path) as f:
        for raw in f:
            line = re.split(r"\s\$\s|\s;", raw.rstrip("\n"))[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not out:
                    raise TableError(f"{path}: a continuation with no line before it")
                out[-1] += " " + line[1:].strip()
            else:
                out.append(line.strip())
    return out


def subckts(path):
    """{name: (ports, [instance lines as token lists])} of a file's subcircuits."""
    found, name = {}, None
    for line in logical_lines(path):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            name = tokens[1]
            found[name] = ([t for t in tokens[2:] if "=" not in t], [])
        elif head == ".ends":
            name = None
        elif name and head.startswith("x"):
            found[name][1].append(tokens)
    return found


def instance_nets(tokens):
    """(nets, subcircuit name, parameters) of an instance line."""
    plain = [t for t in tokens[1:] if "=" not in t]
    params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
    if len(plain) < 2:
        raise TableError(f"instance {tokens[0]} has no nets")
    return plain[:-1], plain[-1], params


def value(text, where):
    m = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not m:
        raise TableError(f"{where}: {text!r} is no number")
    return float(m.group(1)) * UNITS[m.group(2)]


def line_defaults(path, name):
    """The parameter defaults on a subcircuit's .subckt line, in SI units."""
    for line in logical_lines(path):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1] == name:
            return {k: value(v, f"{path} {name}") for k, v in
                    (t.split("=", 1) for t in tokens[2:] if "=" in t)}
    raise TableError(f"{path} has no subcircuit {name}")


def inductance(params, defaults, where):
    """An inductor's l, a number or a brace expression of the subcircuit's parameters, in nH."""
    text = params.get("l")
    if text is None:
        raise TableError(f"{where} has no l")
    text = text.strip("{}")
    if not re.fullmatch(r"[\w.*/+\- ()]+", text):
        raise TableError(f"{where}: l={text!r} is no simple expression")
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: repr(defaults[m.group(0)]) if m.group(0) in defaults
                  else m.group(0), text)
    expr = re.sub(r"([0-9.]+)([fpnum])\b", lambda m: repr(value(m.group(0), where)), expr)
    try:
        henry = eval(expr, {"__builtins__": {}}, {})
    except Exception:
        raise TableError(f"{where}: l={text!r} does not evaluate")
    return f"{henry * 1e9:g} nH"


def find(cells, name, path):
    if name not in cells:
        raise TableError(f"{path} has no subcircuit {name}")
    return cells[name]


def wiring(ip):
    """Each core port's lead and far end"""
    top_path, lead_path = os.path.join(ip, "jeldix.sp"), os.path.join(ip, "leads.sp")
    core_path, lines_path = os.path.join(ip, "core.sp"), os.path.join(ip, "lines.sp")
    top_ports, top_inst = find(subckts(top_path), "jeldix", top_path)
    core_ports, _ = find(subckts(core_path), "jeldix_core", core_path)
    leads_ports, leads_inst = find(subckts(lead_path), "jeldix_leads", lead_path)
    lines_ports, lines_inst = find(subckts(lines_path), "jeldix_lines", lines_path)
    defaults = line_defaults(lines_path, "jeldix_lines")

    blocks = {}
    for tokens in top_inst:
        nets, sub, _ = instance_nets(tokens)
        blocks.setdefault(sub, []).append((tokens[0], nets))
    for sub in ("jeldix_core", "jeldix_leads"):
        if len(blocks.get(sub, [])) != 1:
            raise TableError(f"{top_path}: jeldix holds {len(blocks.get(sub, []))} {sub}")
    core_nets = blocks["jeldix_core"][0][1]
    lead_nets = blocks["jeldix_leads"][0][1]
    if len(core_nets) != len(core_ports) or len(lead_nets) != len(leads_ports):
        raise TableError(f"{top_path}: the core or the leads are wired to the wrong number of nets")
    net_of_core = dict(zip(core_ports, core_nets))
    net_of_leads = dict(zip(leads_ports, lead_nets))

    # each lead of jeldix_leads, seen from the top level's nets
    leads = {}
    for tokens in leads_inst:
        nets, sub, params = instance_nets(tokens)
        if sub != "lead":
            continue
        if len(nets) != 3 or "l" not in params or "c" not in params:
            raise TableError(f"{lead_path}: {tokens[0]} is no lead with l and c")
        a, b = (net_of_leads.get(n) for n in nets[:2])
        if a is None or b is None:
            raise TableError(f"{lead_path}: {tokens[0]} reaches a net that is no port")
        leads[a] = (value(params["l"], tokens[0]), value(params["c"], tokens[0]), b, tokens[0])

    def reaches(net):
        """What a top-level net connects to, besides the leads."""
        out = []
        if net in top_ports:
            out.append(f"macro pin {net}")
        for sub, insts in blocks.items():
            if sub in ("jeldix_core", "jeldix_leads"):
                continue
            for _, nets in insts:
                for port_index, n in enumerate(nets):
                    if n != net:
                        continue
                    if sub == "jeldix_lines":
                        port = lines_ports[port_index]
                        coils = [f"{t[0][1:]} {inductance(instance_nets(t)[2], defaults, t[0])}"
                                 for t in lines_inst if port in instance_nets(t)[0][:2]]
                        out.append(", ".join(coils) or f"jeldix_lines {port}")
                    else:
                        out.append(f"{sub} {port_index + 1}")
        return "; ".join(out)

    table = {}
    for port in core_ports:
        net = net_of_core[port]
        if net in leads:
            l, c, far, name = leads[net]
            table[port] = (l, c, reaches(far), name)
    return core_ports, table


def block_pin_names(ip):
    """Port names of the bias block and the buffer, for readable connections."""
    names = {}
    for file, sub in (("bias.sp", "jeldix_bias"), ("ifbuf.sp", "jeldix_ifbuf")):
        path = os.path.join(ip, file)
        if os.path.isfile(path):
            cells = subckts(path)
            if sub in cells:
                names[sub] = cells[sub][0]
    return names


# ---- the table ----------------------------------------------------------------------------

def readable(text, names):
    """Block ports by name rather than by position"""
    for sub, ports_of in names.items():
        text = re.sub(rf"{sub} (\d+)", lambda m: f"{sub} {ports_of[int(m.group(1)) - 1]}"
                      if int(m.group(1)) <= len(ports_of) else m.group(0), text)
    return text


def check_pins(pins, ports, gds, kind):
    """Every port has a pin and every pin a port."""
    drawn = {p.net for p in pins}
    missing = [p for p in ports if p not in drawn]
    if missing:
        raise TableError(f"{kind} ports with no pin in {gds}: {', '.join(missing)}")
    strays = sorted(drawn - set(ports))
    if strays:
        raise TableError(f"pins of no {kind} port in {gds}: {', '.join(strays)}")
    return drawn


def table(gds, ip):
    try:
        pins = gdspins.read_pins(gds)
    except gdspins.PinError as err:
        raise TableError(str(err))
    ports, leads = wiring(ip)
    names = block_pin_names(ip)

    check_pins(pins, ports, gds, "core")
    bare = sorted({p.net for p in pins if p.net != GROUND and p.net not in leads})
    if bare:
        raise TableError(f"pins with no lead budget in ip/leads.sp: {', '.join(bare)}")

    lines = ["| pin | layer | edge | position (um) | connects to | lead L (nH) | lead C (fF) |",
             "|---|---|---|---|---|---|---|"]
    grounds = [p for p in pins if p.net == GROUND]
    for p in pins:
        if p.net == GROUND:
            continue
        l, c, far, _ = leads[p.net]
        lines.append(f"| {p.net} | {p.layer} | {p.edge} | {p.pos:.1f} | {readable(far, names)} | "
                     f"{l * 1e9:.2f} | {c * 1e15:.0f} |")
    if grounds:
        edges = ", ".join(sorted({p.edge for p in grounds}))
        where = ", ".join(f"{p.pos:.1f}" for p in grounds)
        layers = ", ".join(sorted({p.layer for p in grounds}))
        count = f"{len(grounds)} pin" + ("s" if len(grounds) > 1 else "")
        lines.append(f"| {GROUND} ({count}) | {layers} | {edges} | {where} | macro pin vss | "
                     "none (ideal) | none |")
    return "\n".join(lines)


def macro_table(gds, ip):
    """The macro's pins: the core's pins that became macro pins keep their lead budget and what
    the lead reaches; ifout and iref are the buffer's and the bias block's own."""
    try:
        pins = gdspins.read_pins(gds, "jeldix_macro")
    except gdspins.PinError as err:
        raise TableError(str(err))
    macro_path = os.path.join(ip, "macro.sp")
    ports, _ = find(subckts(macro_path), "jeldix_macro", macro_path)
    _, leads = wiring(ip)
    names = block_pin_names(ip)

    drawn = check_pins(pins, ports, gds, "macro")
    bare = sorted(n for n in drawn - {GROUND} if n not in leads and n not in MACRO_ONLY)
    if bare:
        raise TableError(f"macro pins with no lead budget in ip/leads.sp: {', '.join(bare)}")

    lines = ["| pin | layer | edge | position (um) | connects to | lead L (nH) | lead C (fF) |",
             "|---|---|---|---|---|---|---|"]
    for p in pins:
        if p.net == GROUND:
            continue
        if p.net in leads:
            l, c, far, _ = leads[p.net]
            lines.append(f"| {p.net} | {p.layer} | {p.edge} | {p.pos:.1f} | {readable(far, names)} | "
                         f"{l * 1e9:.2f} | {c * 1e15:.0f} |")
        else:
            lines.append(f"| {p.net} | {p.layer} | {p.edge} | {p.pos:.1f} | {MACRO_ONLY[p.net]} | "
                         "none | none |")
    grounds = [p for p in pins if p.net == GROUND]
    if grounds:
        for edge in sorted({p.edge for p in grounds}):
            on = [p for p in grounds if p.edge == edge]
            layers = ", ".join(sorted({p.layer for p in on}))
            where = ", ".join(f"{p.pos:.1f}" for p in on)
            lines.append(f"| {GROUND} ({len(on)} on {edge}) | {layers} | {edge} | {where} | "
                         "ground | none (ideal) | none |")
    return "\n".join(lines)


def fill(path, text, begin=BEGIN, end=END):
    with open(path) as f:
        doc = f.read()
    if doc.count(begin) != 1 or doc.count(end) != 1 or doc.index(begin) > doc.index(end):
        raise TableError(f"{path}: needs one '{begin}' line before one '{end}' line")
    head, rest = doc.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + text + "\n" + end + tail


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write the core's or the macro's pin table with the lead budgets.")
    ap.add_argument("gds")
    ap.add_argument("--ip", default="ip")
    ap.add_argument("--into", nargs="+", default=[])
    ap.add_argument("--macro", action="store_true", help="the GDS is the macro's")
    args = ap.parse_args(argv)
    try:
        if args.macro:
            text = macro_table(args.gds, args.ip)
            new = {p: fill(p, text, MACRO_BEGIN, MACRO_END) for p in args.into}
        else:
            text = table(args.gds, args.ip)
            new = {p: fill(p, text) for p in args.into}
    except TableError as err:
        print(f"pintable: {err}", file=sys.stderr)
        return 1
    for p, doc in new.items():
        with open(p, "w") as f:
            f.write(doc)
    if not args.into:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
