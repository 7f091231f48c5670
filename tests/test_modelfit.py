"""py/modelfit.py's fits on synthetic data with known parameters, and py/modelbench.py's readers
on missing or garbled block results (tests/cases/model/)."""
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
