"""py/ifpower.py on known tones (tests/cases/ifpower/*.json) and on broken inputs."""
import glob
import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "ifpower")
sys.path.insert(0, os.path.join(ROOT, "py"))
import ifpower  # noqa: E402

DT = 5e-12          # sample step of the synthetic records (Nyquist 100 GHz)
T_END = 30e-9


CLEAN_LOG = "Circuit: * test record\nNo. of Data Rows : 6001\n"


def write_meta(folder, meta):
    with open(os.path.join(folder, "cg_meta.txt"), "w") as f:
        for k, v in meta.items():
            f.write(f"{k} = {v!r}\n")


def write_case(folder, case):
    """The files that benches/cg.sp would write for this case."""
    write_meta(folder, case["meta"])
    mut = case.get("mutate", {})
    t_end = mut.get("end_ns", T_END * 1e9) * 1e-9
    t = np.arange(int(round(t_end / DT)) + 1) * DT
    v = np.zeros_like(t)
    for k, (f, a) in enumerate(case["tones"]):
        v += a * np.cos(2 * np.pi * f * t + 0.3 * k)    # phases differ; amplitudes are peak
    cols = [("time", t), ("v(pin_ifout)", v)]
    for s in case["supply"]:
        ripple = 1 + 0.01 * np.sin(2 * np.pi * 6.5e8 * t)   # mean-free ripple on the current
        cols += [(f"v(pin_{s['pin']})", np.full_like(t, s["v"])),
                 (f"i(vam_{s['pin']})", s["i"] * ripple)]
    names = [n for n, _ in cols]
    data = np.column_stack([c for _, c in cols])
    if "swap_rows" in mut:
        r = mut["swap_rows"]
        data[[r, r + 1], 0] = data[[r + 1, r], 0]
    if "nan_row" in mut:
        data[mut["nan_row"], 1] = np.nan
    if "rename" in mut:
        old, new = mut["rename"]
        names[names.index(old)] = new
    with open(os.path.join(folder, "cg_wave.txt"), "w") as f:
        f.write(" ".join(f"{n:>16}" for n in names) + "\n")
        np.savetxt(f, data, fmt="%.9e")
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(mut.get("log", CLEAN_LOG))


def run(folder):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "py", "ifpower.py"), folder],
                       capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, v = line.split("=")
        figs[k.strip()] = float(v)
    return p.returncode, figs, p.stderr


@pytest.mark.parametrize("path", sorted(glob.glob(os.path.join(CASES, "*.json"))),
                         ids=lambda p: os.path.basename(p)[:-5])
def test_case(path, tmp_path):
    case = json.load(open(path))
    write_case(str(tmp_path), case)
    rc, figs, err = run(str(tmp_path))
    exp = case["expect"]
    if "refused" in exp:
        assert rc != 0, f"accepted: {figs}"
        assert figs == {}, "a refused run printed a figure"
        assert exp["refused"] in err, err
        return
    assert rc == 0, err
    tol = {"cg_db": 0.05, "p_supply_mw": 0.01, "if_dbm": 0.05, "worst_offgrid_dbc": 0.1,
           "lo_ifout_dbm": 0.05}
    for k, want in exp.items():
        assert abs(figs[k] - want) <= tol[k], f"{k} = {figs[k]}, expected {want}"


def test_factor_two_is_six_db(tmp_path):
    """The same record at half the amplitude reads 6.02 dB lower, not 3 dB or 12 dB."""
    a = json.load(open(os.path.join(CASES, "if_10mv.json")))
    b = json.load(open(os.path.join(CASES, "if_5mv.json")))
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    write_case(str(tmp_path / "a"), a)
    write_case(str(tmp_path / "b"), b)
    ga = run(str(tmp_path / "a"))[1]["cg_db"]
    gb = run(str(tmp_path / "b"))[1]["cg_db"]
    assert abs((ga - gb) - 20 * math.log10(2)) < 0.01


def _files(tmp_path, wave_name, meta_name="meta_ok.txt"):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    shutil.copy(os.path.join(CASES, meta_name), tmp_path / "cg_meta.txt")
    if wave_name:
        shutil.copy(os.path.join(CASES, wave_name), tmp_path / "cg_wave.txt")


@pytest.mark.parametrize("wave,meta,word", [
    (None, "meta_ok.txt", "missing waveform"),
    ("empty_wave.txt", "meta_ok.txt", "empty waveform"),
    ("header_only_wave.txt", "meta_ok.txt", "no samples"),
    ("garbled_wave.txt", "meta_ok.txt", "unparsed line"),
    ("garbled_wave.txt", "meta_garbled.txt", "not a number"),
])
def test_broken_inputs_fail(tmp_path, wave, meta, word):
    _files(tmp_path, wave, meta)
    rc, figs, err = run(str(tmp_path))
    assert rc != 0 and figs == {} and word in err, err


def test_missing_meta_fails(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    shutil.copy(os.path.join(CASES, "garbled_wave.txt"), tmp_path / "cg_wave.txt")
    rc, figs, err = run(str(tmp_path))
    assert rc != 0 and figs == {} and "missing metadata" in err


def test_grid_holds_the_if_and_lo_harmonics():
    on = ifpower.grid_bins(127, 140, 4000)     # LO 6.35 GHz, RF 7.0 GHz on 50 MHz bins
    for k in (0, 13, 127, 140, 254, 267, 381, 114):   # DC, IF, LO, RF, 2LO, 2RF-LO... , 2LO-RF
        assert on[k], k
    for k in (1, 62, 186):                      # 50 MHz, 3.1 GHz, 9.3 GHz: off the grid
        assert not on[k], k
