"""py/modeltable.py: the datasheet's model table from the model bench's figures and the cg rows.

tests/cases/modeltable/ is a made-up sign-off folder with two corners. Known answers, by hand:
tt's band error outside the fit is worst at 7.5 GHz (7.44 - 7.10 = +0.34, after +0.22 at 7.0);
ss_hot's at 7.0 GHz (5.00 - 5.30 = -0.30, before +0.10 at 7.5): the largest in size in either
order, with its sign. At the fitted points: tt +0.19 at 8.5 GHz, ss_hot +0.12 at 6.5 GHz.
"""
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "modeltable")


def run(spec, *extra):
    return subprocess.run([sys.executable, os.path.join(ROOT, "py", "modeltable.py"), str(spec),
                           os.path.join(CASE, "config.toml"), *extra], capture_output=True, text=True)


def copy(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(os.path.join(CASE, "spec"), spec)
    return spec


def test_known_table():
    p = run(os.path.join(CASE, "spec"))
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert "outside the fit (7, 7.5 GHz)" in lines[0] and "fitted points (6, 6.5, 8, 8.5 GHz)" in lines[0]
    assert lines[2].startswith("| tt | 7.29 / 7.07 | 0.22 | +0.34 at 7.5 GHz | +0.19 at 8.5 GHz | -7.4 | 38.8 |")
    assert lines[3].startswith("| ss_hot | 5.00 / 5.30 | 0.30 | -0.30 at 7 GHz | +0.12 at 6.5 GHz | -6.7 |")
    assert len(lines) == 4


def test_fills_between_markers(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text("a\n<!-- modeltable: begin -->\nold\n<!-- modeltable: end -->\nb\n")
    p = run(os.path.join(CASE, "spec"), "--into", str(doc))
    assert p.returncode == 0, p.stderr
    text = doc.read_text()
    assert "old" not in text and text.startswith("a\n<!-- modeltable: begin -->\n| corner |")
    assert text.endswith("<!-- modeltable: end -->\nb\n")


def test_missing_marker_writes_nothing(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text("no markers\n")
    p = run(os.path.join(CASE, "spec"), "--into", str(doc))
    assert p.returncode == 1 and "needs one" in p.stderr
    assert doc.read_text() == "no markers\n"


def test_missing_figure_fails(tmp_path):
    spec = copy(tmp_path)
    log = spec / "model" / "ss_hot" / "command.log"
    log.write_text("".join(x for x in log.read_text().splitlines(True) if not x.startswith("cg_tr_db")))
    p = run(spec)
    assert p.returncode == 1 and "no figure cg_tr_db" in p.stderr


def test_garbled_value_fails(tmp_path):
    spec = copy(tmp_path)
    log = spec / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("cg_model_db = 7.29", "cg_model_db = 7.2.9"))
    p = run(spec)
    assert p.returncode == 1 and "does not parse" in p.stderr


def test_missing_corner_run_fails(tmp_path):
    spec = copy(tmp_path)
    shutil.rmtree(spec / "model" / "ss_hot")
    p = run(spec)
    assert p.returncode == 1 and "missing" in p.stderr


def test_missing_transistor_point_fails(tmp_path):
    spec = copy(tmp_path)
    v = spec / "values.csv"
    v.write_text("".join(x for x in v.read_text().splitlines(True) if "tt frf=7500000000.0" not in x))
    p = run(spec)
    assert p.returncode == 1 and "7.5 GHz is missing" in p.stderr


def test_no_fitted_points_named_fails(tmp_path):
    spec = copy(tmp_path)
    (spec / "model" / "tt" / "model_params.csv").write_text("name,value,unit,source\ngc,22,mS,gc\n")
    p = run(spec)
    assert p.returncode == 1 and "names a fitted point" in p.stderr
