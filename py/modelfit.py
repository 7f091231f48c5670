#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# modelfit.py: fits of the model's parameters
# ---------------------------------------------------------------------------------------------
import math

import numpy as np
from scipy import optimize

RLOAD = 50.0


class Refused(Exception):
    """The fit gives no figure."""


class Uncompressed(Refused):
    """The power sweep ends before the gain has fallen by 1 dB."""


def _arrays(*xs):
    out = []
    for x in xs:
        a = np.asarray(x)
        if a.ndim != 1 or len(a) == 0:
            raise Refused("an input is empty or not a 1-d array")
        if not np.all(np.isfinite(a)):
            raise Refused("an input holds NaN or infinite values")
        out.append(a)
    if len({len(a) for a in out}) != 1:
        raise Refused("inputs of unequal length")
    return out


def phasor(x, k):
    """Complex amplitude of bin k, line removed"""
    (x,) = _arrays(x)
    n = len(x)
    if not 0 < k < n // 2:
        raise Refused(f"bin {k} is outside a record of {n} samples")
    t = np.arange(n)
    slope, icpt = np.polyfit(t, x, 1)
    y = x - (slope * t + icpt)
    return 2.0 * np.sum(y * np.exp(-2j * np.pi * k * t / n)) / n


def tone(x, k):
    """Peak amplitude of bin k. A straight line is removed first, since a slow settling of the
    DC would leak into the low bins."""
    return float(abs(phasor(x, k)))


def pin_ratio(z, rsrc=RLOAD):
    """|z / (z + rsrc)|: the pin's voltage against a source's open-circuit voltage."""
    return np.abs(z / (z + rsrc))


def fit_port(f, z, max_err_db=1.0):
    """R || C, judged by the pin's voltage from 50 ohm"""
    f, z = _arrays(f, z)
    if len(f) < 3:
        raise Refused("too few points for a port's fit")
    y = 1.0 / z
    w = 2 * np.pi * f
    g = float(np.mean(y.real))
    c = float(np.sum(y.imag * w) / np.sum(w * w))
    if not g > 0:
        raise Refused(f"port conductance {g:.4g} S is not positive")
    zm = 1.0 / (g + 1j * w * c)
    err = float(np.max(np.abs(20 * np.log10(pin_ratio(zm) / pin_ratio(z)))))
    if err > max_err_db:
        raise Refused(f"R || C misses the pin's voltage by {err:.2f} dB (bound {max_err_db} dB)")
    return 1.0 / g, c


def section(f, k, f0, q):
    """k / (1 - (f/f0)^2 + j f/(f0 q)): the model's second-order section."""
    u = np.asarray(f) / f0
    return k / (1.0 - u * u + 1j * u / q)


def _section_lsq(f, mag):
    """Second-order section, least squares in dB"""
    if np.any(mag <= 0):
        raise Refused("a magnitude is not positive")
    target = 20 * np.log10(mag)
    fmax = float(np.max(f))

    def resid(p):
        k, f0, q = math.exp(p[0]), math.exp(p[1]), math.exp(p[2])
        return 20 * np.log10(np.abs(section(f, k, f0, q))) - target

    best = None
    for f0 in (1.2 * fmax, 2 * fmax, 4 * fmax):
        for q in (0.5, 0.8, 1.5, 3.0):
            k0 = float(mag[np.argmin(f)] * abs(1 - (np.min(f) / f0) ** 2 + 1j * np.min(f) / f0 / q))
            p0 = [math.log(k0), math.log(f0), math.log(q)]
            try:
                r = optimize.least_squares(resid, p0, bounds=([-30, math.log(0.5 * np.min(f)), math.log(0.1)],
                                                               [30, math.log(100 * fmax), math.log(30)]))
            except ValueError:
                continue
            if best is None or r.cost < best.cost:
                best = r
    if best is None:
        raise Refused("the section's fit did not run")
    return tuple(math.exp(v) for v in best.x), resid(best.x)


def fit_section(f, mag, max_err_db=0.05):
    """k, f0, q of a second-order section whose magnitude passes through mag at f."""
    f, mag = _arrays(f, mag)
    if len(f) < 3:
        raise Refused("a second-order section needs magnitudes at three frequencies or more")
    (k, f0, q), res = _section_lsq(f, mag)
    err = float(np.max(np.abs(res)))
    if err > max_err_db:
        raise Refused(f"the second-order section misses the data by {err:.3f} dB (bound {max_err_db} dB)")
    return k, f0, q


def check_points(f, held_out, min_points=4, tol=25e6):
    """Fit frequencies, none at held_out. A point there would make the comparison a check of the
    fit."""
    (f,) = _arrays(f)
    if len(f) < min_points:
        raise Refused(f"{len(f)} points offered where the fit needs {min_points} or more "
                      f"(three parameters through three points leave no residual)")
    fs = np.sort(f)
    if np.any(np.diff(fs) <= tol):
        raise Refused("two of the fit's points are at one frequency")
    near = f[np.abs(f - held_out) <= tol]
    if len(near):
        raise Refused(f"a point at {near[0] / 1e9:g} GHz is offered to the fit: {held_out / 1e9:g} GHz "
                      "is held out of it for the comparison with the transistors")
    return f


def conversion(f, v_pin, a_loc, gc, f_rf, q_rf, vl):
    """Small-signal IF current, gc |H_rf(f)| v_pin c1(a_loc/vl) / 2"""
    f = np.atleast_1d(np.asarray(f, float))
    v_pin = np.broadcast_to(np.asarray(v_pin, float), f.shape)
    a_loc = np.broadcast_to(np.asarray(a_loc, float), f.shape)
    c1 = np.array([tanh_fundamental(a / vl) for a in a_loc])
    return gc * np.abs(section(f, 1.0, f_rf, q_rf)) * v_pin * c1 / 2


def fit_conversion(f, i_if, v_pin, a_loc, vl, held_out=7.0e9, max_err_db=0.1):
    """gc, f_rf, q_rf by least squares in dB, within max_err_db"""
    f, i_if, v_pin, a_loc = _arrays(f, i_if, v_pin, a_loc)
    check_points(f, held_out)
    for name, x in (("i_if", i_if), ("v_pin", v_pin), ("a_loc", a_loc)):
        if np.any(x <= 0):
            raise Refused(f"{name} is not positive at every point")
    if not (math.isfinite(vl) and vl > 0):
        raise Refused(f"vl = {vl!r} is not a positive number")
    c1 = np.array([tanh_fundamental(a / vl) for a in a_loc])
    mag = 2 * i_if / (v_pin * c1)
    (gc, f_rf, q_rf), res = _section_lsq(f, mag)
    i = int(np.argmax(np.abs(res)))
    if abs(res[i]) > max_err_db:
        raise Refused(f"the conversion's section misses the cells' IF current by {res[i]:+.3f} dB at "
                      f"{f[i] / 1e9:g} GHz (least squares over {', '.join(f'{x / 1e9:g}' for x in f)} GHz; "
                      f"bound {max_err_db} dB)")
    return gc, f_rf, q_rf, res


def interpolate(f, y, f_at, deg=2, log=False):
    """Least-squares polynomial at f_at, never extrapolated. It needs deg + 2 points or more, so
    that it is a fit and not a curve through every point."""
    f, y = _arrays(f, y)
    if len(f) < deg + 2:
        raise Refused(f"{len(f)} points for a degree-{deg} least-squares fit (it needs {deg + 2} or more)")
    if not (math.isfinite(f_at) and np.min(f) < f_at < np.max(f)):
        raise Refused(f"{f_at / 1e9:g} GHz is outside the points' span: no extrapolation")
    if log and np.any(y <= 0):
        raise Refused("a value to interpolate in log is not positive")
    fs = float(np.max(f) - np.min(f))
    u = (f - f_at) / fs                          # scaled about f_at: the value is the constant term
    v = np.log(y) if log else y
    c = np.polyfit(u, v, deg)
    res = np.polyval(c, u) - v
    if log:
        return float(math.exp(c[-1])), float(np.max(np.abs(res)) * 20 / math.log(10))
    return float(c[-1]), float(np.max(np.abs(res)))


def tanh_fundamental(x, n=4096):
    """Peak of the fundamental of tanh(x cos t) (1 for x -> inf gives 4/pi)."""
    t = 2 * np.pi * np.arange(n) / n
    return float(2.0 * np.mean(np.tanh(x * np.cos(t)) * np.cos(t)))


def tank(f, r, c, l, rs, rc):
    """r || (rc + 1/(j w c)) || (rs + j w l): the model's IF node."""
    w = 2 * np.pi * np.asarray(f)
    return 1.0 / (1.0 / r + 1.0 / (rc + 1.0 / (1j * w * c)) + 1.0 / (rs + 1j * w * l))


def fit_tank(f, z, max_err=0.05):
    """IF node, r_if || (r_c + c_if) || (l_if + r_ls)"""
    f, z = _arrays(f, z)
    if len(f) < 8:
        raise Refused("too few points for the IF node's fit")
    i = int(np.argmax(np.abs(z)))
    f_pk, z_pk = float(f[i]), float(np.abs(z[i]))
    if i == 0 or i == len(f) - 1:
        raise Refused("the IF node's impedance has no peak inside the sweep")

    def resid(p):
        e = (tank(f, *np.exp(p)) - z) / np.abs(z)
        return np.concatenate([e.real, e.imag])

    best = None
    for l0 in (20e-9, 45e-9, 100e-9):
        for rs0 in (1.0, 10.0, 45.0):
            c0 = 1.0 / ((2 * np.pi * f_pk) ** 2 * l0)
            r = optimize.least_squares(resid, np.log([z_pk, c0, l0, rs0, 1.0]))
            if best is None or r.cost < best.cost:
                best = r
    vals = tuple(float(v) for v in np.exp(best.x))
    err = float(np.max(np.abs(tank(f, *vals) - z) / np.abs(z)))
    if err > max_err:
        raise Refused(f"the IF node's R-L-C misses its impedance by {100 * err:.1f} % "
                      f"(bound {100 * max_err:.0f} %)")
    return vals


def buffer_gain(f, a_oc, tau_b, r_out, l_out, c_out, rload=RLOAD):
    """The model's gain from the IF node into rload."""
    w = 2 * np.pi * np.asarray(f)
    zo = r_out + 1j * w * l_out + 1.0 / (1j * w * c_out)
    return a_oc / (1 + 1j * w * tau_b) * rload / (rload + zo)


def fit_buffer(f, a_load, z_meas, f_if=650e6, band=(0.1e9, 2.0e9), if_band=(0.3e9, 1.0e9),
               max_err_db=0.3, max_err_z=0.15, rload=RLOAD):
    """Buffer gain and output impedance. a_oc is set by the gain at f_if, so the model is exact
    at the IF."""
    f, a_load, z_meas = _arrays(f, a_load, z_meas)
    y_out = 1.0 / z_meas - 1.0 / rload
    if np.any(np.abs(y_out) == 0):
        raise Refused("the output impedance is infinite")
    z_out = 1.0 / y_out
    w = 2 * np.pi * f
    sel = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(sel) < 4:
        raise Refused("too few points in the buffer's band")
    ws, zs = w[sel], z_out[sel]
    r_out = float(np.mean(zs.real))
    w0 = float(np.sqrt(np.min(ws) * np.max(ws)))       # scales the columns to order 1
    m = np.column_stack([ws / w0, -w0 / ws])
    (x_l, x_c), *_ = np.linalg.lstsq(m, zs.imag, rcond=None)
    l_out, inv_c = float(x_l) / w0, float(x_c) * w0
    if not r_out > 0 or not inv_c > 0 or l_out < 0:
        raise Refused(f"the output impedance (R {r_out:.4g} ohm, L {l_out:.4g} H, 1/C {inv_c:.4g}) "
                      "is not a series R-L-C")
    c_out = 1.0 / inv_c
    zm = r_out + 1j * ws * l_out + 1.0 / (1j * ws * c_out)
    # judged by what it does to the load's voltage: the error against |rload + Z_out|
    err_z = float(np.max(np.abs(zm - zs) / np.abs(rload + zs)))
    if err_z > max_err_z:
        raise Refused(f"the series R-L-C misses the output impedance by {100 * err_z:.1f} % of "
                      f"|{rload:g} ohm + Z_out| (bound {100 * max_err_z:.0f} %)")
    mag = np.abs(a_load * (rload + z_out) / rload)

    def resid(p):
        return 20 * np.log10(np.abs(p[0] / (1 + 1j * w * math.exp(p[1])))) - 20 * np.log10(mag)

    r = optimize.least_squares(resid, [float(np.median(mag)), math.log(10e-12)],
                               bounds=([1e-3, math.log(1e-15)], [10, math.log(1e-8)]))
    tau_b = math.exp(r.x[1])
    i = int(np.argmin(np.abs(f - f_if)))
    if abs(f[i] - f_if) > 0.02 * f_if:
        raise Refused("the sweep has no point near the IF")
    a0 = float(abs(a_load[i]) / abs(buffer_gain(f[i], 1.0, tau_b, r_out, l_out, c_out, rload)))
    ib = (f >= if_band[0]) & (f <= if_band[1])
    err = float(np.max(np.abs(20 * np.log10(np.abs(buffer_gain(f[ib], a0, tau_b, r_out, l_out, c_out, rload)))
                              - 20 * np.log10(np.abs(a_load[ib])))))
    if err > max_err_db:
        raise Refused(f"the buffer's model misses its gain into the load by {err:.2f} dB over "
                      f"{if_band[0] / 1e9:g}-{if_band[1] / 1e9:g} GHz (bound {max_err_db} dB)")
    return a0, tau_b, r_out, l_out, c_out


def if_current(v_rfc, a_loc, gc, vl, ic_max, n_rf=140, n_lo=127, n=8000):
    """Peak IF current with the limit, over a coherent record"""
    t = np.arange(n) / n
    v = v_rfc * np.cos(2 * np.pi * n_rf * t)
    s = np.tanh(a_loc * np.cos(2 * np.pi * n_lo * t) / vl)
    i = ic_max * np.tanh(gc * v * s / ic_max) if math.isfinite(ic_max) else gc * v * s
    return tone(i, n_rf - n_lo)


def fit_limit(v_small, i_small, v_large, i_large, a_loc, gc, vl, n_rf=140, n_lo=127):
    """ic_max for the block bench's compression. It is inf where the bench shows none."""
    for name, v in (("v_small", v_small), ("i_small", i_small), ("v_large", v_large),
                    ("i_large", i_large), ("a_loc", a_loc), ("gc", gc), ("vl", vl)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise Refused(f"{name} = {v!r} is not a positive number")
    if not v_large > 2 * v_small:
        raise Refused("the large-signal run is not larger than the small-signal one")
    ratio = (i_large / v_large) / (i_small / v_small)
    if ratio >= 0.999:
        return math.inf

    def gap(log_imax):
        im = math.exp(log_imax)
        return (if_current(v_large, a_loc, gc, vl, im, n_rf, n_lo) / v_large) / \
            (if_current(v_small, a_loc, gc, vl, im, n_rf, n_lo) / v_small) - ratio

    lo, hi = math.log(1e-7), math.log(1.0)
    if gap(lo) > 0 or gap(hi) < 0:
        raise Refused(f"no current limit gives a compression ratio of {ratio:.4f}")
    return math.exp(optimize.brentq(gap, lo, hi, xtol=1e-6))


def fit_swing(v_in, v_out, a_oc, max_err_db=0.3):
    """vbo_max from the gain's fall at rising amplitude. It is inf where no point falls by
    0.05 dB."""
    v_in, v_out = _arrays(v_in, v_out)
    if len(v_in) < 3 or np.any(np.diff(v_in) <= 0) or np.any(v_in <= 0) or np.any(v_out <= 0):
        raise Refused("the swing sweep needs three or more rising, positive amplitudes")
    if not (math.isfinite(a_oc) and a_oc > 0):
        raise Refused(f"a_oc = {a_oc!r} is not a positive number")
    drop = 20 * np.log10((v_out / v_in) / (v_out[0] / v_in[0]))
    use = drop <= -0.05
    if not np.any(use):
        return math.inf

    def model_db(vbo, v):
        return np.array([20 * math.log10(vbo * tanh_fundamental(a_oc * x / vbo) / (a_oc * x))
                         for x in v])

    def resid(p):
        return model_db(math.exp(p[0]), v_in[use]) - drop[use]

    r = optimize.least_squares(resid, [math.log(a_oc * float(np.max(v_in)))])
    vbo = math.exp(r.x[0])
    err = float(np.max(np.abs(resid(r.x))))
    if err > max_err_db:
        raise Refused(f"the tanh limit misses the buffer's compression by {err:.2f} dB "
                      f"(bound {max_err_db} dB)")
    return vbo


def p1db(prf, pout):
    """Input 1 dB compression point, interpolated"""
    prf, pout = _arrays(prf, pout)
    if len(prf) < 3 or np.any(np.diff(prf) <= 0):
        raise Refused("the power sweep must hold three or more increasing input powers")
    g = pout - prf
    drop = g[0] - g
    over = np.flatnonzero(drop >= 1.0)
    if len(over) == 0:
        raise Uncompressed(f"the gain falls only {np.max(drop):.2f} dB over the sweep: no 1 dB point")
    j = int(over[0])
    if j == 0:
        raise Refused("the first point of the sweep is already compressed")
    x0, x1, d0, d1 = prf[j - 1], prf[j], drop[j - 1], drop[j]
    return float(x0 + (1.0 - d0) * (x1 - x0) / (d1 - d0))
