"""py/ringdown.py on known rings (tests/cases/ringdown/*.json) and on broken inputs."""
import glob
import json
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "ringdown")
HEADER = " ".join(f"{n:>16}" for n in ("time", "d1_1", "d1_2", "d1_3"))


CLEAN_LOG = "Circuit: * test record\nNo. of Data Rows : 6001\n"


def base_signal(t):
    """What both runs share: an LO-like tone at 6.35 GHz and a slow bias drift, per joint."""
    lo = 0.3 * np.sin(2 * np.pi * 6.35e9 * t)
    drift = 0.02 * (1 - np.exp(-t / 20e-9))
    return np.column_stack([lo + drift, 0.9 * lo + drift, 0.8 * lo + drift]) + 0.15


def modes_signal(t, t_kick, modes):
    x = np.zeros((len(t), 3))
    s = t - t_kick
    on = s >= 0
    for amp, f, tau, w in modes:
        y = np.where(on, amp * np.exp(-np.where(on, s, 0) / tau) * np.sin(2 * np.pi * f * s), 0.0)
        x += np.outer(y, w)
    return x


def write_case(folder, c):
    mut = c.get("mutate", {})
    t_end = mut.get("t_end", c["t_end"])
    t = np.arange(int(round(t_end / c["dt"])) + 1) * c["dt"]
    with open(os.path.join(folder, "stab_meta.txt"), "w") as f:
        f.write(f"t_kick = {c['t_kick']!r}\n")
    for lo in (0, 1):
        for k in (0, 1, 2, 3):
            name = f"stab_{lo}_{k}.txt"
            if mut.get("drop") == name:
                continue
            x = base_signal(t)
            if k:
                x = x + modes_signal(t, c["t_kick"], c["runs"].get(f"{lo}_{k}", c["modes"]))
            tt = t + 0.5 * c["dt"] if mut.get("shift") == name else t
            with open(os.path.join(folder, name), "w") as f:
                f.write(HEADER + "\n")
                np.savetxt(f, np.column_stack([tt, x]), fmt="%.12e")
                if mut.get("garble") == name:
                    f.write("1.0e-8 0.1 x 0.2\n")
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(mut.get("log", CLEAN_LOG))


def run(folder):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "py", "ringdown.py"), folder],
                       capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, v = line.split("=")
        figs[k.strip()] = float(v)
    return p.returncode, figs, p.stderr


@pytest.mark.parametrize("path", sorted(glob.glob(os.path.join(CASES, "*.json"))),
                         ids=lambda p: os.path.basename(p)[:-5])
def test_case(path, tmp_path):
    c = json.load(open(path))
    write_case(str(tmp_path), c)
    rc, figs, err = run(str(tmp_path))
    exp = c["expect"]
    if "refused" in exp:
        assert rc != 0 and figs == {}, figs
        assert exp["refused"] in err, err
        return
    assert rc == 0, err
    for key, want in exp.items():
        if key.endswith("_min"):
            assert figs[key[:-4]] >= want, (key, figs)
        elif key.endswith("_max"):
            assert figs[key[:-4]] <= want, (key, figs)
        else:
            assert abs(figs[key] - want) <= 0.5, (key, figs[key], want)
