#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# ringdown.py: ring-down of the kicked joints
# ---------------------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runlog  # noqa: E402

BAND = (1e9, 40e9)
WINDOWS = {"early": (0.2e-9, 1.2e-9), "late": (4e-9, 5e-9), "later": (14e-9, 15e-9)}
FLOOR = 1e-4
JOINTS = ("d1_1", "d1_2", "d1_3")


class Refused(Exception):
    pass


def read_table(path):
    if not os.path.isfile(path):
        raise Refused(f"missing {path}")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise Refused(f"{path} has no samples")
    names = lines[0].split()
    if names[0] != "time" or any(j not in names for j in JOINTS):
        raise Refused(f"{path}: columns must be time and {', '.join(JOINTS)}")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError:
        raise Refused(f"{path}: unparsed line")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise Refused(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise Refused(f"{path}: NaN or infinite samples")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise Refused(f"{path}: time is not strictly increasing")
    dt = np.diff(t)
    if np.max(np.abs(dt - dt[0])) > 1e-3 * dt[0]:
        raise Refused(f"{path}: not uniformly sampled")
    return t, np.column_stack([data[:, names.index(j)] for j in JOINTS])


def band_pass(x, dt):
    from scipy.signal import butter, sosfiltfilt
    sos = butter(4, BAND, btype="bandpass", fs=1.0 / dt, output="sos")
    return sosfiltfilt(sos, x, axis=0)


def window_peaks(t, x, t_kick):
    """Peaks of the norm over joints of x in each window after the kick."""
    dt = t[1] - t[0]
    if 1.0 / (2 * dt) < 2 * BAND[1]:
        raise Refused(f"sampled at {dt * 1e12:.3g} ps: too coarse for a {BAND[1] / 1e9:.0f} GHz band")
    y = band_pass(x, dt)
    n = np.sqrt(np.sum(y * y, axis=1))
    peaks = {}
    for name, (a, b) in WINDOWS.items():
        sel = (t >= t_kick + a) & (t <= t_kick + b)
        if t[-1] < t_kick + b or np.count_nonzero(sel) < 10:
            raise Refused(f"the record ends at {t[-1] * 1e9:.3g} ns, before the {name} window "
                          f"({(t_kick + b) * 1e9:.3g} ns)")
        peaks[name] = float(np.max(n[sel]))
    return peaks


def figures(peaks):
    e, l, r = peaks["early"], peaks["late"], peaks["later"]
    if not e > 0:
        raise Refused("the kick left no trace in the early window")
    floor = FLOOR * e
    tiny = 1e-300
    return {
        "ring_decay_db": 20 * math.log10(e / max(l, tiny)),
        "ring_late_db": 20 * math.log10(e / max(r, tiny)),
        "ring_trend_db": 20 * math.log10(max(l, floor) / max(r, floor)),
    }


def analyse(folder):
    meta = os.path.join(folder, "stab_meta.txt")
    if not os.path.isfile(meta):
        raise Refused(f"missing {meta}")
    t_kick = None
    with open(meta) as f:
        for line in f:
            if line.strip().startswith("t_kick"):
                try:
                    t_kick = float(line.split("=", 1)[1])
                except (IndexError, ValueError):
                    raise Refused(f"{meta}: unparsed t_kick")
    if t_kick is None:
        raise Refused(f"{meta}: no t_kick")
    runs = {}
    for lo in (0, 1):
        t0, base = read_table(os.path.join(folder, f"stab_{lo}_0.txt"))
        for k in (1, 2, 3):
            t, kicked = read_table(os.path.join(folder, f"stab_{lo}_{k}.txt"))
            if len(t) != len(t0) or np.max(np.abs(t - t0)) > 1e-3 * (t0[1] - t0[0]):
                raise Refused(f"stab_{lo}_{k}.txt and stab_{lo}_0.txt are not on one time grid")
            runs[(lo, k)] = figures(window_peaks(t, kicked - base, t_kick))
    worst = {key: min(r[key] for r in runs.values())
             for key in ("ring_decay_db", "ring_late_db", "ring_trend_db")}
    return worst, runs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        runlog.check(folder)
        worst, runs = analyse(folder)
    except (Refused, runlog.Refused) as e:
        print(f"ringdown: refused: {e}", file=sys.stderr)
        return 1
    for (lo, k), r in sorted(runs.items()):
        print(f"ring_decay_db_lo{lo}_k{k} = {r['ring_decay_db']:.2f}")
    for key, val in worst.items():
        print(f"{key} = {val:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
