# ---------------------------------------------------------------------------------------------
# test_lp2sweep.py: the Lp2 sweep's reduction on run folders written here
# ---------------------------------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))
import lp2sweep  # noqa: E402

BAND = [6.0e9, 6.5e9, 7.0e9, 7.5e9, 8.0e9, 8.5e9]

# cg (dB) at the six points. At tt alone 1.5 nH would win (6.8 against 6.4 and 6.2), and by
# the band's best point 1.5 nH too; over both corners the weakest points are 4.0, 4.3 and 4.1,
# so 1.0 nH is kept.
GAINS = {
    0.5e-9: {"tt": [6.2, 6.5, 6.9, 7.2, 7.4, 7.6], "ss_hot": [4.0, 4.4, 4.9, 5.2, 5.5, 5.9]},
    1.0e-9: {"tt": [6.4, 6.7, 7.0, 7.2, 7.3, 7.5], "ss_hot": [4.6, 4.9, 5.1, 5.0, 4.7, 4.3]},
    1.5e-9: {"tt": [7.9, 8.2, 8.3, 8.1, 7.6, 6.8], "ss_hot": [4.1, 6.3, 6.6, 6.2, 5.6, 4.9]},
}


def write_run(base, lp2, gains, status=0, said=None, skip=(), garble=()):
    folder = base / f"lp2_{lp2:g}"
    band = ",".join(f"{f:.1e}" for f in BAND)
    (folder / "spec" / "lp2").mkdir(parents=True)
    (folder / "command").write_text(
        f"signoff sim signoff/jeldix.toml lp2 --corner tt,ss_hot --at lp2_swept={lp2:g} "
        f"--at frf={band} --samples 0 -j 2 --out {folder}\n")
    (folder / "status").write_text(f"{status}\n")
    for corner, values in gains.items():
        for frf, cg in zip(BAND, values):
            if (corner, frf) in skip:
                continue
            run = folder / "spec" / "lp2" / f"{corner}_frf_{frf:.1f}_lp2_swept_{lp2:g}"
            run.mkdir()
            (run / "run.log").write_text(f"lp2_nh = {(said or lp2) * 1e9:g}\n")
            text = "garbled" if (corner, frf) in garble else f"{cg:.4f}"
            (run / "post.log").write_text(f"cg_db = {text}\np_supply_mw = 14.0\n")
    return str(folder)


def sweep(tmp_path, special=None):
    special = special or {}
    return [write_run(tmp_path, lp2, g, **special.get(lp2, {})) for lp2, g in GAINS.items()]


def test_keeps_the_lp2_that_lifts_the_weakest_point(tmp_path):
    text, ok, kept = lp2sweep.table(sweep(tmp_path))
    assert ok and abs(kept - 1.0e-9) < 1e-15
    assert "| 1.00 | ss_hot | 4.60 | 4.90 | 5.10 | 5.00 | 4.70 | 4.30 | 4.30 | 8.5 GHz |" in text
    assert "| 0.50 | 4.00 | ss_hot, 6.0 GHz |" in text
    assert "| 1.50 | 4.10 | ss_hot, 6.0 GHz |" in text
    assert "Kept: Lp2 = 1.00 nH." in text


def test_order_of_runs_does_not_matter(tmp_path):
    folders = sweep(tmp_path)
    _, _, kept = lp2sweep.table(list(reversed(folders)))
    assert abs(kept - 1.0e-9) < 1e-15


def test_missing_point_leaves_that_lp2_out_and_fails(tmp_path):
    folders = sweep(tmp_path, {1.0e-9: {"skip": {("ss_hot", 8.5e9)}}})
    text, ok, kept = lp2sweep.table(folders)
    assert not ok and abs(kept - 1.5e-9) < 1e-15
    assert "no figure" in text and "ss_hot 8.5 GHz: 0 run folders" in text
    out = tmp_path / "t.md"
    assert lp2sweep.main(folders + ["--out", str(out)]) == 1 and out.is_file()


def test_failed_run_fails_the_target(tmp_path):
    folders = sweep(tmp_path, {0.5e-9: {"status": 1}})
    out = tmp_path / "t.md"
    assert lp2sweep.main(folders + ["--out", str(out)]) == 1
    assert "Kept: Lp2 = 1.00 nH." in out.read_text()


def test_run_at_another_lp2_is_refused(tmp_path):
    folders = sweep(tmp_path, {1.5e-9: {"said": 1.25e-9}})
    assert lp2sweep.main(folders + ["--out", str(tmp_path / "t.md")]) == 2


def test_garbled_gain_is_refused(tmp_path):
    folders = sweep(tmp_path, {0.5e-9: {"garble": {("tt", 7.0e9)}}})
    assert lp2sweep.main(folders + ["--out", str(tmp_path / "t.md")]) == 2


def test_missing_folder_or_command_is_refused(tmp_path):
    folders = sweep(tmp_path)
    assert lp2sweep.main(folders + [str(tmp_path / "none"), "--out", str(tmp_path / "t.md")]) == 2
    os.remove(os.path.join(folders[0], "command"))
    assert lp2sweep.main(folders + ["--out", str(tmp_path / "t.md")]) == 2
