"""py/crossings.py: the crossings table, from a run folder with known figures (tests/cases/crossings)."""
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join("tests", "cases", "crossings")


def run(*folders):
    return subprocess.run([sys.executable, os.path.join(ROOT, "py", "crossings.py"), *folders],
                          capture_output=True, text=True, cwd=ROOT)


def table(text, title):
    part = text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]
    return [ln for ln in part.splitlines() if ln.startswith("| R")]


def test_known_table():
    p = run(os.path.join(CASES, "good"))
    assert p.returncode == 0, p.stderr
    assert table(p.stdout, "Runs") == [
        "| R1 | `signoff sim tests/cases/crossings/rows.toml cg sp --corner x_hot --at frf=6e9,7e9,8e9"
        " --out build/x` | x_core | 1 |"]
    log = "tests/cases/crossings/good/spec/cg/x_hot_frf_8e9/run.log"
    assert table(p.stdout, "Figures") == [
        "| R1 | x_hot frf=6e9 | gain | -7.5 dB | >= -6 dB | **misses** (schematic) |",
        "| R1 | x_hot frf=6e9 | power | 21.5 mW | <= 20 mW | **misses** (schematic) |",
        "| R1 | x_hot frf=7e9 | gain | 2.25 dB | >= -6 dB | meets (schematic) |",
        "| R1 | x_hot frf=7e9 | gain_typ | 2.25 dB | >= -3 dB | not held here: the row holds at tt only"
        " (schematic) |",
        "| R1 | x_hot frf=7e9 | power | 12 mW | <= 20 mW | meets (schematic) |",
        f"| R1 | x_hot_frf_8e9 | every cg row | no figure |  | **the run gave no figure** ({log}) |",
        "| R1 | x_hot | iso | 30.5 dB | >= 20 dB | meets (schematic) |",
        "| R1 | x_hot | iso_stretch | 30.5 dB | >= 40 dB | stretch row: printed only (schematic) |"]
    assert table(p.stdout, "Diagnostics") == [
        "| R1 | cg | x_hot frf=6e9 | 0.25 | 0.5 | 0.8 | 50 |",
        "| R1 | cg | x_hot frf=7e9 | 0.1 | 0.5 | 0.8 | 50 |",
        "| R1 | cg | x_hot_frf_8e9 | - | - | - | - |",
        "| R1 | sp | x_hot | - | 0.5 | 0.8 | - |"]


def test_garbled_value_fails():
    p = run(os.path.join(CASES, "garbled"))
    assert p.returncode != 0 and "does not parse" in p.stderr and not p.stdout


def test_missing_inputs_fail(tmp_path):
    assert run().returncode != 0
    assert run(str(tmp_path / "none")).returncode != 0
    for damage in ("spec/values.csv", "command", "status"):
        case = tmp_path / damage.replace("/", "_")
        shutil.copytree(os.path.join(ROOT, CASES, "good"), case)
        os.remove(case / damage)
        p = run(str(case))
        assert p.returncode != 0 and "missing" in p.stderr and not p.stdout, damage


def test_not_a_values_file_or_unknown_row_fails(tmp_path):
    for text, says in (("where,value\nx_hot,1\n", "not a values file"),
                       ("row,where,value,unit,netlist\nnoise,x_hot,1,dB,schematic\n", "unknown row")):
        case = tmp_path / says.replace(" ", "_")
        shutil.copytree(os.path.join(ROOT, CASES, "good"), case)
        (case / "spec" / "values.csv").write_text(text)
        p = run(str(case))
        assert p.returncode != 0 and says in p.stderr, says
