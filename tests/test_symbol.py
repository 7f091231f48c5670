# ---------------------------------------------------------------------------------------------
# test_symbol.py: the xschem symbol's pin order against ip/jeldix.sp
# ---------------------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def subckt_pins(path):
    for line in path.read_text().splitlines():
        if line.startswith(".subckt jeldix "):
            return line.split()[2:]
    raise AssertionError(f"no .subckt jeldix in {path}")


def symbol_pins(text):
    """Each pin box of the symbol: (name, x, y) in file order."""
    pins = []
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M):
        x1, y1, x2, y2 = map(float, m.groups()[:4])
        pins.append((m.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def netlist_order(sym_text, tmp_path):
    """Net names in the order xschem writes the instance's pins: each pin gets a label naming it."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    (tmp_path / "jeldix.sym").write_text(sym_text)
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {jeldix.sym} 0 0 0 0 {name=x1}"]
    for k, (name, x, y) in enumerate(symbol_pins(sym_text)):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=p{k} lab=net_{name}}}")
    (tmp_path / "top.sch").write_text("\n".join(lines) + "\n")
    (tmp_path / "xschemrc").write_text(f"append XSCHEM_LIBRARY_PATH :{tmp_path}\n")
    # xschem 3.4 exits with 10 after a batch netlist, so the netlist itself is the evidence
    run = subprocess.run(["xschem", "--rcfile", str(tmp_path / "xschemrc"), "-n", "-s", "-q", "-x",
                          "-o", str(tmp_path), str(tmp_path / "top.sch")],
                         capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "top.spice"
    assert netlist.exists(), f"xschem wrote no netlist (exit {run.returncode}): {run.stderr[-500:]}"
    for line in netlist.read_text().splitlines():
        if line.lower().startswith("x1 "):
            words = line.split()
            assert words[-1] == "jeldix"
            return [w.removeprefix("net_") for w in words[1:-1]]
    raise AssertionError("xschem wrote no instance x1")


def test_symbol_pin_order_matches_subckt(tmp_path):
    text = (ROOT / "ip" / "jeldix.sym").read_text()
    assert netlist_order(text, tmp_path) == subckt_pins(ROOT / "ip" / "jeldix.sp")


def test_swapped_pins_are_seen(tmp_path):
    text = (ROOT / "ip" / "jeldix.sym").read_text()
    swapped = text.replace("{name=rf dir=in}", "{name=TMP dir=in}").replace(
        "{name=lo dir=in}", "{name=rf dir=in}").replace("{name=TMP dir=in}", "{name=lo dir=in}")
    order = netlist_order(swapped, tmp_path)
    assert order[:2] == ["lo", "rf"]
    assert order != subckt_pins(ROOT / "ip" / "jeldix.sp")
