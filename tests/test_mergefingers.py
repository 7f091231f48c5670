"""py/mergefingers.py: parallel single fingers become the drawn multi-finger device; nothing else moves.

tests/cases/merge/fingers.spice is a made-up extraction: a 3-finger device listed with its
source/drain either way round (X0-X2), a 2-finger device (X4-X5), and single fingers that must stay
as they are because one thing differs: the drain net (X6), the length (X7), the model (X8), a flag
(X9, no rfmode), the width (X11). fingers.expected is the known result, worked by hand: X0's group
sums 1.44 pF of diffusion on vss against 1.14 on d, so vss is its source; X4's group 1.06 on s
against 0.76 on d, so s is its source, though X4 lists s first.
"""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "merge")
sys.path.insert(0, os.path.join(ROOT, "py"))
import mergefingers  # noqa: E402


def run(src, dst):
    return subprocess.run([sys.executable, os.path.join(ROOT, "py", "mergefingers.py"), str(src), str(dst)],
                          capture_output=True, text=True)


def body(text):
    """The netlist without the generated comment lines (the title line stays)."""
    lines = text.splitlines()
    return [lines[0]] + [x for x in lines[1:] if not x.startswith("*")]


def test_known_netlist_merges_to_known_result(tmp_path):
    out = tmp_path / "m.spice"
    p = run(os.path.join(CASES, "fingers.spice"), out)
    assert p.returncode == 0, p.stderr
    with open(os.path.join(CASES, "fingers.expected")) as f:
        expected = f.read()
    assert body(out.read_text()) == body(expected)
    assert "5 fingers into 2 devices" in p.stdout


def test_unlike_fingers_stay_apart(tmp_path):
    out = tmp_path / "m.spice"
    assert run(os.path.join(CASES, "fingers.spice"), out).returncode == 0
    text = out.read_text()
    for name in ("X6", "X7", "X8", "X9", "X11"):          # drain net, l, model, flag, w
        line = next(x for x in text.splitlines() if x.startswith(name + " "))
        assert "ng=" not in line and "as=" in line, line
    for gone in ("X1", "X2", "X5"):
        assert not any(x.startswith(gone + " ") for x in text.splitlines() if not x.startswith("*"))


def test_source_is_the_larger_diffusion_in_either_order(tmp_path):
    """The source pick must not follow the fingers' order: reversed, the result is the same."""
    with open(os.path.join(CASES, "fingers.spice")) as f:
        lines = f.read().splitlines()
    devs = [x for x in lines if x.startswith("X")]
    rev = lines[:2] + devs[::-1] + [x for x in lines[2:] if not x.startswith("X")]
    src = tmp_path / "rev.spice"
    src.write_text("\n".join(rev) + "\n")
    out = tmp_path / "m.spice"
    assert run(src, out).returncode == 0
    merged = {x.split()[0]: x.split()[1:4] for x in out.read_text().splitlines()
              if x.startswith("X") and "ng=" in x}
    assert sorted(merged.values()) == sorted([["d", "g1", "vss"], ["d", "g2", "s"]])


def test_width_sums_exactly():
    assert mergefingers.fmt(20 * 2e-6) == "40u"
    assert mergefingers.fmt(3 * 0.13e-6) == "0.39u"
    assert mergefingers.value("0.38p", "t") == pytest.approx(0.38e-12)
    assert mergefingers.value("4.5meg", "t") == pytest.approx(4.5e6)


@pytest.mark.parametrize("case,word", [
    ("cut_off", "cut off"),
    ("continuation", "continuation"),
    ("unknown_element", "unknown element"),
    ("empty_param", "not name=value"),
    ("cap_no_value", "needs two nets and a value"),
    ("cap_bad_value", "not a number"),
    ("no_model", "has no model"),
    ("no_subckt", "outside the .subckt"),
    ("param_then_net", "parameters must follow"),
    ("no_fingers", "no parallel fingers"),
])
def test_garbled_netlist_is_refused(tmp_path, case, word):
    out = tmp_path / "m.spice"
    p = run(os.path.join(CASES, "garbled", case + ".spice"), out)
    assert p.returncode == 1
    assert word in p.stderr
    assert not out.exists()


def test_missing_netlist_is_refused(tmp_path):
    p = run(tmp_path / "none.spice", tmp_path / "m.spice")
    assert p.returncode == 1 and "no netlist" in p.stderr


def test_the_core_as_built():
    """The merged core (make extracted, which make test depends on): six 20-finger RF devices,
    every wiring capacitor of the netlist it merges (Magic's, its fill folded into the nets),
    every other device unchanged."""
    magic = os.path.join(ROOT, "build", "folded", "jeldix_core.spice")
    merged = os.path.join(ROOT, "build", "merged", "jeldix_core.spice")
    for path in (magic, merged):
        assert os.path.isfile(path), f"{path} is missing: run make extracted"
    with open(magic) as f:
        a = [x for x in f.read().splitlines() if not x.startswith("*")]
    with open(merged) as f:
        b = [x for x in f.read().splitlines() if not x.startswith("*")]
    rf = [x for x in b if "ng=20" in x]
    assert len(rf) == 6
    assert all("w=40u" in x and "l=0.13u" in x and "rfmode=1" in x for x in rf)
    assert sum(1 for x in a if "rfmode=1" in x) == 120
    assert [x for x in a if x.startswith("C")] == [x for x in b if x.startswith("C")]
    assert [x for x in a if "rfmode=1" not in x] == [x for x in b if "ng=20" not in x]
    nets = {tuple(sorted(re.split(r"\s+", x)[1:4:2])) + (x.split()[2],) for x in rf}
    assert len(nets) == 6
