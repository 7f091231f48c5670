#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# ifpower.py: IF and supply power of one cg run
# ---------------------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runlog  # noqa: E402

RF_ORDERS = 2          # |n| of the RF on the mixing grid: RF is small, its harmonics are far down
MIN_POINTS = 256       # fewest samples accepted in a record


class Refused(Exception):
    """The run gives no figure."""


def read_meta(path):
    if not os.path.isfile(path):
        raise Refused(f"missing metadata file {path}")
    meta = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.strip()
            if not line:
                continue
            if "=" not in line:
                raise Refused(f"{path}:{n}: not a 'name = value' line: {line!r}")
            key, val = (s.strip() for s in line.split("=", 1))
            try:
                meta[key] = float(val)
            except ValueError:
                raise Refused(f"{path}:{n}: value of {key} is not a number: {val!r}")
            if not math.isfinite(meta[key]):
                raise Refused(f"{path}:{n}: value of {key} is not finite")
    for key in ("frf", "flo", "t_start", "t_stop", "rload", "prf_dbm"):
        if key not in meta:
            raise Refused(f"{path}: no value for {key}")
    return meta


def read_wave(path):
    """Return (names, columns) of a wrdata file with a header of vector names."""
    if not os.path.isfile(path):
        raise Refused(f"missing waveform file {path}")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if not lines:
        raise Refused(f"empty waveform file {path}")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise Refused(f"{path}: the first line must name the columns, starting with 'time'")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != len(names):
            raise Refused(f"{path}:{n}: {len(parts)} fields where the header names {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise Refused(f"{path}:{n}: unparsed line {line[:60]!r}")
    if not rows:
        raise Refused(f"{path}: a header and no samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise Refused(f"{path}: NaN or infinite samples")
    return names, {name: data[:, i] for i, name in enumerate(names)}


def take_record(t, v, t_start, t_stop):
    """Samples of v over [t_start, t_stop) on a uniform grid; refuses a short or bad record."""
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise Refused("time is not strictly increasing")
    dt = float(np.median(np.diff(t)))
    n = int(round((t_stop - t_start) / dt))
    if n < MIN_POINTS:
        raise Refused(f"short record: {n} samples where {MIN_POINTS} are needed")
    i0 = int(np.argmin(np.abs(t - t_start)))
    if abs(t[i0] - t_start) > 0.01 * dt or i0 + n > len(t):
        raise Refused(f"short record: the waveform spans {t[0]:.4g}-{t[-1]:.4g} s, "
                      f"the record needs {t_start:.4g}-{t_stop:.4g} s")
    if np.max(np.abs(np.diff(t[i0:i0 + n]) - dt)) > 0.01 * dt:
        raise Refused("the record is not uniformly sampled (linearize the waveform)")
    return v[i0:i0 + n], dt


def line_amplitudes(x):
    """Peak amplitude of each FFT bin of a real record (rectangular window, coherent tones)."""
    n = len(x)
    spec = np.abs(np.fft.rfft(x)) / n
    spec[1:] *= 2.0
    if n % 2 == 0:
        spec[-1] /= 2.0
    return spec


def grid_bins(k_lo, k_rf, n_bins):
    """Bins on the mixing grid |m k_lo + n k_rf| for |n| <= RF_ORDERS and any m, below n_bins."""
    on = np.zeros(n_bins, dtype=bool)
    m_max = (n_bins + RF_ORDERS * k_rf) // k_lo + 1
    for n in range(-RF_ORDERS, RF_ORDERS + 1):
        for m in range(-m_max, m_max + 1):
            k = abs(m * k_lo + n * k_rf)
            if k < n_bins:
                on[k] = True
    return on


def analyse(meta, names, cols):
    frf, flo = meta["frf"], meta["flo"]
    if frf <= 0 or flo <= 0:
        raise Refused("frf and flo must be positive")
    if flo >= frf:
        raise Refused(f"the LO ({flo:.6g} Hz) is not below the RF ({frf:.6g} Hz): the mixer is "
                      "specified with a low-side LO (are RF and LO swapped?)")
    fif = frf - flo
    t_start, t_stop = meta["t_start"], meta["t_stop"]
    if t_stop <= t_start:
        raise Refused("t_stop must be after t_start")
    fbin = 1.0 / (t_stop - t_start)
    bins = {}
    for name, f in (("frf", frf), ("flo", flo), ("IF", fif)):
        k = f / fbin
        if abs(k - round(k)) > 1e-6:
            raise Refused(f"{name} = {f:.6g} Hz is not on a {fbin:.6g} Hz bin: record not coherent")
        bins[name] = int(round(k))
    if "v(pin_ifout)" not in cols:
        raise Refused("the waveform has no v(pin_ifout) column")
    t = cols["time"]
    x, dt = take_record(t, cols["v(pin_ifout)"], t_start, t_stop)
    amp = line_amplitudes(x)
    if bins["frf"] >= len(amp):
        raise Refused("sampling too coarse for the RF")
    a_if = amp[bins["IF"]]
    if not a_if > 0:
        raise Refused("no IF line in the record")
    on = grid_bins(bins["flo"], bins["frf"], len(amp))
    off = np.flatnonzero(~on)
    worst_k = int(off[np.argmax(amp[off])]) if len(off) else 0
    worst = amp[worst_k] if len(off) else 0.0
    if worst > a_if:
        raise Refused(f"a tone off the mixing grid at {worst_k * fbin / 1e9:.4g} GHz stands "
                      f"{20 * math.log10(worst / a_if):.1f} dB above the IF: oscillation suspected")
    p_if = a_if ** 2 / (2.0 * meta["rload"])
    p_lo = amp[bins["flo"]] ** 2 / (2.0 * meta["rload"])
    p_av = 1e-3 * 10 ** (meta["prf_dbm"] / 10.0)
    # Supply: every pair v(pin_P), i(vam_P) in the file.
    pins = [n[len("i(vam_"):-1] for n in names if n.startswith("i(vam_") and n.endswith(")")]
    if not pins:
        raise Refused("the waveform has no supply current column i(vam_...)")
    p = np.zeros_like(t)
    for pin in pins:
        vname = f"v(pin_{pin})"
        if vname not in cols:
            raise Refused(f"the waveform has i(vam_{pin}) but no {vname}")
        p = p + cols[vname] * cols[f"i(vam_{pin})"]
    p_rec, _ = take_record(t, p, t_start, t_stop)
    p_supply = float(np.mean(p_rec))
    if p_supply < 0:
        raise Refused(f"delivered supply power is negative ({p_supply * 1e3:.4g} mW): "
                      "an ammeter points out of its pin")
    return {
        "cg_db": 10 * math.log10(p_if / p_av),
        "p_supply_mw": p_supply * 1e3,
        "if_dbm": 10 * math.log10(p_if / 1e-3),
        "worst_offgrid_dbc": 20 * math.log10(worst / a_if) if worst > 0 else -300.0,
        "lo_ifout_dbm": 10 * math.log10(p_lo / 1e-3) if p_lo > 0 else -300.0,
    }


def read_run(folder):
    """A cg run's record, its log checked"""
    runlog.check(folder)
    meta = read_meta(os.path.join(folder, "cg_meta.txt"))
    names, cols = read_wave(os.path.join(folder, "cg_wave.txt"))
    return meta, names, cols


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        res = analyse(*read_run(folder))
    except (Refused, runlog.Refused) as e:
        print(f"ifpower: refused: {e}", file=sys.stderr)
        return 1
    for key in ("cg_db", "p_supply_mw", "if_dbm", "worst_offgrid_dbc", "lo_ifout_dbm"):
        print(f"{key} = {res[key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
