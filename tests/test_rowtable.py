"""py/rowtable.py: the worst figure of each row at each corner, on a written case
(tests/cases/rowtable/: two corners; a minimum row over two frequencies, a maximum row over
mismatch samples, a stretch row)."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))
import rowtable  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "rowtable")
CONFIG = os.path.join(CASES, "rows.toml")


def rows_of(text):
    return {ln.split("|")[1].strip(): [c.strip() for c in ln.split("|")[2:-1]]
            for ln in text.splitlines()[2:]}


def test_worst_per_corner_both_senses():
    t = rows_of(rowtable.table(os.path.join(CASES, "good"), CONFIG))
    # gain (a minimum): the lower of 5.0 and 7.0 at tt (listed low first), of 6.5 and 4.5 at
    # ss_hot (listed high first); worst of all 4.5 at ss_hot, 6 GHz
    assert t["gain"][:5] == [">= -6 dB", "5", "4.5", "4.5 dB", "ss_hot, 6 GHz"]
    # power (a maximum): the higher of 14 and 15 at tt (listed low first)
    assert t["power"][:5] == ["<= 20 mW", "15", "12", "15 mW", "tt, sample 2"]
    assert t["err"][0] == "<= 1 dB (stretch)" and t["err"][3:5] == ["0.4 dB", "ss_hot"]
    assert t["err"][5].startswith("model") and t["gain"][5] == "schematic"
    # a drawn cell's area has no corner: '-' at each, the figure and its where, from the layout
    assert t["area"] == ["no limit (stretch)", "-", "-", "56703 um2", "the bounding box of blk", "layout"]


def test_fills_between_markers(tmp_path):
    doc = tmp_path / "doc.md"
    shutil.copy(os.path.join(CASES, "doc.md"), doc)
    rowtable.main([os.path.join(CASES, "good"), CONFIG, "--into", str(doc)])
    text = doc.read_text()
    assert "old table" not in text and "| gain |" in text and text.endswith("after\n")


def test_garbled_value_fails():
    with pytest.raises(SystemExit, match="does not parse"):
        rowtable.table(os.path.join(CASES, "garbled"), CONFIG)


def test_garbled_where_fails():
    with pytest.raises(SystemExit, match="where 'tt frf=six'"):
        rowtable.table(os.path.join(CASES, "bad_where"), CONFIG)


def test_missing_values_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        rowtable.table(str(tmp_path), CONFIG)


def test_doc_without_markers_fails(tmp_path):
    doc = tmp_path / "plain.md"
    doc.write_text("no markers\n")
    with pytest.raises(SystemExit, match="needs one"):
        rowtable.main([os.path.join(CASES, "good"), CONFIG, "--into", str(doc)])
    assert doc.read_text() == "no markers\n"
