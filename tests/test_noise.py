"""py/noise.py: the noise-figure reduction on known answers (synthetic cases in tests/cases/noise)."""
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "noise")
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, os.path.join(CASES, "image"))
import make_image  # noqa: E402
import noise  # noqa: E402

KT0 = 1.380649e-23 * 290.0


def case(name):
    return os.path.join(CASES, name)


def test_noiseless_mixer_is_the_source_term_alone():
    g = 10 ** 0.7
    # equal sidebands, no direct path: F = 2; no image response either: F = 1; a direct path as
    # strong as the signal: F = 3
    assert noise.noise_factor(0.0, 7.0, 7.0, -math.inf) == pytest.approx(2.0, rel=1e-12)
    assert noise.noise_factor(0.0, 7.0, -300.0, -300.0) == pytest.approx(1.0, rel=1e-12)
    assert noise.noise_factor(0.0, 7.0, 7.0, 7.0) == pytest.approx(3.0, rel=1e-12)
    # the file's route: everything at the output is the RF source and the load
    res = noise.estimate(noise.read_phases(case("phases_noiseless.txt")), 7.0, 7.0, -math.inf)
    assert res["s_mix_avg_v2hz"] == pytest.approx(0.0, abs=1e-30)
    assert res["nf_ssb_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-9)
    # the direct path counted from its transient gain, not from the frozen phases' s_rrf
    res = noise.estimate(noise.read_phases(case("phases_noiseless.txt")), 7.0, 7.0, 4.0)
    assert res["nf_ssb_db"] == pytest.approx(10 * math.log10(2.0 + 10 ** 0.4 / g), abs=1e-9)
    assert res["nf_ssb_without_direct_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-9)
    assert res["nf_source_only_db"] == pytest.approx(res["nf_ssb_db"], abs=1e-12)


def test_known_device_noise():
    # s_mix = 8 k T0 G x 50 ohm: F = 1 + 1 + 8 = 10 (10 dB); twice that: F = 18
    g = 10 ** 0.7
    s = 8 * KT0 * g * 50.0
    assert 10 * math.log10(noise.noise_factor(s, 7.0, 7.0, -math.inf)) == pytest.approx(
        10.0, abs=1e-9)
    assert 10 * math.log10(noise.noise_factor(2 * s, 7.0, 7.0, -math.inf)) == pytest.approx(
        10 * math.log10(18.0), abs=1e-9)


def test_known_device_noise_with_the_direct_path():
    # G = 4, G_img = 2, G_ft = 2 (dB to 4 decimals), s_mix = 8 k T0 R_load:
    # F = (8 + 4 + 2 + 2) / 4 = 4 (6.02 dB); without the direct path (8 + 6) / 4 = 3.5
    s = 8 * KT0 * 50.0
    assert noise.noise_factor(s, 6.0206, 3.0103, 3.0103) == pytest.approx(4.0, rel=1e-4)
    assert noise.noise_factor(s, 6.0206, 3.0103, -math.inf) == pytest.approx(3.5, rel=1e-4)
    # the direct path's dB sign turned (G_ft = 0.5) gives 3.625, not 4
    assert noise.noise_factor(s, 6.0206, 3.0103, -3.0103) == pytest.approx(3.625, rel=1e-4)


def test_twice_the_output_noise_is_3_01_db():
    # with no source term (G_img and the source counted out), doubling the output noise doubles F
    a = noise.estimate(noise.read_phases(case("phases_flat.txt")), 7.0, 7.0, -math.inf)
    b = noise.estimate(noise.read_phases(case("phases_flat_double.txt")), 7.0, 7.0, -math.inf)
    fa, fb = 10 ** (a["nf_ssb_db"] / 10), 10 ** (b["nf_ssb_db"] / 10)
    # the mixer's excess (F - 2) doubles exactly
    assert (fb - 2.0) / (fa - 2.0) == pytest.approx(2.0, rel=1e-12)
    assert 10 * math.log10((fb - 2.0) / (fa - 2.0)) == pytest.approx(3.0103, abs=1e-4)
    # and more gain lowers it: a swapped sign of cg_db would raise it
    c = noise.estimate(noise.read_phases(case("phases_flat.txt")), 10.0, 10.0, -math.inf)
    assert c["nf_ssb_db"] < a["nf_ssb_db"]


def test_phases_average_in_power_not_in_db():
    res = noise.estimate(noise.read_phases(case("phases_two_level.txt")), 7.0, 7.0, -math.inf)
    assert res["s_out_avg_v2hz"] == pytest.approx(2e-18, rel=1e-12)  # not sqrt(3) e-18
    assert res["s_out_min_v2hz"] == pytest.approx(1e-18)
    assert res["s_out_max_v2hz"] == pytest.approx(3e-18)


# ---- the calibration against the RF source ----------------------------------------------------

def test_calibration_known_answer():
    # made-up gains 4 + 2 + 2 = 8 (dB to 4 decimals); the frozen phases read 4 k T R at 25 C:
    # reads 3.01 dB low. A factor of 2 (6.02 or 0 dB), a turned sign (+3.01), gains summed in dB
    # (12.04 kTR: -4.77 dB) or k T0 for the run's k T (-2.89 dB) all miss by more than 0.1 dB.
    ktr = 1.380649e-23 * (25.0 + 273.15) * 50.0
    cal = noise.calibration(4 * ktr, 6.0206, 3.0103, 3.0103, 25.0)
    assert cal["read_ktr"] == pytest.approx(4.0, rel=1e-12)
    assert cal["known_ktr"] == pytest.approx(8.0, rel=1e-4)
    assert cal["parts_ktr"]["direct"] == pytest.approx(2.0, rel=1e-4)
    assert cal["gap_db"] == pytest.approx(-3.0103, abs=1e-3)
    # reading high: the sign turns
    assert noise.calibration(16 * ktr, 6.0206, 3.0103, 3.0103, 25.0)["gap_db"] == pytest.approx(
        3.0103, abs=1e-3)
    # the reading is referred to the run's own temperature: the same k T R ratio at 105 C
    ktr_hot = 1.380649e-23 * (105.0 + 273.15) * 50.0
    assert noise.calibration(8 * ktr_hot, 6.0206, 3.0103, 3.0103, 105.0)["gap_db"] == pytest.approx(
        0.0, abs=1e-3)
    line = noise.calibration_line(cal)
    assert "4.00 kTR against 8.00 kTR" in line and "-3.01 dB (reads low)" in line


def test_calibration_in_the_reduction():
    # phases_calib: s_rrf 2e-19 and 6e-19 alternating (mean 4e-19), s_out 3e-18, no load share
    cols = noise.read_phases(case("phases_calib.txt"))
    res = noise.reduce(cols, 6.0206, 3.0103, 3.0103, 16.85)        # 16.85 C = T0
    kt0r = KT0 * 50.0
    read = 4e-19 / kt0r
    assert res["calibration"]["read_ktr"] == pytest.approx(read, rel=1e-9)
    assert res["calibration"]["gap_db"] == pytest.approx(10 * math.log10(read / 8.0), abs=1e-3)
    assert res["nf_uncertainty_db"] == pytest.approx(abs(res["calibration"]["gap_db"]))
    s_mix = 3e-18 - 4e-19
    f = (s_mix / 50.0 + KT0 * 8.0) / (KT0 * 4.0)
    assert res["nf_ssb_db"] == pytest.approx(10 * math.log10(f), abs=1e-3)
    f_scaled = (s_mix * 8.0 / read / 50.0 + KT0 * 8.0) / (KT0 * 4.0)
    assert res["nf_ssb_scaled_db"] == pytest.approx(10 * math.log10(f_scaled), abs=1e-3)


@pytest.mark.parametrize("s_rrf,temp_c", [(0.0, 25.0), (1e-18, 2500.0), (1e-18, -300.0)])
def test_calibration_refuses_what_it_cannot_judge(s_rrf, temp_c):
    with pytest.raises(noise.Refused):
        noise.calibration(s_rrf, 7.0, 7.0, 8.0, temp_c)


def test_reduction_without_a_source_share_fails():
    # phases_flat has no RF source share: no calibration, so no figure
    with pytest.raises(noise.Refused):
        noise.reduce(noise.read_phases(case("phases_flat.txt")), 7.0, 7.0, 8.0, 25.0)


@pytest.mark.parametrize("name", ["phases_garbled.txt", "phases_nan.txt", "phases_short.txt",
                                  "phases_order.txt", "phases_shares.txt",
                                  "phases_negative.txt", "phases_empty.txt", "no_such_file.txt"])
def test_bad_phase_files_fail(name):
    with pytest.raises(noise.Refused):
        noise.read_phases(case(name))


def test_figures_from_post_logs():
    assert noise.read_figure(case("post_cg.log"), "cg_db") == 7.0
    for name in ("post_garbled.log", "post_no_cg.log", "no_such.log"):
        with pytest.raises(noise.Refused):
            noise.read_figure(case(name), "cg_db")


def reduce_dirs(tmp_path, ft="post_ft_good.log", runlog="runlog_t0.log",
                phases="phases_calib.txt", corners=("tt", "tt_frf_7e9", "tt_frf_5.7e9",
                                                    "tt_fif_-5.7e9_frf_6.5e8")):
    """Four run folders as make noise leaves them (noise, cg, image, feedthrough)."""
    folders = []
    for sub, corner, files in (("n", corners[0], [(phases, "noise_phases.txt"), (runlog, "run.log")]),
                               ("c", corners[1], [("post_cg_4x.log", "post.log")]),
                               ("i", corners[2], [("post_image_2x.log", "post.log")]),
                               ("f", corners[3], [(ft, "post.log")])):
        d = tmp_path / sub / corner
        d.mkdir(parents=True)
        (d / "run.log").write_text("Circuit: synthetic\n")
        for src, dst in files:
            if src is not None:
                shutil.copy(case(src), d / dst)
        folders.append(str(d))
    return folders


def run_reduce(folders, *extra):
    return subprocess.run([sys.executable, os.path.join(ROOT, "py", "noise.py"), "reduce",
                           *folders, *extra], capture_output=True, text=True)


def test_reduce_command_end_to_end(tmp_path):
    folders = reduce_dirs(tmp_path)
    out = tmp_path / "noise.txt"
    p = run_reduce(folders, "--out", str(out), "--command", "signoff sim x")
    assert p.returncode == 0, p.stderr
    text = out.read_text()
    assert "estimate from .noise" in text and "signoff sim x" in text
    read = 4e-19 / (KT0 * 50.0)
    f = ((3e-18 - 4e-19) / 50.0 + KT0 * 8.0) / (KT0 * 4.0)
    gap = 10 * math.log10(read / 8.0)
    assert f"nf_ssb_db = {10 * math.log10(f):.2f}   (estimate from .noise; uncertainty " \
           f"+/- {abs(gap):.2f} dB" in text
    assert f"calibration: the frozen phases read the RF source's own noise at ifout as " \
           f"{read:.2f} kTR against 8.00 kTR" in text
    assert f"calibration_gap_db = {gap:.2f}" in text
    # what the estimate leaves out is listed, the upstream sources first
    left = [ln for ln in text.splitlines() if ln.startswith("left out: ")]
    assert len(left) == 3 and "gate lines' losses" in left[0] and "terminations" in left[0] \
        and "M1's gate resistance" in left[0] and "650 MHz" in left[0]
    # a failed operating point in a run's log: no figure
    with open(os.path.join(folders[0], "run.log"), "a") as f:
        f.write("Transient op started\n")
    p = run_reduce(folders)
    assert p.returncode == 1 and "nf_ssb_db" not in p.stdout


@pytest.mark.parametrize("kwargs", [
    {"ft": None},                                  # no feedthrough post.log
    {"ft": "post_ft_garbled.log"},                 # ft_db not a number
    {"ft": "post_ft_twice.log"},                   # ft_db given twice
    {"ft": "post_ft_wrong_rf.log"},                # the feedthrough run at 7 GHz, not the IF
    {"ft": "post_cg.log"},                         # a cg post.log in its place: no ft_db
    {"runlog": "runlog_no_temp.log"},              # no temperature from the noise run
    {"runlog": "runlog_temp_garbled.log"},         # temp_c not a number
    {"phases": "phases_flat.txt"},                 # no RF source share: nothing to calibrate
    {"corners": ("tt", "tt_frf_7e9", "tt_frf_5.7e9", "ss_hot_fif_-5.7e9_frf_6.5e8")},
])
def test_reduce_refuses_missing_or_garbled_inputs(tmp_path, kwargs):
    folders = reduce_dirs(tmp_path, **kwargs)
    out = tmp_path / "noise.txt"
    p = run_reduce(folders, "--out", str(out))
    assert p.returncode == 1 and "nf_ssb_db" not in p.stdout and not out.exists(), p.stdout


def test_reduce_needs_the_feedthrough_run(tmp_path):
    folders = reduce_dirs(tmp_path)
    p = run_reduce(folders[:3])
    assert p.returncode == 2 and "nf_ssb_db" not in p.stdout


def test_image_gain_known_answer(tmp_path):
    make_image.write(str(tmp_path))
    meta = noise.ifpower.read_meta(str(tmp_path / "cg_meta.txt"))
    names, cols = noise.ifpower.read_wave(str(tmp_path / "cg_wave.txt"))
    assert noise.image_gain(meta, names, cols) == pytest.approx(20 * math.log10(2.0), abs=1e-6)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "py", "noise.py"), "image",
                        str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 0 and "cg_image_db = 6.0206" in p.stdout, p.stdout + p.stderr


def test_image_run_refuses_a_low_side_lo(tmp_path):
    make_image.write(str(tmp_path), frf=7.0e9, flo=6.35e9)
    meta = noise.ifpower.read_meta(str(tmp_path / "cg_meta.txt"))
    names, cols = noise.ifpower.read_wave(str(tmp_path / "cg_wave.txt"))
    with pytest.raises(noise.Refused):
        noise.image_gain(meta, names, cols)


def test_image_run_refuses_a_missing_wave(tmp_path):
    make_image.write(str(tmp_path))
    os.remove(tmp_path / "cg_wave.txt")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "py", "noise.py"), "image",
                        str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 1 and "cg_image_db" not in p.stdout


def instances(path, names):
    """Instance lines (continuations joined) of the given names, as token lists."""
    lines, cur = [], None
    with open(path) as f:
        for raw in f:
            ln = raw.rstrip("\n")
            if ln.startswith("+") and cur is not None:
                cur += ln[1:].split()
                continue
            if cur is not None:
                lines.append(cur)
                cur = None
            tok = ln.split()
            if tok and tok[0] in names:
                cur = tok
    if cur is not None:
        lines.append(cur)
    return {t[0]: t[1:] for t in lines}


def test_noise_deck_top_level_is_ip_jeldix():
    """benches/noise.sp writes out ip/jeldix.sp's top level with g2_k split: the same otherwise,
    the leads included."""
    names = {"Xcore", "Xleads", "Xlines", "Xbias", "Xbuf"}
    ref = instances(os.path.join(ROOT, "ip", "jeldix.sp"), names)
    deck = instances(os.path.join(ROOT, "benches", "noise.sp"), names)
    assert set(ref) == names and set(deck) == names
    pins = {"pin_rf": "rf", "pin_lo": "lo", "pin_ifout": "ifout", "pin_en": "en",
            "pin_iref": "iref", "pin_vdd": "vdd", "0": "vss", "pin_rf_core": "rf_core",
            "pin_lo_core": "lo_core", "pin_en_core": "en_core", "pin_vdd_core": "vdd_core",
            "g2l_1": "g2_1_far", "g2l_2": "g2_2_far", "g2l_3": "g2_3_far"}
    for name in names:
        assert [pins.get(t, t) for t in deck[name]] == ref[name], name
    # the split is in Xlines only, and each half is joined by its frozen-LO source
    assert "g2l_1" in deck["Xlines"] and "g2_1_far" in deck["Xleads"]
    src = instances(os.path.join(ROOT, "benches", "noise.sp"), {"Vph1", "Vph2", "Vph3"})
    assert src == {f"Vph{k}": [f"g2_{k}_far", f"g2l_{k}", "dc", "0"] for k in (1, 2, 3)}
