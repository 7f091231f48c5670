# ---------------------------------------------------------------------------------------------
# test_gdspins.py: pins read from a small GDS written here
# ---------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))
import gdspins  # noqa: E402


def write_case(path, pins, stray=()):
    """A 100 x 50 um cell (a Metal1 frame) with pins (net, layer number, box) and stray labels."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("case")
    top.shapes(ly.layer(8, 0)).insert(db.DBox(0, 0, 100, 50))
    for net, number, (x1, y1, x2, y2) in pins:
        b = db.DBox(x1, y1, x2, y2)
        top.shapes(ly.layer(number, 0)).insert(b)
        top.shapes(ly.layer(number, 2)).insert(b)
        if net:
            top.shapes(ly.layer(number, 25)).insert(db.DText(net, b.center().x, b.center().y))
    for net, number, (x, y) in stray:
        top.shapes(ly.layer(number, 25)).insert(db.DText(net, x, y))
    ly.write(str(path))
    return str(path)


CASE = [("lo", 134, (60, 47.5, 63, 50)),          # N edge, x 61.5
        ("vss", 134, (20, 47.5, 23, 50)),         # N edge, x 21.5
        ("vss", 134, (0, 10, 2.5, 16)),           # W edge, y 13
        ("rf", 134, (30, 0, 33, 2.5)),            # S edge, x 31.5
        ("vgg1", 50, (97, 30, 100, 30.4)),        # E edge, Metal4, y 30.2
        ("ifb", 126, (40, 20, 42, 22))]           # inside


def test_known_pins_edges_and_positions(tmp_path):
    pins = gdspins.read_pins(write_case(tmp_path / "c.gds", CASE))
    got = [(p.net, p.layer, p.edge, round(p.pos, 3)) for p in pins]
    assert got == [("vss", "TopMetal2", "N", 21.5), ("lo", "TopMetal2", "N", 61.5),
                   ("vgg1", "Metal4", "E", 30.2), ("rf", "TopMetal2", "S", 31.5),
                   ("vss", "TopMetal2", "W", 13.0), ("ifb", "TopMetal1", "inside", 41.0)]


def test_count_of_a_net(tmp_path):
    gds = write_case(tmp_path / "c.gds", CASE)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "py", "gdspins.py"), gds, "--count", "vss"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert p.stdout.strip() == "2"


def test_count_of_a_missing_net_fails(tmp_path):
    gds = write_case(tmp_path / "c.gds", CASE)
    assert gdspins.main([gds, "--count", "vdd"]) == 1


def test_pin_without_label_fails(tmp_path):
    gds = write_case(tmp_path / "c.gds", CASE + [(None, 134, (70, 0, 73, 2.5))])
    with pytest.raises(gdspins.PinError, match="0 labels"):
        gdspins.read_pins(gds)


def test_label_off_every_pin_fails(tmp_path):
    gds = write_case(tmp_path / "c.gds", CASE, stray=[("dle", 134, (80, 30))])
    with pytest.raises(gdspins.PinError, match="dle"):
        gdspins.read_pins(gds)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(gdspins.PinError, match="no GDS"):
        gdspins.read_pins(str(tmp_path / "none.gds"))
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x00\x03garbage")
    with pytest.raises(gdspins.PinError):
        gdspins.read_pins(str(bad))


def test_boundary_layer_sets_the_edges(tmp_path):
    """A prBoundary 1 um outside the metal: a pin at the metal's edge no longer sits on an edge."""
    gds = write_case(tmp_path / "c.gds", CASE)
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    top.shapes(ly.layer(189, 4)).insert(db.DBox(-1, -1, 101, 51))
    ly.write(gds)
    pins = gdspins.read_pins(gds)
    assert {p.edge for p in pins} == {"inside"}
