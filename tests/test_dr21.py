"""py/dr21.py: the fingers-against-merged table from two pairs of signoff values tables.

The cases in tests/cases/dr21/ are made up (figures near the core's, typed in): the differences
are known by hand, e.g. cg at 6.0 GHz 6.73 - 6.466 = +0.26 dB, iso_lo_rf 38.83 - 35.02 = +3.81 dB.
"""
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "dr21")


def folders(tmp_path, **swap):
    out = []
    for name in ("fingers_cg", "fingers_sp", "merged_cg", "merged_sp"):
        d = tmp_path / name
        d.mkdir()
        src = swap.get(name, name)
        if src is not None:
            shutil.copy(os.path.join(CASES, src + ".csv"), d / "values.csv")
        out.append(str(d))
    return out


def run(args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "py", "dr21.py"), *args],
                          capture_output=True, text=True)


def test_known_table(tmp_path):
    p = run(folders(tmp_path))
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert "| cg at 6.0 GHz | 6.47 dB | 6.73 dB | +0.26 dB |" in lines
    assert "| cg at 7.0 GHz | 7.15 dB | 7.07 dB | -0.08 dB |" in lines
    assert "| cg at 8.5 GHz | 7.61 dB | 7.35 dB | -0.26 dB |" in lines
    assert "| rl_rf | 15.58 dB | 16.10 dB | +0.52 dB |" in lines
    assert "| iso_lo_rf | 35.02 dB | 38.83 dB | +3.81 dB |" in lines


def test_swapped_runs_swap_the_sign(tmp_path):
    p = run(folders(tmp_path, fingers_sp="merged_sp", merged_sp="fingers_sp"))
    assert p.returncode == 0, p.stderr
    assert "| iso_lo_rf | 38.83 dB | 35.02 dB | -3.81 dB |" in p.stdout.splitlines()


def test_missing_and_garbled_fail(tmp_path):
    for sub, swap, word in (("a", {"merged_sp": None}, "missing"),
                            ("b", {"merged_sp": "garbled"}, "unreadable value"),
                            ("c", {"merged_cg": "fingers_sp"}, "0 values for row cg_band")):
        (tmp_path / sub).mkdir()
        p = run(folders(tmp_path / sub, **swap))
        assert p.returncode == 1 and word in p.stderr, (sub, p.stderr)
