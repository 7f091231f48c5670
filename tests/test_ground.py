# ---------------------------------------------------------------------------------------------
# test_ground.py: the ground-lead table on known run folders
# ---------------------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "ground")
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, CASES)
import ground  # noqa: E402
import make_runs  # noqa: E402
from make_runs import flat, write  # noqa: E402


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def reduce(tmp_path, folders, pins=1):
    out = tmp_path / "ground.md"
    rc = ground.main([*folders, "--config", "signoff/jeldix.toml", "--pins", str(pins),
                      "--out", str(out)])
    return rc, out.read_text() if out.exists() else None


def verdict(text):
    line = next(ln for ln in text.splitlines() if ln.startswith("Largest ground lead"))
    return line.split("**")[1]


def sweep(tmp_path, **changes):
    """Ideal ground and leads of 0, 100, 200 and 400 pH + 2 ohm on one pin: both rows hold up to
    100 pH; at 200 pH isolation falls under 20 dB at ss_cold."""
    runs = {"ideal": (None, flat(35.0, 13.0)),
            "lead_0": ((0, 2, 1), flat(31.0, 13.5)),
            "lead_100": ((100, 2, 1), flat(25.0, 14.0, ss_cold=(21.0, 14.5))),
            "lead_200": ((200, 2, 1), flat(22.0, 15.0, ss_cold=(19.5, 15.5))),
            "lead_400": ((400, 2, 1), flat(16.0, 17.0))}
    runs.update(changes)
    return [write(str(tmp_path), name, figs, lead) for name, (lead, figs) in runs.items()]


# ---- known answers ----------------------------------------------------------------------------

def test_largest_lead_that_holds(tmp_path):
    rc, text = reduce(tmp_path, sweep(tmp_path))
    assert rc == 0
    assert verdict(text) == "100 pH + 2 ohm a pin (1 vss pin)"
    assert "| 200 pH + 2 ohm | 200 pH + 2 ohm | 19.50 (ss_cold) | 15.00 (tt) | 24.5 | **fail** |" in text
    assert "| 100 pH + 2 ohm | 100 pH + 2 ohm | 21.00 (ss_cold) | 14.00 (tt) | 24.5 | hold |" in text
    assert "| ideal | ideal | 35.00 (tt) | 13.00 (tt) | - | hold |" in text


def test_figures_read_from_ngspice_lines(tmp_path):
    folder = write(str(tmp_path), "lead_100", flat(24.96541, 16.85009), (100, 2, 1))
    run = ground.read_run(folder)
    figs, why = run["per"]["ss_hot"]
    assert why == ""
    assert figs["iso_lo_rf_db"] == pytest.approx(24.96541)
    assert figs["rl_rf_db"] == pytest.approx(16.85009)
    assert figs["lead_ph"] == 100 and figs["n_leads"] == 1


def test_four_pins_make_one_lead_of_a_quarter(tmp_path):
    folders = [write(str(tmp_path), f"lead_{ph}", flat(30.0, 12.0), (ph, 2, 4)) for ph in (0, 400)]
    rc, text = reduce(tmp_path, folders, pins=4)
    assert rc == 0
    assert "| 400 pH + 2 ohm | 100 pH + 0.5 ohm |" in text
    assert verdict(text) == ("400 pH + 2 ohm a pin or more (4 vss pins): every lead run holds "
                             "both rows, up to the largest")


def test_no_lead_holds(tmp_path):
    rc, text = reduce(tmp_path, sweep(tmp_path, lead_0=((0, 2, 1), flat(31.0, 13.5, ff_hot=(31.0, 7.9)))))
    assert rc == 0
    assert verdict(text).startswith("none: both rows do not hold at every corner even at 0 pH")


def test_a_larger_lead_that_holds_again_is_named(tmp_path):
    rc, text = reduce(tmp_path, sweep(tmp_path, lead_400=((400, 2, 1), flat(20.5, 9.0))))
    assert rc == 0
    assert verdict(text) == ("100 pH + 2 ohm a pin (1 vss pin); a larger lead holds again "
                             "(400 pH)")


# ---- limits and worst picking ------------------------------------------------------------------

@pytest.mark.parametrize("iso, rl, holds", [(20.0, 8.0, True), (19.99, 30.0, False),
                                            (40.0, 7.99, False), (8.5, 20.5, False)])
def test_each_row_against_its_own_limit(tmp_path, iso, rl, holds):
    folder = write(str(tmp_path), "lead_50", flat(30.0, 12.0, ff_cold=(iso, rl)), (50, 2, 1))
    rc, text = reduce(tmp_path, [folder])
    assert rc == 0
    assert verdict(text).startswith("50 pH" if holds else "none")


@pytest.mark.parametrize("first, last", [(21.0, 27.0), (27.0, 21.0)])
def test_worst_isolation_corner_in_both_orders(tmp_path, first, last):
    figs = flat(25.0, 12.0, tt=(first, 12.0), ff_cold=(last, 12.0))
    rc, text = reduce(tmp_path, [write(str(tmp_path), "lead_50", figs, (50, 2, 1))])
    assert rc == 0
    want = "21.00 (tt)" if first < last else "21.00 (ff_cold)"
    assert f"| 50 pH + 2 ohm | 50 pH + 2 ohm | {want} | 12.00 (tt) |" in text


@pytest.mark.parametrize("first, last", [(9.0, 11.0), (11.0, 9.0)])
def test_worst_return_loss_corner_in_both_orders(tmp_path, first, last):
    figs = flat(25.0, 10.0, ss_hot=(25.0, first), ff_hot=(25.0, last))
    rc, text = reduce(tmp_path, [write(str(tmp_path), "lead_50", figs, (50, 2, 1))])
    assert rc == 0
    want = "9.00 (ss_hot)" if first < last else "9.00 (ff_hot)"
    assert f"| 25.00 (tt) | {want} |" in text


def test_worst_picks_the_least():
    assert ground.worst([("a", 3.0), ("b", 1.0), ("c", 2.0)]) == (1.0, "b")
    assert ground.worst([("a", 1.0), ("b", 3.0)]) == (1.0, "a")


# ---- failed, missing and garbled runs ---------------------------------------------------------

def test_failed_run_makes_the_verdict_undecided(tmp_path):
    folders = sweep(tmp_path, lead_200=((200, 2, 1), flat(22.0, 15.0)))
    write(str(tmp_path), "lead_200", flat(22.0, 15.0), (200, 2, 1), status=1,
          unfinished=["ss_cold"])
    rc, text = reduce(tmp_path, folders)
    assert rc == 1
    assert verdict(text).startswith("undecided: run R4 exited 1; 200 pH + 2 ohm gave no figure "
                                    "at ss_cold")
    assert "| 200 pH + 2 ohm | 200 pH + 2 ohm | 22.00 (tt) | 15.00 (tt) | 24.5 | undecided |" in text


def test_nonzero_status_alone_is_undecided(tmp_path):
    folders = sweep(tmp_path)
    write(str(tmp_path), "lead_0", flat(31.0, 13.5), (0, 2, 1), status=2)
    rc, text = reduce(tmp_path, folders)
    assert rc == 1
    assert verdict(text) == "undecided: run R2 exited 2"
    assert "| 0 pH + 2 ohm | 0 pH + 2 ohm | 31.00 (tt) | 13.50 (tt) | 24.5 | undecided |" in text


def test_corner_not_run_is_undecided(tmp_path):
    figs = {c: (30.0, 12.0) for c in make_runs.CORNERS if c != "ss_cold"}
    folder = write(str(tmp_path), "lead_50", figs, (50, 2, 1),
                   corners=[c for c in make_runs.CORNERS if c != "ss_cold"])
    rc, text = reduce(tmp_path, [folder])
    assert rc == 1
    assert "gave no figure at ss_cold (corner not run)" in verdict(text)


def test_printed_lead_other_than_asked_gives_no_figure(tmp_path):
    folder = write(str(tmp_path), "lead_50", flat(30.0, 12.0), (100, 2, 1), command_lead=(50, 2, 1))
    rc, text = reduce(tmp_path, [folder])
    assert rc == 1
    assert "lead_ph = 100 in" in text and "where 50 is asked" in text


def test_missing_figure_gives_no_figure(tmp_path):
    edit = ("tt", lambda t: t.replace("iso_lo_rf_db", "other_db"))
    folder = write(str(tmp_path), "lead_50", flat(30.0, 12.0), (50, 2, 1), edit=edit)
    rc, text = reduce(tmp_path, [folder])
    assert rc == 1
    assert "no iso_lo_rf_db in" in text


def test_missing_run_folder_fails(tmp_path):
    rc, text = reduce(tmp_path, [str(tmp_path / "lead_50")])
    assert rc == 1 and text is None


@pytest.mark.parametrize("name, content", [("status", "ok\n"), ("command", "")])
def test_garbled_status_or_command_fails(tmp_path, name, content):
    folder = write(str(tmp_path), "lead_50", flat(30.0, 12.0), (50, 2, 1))
    (tmp_path / "lead_50" / name).write_text(content)
    rc, text = reduce(tmp_path, [folder])
    assert rc == 1 and text is None


@pytest.mark.parametrize("edit", [lambda t: t.replace("2.500000e+01", "2.5x00e+01"),
                                  lambda t: t.replace("2.500000e+01", "nan"),
                                  lambda t: t + "iso_lo_rf_db = 30\n"])
def test_garbled_figure_fails(tmp_path, edit):
    folder = write(str(tmp_path), "lead_50", flat(25.0, 12.0), (50, 2, 1), edit=("ff_hot", edit))
    rc, text = reduce(tmp_path, [folder])
    assert rc == 1 and text is None


def test_lead_count_other_than_the_gds_pins_fails(tmp_path):
    folder = write(str(tmp_path), "lead_50", flat(30.0, 12.0), (50, 2, 2))
    rc, text = reduce(tmp_path, [folder], pins=1)
    assert rc == 1 and text is None


def test_command_writing_elsewhere_fails(tmp_path):
    folder = write(str(tmp_path), "lead_50", flat(30.0, 12.0), (50, 2, 1), out="build/other")
    rc, text = reduce(tmp_path, [folder])
    assert rc == 1 and text is None


def test_two_runs_of_one_lead_fail(tmp_path):
    a = write(str(tmp_path), "a", flat(30.0, 12.0), (50, 2, 1))
    b = write(str(tmp_path), "b", flat(31.0, 12.0), (50, 2, 1))
    rc, text = reduce(tmp_path, [a, b])
    assert rc == 1 and text is None


def test_configuration_without_the_isolation_row_fails(tmp_path):
    folder = write(str(tmp_path), "lead_50", flat(30.0, 12.0), (50, 2, 1))
    out = tmp_path / "g.md"
    rc = ground.main([folder, "--config", os.path.join(CASES, "norow.toml"), "--pins", "1",
                      "--out", str(out)])
    assert rc == 1 and not out.exists()
