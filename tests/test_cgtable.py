# ---------------------------------------------------------------------------------------------
# test_cgtable.py: the band table of make run
# ---------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "cgtable")


def run(folder, *more):
    return subprocess.run([sys.executable, os.path.join(ROOT, "py", "cgtable.py"), folder, *more],
                          capture_output=True, text=True, cwd=ROOT)


def test_rows_in_frequency_order_with_their_blocks():
    p = run(CASES)
    assert p.returncode == 0, p.stderr
    rows = [ln for ln in p.stdout.splitlines() if ln.startswith("| tt")]
    assert rows == ["| tt | 6.00 | 5.35 | -2.25 | - | core | bias, lines |",
                    "| tt | 7.00 | 6.35 | -1.50 | 14.21 | core, bias | lines |"]


def test_missing_and_garbled_fail(tmp_path):
    assert run(str(tmp_path)).returncode != 0
    p = run(os.path.join(CASES, "garbled"))
    assert p.returncode != 0 and "does not parse" in p.stderr


def test_a_run_without_its_cells_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "values.csv"), tmp_path)
    p = run(str(tmp_path))
    assert p.returncode != 0 and "cells.spice" in p.stderr
