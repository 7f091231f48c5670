"""py/plot_datasheet.py: loaders on the synthetic run folder tests/cases/datasheet (known values
read back, the worst corner in both orders) and its refusals of missing or garbled inputs."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
sys.path.insert(0, os.path.join(ROOT, "py"))
import plot_datasheet as pd  # noqa: E402

SPEC = os.path.join(CASE, "spec")


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(CASE, "spec"), run / "spec")
    return run


def test_known_values_read_back():
    rows = pd.read_values(os.path.join(SPEC, "values.csv"))
    t_wake = pd.by_corner(rows, "t_wake")
    assert t_wake == {"tt": 300.0, "ss_cold": 378.0, "ff_hot": 250.0}
    assert pd.worst_corner(t_wake) == "ss_cold"
    assert pd.by_corner(rows, "ip1db_model")["tt"] == -12.0
    band = pd.band_points(rows)
    assert band["tt"] == [(6.0e9, pytest.approx(6.4)), (7.0e9, pytest.approx(6.8)),
                          (8.5e9, pytest.approx(5.9))]
    # a mismatch sample is not a corner's figure
    assert "tt" not in pd.by_corner(rows, "cg_7g_mismatch")
    s11 = pd.read_table(os.path.join(SPEC, "sp", "tt", "sp_s11.txt"), ["frequency", "rl"])
    assert s11["frequency"][0] == 5.35e9 and s11["rl"][0] == 14.0
    p1 = pd.read_table(os.path.join(SPEC, "model", "tt", "model_p1db.csv"),
                       ["prf_dbm", "pout_dbm"], sep=",")
    assert p1["prf_dbm"][0] == -30.0 and p1["pout_dbm"][0] == -23.0158
    assert pd.interp([0.0, 2.0], [1.0, 5.0], 0.5) == 2.0


def test_worst_corner_in_both_orders():
    assert pd.worst_corner({"a": 100.0, "b": 300.0}) == "b"
    assert pd.worst_corner({"a": 300.0, "b": 100.0}) == "a"
    assert pd.worst_corner({"a": 100.0, "b": 300.0}, largest=False) == "a"
    assert pd.worst_corner({"a": 300.0, "b": 100.0}, largest=False) == "b"
    with pytest.raises(pd.Refused):
        pd.worst_corner({})


def test_draws_every_plot(tmp_path):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "py", "plot_datasheet.py"), CASE,
                        str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    for name in ("sp_band.png", "wake.png", "model_band.png"):
        with open(tmp_path / name, "rb") as f:
            head = f.read(24)
        assert head[:8] == b"\x89PNG\r\n\x1a\n"
        w, h = int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")
        assert (w, h) == (700, 450), name
    # each caption names the run and what it shows
    assert "ss_cold" in p.stdout and f"folder {CASE}" in p.stdout
    assert "signoff sim, not a sign-off run" in p.stdout  # no report.json in the case
    assert p.stdout.count("extracted") == 3 and "(model)" in p.stdout


def test_en_rise_matches_the_wake_bench():
    with open(os.path.join(ROOT, "benches", "wake_body.inc")) as f:
        m = re.search(r"^Ven .*pulse\(0 \{vdd\} (\S+)n ", f.read(), re.M)
    assert m and float(m.group(1)) * 1e-9 == pytest.approx(pd.EN_RISE_S, rel=1e-12)


@pytest.mark.parametrize("broken, target, plot", [
    ("values_garbled.csv", "spec/values.csv", "wake"),
    ("values_no_unit.csv", "spec/values.csv", "sp_band"),
    ("sp_s11_garbled.txt", "spec/sp/tt/sp_s11.txt", "sp_band"),
    ("sp_s11_not_monotonic.txt", "spec/sp/ff_hot/sp_s11.txt", "sp_band"),
    ("model_band_no_column.csv", "spec/model/ss_cold/model_band.csv", "model_band"),
])
def test_garbled_inputs_fail(tmp_path, broken, target, plot):
    run = copy_case(tmp_path)
    shutil.copy(os.path.join(CASE, "broken", broken), run / target)
    with pytest.raises(pd.Refused):
        pd.PLOTS[plot](str(run), str(tmp_path))
    assert not (tmp_path / f"{plot}.png").exists()


@pytest.mark.parametrize("remove, plot", [
    ("spec/values.csv", "sp_band"),
    ("spec/sp/ss_cold/sp_iso.txt", "sp_band"),
    ("spec/wake/ss_cold", "wake"),
    ("spec/model", "model_band"),
    ("spec/model/ff_hot/model_p1db.csv", "model_band"),
])
def test_missing_inputs_fail(tmp_path, remove, plot):
    run = copy_case(tmp_path)
    path = run / remove
    shutil.rmtree(path) if path.is_dir() else os.remove(path)
    with pytest.raises(pd.Refused):
        pd.PLOTS[plot](str(run), str(tmp_path))


def test_missing_run_folder_fails_clearly(tmp_path):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "py", "plot_datasheet.py"),
                        str(tmp_path / "nothing"), str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 1 and "no sign-off run" in p.stderr
