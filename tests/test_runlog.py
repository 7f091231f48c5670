"""py/runlog.py: a bench's run log with a transient fallback, or none at all, gives no figure."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "py", "runlog.py"), str(folder)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("log,ok,word", [
    ("Circuit: * sp\nNo. of Data Rows : 316\nrl_rf_db = 12.1\n", True, ""),
    ("Warning: source stepping failed\nNote: Transient op started\n"
     "Note: Transient op finished successfully\nrl_rf_db = 12.1\n", False, "fell back"),
    ("", False, "empty run log"),
    (None, False, "missing run log"),
])
def test_runlog(tmp_path, log, ok, word):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    p = run(tmp_path)
    assert (p.returncode == 0) == ok, p.stderr
    assert word in p.stderr
