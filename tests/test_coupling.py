# ---------------------------------------------------------------------------------------------
# test_coupling.py: gate couplings read from small hand-made netlists
# ---------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))
import coupling  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "coupling")
FF = 1e-15


def case(name):
    return os.path.join(CASES, name)


# ---- reading ----

def test_pairs_summed_in_both_orders():
    pairs = coupling.read_couplings(case("small.spice"))
    assert pairs[("dl_1", "g1_1")] == pytest.approx(0.5 * FF)
    assert pairs[("dl_2", "g2_2")] == pytest.approx(3 * FF)
    assert pairs[("g2_1", "rf")] == pytest.approx(0.25 * FF)
    assert ("g2_3", "g2_3") not in pairs


def test_known_sums():
    cells, table = coupling.gate_table(coupling.read_couplings(case("small.spice")))
    assert cells == [1, 2, 3]
    g11, g21, g22, g23 = table[(1, 1)], table[(2, 1)], table[(2, 2)], table[(2, 3)]
    assert g11["drain line"] == pytest.approx(0.5 * FF)
    assert g11["own tap"] == pytest.approx(0.5 * FF)
    assert g11["other line"] == pytest.approx(0.1 * FF)
    assert g11["own line"] == 0.0
    assert g11["total"] == pytest.approx(1.6 * FF)
    assert table[(1, 2)]["total"] == pytest.approx(1.0 * FF)
    assert g21["ifn"] == pytest.approx(3 * FF)
    assert g21["ifb"] == pytest.approx(2 * FF)
    assert g21["own line"] == pytest.approx(0.4 * FF)
    assert g21["other line"] == pytest.approx(0.25 * FF)
    assert g21["total"] == pytest.approx(5.65 * FF)
    assert g22["drain line"] == pytest.approx(4 * FF)
    assert g22["own tap"] == pytest.approx(3 * FF)
    assert g22["ifn"] == 0.0
    assert g23["own tap"] == pytest.approx(3.2 * FF)
    assert g23["total"] == pytest.approx(3.21 * FF)


# ---- spread ----

@pytest.mark.parametrize("values", [[1.0, 1.2], [1.2, 1.0], [1.2, 1.05, 1.0], [1.0, 1.05, 1.2]])
def test_spread_finds_the_worst_in_any_order(values):
    text, agrees = coupling.spread([v * FF for v in values], 0.05 * FF, 0.10)
    assert text == "16.7 %"
    assert not agrees


def test_spread_within_tolerance():
    assert coupling.spread([1.0 * FF, 1.05 * FF, 1.1 * FF], 0.05 * FF, 0.10)[1]


def test_floor_judged_absolutely():
    text, agrees = coupling.spread([0.001 * FF, 0.04 * FF, 0.0], 0.05 * FF, 0.10)
    assert text == "< 0.05 fF" and agrees
    assert not coupling.spread([0.0, 0.06 * FF], 0.05 * FF, 0.10)[1]
    assert not coupling.spread([0.06 * FF, 0.0], 0.05 * FF, 0.10)[1]


def test_report_flags_the_unequal_cells():
    lines, ok = coupling.report(case("small.spice"))
    assert not ok
    g2_spread = [line for line in lines if line.startswith("| g2 | spread")][0]
    assert "**" in g2_spread
    assert any(line.startswith("| g1 | 1 | 0.500 | 0.500 | 0.500 | 0.000 | 0.000 | 0.100 | 1.600")
               for line in lines)


# ---- inputs that must fail ----

@pytest.mark.parametrize("name, says", [
    ("missing.spice", "cannot read"),
    ("garbled.spice", "is not a capacitance"),
    ("twocells_no_g2.spice", "no capacitor on g2_2"),
    ("noends.spice", "has no .ends"),
])
def test_bad_inputs_fail(name, says):
    with pytest.raises(coupling.CouplingError, match=says):
        coupling.report(case(name))


def test_wrong_cell_fails():
    with pytest.raises(coupling.CouplingError, match="no subcircuit absent_core"):
        coupling.read_couplings(case("small.spice"), "absent_core")


def test_command_line_exit_codes():
    run = [sys.executable, os.path.join(ROOT, "py", "coupling.py")]
    ok = subprocess.run(run + [case("small.spice")], capture_output=True, text=True)
    assert ok.returncode == 0 and "| g2 | spread" in ok.stdout
    check = subprocess.run(run + [case("small.spice"), "--check"], capture_output=True, text=True)
    assert check.returncode == 1
    bad = subprocess.run(run + [case("garbled.spice")], capture_output=True, text=True)
    assert bad.returncode == 2 and "one_femto" in bad.stderr
