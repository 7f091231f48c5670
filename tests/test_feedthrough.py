"""py/feedthrough.py: the feedthrough reading on known tones and the corner table on known run
folders (synthetic cases in tests/cases/feedthrough)."""
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "feedthrough")
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, CASES)
import feedthrough  # noqa: E402
import make_ft  # noqa: E402

SCRIPT = os.path.join(ROOT, "py", "feedthrough.py")


def post(folder):
    return subprocess.run([sys.executable, SCRIPT, "post", str(folder)], capture_output=True,
                          text=True)


def figures(text):
    out = {}
    for line in text.splitlines():
        if "=" in line:
            k, v = (s.strip() for s in line.split("=", 1))
            out[k] = float(v)
    return out


def test_known_line_at_the_rf_frequency(tmp_path):
    make_ft.write(str(tmp_path))
    p = post(tmp_path)
    assert p.returncode == 0, p.stderr
    figs = figures(p.stdout)
    # 20 mV peak into 50 ohm against -30 dBm available: +6.0206 dB, not the 30 mV line at 5.7 GHz
    assert figs["ft_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-4)
    assert figs["ft_dbm"] == pytest.approx(10 * math.log10(0.02 ** 2 / 100 / 1e-3), abs=1e-4)
    assert figs["lo_ifout_dbm"] == pytest.approx(10 * math.log10(0.005 ** 2 / 100 / 1e-3), abs=1e-4)
    assert figs["frf_ghz"] == pytest.approx(0.65) and figs["flo_ghz"] == pytest.approx(6.35)


def test_half_the_line_is_6_02_db_less(tmp_path):
    make_ft.write(str(tmp_path), a_rf=0.01)
    p = post(tmp_path)
    assert p.returncode == 0, p.stderr
    assert figures(p.stdout)["ft_db"] == pytest.approx(0.0, abs=1e-4)


def test_offgrid_tone_below_the_line_is_read_and_reported(tmp_path):
    make_ft.write(str(tmp_path), extra=[(2.2e9, 0.01)])
    p = post(tmp_path)
    assert p.returncode == 0, p.stderr
    assert figures(p.stdout)["worst_offgrid_dbc"] == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("kwargs", [
    {"extra": [(2.2e9, 0.03)]},                       # off-grid tone above the line: oscillation
    {"frf": 3.15e9, "flo": 6.3e9},                    # LO - RF lands on the RF bin
    {"frf": 655e6},                                   # not on a 50 MHz bin: not coherent
    {"a_rf": 0.0},                                    # no line at the RF
    {"log": "Transient op started\n"},                # failed operating point
])
def test_refused_runs_print_no_figure(tmp_path, kwargs):
    make_ft.write(str(tmp_path), **kwargs)
    p = post(tmp_path)
    assert p.returncode == 1 and "ft_db" not in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("name", ["cg_wave.txt", "cg_meta.txt", "run.log"])
def test_missing_file_prints_no_figure(tmp_path, name):
    make_ft.write(str(tmp_path))
    os.remove(tmp_path / name)
    p = post(tmp_path)
    assert p.returncode == 1 and "ft_db" not in p.stdout


def test_other_products_on_the_rf_bin():
    assert feedthrough.other_products(13, 127) == []          # 650 MHz, 6.35 GHz on 50 MHz bins
    assert (1, -1) in feedthrough.other_products(63, 126)     # LO - RF = RF


# ---- the table ---------------------------------------------------------------------------------

def run_folder(base, corner, log, status=0, write_command=True, write_status=True):
    """A `signoff sim` --out folder as make feedthrough leaves it."""
    d = base / corner
    sub = d / "spec" / "feedthrough" / f"{corner}_fif_-5700000000.0_frf_650000000.0"
    sub.mkdir(parents=True)
    if log:
        shutil.copy(os.path.join(CASES, log), sub / "post.log")
    if write_command:
        (d / "command").write_text(f"signoff sim signoff/jeldix.toml feedthrough --corner {corner} "
                                   f"--at frf=6.5e8 --at fif=-5.7e9 --samples 0 --out {d}\n")
    if write_status:
        (d / "status").write_text(f"{status}\n")
    return str(d)


def table(folders, out):
    return subprocess.run([sys.executable, SCRIPT, "table", *folders, "--frf", "6.5e8",
                           "--flo", "6.35e9", "--out", str(out)], capture_output=True, text=True)


def rows(text):
    return [ln for ln in text.splitlines() if ln.startswith("| ") and " | R" in ln
            and not ln.startswith("| R")]


def test_known_table(tmp_path):
    a = run_folder(tmp_path, "tt", "post_good.log")
    b = run_folder(tmp_path, "ss_hot", "post_good2.log")
    out = tmp_path / "ft.md"
    p = table([a, b], out)
    assert p.returncode == 0, p.stderr
    text = out.read_text()
    assert rows(text) == ["| tt | +8.10 | -21.90 | -19.07 |  | R1 |",
                          "| ss_hot | +7.50 | -22.50 | -21.25 |  | R2 |"]
    assert "--corner ss_hot" in text and "| R2 |" in text


def test_failed_run_is_listed_and_the_table_fails(tmp_path):
    a = run_folder(tmp_path, "tt", "post_good.log")
    b = run_folder(tmp_path, "ss_cold", None, status=1)
    out = tmp_path / "ft.md"
    p = table([a, b], out)
    assert p.returncode == 1
    text = out.read_text()      # written all the same
    assert rows(text)[0].startswith("| tt | +8.10 ")
    assert rows(text)[1].startswith("| ss_cold | no figure ") and "no post.log" in rows(text)[1]
    assert "| 1 |" in text      # its exit status in the runs' list


def test_nonzero_status_fails_even_with_a_figure(tmp_path):
    a = run_folder(tmp_path, "tt", "post_good.log", status=2)
    out = tmp_path / "ft.md"
    p = table([a], out)
    assert p.returncode == 1 and out.exists()
    assert "exit 2" in rows(out.read_text())[0]


def test_run_at_another_rf_gives_no_figure(tmp_path):
    a = run_folder(tmp_path, "tt", "post_wrong_rf.log")
    out = tmp_path / "ft.md"
    p = table([a], out)
    assert p.returncode == 1
    assert "no figure" in rows(out.read_text())[0] and "frf_ghz = 7" in out.read_text()


@pytest.mark.parametrize("how", ["garbled_log", "no_status", "no_command", "bad_status",
                                 "no_folder"])
def test_unreadable_run_writes_nothing(tmp_path, how):
    if how == "garbled_log":
        a = run_folder(tmp_path, "tt", "post_garbled.log")
    elif how == "no_status":
        a = run_folder(tmp_path, "tt", "post_good.log", write_status=False)
    elif how == "no_command":
        a = run_folder(tmp_path, "tt", "post_good.log", write_command=False)
    elif how == "bad_status":
        a = run_folder(tmp_path, "tt", "post_good.log")
        (tmp_path / "tt" / "status").write_text("ok\n")
    else:
        a = str(tmp_path / "none")
    out = tmp_path / "ft.md"
    p = table([a], out)
    assert p.returncode == 1 and not out.exists(), p.stdout + p.stderr
