# ---------------------------------------------------------------------------------------------
# test_pintable.py: the pin table on a small GDS and netlists
# ---------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "pintable")
sys.path.insert(0, os.path.join(ROOT, "py"))
import pintable  # noqa: E402

# TopMetal2 pins (134) on the north and south edges, vss on Metal2 (10) at the west
PINS = [("rf", 134, (10, 48, 14, 50)), ("g1", 134, (30, 0, 34, 2)),
        ("vdd", 134, (60, 48, 64, 50)), ("vss", 10, (0, 10, 2, 14)), ("vss", 10, (0, 30, 2, 34))]


def write_gds(path, pins):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("jeldix_core")
    top.shapes(ly.layer(8, 0)).insert(db.DBox(0, 0, 100, 50))
    for net, number, (x1, y1, x2, y2) in pins:
        b = db.DBox(x1, y1, x2, y2)
        top.shapes(ly.layer(number, 2)).insert(b)
        top.shapes(ly.layer(number, 25)).insert(db.DText(net, b.center().x, b.center().y))
    ly.write(str(path))


def ip_copy(tmp_path):
    ip = tmp_path / "ip"
    shutil.copytree(CASE, ip)
    return ip


def rows(text):
    return {r.split("|")[1].strip(): [c.strip() for c in r.split("|")[2:-1]]
            for r in text.splitlines()[2:]}


def test_known_budgets_and_connections(tmp_path):
    write_gds(tmp_path / "core.gds", PINS)
    got = rows(pintable.table(str(tmp_path / "core.gds"), CASE))
    assert got["rf"] == ["TopMetal2", "N", "12.0", "macro pin rf", "0.20", "20"]
    assert got["g1"] == ["TopMetal2", "S", "32.0", "Lg0 0.6 nH", "0.35", "7"]
    assert got["vdd"] == ["TopMetal2", "N", "62.0", "macro pin vdd", "0.15", "30"]
    assert got["vss (2 pins)"] == ["Metal2", "W", "12.0, 32.0", "macro pin vss", "none (ideal)",
                                   "none"]


def test_port_without_pin_fails(tmp_path):
    write_gds(tmp_path / "core.gds", [p for p in PINS if p[0] != "g1"])
    with pytest.raises(pintable.TableError, match="no pin.*g1"):
        pintable.table(str(tmp_path / "core.gds"), CASE)


def test_pin_without_budget_fails(tmp_path):
    ip = ip_copy(tmp_path)
    text = (ip / "leads.sp").read_text().replace("XLg1  g1  g1_far  vss lead l=0.35n c=7f\n", "")
    (ip / "leads.sp").write_text(text)
    write_gds(tmp_path / "core.gds", PINS)
    with pytest.raises(pintable.TableError, match="no lead budget.*g1"):
        pintable.table(str(tmp_path / "core.gds"), str(ip))


def test_pin_of_no_port_fails(tmp_path):
    write_gds(tmp_path / "core.gds", PINS + [("ifb", 134, (80, 48, 84, 50))])
    with pytest.raises(pintable.TableError, match="no core port.*ifb"):
        pintable.table(str(tmp_path / "core.gds"), CASE)


def test_garbled_budget_fails(tmp_path):
    ip = ip_copy(tmp_path)
    (ip / "leads.sp").write_text((ip / "leads.sp").read_text().replace("c=7f", "c=seven"))
    write_gds(tmp_path / "core.gds", PINS)
    with pytest.raises(pintable.TableError, match="no number"):
        pintable.table(str(tmp_path / "core.gds"), str(ip))


def test_into_replaces_between_markers_and_refuses_without_them(tmp_path):
    write_gds(tmp_path / "core.gds", PINS)
    doc = tmp_path / "sheet.md"
    doc.write_text(f"intro\n{pintable.BEGIN}\nold\n{pintable.END}\nafter\n")
    assert pintable.main([str(tmp_path / "core.gds"), "--ip", CASE, "--into", str(doc)]) == 0
    text = doc.read_text()
    assert "old" not in text and "| g1 | TopMetal2 | S |" in text and text.endswith("after\n")
    bare = tmp_path / "bare.md"
    bare.write_text("no markers\n")
    assert pintable.main([str(tmp_path / "core.gds"), "--ip", CASE, "--into", str(bare)]) == 1
    assert bare.read_text() == "no markers\n"


def test_missing_gds_fails(tmp_path):
    assert pintable.main([str(tmp_path / "none.gds"), "--ip", CASE]) == 1


def test_the_drawn_core_has_a_budget_on_every_pin():
    gds = os.path.join(ROOT, "build", "gds", "jeldix_core.gds")
    assert os.path.isfile(gds), "build the core first: make layout"
    p = subprocess.run([sys.executable, "py/pintable.py", gds], cwd=ROOT, capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stderr
    assert "| dl_1 |" in p.stdout and "vss (" in p.stdout


# ---- the macro's table ------------------------------------------------------------------------
MACRO_PINS = [("rf", 134, (10, 48, 14, 50)), ("g1", 134, (30, 0, 34, 2)),
              ("vdd", 10, (60, 48, 61, 50)), ("ifout", 134, (0, 20, 2, 24)),
              ("vss", 134, (40, 0, 43, 2)), ("vss", 134, (50, 0, 53, 2)), ("vss", 134, (70, 48, 73, 50))]


def write_macro(path, pins):
    write_gds(path, pins)
    ly = db.Layout()
    ly.read(str(path))
    ly.rename_cell(ly.top_cell().cell_index(), "jeldix_macro")
    ly.write(str(path))


def test_macro_keeps_the_core_budgets_and_groups_ground_by_edge(tmp_path):
    write_macro(tmp_path / "macro.gds", MACRO_PINS)
    got = rows(pintable.macro_table(str(tmp_path / "macro.gds"), CASE))
    assert got["g1"] == ["TopMetal2", "S", "32.0", "Lg0 0.6 nH", "0.35", "7"]
    assert got["rf"] == ["TopMetal2", "N", "12.0", "macro pin rf", "0.20", "20"]
    assert got["ifout"] == ["TopMetal2", "W", "22.0", "jeldix_ifbuf ifout", "none", "none"]
    assert got["vss (2 on S)"][1:4] == ["S", "41.5, 51.5", "ground"]
    assert got["vss (1 on N)"][2] == "71.5"


def test_macro_port_without_pin_and_stray_pin_fail(tmp_path):
    write_macro(tmp_path / "macro.gds", [p for p in MACRO_PINS if p[0] != "ifout"])
    with pytest.raises(pintable.TableError, match="no pin.*ifout"):
        pintable.macro_table(str(tmp_path / "macro.gds"), CASE)
    write_macro(tmp_path / "macro.gds", MACRO_PINS + [("ifb", 134, (80, 48, 84, 50))])
    with pytest.raises(pintable.TableError, match="no macro port.*ifb"):
        pintable.macro_table(str(tmp_path / "macro.gds"), CASE)


def test_macro_table_goes_between_its_own_markers(tmp_path):
    write_macro(tmp_path / "macro.gds", MACRO_PINS)
    doc = tmp_path / "sheet.md"
    doc.write_text(f"{pintable.BEGIN}\ncore\n{pintable.END}\n{pintable.MACRO_BEGIN}\nold\n{pintable.MACRO_END}\n")
    assert pintable.main([str(tmp_path / "macro.gds"), "--ip", CASE, "--macro", "--into", str(doc)]) == 0
    text = doc.read_text()
    assert "core" in text and "old" not in text and "| ifout | TopMetal2 | W |" in text
