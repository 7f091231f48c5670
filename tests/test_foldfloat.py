# ---------------------------------------------------------------------------------------------
# test_foldfloat.py: floating conductors folded on hand-worked networks
# ---------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))
import foldfloat  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "fold")
FF = 1e-15


def run(tmp_path, name):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "py", "foldfloat.py"),
                           os.path.join(CASES, name), str(out)], capture_output=True, text=True)
    return done, out


def caps(path):
    found = {}
    for line in open(path):
        tokens = line.split()
        if tokens and tokens[0][0] in "Cc":
            key = tuple(sorted(tokens[1:3]))
            found[key] = found.get(key, 0.0) + float(tokens[3])
    return found


def test_star_and_series(tmp_path):
    done, out = run(tmp_path, "star.spice")
    assert done.returncode == 0, done.stderr
    c = caps(out)
    assert c[("a", "b")] == pytest.approx(0.35 * FF)
    assert c[("a", "vss")] == pytest.approx(0.5 * FF)
    assert c[("b", "vss")] == pytest.approx(0.5 * FF)
    assert c[("n", "vss")] == pytest.approx(1.5 * FF)
    assert len(c) == 4


def test_floating_nets_leave_the_netlist(tmp_path):
    done, out = run(tmp_path, "star.spice")
    text = open(out).read()
    body = " ".join(line for line in text.splitlines() if not line.startswith("*")) + " "
    for net in ("f1", "f2", "f3", "f4", "f5"):
        assert f" {net} " not in body
    assert "Rfloat" not in text
    assert "X1 a b n vss sg13_lv_nmos" in text
    assert text.rstrip().endswith(".ends star")


def test_fold_is_symmetric_in_the_order_of_a_pair():
    forward = foldfloat.fold([(0, "a", "f", 1 * FF), (1, "f", "b", 3 * FF)], {"a", "b"})
    backward = foldfloat.fold([(0, "f", "a", 1 * FF), (1, "b", "f", 3 * FF)], {"a", "b"})
    assert forward == pytest.approx(backward)
    assert forward[("a", "b")] == pytest.approx(0.75 * FF)


def test_no_floating_net_keeps_the_capacitors():
    folded = foldfloat.fold([(0, "a", "b", 2 * FF), (1, "b", "a", 1 * FF)], {"a", "b"})
    assert folded == {("a", "b"): pytest.approx(3 * FF)}


@pytest.mark.parametrize("name, says", [
    ("missing.spice", "cannot read"),
    ("garbled.spice", "is not a number"),
    ("noends.spice", "no complete .subckt"),
    ("continued.spice", "continuation lines are not read"),
])
def test_bad_inputs_fail(tmp_path, name, says):
    done, out = run(tmp_path, name)
    assert done.returncode == 1
    assert says in done.stderr
    assert not out.exists()
