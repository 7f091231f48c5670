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
    # equal sidebands: F = 2; no image response: F = 1
    assert noise.noise_factor(0.0, 7.0, 7.0) == pytest.approx(2.0, rel=1e-12)
    assert noise.noise_factor(0.0, 7.0, -300.0) == pytest.approx(1.0, rel=1e-12)
    # the file's route: everything at the output is the RF source and the load
    res = noise.reduce(noise.read_phases(case("phases_noiseless.txt")), 7.0, 7.0)
    assert res["s_mix_avg_v2hz"] == pytest.approx(0.0, abs=1e-30)
    assert res["nf_ssb_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-9)
    # counted, the RF source's IF path adds its 4e-19 V^2/Hz into 50 ohm
    f_rf = 2.0 + 4e-19 / 50.0 / (KT0 * g)
    assert res["nf_ssb_with_rf_if_path_db"] == pytest.approx(10 * math.log10(f_rf), abs=1e-9)


def test_known_device_noise():
    # s_mix = 8 k T0 G x 50 ohm: F = 1 + 1 + 8 = 10 (10 dB); twice that: F = 18
    g = 10 ** 0.7
    s = 8 * KT0 * g * 50.0
    assert 10 * math.log10(noise.noise_factor(s, 7.0, 7.0)) == pytest.approx(10.0, abs=1e-9)
    assert 10 * math.log10(noise.noise_factor(2 * s, 7.0, 7.0)) == pytest.approx(
        10 * math.log10(18.0), abs=1e-9)


def test_twice_the_output_noise_is_3_01_db():
    # with no source term (G_img and the source counted out), doubling the output noise doubles F
    a = noise.reduce(noise.read_phases(case("phases_flat.txt")), 7.0, 7.0)
    b = noise.reduce(noise.read_phases(case("phases_flat_double.txt")), 7.0, 7.0)
    fa, fb = 10 ** (a["nf_ssb_db"] / 10), 10 ** (b["nf_ssb_db"] / 10)
    # the mixer's excess (F - 2) doubles exactly
    assert (fb - 2.0) / (fa - 2.0) == pytest.approx(2.0, rel=1e-12)
    assert 10 * math.log10((fb - 2.0) / (fa - 2.0)) == pytest.approx(3.0103, abs=1e-4)
    # and more gain lowers it: a swapped sign of cg_db would raise it
    c = noise.reduce(noise.read_phases(case("phases_flat.txt")), 10.0, 10.0)
    assert c["nf_ssb_db"] < a["nf_ssb_db"]


def test_phases_average_in_power_not_in_db():
    res = noise.reduce(noise.read_phases(case("phases_two_level.txt")), 7.0, 7.0)
    assert res["s_out_avg_v2hz"] == pytest.approx(2e-18, rel=1e-12)  # not sqrt(3) e-18
    assert res["s_out_min_v2hz"] == pytest.approx(1e-18)
    assert res["s_out_max_v2hz"] == pytest.approx(3e-18)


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


def test_reduce_command_end_to_end(tmp_path):
    for sub, files in (("n", [("phases_flat.txt", "noise_phases.txt")]),
                       ("c", [("post_cg.log", "post.log")]),
                       ("i", [("post_image_equal.log", "post.log")])):
        d = tmp_path / sub
        d.mkdir()
        for src, dst in files:
            shutil.copy(case(src), d / dst)
        (d / "run.log").write_text("Circuit: synthetic\n")
    out = tmp_path / "noise.txt"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "py", "noise.py"), "reduce",
                        str(tmp_path / "n"), str(tmp_path / "c"), str(tmp_path / "i"),
                        "--out", str(out), "--command", "signoff sim x"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    text = out.read_text()
    assert "estimate from .noise" in text and "signoff sim x" in text
    f = 2.0 + 2e-18 / 50.0 / (KT0 * 10 ** 0.7)
    assert f"nf_ssb_db = {10 * math.log10(f):.2f}" in text
    # a failed operating point in a run's log: no figure
    (tmp_path / "n" / "run.log").write_text("Transient op started\n")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "py", "noise.py"), "reduce",
                        str(tmp_path / "n"), str(tmp_path / "c"), str(tmp_path / "i")],
                       capture_output=True, text=True)
    assert p.returncode == 1 and "nf_ssb_db" not in p.stdout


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
    """benches/noise.sp writes out ip/jeldix.sp's top level with g2_k split: the same otherwise."""
    names = {"Xcore", "Xlines", "Xbias", "Xbuf"}
    ref = instances(os.path.join(ROOT, "ip", "jeldix.sp"), names)
    deck = instances(os.path.join(ROOT, "benches", "noise.sp"), names)
    assert set(ref) == names and set(deck) == names
    pins = {"pin_rf": "rf", "pin_lo": "lo", "pin_ifout": "ifout", "pin_en": "en",
            "pin_iref": "iref", "pin_vdd": "vdd", "0": "vss",
            "g2l_1": "g2_1", "g2l_2": "g2_2", "g2l_3": "g2_3"}
    for name in names:
        assert [pins.get(t, t) for t in deck[name]] == ref[name], name
    # the split is in Xlines only, and each half is joined by its frozen-LO source
    assert "g2l_1" in deck["Xlines"] and "g2_1" in deck["Xcore"]
    src = instances(os.path.join(ROOT, "benches", "noise.sp"), {"Vph1", "Vph2", "Vph3"})
    assert src == {f"Vph{k}": [f"g2_{k}", f"g2l_{k}", "dc", "0"] for k in (1, 2, 3)}
