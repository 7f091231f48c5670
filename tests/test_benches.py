"""Known answers of the benches' own measurements, run through the sign-off tool's simulator.

- pd_resistor: a 47 kohm resistor in place of the IP at 1.32 V (ff_hot) reads 28.09 uA.
- wake_starved: the wake bench with its reference cut must give no t_wake_ns.
- rppd_noise: the kit's poly resistor makes 4 k T Re(Z) of noise in .noise.
- fingers_rc: the gate-admittance reading of benches/fingers.sp on two known series R-C.
- ind_q10_check: the inductor model's Q, R_dc and end capacitance.
"""
import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/jeldix.toml"


def sim(bench, corner):
    """One known-answer bench. None of them depends on a drawn block, so the blocks' schematics
    serve, which spares signoff's check of every layout before each run."""
    p = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic"],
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


def spiral_end_ff(l):
    """An octagonal spiral's substrate capacitance at each end, as ip/lines.sp states it."""
    pitch, rho = 10.1e-6, 0.5
    turns = (l * rho * (1 + 3.55 * rho) / (2.25 * 4e-7 * math.pi * pitch)) ** (1 / 3)
    d_avg = turns * pitch / rho
    side = 8 * math.tan(math.pi / 8)
    trace = turns * side * d_avg
    return 0.5 * (3.18e-6 * trace * 8e-6 + 31.175e-12 * side * 2 * d_avg) * 1e15


def test_ind_q10_q_rdc_and_end_capacitance():
    """Q and R_dc of the series branch alone (the ends' capacitance moves neither); each end's
    capacitance against the spiral geometry, computed here independently."""
    rc, figs, out = sim("ind_q10_check", "tt")
    for k in ("q_1n_7g", "q_45n_7g", "rdc_1n_ohm", "rdc_45n_ohm", "cend_1n_ff", "cend_45n_ff"):
        assert k in figs, out
    assert abs(figs["q_1n_7g"] - 10.0) < 0.01 and abs(figs["q_45n_7g"] - 10.0) < 0.01, figs
    assert abs(figs["rdc_1n_ohm"] - 1.0) < 1e-3 and abs(figs["rdc_45n_ohm"] - 45.0) < 0.05, figs
    assert abs(spiral_end_ff(1e-9) - 18.95) < 0.05
    assert abs(figs["cend_1n_ff"] - spiral_end_ff(1e-9)) < 0.005 * spiral_end_ff(1e-9), figs
    assert abs(figs["cend_45n_ff"] - spiral_end_ff(45e-9)) < 0.005 * spiral_end_ff(45e-9), figs


def test_rppd_makes_thermal_noise():
    """The kit's rppd in .noise: S_v = 4 k T Re(Z) within 3 %, at 1 MHz and at the IF."""
    rc, figs, out = sim("rppd_noise", "tt")
    for k in ("rppd_r_ohm", "ref_kt_zj", "rppd_noise_ratio", "rppd_noise_ratio_650m"):
        assert k in figs, out
    assert abs(figs["ref_kt_zj"] - 1.380649e-2 * 298.15) < 0.01, figs  # 25 C
    assert 4000 < figs["rppd_r_ohm"] < 6500, figs  # 0.5 x 10 um at 260 ohm/sq and its heads
    assert abs(figs["rppd_noise_ratio"] - 1.0) < 0.03, figs
    assert abs(figs["rppd_noise_ratio_650m"] - 1.0) < 0.03, figs


def test_fingers_reads_a_known_series_rc():
    """40 ohm + 60 fF as "merged", 6 ohm + 90 fF as "fingers" (tests/cases/fingers_rc.sp)."""
    rc, figs, out = sim("fingers_rc", "tt")
    want = {"cgg_ff_merged": 60.0, "rg_ohm_merged": 40.0, "cgg_ff_fingers": 90.0,
            "rg_ohm_fingers": 6.0, "cgg_ratio": 1.5, "rg_ratio": 40.0 / 6.0}
    for k, v in want.items():
        assert k in figs, out
        assert abs(figs[k] - v) < 1e-3 * v, (k, figs)
