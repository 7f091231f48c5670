"""py/modelfit.py's fits on synthetic data with known parameters, and py/modelbench.py's readers
on missing or garbled block results (tests/cases/model/). The conversion's fit: known parameters
back from points that its own equations give, the residual bound failing on a moved point, too
few points and a point at the held-out 7.0 GHz refused, for modelfit and for the bench's fit."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))
import modelbench  # noqa: E402
import modelfit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")


def close(a, b, rel=0.01):
    return abs(a - b) <= rel * abs(b)


# --- tone ---------------------------------------------------------------------------------------
def test_tone_reads_amplitude_under_a_ramp():
    n, k = 8000, 13
    t = np.arange(n)
    x = 3e-4 * np.cos(2 * np.pi * k * t / n + 0.4) + 2e-3 + 5e-4 * t / n
    assert close(modelfit.tone(x, k), 3e-4, 0.002)
    # a second tone in another bin does not leak
    assert modelfit.tone(x + 1e-3 * np.sin(2 * np.pi * 127 * t / n), k) == pytest.approx(3e-4, rel=0.002)


def test_tone_refuses_bad_input():
    with pytest.raises(modelfit.Refused):
        modelfit.tone(np.array([1.0, np.nan, 2.0, 3.0]), 1)
    with pytest.raises(modelfit.Refused):
        modelfit.tone(np.zeros(100), 60)
    with pytest.raises(modelfit.Refused):
        modelfit.tone(np.array([]), 1)


# --- ports --------------------------------------------------------------------------------------
def test_fit_port_recovers_r_and_c():
    f = np.linspace(6e9, 8.5e9, 30)
    r, c = 47.0, 120e-15
    z = 1.0 / (1.0 / r + 2j * np.pi * f * c)
    rf, cf = modelfit.fit_port(f, z)
    assert close(rf, r) and close(cf, c)
    # an inductive port is not a capacitance: the sign is kept
    z2 = 1.0 / (1.0 / r - 1j / (2 * np.pi * f * 2e-9))
    rf2, cf2 = modelfit.fit_port(f, z2, max_err_db=20.0)
    assert cf2 < 0


def test_fit_port_refuses_poor_fit_and_garbage():
    f = np.linspace(6e9, 8.5e9, 30)
    z = 50.0 * (f / 7e9) ** 6 + 0j            # a port that no R || C follows
    with pytest.raises(modelfit.Refused):
        modelfit.fit_port(f, z)
    with pytest.raises(modelfit.Refused):
        modelfit.fit_port(f, np.full(30, np.nan + 0j))
    with pytest.raises(modelfit.Refused):
        modelfit.fit_port(f[:5], z)


# --- second-order section -------------------------------------------------------------------------
@pytest.mark.parametrize("k,f0,q", [(0.021, 11e9, 1.3), (0.9, 9.5e9, 0.6)])
def test_fit_section_recovers_three_points(k, f0, q):
    f = np.array([6.0e9, 7.0e9, 8.5e9])
    mag = np.abs(modelfit.section(f, k, f0, q))
    kf, f0f, qf = modelfit.fit_section(f, mag)
    # three magnitudes fix the curve there; the parameters come back within a few per cent
    assert np.allclose(np.abs(modelfit.section(f, kf, f0f, qf)), mag, rtol=0.005)
    assert close(kf, k, 0.05) and close(f0f, f0, 0.05) and close(qf, q, 0.05)


def test_fit_section_order_of_points_does_not_matter():
    f = np.array([8.5e9, 6.0e9, 7.0e9])
    mag = np.abs(modelfit.section(f, 0.021, 11e9, 1.3))
    kf, f0f, qf = modelfit.fit_section(f, mag)
    assert close(f0f, 11e9, 0.05)


def test_fit_section_refuses():
    with pytest.raises(modelfit.Refused):
        modelfit.fit_section(np.array([6e9, 7e9]), np.array([1.0, 1.1]))
    with pytest.raises(modelfit.Refused):
        modelfit.fit_section(np.array([6e9, 7e9, 8.5e9]), np.array([1.0, -1.0, 1.0]))
    # a notch that no low-pass section follows
    with pytest.raises(modelfit.Refused):
        modelfit.fit_section(np.array([6e9, 6.5e9, 7e9, 8.5e9]), np.array([1.0, 0.1, 1.0, 0.1]))


# --- LO switching function ------------------------------------------------------------------------
def test_tanh_fundamental_limits():
    assert modelfit.tanh_fundamental(1e-4) == pytest.approx(1e-4, rel=1e-4)
    assert modelfit.tanh_fundamental(1e4) == pytest.approx(4 / math.pi, rel=1e-3)
    assert modelfit.tanh_fundamental(2.0) > modelfit.tanh_fundamental(1.0)


def test_if_current_small_signal():
    gc, v, a, vl = 20e-3, 1e-3, 0.6, 0.3
    i = modelfit.if_current(v, a, gc, vl, math.inf)
    assert i == pytest.approx(gc * v * modelfit.tanh_fundamental(a / vl) / 2, rel=1e-3)


def test_fit_limit_recovers_ic_max():
    gc, vl, a = 20e-3, 0.3, 0.6
    ic = 0.4e-3
    vs, vb = 5e-3, 50e-3
    i_s = modelfit.if_current(vs, a, gc, vl, ic)
    i_b = modelfit.if_current(vb, a, gc, vl, ic)
    assert close(modelfit.fit_limit(vs, i_s, vb, i_b, a, gc, vl), ic, 0.01)
    # no compression gives no limit
    assert modelfit.fit_limit(vs, 1e-5, vb, 1e-4, a, gc, vl) == math.inf
    with pytest.raises(modelfit.Refused):
        modelfit.fit_limit(vb, i_b, vs, i_s, a, gc, vl)      # small and large swapped
    with pytest.raises(modelfit.Refused):
        modelfit.fit_limit(vs, float("nan"), vb, i_b, a, gc, vl)


# --- IF node and buffer ---------------------------------------------------------------------------
def test_fit_tank_recovers_the_node():
    f = np.geomspace(0.1e9, 2e9, 120)
    true = (330.0, 1.57e-12, 46e-9, 45.0, 14.0)
    r, c, l, rs, rc = modelfit.fit_tank(f, modelfit.tank(f, *true))
    assert close(r, 330.0, 0.02) and close(c, 1.57e-12, 0.02) and close(l, 46e-9, 0.02)
    assert close(rs, 45.0, 0.05) and close(rc, 14.0, 0.1)


def test_fit_tank_refuses_no_peak():
    f = np.geomspace(0.1e9, 2e9, 50)
    with pytest.raises(modelfit.Refused):
        modelfit.fit_tank(f, 100.0 / (1 + 1j * f / 1e8))


def test_fit_buffer_recovers_gain_and_output():
    f = np.geomspace(0.1e9, 8.5e9, 200)
    a_oc, tau, r, l, c = 0.89, 25e-12, 11.6, 0.4e-9, 31e-12
    w = 2 * np.pi * f
    zo = r + 1j * w * l + 1 / (1j * w * c)
    a_load = a_oc / (1 + 1j * w * tau) * 50 / (50 + zo)
    z_meas = 1 / (1 / zo + 1 / 50)
    got = modelfit.fit_buffer(f, a_load, z_meas)
    for g, t in zip(got, (a_oc, tau, r, l, c)):
        assert close(g, t, 0.03)


def test_fit_swing_recovers_the_limit():
    a_oc, vbo = 0.89, 0.7
    v_in = np.array([0.02, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8])
    v_out = np.array([vbo * modelfit.tanh_fundamental(a_oc * v / vbo) for v in v_in]) * 0.8
    assert close(modelfit.fit_swing(v_in, v_out, a_oc), vbo, 0.01)
    assert modelfit.fit_swing(v_in, 0.7 * v_in, a_oc) == math.inf      # no compression
    with pytest.raises(modelfit.Refused):
        modelfit.fit_swing(v_in[::-1], v_out[::-1], a_oc)
    with pytest.raises(modelfit.Refused):
        modelfit.fit_swing(v_in, v_out, float("nan"))


# --- compression point ----------------------------------------------------------------------------
def test_p1db_of_a_known_curve():
    prf = np.arange(-30.0, 2.0, 1.0)
    vin = 10 ** (prf / 20)
    vsat = 10 ** (-8 / 20)
    pout = 20 * np.log10(vsat * np.tanh(vin / vsat)) + 7.0
    # tanh(x)/x is 1 dB down at x = 0.612: vin = -4.27 dB against vsat, -12.27 dBm here
    p = modelfit.p1db(prf, pout)
    g = pout - prf
    assert g[0] - np.interp(p, prf, g) == pytest.approx(1.0, abs=0.02)
    assert p == pytest.approx(-12.27, abs=0.15)


def test_p1db_refuses():
    prf = np.array([-30.0, -20.0, -10.0])
    with pytest.raises(modelfit.Refused):
        modelfit.p1db(prf, prf + 7.0)                   # never compresses
    with pytest.raises(modelfit.Uncompressed):
        modelfit.p1db(prf, prf + 7.0)
    with pytest.raises(modelfit.Refused):
        modelfit.p1db(prf[::-1], prf[::-1] + 7.0)       # sweep not increasing
    with pytest.raises(modelfit.Refused):
        modelfit.p1db(prf, np.array([-23.0, np.nan, -5.0]))


# --- block results on disk ------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["ac_garbled.txt", "ac_short_row.txt", "ac_nan.txt", "missing.txt"])
def test_read_ac_refuses_broken_files(name):
    with pytest.raises(modelbench.Failed):
        modelbench.read_ac(os.path.join(CASES, name), 1)


def test_read_ac_reads_a_good_file(tmp_path):
    p = tmp_path / "ac.txt"
    p.write_text(" frequency v(a) v(a)\n 1e9 0.5 -0.25\n 2e9 0.25 0.5\n 3e9 1 0\n")
    f, (v,) = modelbench.read_ac(str(p), 1)
    assert list(f) == [1e9, 2e9, 3e9]
    assert v[0] == 0.5 - 0.25j and v[1] == 0.25 + 0.5j


def test_read_table_refuses_garbled_waveform():
    with pytest.raises(modelbench.Failed):
        modelbench.read_table(os.path.join(CASES, "gc_wave_garbled.txt"))
    with pytest.raises(modelbench.Failed):
        modelbench.read_table(os.path.join(CASES, "missing.txt"))


def test_compose_needs_the_ip_include():
    with pytest.raises(modelbench.Failed):
        modelbench.compose("tests/cases/model/deck_no_ip.sp", "/h.spice", swap=".include m.sp")
    deck = modelbench.compose("benches/sp.sp", "/h.spice", swap=".include m.sp", params={"frf": "7e9"})
    lines = deck.split("\n")
    assert lines[1] == '.include "/h.spice"'
    assert ".include m.sp" in lines and ".include ip/jeldix.sp" not in lines
    assert lines[-3:-1] == [".param frf=7e9", ".end"]


def test_values_reads_last_value():
    text = "a = 1.5\nfoo bar\nb_c=  -2e-3 at= 4\na = 2.5\n"
    assert modelbench.values(text) == {"a": 2.5, "b_c": -2e-3}


# --- one gc record with known tones ---------------------------------------------------------------
def _gc_record(folder, drop=None):
    """A gc_wave.txt as benches/model/gc.sp writes it, with known lines: RF 10 mV at 7 GHz,
    LO 0.5 V at 6.35 GHz, an IF current of 150 uA into the short with 20 uV left on ifn, and
    1 mV tones at 600 and 700 MHz on ifn drawing y = (4 + 1j) mS."""
    t = np.arange(0, 30e-9 + 1e-15, 2.5e-12)
    y = 4e-3 + 1e-3j

    def line(amp, f):
        return (amp * np.exp(2j * np.pi * f * t)).real

    v_ifn = line(1e-3, 600e6) + line(1e-3, 700e6) + line(20e-6, 650e6) + line(0.05, 6.35e9)
    i_am = line(150e-6, 650e6) - line(y * 1e-3, 600e6) - line(y * 1e-3, 700e6) + line(1e-4, 6.35e9)
    cols = {
        "i(vam_if)": i_am + 1e-4 * t / 30e-9,          # a slow ramp, as the short's settling
        "v(xdut.dl_1)": v_ifn,
        "v(pin_rf)": line(10e-3, 7e9), "v(pin_lo)": line(0.5, 6.35e9),
        "v(xdut.g1_1)": line(9e-3, 7e9), "v(xdut.g1_2)": line(10e-3, 7e9), "v(xdut.g1_3)": line(11e-3, 7e9),
        "v(xdut.g2_1)": line(0.6, 6.35e9), "v(xdut.g2_2)": line(0.6, 6.35e9), "v(xdut.g2_3)": line(0.6, 6.35e9),
        "i(vam_vdd)": np.full_like(t, 11.5e-3), "v(pin_vdd)": np.full_like(t, 1.2),
    }
    if drop:
        del cols[drop]
    names = ["time"] + list(cols)
    rows = np.column_stack([t] + [cols[n] for n in names[1:]])
    with open(os.path.join(folder, "gc_wave.txt"), "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{v:.12e}" for v in r) + "\n")


def test_read_gc_known_tones(tmp_path):
    _gc_record(str(tmp_path))
    g = modelbench.read_gc(str(tmp_path), "iref_ua = 50.0\n", 7e9, -30.0)
    assert g["v_rf"] == pytest.approx(10e-3, rel=1e-3)
    assert g["v_lo"] == pytest.approx(0.5, rel=1e-3)
    assert g["v_g1"] == pytest.approx(10e-3, rel=1e-3)
    assert g["v_g2"] == pytest.approx(0.6, rel=1e-3)
    for yp in g["y_pump"]:
        assert yp == pytest.approx(4e-3 + 1e-3j, rel=1e-3)
    # the IF current: 150 uA into the short plus y times the 20 uV left on ifn
    assert g["i_if"] == pytest.approx(abs(150e-6 + (4e-3 + 1e-3j) * 20e-6), rel=1e-3)
    assert g["i_vdd"] == pytest.approx(11.5e-3, rel=1e-6)


def test_read_gc_refuses_missing_column(tmp_path):
    _gc_record(str(tmp_path), drop="v(xdut.dl_1)")
    with pytest.raises(modelbench.Failed):
        modelbench.read_gc(str(tmp_path), "iref_ua = 50.0\n", 7e9, -30.0)
    with pytest.raises(modelbench.Failed):
        modelbench.read_gc(str(tmp_path / "nowhere"), "iref_ua = 50.0\n", 7e9, -30.0)


# --- the conversion's fit: four or more points, none at the comparison frequency ------------------
F_FIT = np.array(modelbench.GC_FREQS)


def _points(gc=22.1e-3, f_rf=10.4e9, q_rf=1.08, vl=0.309, f=F_FIT):
    """Synthetic fit points from the fit's own equations (modelfit.conversion): the model's RF pin
    voltage and the LO at the cells differ from point to point, as in the block benches."""
    v_pin = 9.7e-3 - 0.25e-3 * (f / 1e9 - 6.0)
    a_loc = 0.577 + 0.052 * (f / 1e9 - 6.0)
    i_if = modelfit.conversion(f, v_pin, a_loc, gc, f_rf, q_rf, vl)
    return f, i_if, v_pin, a_loc, vl


def _db_at(f, gc, f_rf, q_rf):
    return 20 * math.log10(gc * abs(modelfit.section(f, 1.0, f_rf, q_rf)))


@pytest.mark.parametrize("gc,f_rf,q_rf", [
    (22.1e-3, 10.4e9, 1.08),      # the gain rising over the band (tt's fit)
    (18.0e-3, 9.0e9, 0.45),       # falling over the band
    (30.0e-3, 13.0e9, 2.5),       # a sharp rise
])
def test_fit_conversion_recovers_known_parameters(gc, f_rf, q_rf):
    f, i_if, v_pin, a_loc, vl = _points(gc, f_rf, q_rf)
    g, f0, q, res = modelfit.fit_conversion(f, i_if, v_pin, a_loc, vl)
    # a factor of 2 in any parameter, or the gain's slope turned round, is far outside these
    assert close(g, gc, 0.03) and close(f0, f_rf, 0.03) and close(q, q_rf, 0.03)
    assert np.max(np.abs(res)) < 1e-3
    # the held-out point: the fitted curve at 7.0 GHz is the true one
    assert _db_at(7.0e9, g, f0, q) == pytest.approx(_db_at(7.0e9, gc, f_rf, q_rf), abs=0.01)
    slope_true = _db_at(8.5e9, gc, f_rf, q_rf) - _db_at(6.0e9, gc, f_rf, q_rf)
    slope_fit = _db_at(8.5e9, g, f0, q) - _db_at(6.0e9, g, f0, q)
    assert slope_fit == pytest.approx(slope_true, abs=0.01)


def test_conversion_is_the_model_small_signal_current():
    # conversion() is modelfit.if_current's small-signal limit at the section's gain
    gc, f_rf, q_rf, vl, v, a = 22e-3, 10.4e9, 1.08, 0.31, 1e-3, 0.62
    h = abs(modelfit.section(7.0e9, 1.0, f_rf, q_rf))
    i_ref = modelfit.if_current(h * v, a, gc, vl, math.inf)
    assert modelfit.conversion(7.0e9, v, a, gc, f_rf, q_rf, vl)[0] == pytest.approx(i_ref, rel=1e-3)


@pytest.mark.parametrize("moved", range(len(modelbench.GC_FREQS)))
@pytest.mark.parametrize("by_db", [1.0, -1.0])
def test_fit_conversion_bound_fails_on_a_moved_point(moved, by_db):
    f, i_if, v_pin, a_loc, vl = _points()
    i_if = i_if.copy()
    i_if[moved] *= 10 ** (by_db / 20)
    with pytest.raises(modelfit.Refused, match="misses the cells' IF current"):
        modelfit.fit_conversion(f, i_if, v_pin, a_loc, vl, max_err_db=modelbench.CV_BOUND_DB)


@pytest.mark.parametrize("moved", range(len(modelbench.GC_FREQS)))
def test_fit_conversion_bound_fails_on_a_half_db_move(moved):
    f, i_if, v_pin, a_loc, vl = _points()
    i_if = i_if.copy()
    i_if[moved] *= 10 ** (0.5 / 20)
    with pytest.raises(modelfit.Refused):
        modelfit.fit_conversion(f, i_if, v_pin, a_loc, vl, max_err_db=modelbench.CV_BOUND_DB)


# Four points for three parameters leave one degree of freedom: the fit absorbs part of one
# point's move, most of it at the band's top. A 1 dB move leaves a worst residual of 0.2 dB
# (8.5 GHz) to 0.56 dB (6.5, 8.0 GHz); a 0.3 dB move 0.13 dB at 6.5 GHz but 0.07 dB at 8.5 GHz.
@pytest.mark.xfail(strict=True, reason=(
    "a single point moved by 0.3 dB at 8.5 GHz leaves a worst residual of 0.07 dB, inside the "
    "0.1 dB bound: at 8.5 GHz the bound resolves a single point's move of 0.5 dB up or 0.6 dB down, "
    "in the band's middle 0.3 dB"))
def test_fit_conversion_bound_on_a_small_move_at_the_top():
    f, i_if, v_pin, a_loc, vl = _points()
    i_if = i_if.copy()
    i_if[-1] *= 10 ** (0.3 / 20)
    with pytest.raises(modelfit.Refused):
        modelfit.fit_conversion(f, i_if, v_pin, a_loc, vl, max_err_db=modelbench.CV_BOUND_DB)


@pytest.mark.parametrize("freqs", [
    [6.0e9, 6.5e9, 8.5e9],                    # three points: exact, no residual
    [6.0e9, 8.5e9],
    [6.0e9, 6.5e9, 7.0e9, 8.0e9, 8.5e9],      # the comparison frequency offered
    [6.0e9, 7.0e9, 8.0e9, 8.5e9],
    [6.0e9, 6.5e9, 7.01e9, 8.5e9],            # within a bin of it
    [6.0e9, 6.5e9, 6.5e9, 8.5e9],             # a point twice
])
def test_fit_conversion_refuses_points(freqs):
    f, i_if, v_pin, a_loc, vl = _points(f=np.array(freqs))
    with pytest.raises(modelfit.Refused):
        modelfit.fit_conversion(f, i_if, v_pin, a_loc, vl)


def test_fit_conversion_refuses_garbled_input():
    f, i_if, v_pin, a_loc, vl = _points()
    bad = i_if.copy()
    bad[2] = np.nan
    with pytest.raises(modelfit.Refused):
        modelfit.fit_conversion(f, bad, v_pin, a_loc, vl)
    with pytest.raises(modelfit.Refused):
        modelfit.fit_conversion(f, -i_if, v_pin, a_loc, vl)          # a current turned round
    with pytest.raises(modelfit.Refused):
        modelfit.fit_conversion(f, i_if[:3], v_pin, a_loc, vl)       # a point missing
    with pytest.raises(modelfit.Refused):
        modelfit.fit_conversion(np.array([]), np.array([]), np.array([]), np.array([]), vl)
    with pytest.raises(modelfit.Refused):
        modelfit.fit_conversion(f, i_if, v_pin, a_loc, float("nan"))


def test_fit_conversion_real_points_and_a_moved_one():
    """The four fitted points of the tt run (tests/cases/model/gc_points_tt.csv): within the
    bound as measured, refused with any one of them moved by 1 dB."""
    d = np.loadtxt(os.path.join(CASES, "gc_points_tt.csv"), delimiter=",", comments="#")
    f, i_if, v_pin, a_loc = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    vl = float(d[0, 4])
    g, f0, q, res = modelfit.fit_conversion(f, i_if, v_pin, a_loc, vl, max_err_db=modelbench.CV_BOUND_DB)
    assert np.max(np.abs(res)) < modelbench.CV_BOUND_DB
    for k in range(len(f)):
        moved = i_if.copy()
        moved[k] *= 10 ** (1.0 / 20)
        with pytest.raises(modelfit.Refused):
            modelfit.fit_conversion(f, moved, v_pin, a_loc, vl, max_err_db=modelbench.CV_BOUND_DB)


# --- the bench's points and its fit's refusals ----------------------------------------------------
def test_bench_points_hold_out_the_comparison():
    assert len(modelbench.GC_FREQS) >= 4
    assert all(abs(f - modelbench.F_CHECK) > 25e6 for f in modelbench.GC_FREQS)
    assert modelbench.F_BIG in modelbench.GC_FREQS
    assert min(modelbench.GC_FREQS) < modelbench.F_CHECK < max(modelbench.GC_FREQS)
    # the band's points outside the fit include the comparison frequency
    assert modelbench.F_CHECK in [f for f in modelbench.BAND if f not in modelbench.GC_FREQS]


@pytest.mark.parametrize("freqs,f_big", [
    ([6.0e9, 6.5e9, 7.0e9, 8.5e9], 6.5e9),
    ([6.0e9, 6.5e9, 8.5e9], 6.5e9),
    ([6.0e9, 6.5e9, 8.0e9, 8.5e9], 7.0e9),      # the large-signal run at 7.0 GHz
    ([6.0e9, 6.5e9, 8.0e9, 8.5e9], 7.5e9),      # or at a point outside the fit
])
def test_bench_fit_refuses_points(freqs, f_big):
    gc = [{"frf": f, "flo": f - 650e6, "prf": -30.0} for f in freqs]
    big = {"frf": f_big, "flo": f_big - 650e6, "prf": -10.0}
    with pytest.raises(modelbench.Failed, match="fit:"):
        modelbench.fit(gc, big, None, None, None, None)


def test_read_gc_refuses_garbled_record(tmp_path):
    with open(os.path.join(CASES, "gc_wave_garbled.txt")) as src:
        (tmp_path / "gc_wave.txt").write_text(src.read())
    with pytest.raises(modelbench.Failed):
        modelbench.read_gc(str(tmp_path), "iref_ua = 50.0\n", 6.5e9, -30.0)


def test_read_gc_refuses_a_short_record(tmp_path):
    _gc_record(str(tmp_path))
    p = tmp_path / "gc_wave.txt"
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[: len(lines) // 2]) + "\n")       # stops at 15 ns
    with pytest.raises(modelbench.Failed):
        modelbench.read_gc(str(tmp_path), "iref_ua = 50.0\n", 7e9, -30.0)


# --- band constants interpolated to the comparison frequency ---------------------------------------
def test_interpolate_a_parabola_and_in_db():
    f = F_FIT
    y = 3.0 + 0.4 * (f / 1e9 - 7) - 0.2 * (f / 1e9 - 7) ** 2
    v, res = modelfit.interpolate(f, y, 7.0e9)
    assert v == pytest.approx(3.0, abs=1e-9) and res < 1e-9
    g = 6e-3 * np.exp(-0.3 * (f / 1e9 - 7) - 0.1 * (f / 1e9 - 7) ** 2)
    v, res = modelfit.interpolate(f, g, 7.0e9, log=True)
    assert v == pytest.approx(6e-3, rel=1e-9)
    # a point off the parabola shows in the residual
    y2 = y.copy()
    y2[1] += 0.1
    assert modelfit.interpolate(f, y2, 7.0e9)[1] > 0.01


def test_interpolate_refuses():
    f = F_FIT
    y = np.ones(4)
    with pytest.raises(modelfit.Refused):
        modelfit.interpolate(f, y, 9.0e9)                 # outside the span: no extrapolation
    with pytest.raises(modelfit.Refused):
        modelfit.interpolate(f[:3], y[:3], 7.0e9)         # a parabola through three points
    with pytest.raises(modelfit.Refused):
        modelfit.interpolate(f, -y, 7.0e9, log=True)
    with pytest.raises(modelfit.Refused):
        modelfit.interpolate(f, np.array([1.0, np.nan, 1.0, 1.0]), 7.0e9)


def test_fit_limit_at_another_frequency():
    # compression fitted at 6.5 GHz (bins 130 and 117) comes back as the same limit
    gc, vl, a, ic = 20e-3, 0.3, 0.6, 0.4e-3
    vs, vb = 5e-3, 50e-3
    i_s = modelfit.if_current(vs, a, gc, vl, ic, 130, 117)
    i_b = modelfit.if_current(vb, a, gc, vl, ic, 130, 117)
    assert close(modelfit.fit_limit(vs, i_s, vb, i_b, a, gc, vl, 130, 117), ic, 0.01)


# --- the bench's whole fit on synthetic block results ---------------------------------------------
TRUE = {"rin_rf": 54.0, "cin_rf": 119e-15, "rin_lo": 56.0, "cin_lo": 112e-15,
        "k_lo": 0.935, "f_lo": 13.3e9, "q_lo": 2.4, "gc": 22.1e-3, "f_rf": 10.4e9, "q_rf": 1.08,
        "ic_max": 7.0e-3, "g_lk": 6.0e-3}
TANK = (330.0, 1.57e-12, 46e-9, 45.0, 14.0)
BUF = (0.89, 25e-12, 11.6, 0.4e-9, 31e-12)


def _pin(f, r, c, p_dbm):
    zm = 1.0 / (1.0 / r + 2j * np.pi * f * c)
    return 2 * math.sqrt(100e-3 * 10 ** (p_dbm / 10)) * float(modelfit.pin_ratio(zm))


def _bench_inputs(t=TRUE):
    """Block results as py/modelbench.py reads them, generated by the model's own equations."""
    fp = np.linspace(5.35e9, 8.5e9, 64)
    fi = np.geomspace(0.1e9, 8.5e9, 200)
    w = 2 * np.pi * fi
    zo = BUF[2] + 1j * w * BUF[3] + 1 / (1j * w * BUF[4])
    z_if = modelfit.tank(fi, *TANK)
    ac = {"f_port": fp, "z_rf": 1 / (1 / t["rin_rf"] + 2j * np.pi * fp * t["cin_rf"]),
          "z_lo": 1 / (1 / t["rin_lo"] + 2j * np.pi * fp * t["cin_lo"]),
          "s_rf_lo": np.full(len(fp), 0.02 + 0j), "f_if": fi, "z_if": z_if,
          "a_load": BUF[0] / (1 + 1j * w * BUF[1]) * 50 / (50 + zo), "z_out_load": 1 / (1 / zo + 1 / 50),
          "i_on_ma": 12.5, "iref_pin_v": 0.566, "iref_ua": 50.4}

    def a_loc(flo):
        h = abs(modelfit.section(flo, t["k_lo"], t["f_lo"], t["q_lo"]))
        return _pin(flo, t["rin_lo"], t["cin_lo"], 4.0) * h

    vl = 0.5 * a_loc(7.0e9 - 650e6)

    def run(frf, prf):
        flo = frf - 650e6
        h = abs(modelfit.section(frf, 1.0, t["f_rf"], t["q_rf"]))
        v_cells = _pin(frf, t["rin_rf"], t["cin_rf"], prf) * h
        bins = (int(round(frf / 50e6)), int(round(flo / 50e6)))
        i_if = modelfit.if_current(v_cells, a_loc(flo), t["gc"], vl, t["ic_max"], *bins)
        mo = abs(modelfit.tank(flo, *TANK) * modelfit.buffer_gain(flo, *BUF))
        z_lo = np.interp(flo, fi, z_if.real) + 1j * np.interp(flo, fi, z_if.imag)
        a_buf = np.interp(flo, fi, ac["a_load"].real) + 1j * np.interp(flo, fi, ac["a_load"].imag)
        i_lo = t["g_lk"] * a_loc(flo) * mo / abs(z_lo * a_buf)
        return {"frf": frf, "flo": flo, "prf": prf, "i_if": i_if,
                "v_g2": _pin(flo, t["rin_lo"], t["cin_lo"], 4.0) * t["k_lo"] *
                abs(modelfit.section(flo, 1.0, t["f_lo"], t["q_lo"])),
                "f_tone": [600e6, 700e6],
                "y_pump": [1 / (np.interp(ft, fi, z_if.real) + 1j * np.interp(ft, fi, z_if.imag)) - 0.3e-3
                           for ft in (600e6, 700e6)],
                "i_am_lo": i_lo + 0j, "v_ifn_lo": 0j,
                "i_vdd": 12.5e-3 - 0.7e-3 * (a_loc(flo) / (2 * vl)) ** 2}

    gc = [run(f, modelbench.P_SMALL) for f in modelbench.GC_FREQS]
    big = run(modelbench.F_BIG, modelbench.P_BIG)
    v_in = np.array([0.02, 0.2, 0.3, 0.4, 0.5, 0.6])
    buf = (v_in, np.array([0.7 * modelfit.tanh_fundamental(BUF[0] * v / 0.7) for v in v_in]) * 0.8)
    return gc, big, ac, {"t_wake_ns": 300.0}, {"i_vdd_ua": 0.006, "i_iref_ua": 0.0003, "iref_pin_v": 0.5}, buf


def test_bench_fit_recovers_known_parameters():
    p, rows = modelbench.fit(*_bench_inputs())
    for name in ("gc", "f_rf", "q_rf", "k_lo", "f_lo", "q_lo", "ic_max", "g_lk", "rin_rf", "cin_rf"):
        assert close(p[name], TRUE[name], 0.03), name
    assert close(p["r_if"], 1 / (1 / TANK[0] - 0.3e-3), 0.02)
    assert close(p["di_lo"], -0.7e-3, 0.02)
    shown = {r[0]: r[1] for r in rows}
    assert shown["cv_res_max"] < 1e-3 and shown["lo_res_max"] < 1e-3


@pytest.mark.parametrize("moved", range(len(modelbench.GC_FREQS)))
def test_bench_fit_fails_on_a_point_moved_by_1db(moved):
    gc, big, ac, wake, pd, buf = _bench_inputs()
    gc[moved]["i_if"] *= 10 ** (1.0 / 20)
    with pytest.raises(modelbench.Failed, match="misses the cells' IF current .* bound 0.1 dB"):
        modelbench.fit(gc, big, ac, wake, pd, buf)


def test_bench_fit_fails_on_a_garbled_point():
    gc, big, ac, wake, pd, buf = _bench_inputs()
    gc[1]["i_if"] = float("nan")
    with pytest.raises(modelbench.Failed):
        modelbench.fit(gc, big, ac, wake, pd, buf)
