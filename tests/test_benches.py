"""Known answers of the benches' own measurements, run through the sign-off tool's simulator.

- pd_resistor: a 47 kohm resistor in place of the IP at 1.32 V (ff_hot) reads 28.09 uA.
- wake_starved: the wake bench with its reference cut must give no t_wake_ns.
"""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/jeldix.toml"


def sim(bench, corner):
    p = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                       cwd=ROOT, capture_output=True, text=True, timeout=900)
    out = p.stdout + p.stderr
    line = next((ln for ln in out.splitlines() if ln.startswith(f"{bench} {corner}")), "")
    figs = {k: float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    return p.returncode, figs, out


def test_pd_known_answer():
    rc, figs, out = sim("pd_resistor", "ff_hot")
    assert "i_pd_ua" in figs, out
    assert abs(figs["i_pd_ua"] - 1.32 / 47e3 * 1e6) < 0.3, figs
    assert figs["i_pd_ua"] > 0


def test_wake_refuses_a_starved_bias():
    rc, figs, out = sim("wake_starved", "tt")
    assert "t_wake_ns" not in figs, out
    assert "starved" in out or "exited" in out, out


def test_ind_q10_q_and_rdc():
    rc, figs, out = sim("ind_q10_check", "tt")
    for k in ("q_1n_7g", "q_45n_7g", "rdc_1n_ohm", "rdc_45n_ohm"):
        assert k in figs, out
    assert abs(figs["q_1n_7g"] - 10.0) < 0.01 and abs(figs["q_45n_7g"] - 10.0) < 0.01, figs
    assert abs(figs["rdc_1n_ohm"] - 1.0) < 1e-3 and abs(figs["rdc_45n_ohm"] - 45.0) < 0.05, figs
