"""py/cgtable.py: the band table of make run, from a sign-off values.csv."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "cgtable")


def run(folder, *more):
    return subprocess.run([sys.executable, os.path.join(ROOT, "py", "cgtable.py"), folder, *more],
                          capture_output=True, text=True, cwd=ROOT)


def test_table_rows_in_frequency_order():
    p = run(CASES)
    assert p.returncode == 0, p.stderr
    rows = [ln for ln in p.stdout.splitlines() if ln.startswith("| tt")]
    assert rows == ["| tt | 6.00 | 5.35 | -2.25 | - | schematic |",
                    "| tt | 7.00 | 6.35 | -1.50 | 14.21 | schematic |"]


def test_missing_and_garbled_fail(tmp_path):
    assert run(str(tmp_path)).returncode != 0
    p = run(os.path.join(CASES, "garbled"))
    assert p.returncode != 0 and "does not parse" in p.stderr


def test_names_the_extracted_blocks():
    """tests/cases/crossings/rows.toml lists x_core with a layout and x_lines without one."""
    p = run(CASES, os.path.join("tests", "cases", "crossings", "rows.toml"))
    assert p.returncode == 0, p.stderr
    assert p.stdout.rstrip().endswith("From their extracted layout: x_core; the rest schematic.")
