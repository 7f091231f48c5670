"""py/biasmap.py on surfaces with known answers, in both sweep orders, and on broken input."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "biasmap")
sys.path.insert(0, os.path.join(ROOT, "py"))
import biasmap  # noqa: E402

VGS = biasmap.grid(biasmap.VGS)
VDS = biasmap.grid(biasmap.VDS)


def table(f):
    g, d = np.meshgrid(VGS, VDS)          # rows Vds, columns Vgs
    return f(g, d)


def test_map_is_the_mixed_second_derivative():
    # I = a Vgs Vds^2: dgm/dVds = 2 a Vds, whatever Vgs; a transposed table would give 2 a Vgs.
    a = 1e-3
    res = biasmap.analyse(VGS, VDS, table(lambda g, d: a * g * d ** 2 + a * g), 0.5 * a, 1.0)
    j, k = int(np.argmin(abs(VDS - 0.3))), int(np.argmin(abs(VGS - 0.5)))
    assert math.isclose(res["dgm"][j, k], 2 * a * 0.3, rel_tol=1e-6)


def test_conversion_gm_known_answers():
    # gm = c Vds: for a swing A about V1 >= A, gc = c A / 2; clipped at ground from V1 = 0, c A / 4.
    c = 0.05
    gm_at = lambda vg, vd: c * vd                      # noqa: E731
    assert math.isclose(biasmap.conversion_gm(gm_at, 0.7, 0.2, 0.1), c * 0.1 / 2, rel_tol=1e-6)
    assert math.isclose(biasmap.conversion_gm(gm_at, 0.7, 0.0, 0.1), c * 0.1 / 4, rel_tol=1e-3)


def ridge_surface(s):
    # I = Vgs h(Vds), h(x) = x - x^3 / (3 s^2): gm = h(Vds) whatever Vgs, and for a joint swinging
    # from ground to 2 V1, gc(V1) = (V1 - 1.25 V1^3 / s^2) / 2, largest at V1 = s / sqrt(3.75).
    return lambda g, d: g * (d - d ** 3 / (3 * s * s))


@pytest.mark.parametrize("v1", [0.20, 0.12])
@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_ridge_on_the_current_contour(v1, order):
    s = v1 * math.sqrt(3.75)
    f = ridge_surface(s)
    i0 = 0.6 * (v1 - v1 ** 3 / (3 * s * s))     # the contour passes Vgs = 0.6 V at the ridge
    vgs, vds, i_d = VGS, VDS, table(f)
    if order == "descending":
        vgs, vds, i_d = vgs[::-1], vds[::-1], i_d[::-1, ::-1]
    res = biasmap.analyse(vgs, vds, i_d, i0, 1.0)
    assert abs(res["vds1"] - v1) < 1e-6, res["vds1"]
    assert abs(res["vgs1"] - 0.6) < 2e-3, res["vgs1"]
    assert math.isclose(res["gc"], (v1 - 1.25 * v1 ** 3 / s ** 2) / 2, rel_tol=2e-3)


def test_budget_out_of_range_fails():
    with pytest.raises(biasmap.MapError, match="outside the swept range"):
        biasmap.analyse(VGS, VDS, table(ridge_surface(0.4)), 10.0, 1.0)


def test_nan_fails():
    t = table(ridge_surface(0.4))
    t[10, 10] = np.nan
    with pytest.raises(biasmap.MapError, match="NaN"):
        biasmap.analyse(VGS, VDS, t, 0.05, 1.0)


def test_wrong_shape_fails():
    with pytest.raises(biasmap.MapError, match="current table"):
        biasmap.analyse(VGS, VDS[:-1], table(ridge_surface(0.4)), 0.05, 1.0)


@pytest.mark.parametrize("name,word", [("garbled_sweep.txt", "garbled"),
                                       ("short_sweep.txt", "points where"),
                                       ("no_such_file.txt", "missing")])
def test_broken_sweep_files_fail(name, word):
    with pytest.raises(biasmap.MapError, match=word):
        biasmap.read_sweep(os.path.join(CASES, name))
