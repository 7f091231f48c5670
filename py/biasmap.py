#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# biasmap.py: bias map of M1's finger and the chosen point
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/biasmap.py [--cell-ma 1.5] [--fingers 20] [--finger-um 2.0] [--swing-ratio 1.0]
                          [--out build/biasmap] [--png doc/biasmap.png]"""
import argparse
import os
import subprocess
import sys

import numpy as np

VGS = (0.30, 0.90, 0.01)   # start, stop, step (V)
VDS = (0.00, 0.60, 0.01)


class MapError(Exception):
    pass


def deck(pdk_root, finger_um, lib="mos_tt", temp=25.0):
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice"
    return f"""* biasmap: one finger of the cell's M1, drain and gate swept (written by py/biasmap.py)
.lib {models}/models/cornerMOSlv.lib {lib}
.temp {temp}
Vd d 0 0
Vg g 0 0
XM1 d g 0 0 sg13_lv_nmos w={finger_um}u l=0.13u ng=1 rfmode=1
.control
set num_threads=1
pre_osdi {models}/osdi/psp103.osdi
pre_osdi {models}/osdi/psp103_nqs.osdi
dc Vg {VGS[0]} {VGS[1]} {VGS[2]} Vd {VDS[0]} {VDS[1]} {VDS[2]}
let id = -i(Vd)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt id
.endc
.end
"""


def sweep(pdk_root, finger_um, out):
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "sweep.sp"), "w") as f:
        f.write(deck(pdk_root, finger_um))
    p = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=out, capture_output=True, text=True)
    with open(os.path.join(out, "sweep.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise MapError(f"ngspice exited with {p.returncode}; see {out}/sweep.log")
    if "Transient op started" in p.stdout + p.stderr:
        raise MapError("ngspice fell back to a transient operating point")
    return read_sweep(os.path.join(out, "sweep.txt"))


def grid(spec):
    start, stop, step = spec
    return np.round(np.arange(start, stop + step / 2, step), 6)


def read_sweep(path):
    """ngspice's nested dc sweep: Vgs inner, Vds outer. Returns vgs, vds, id[vds, vgs]."""
    if not os.path.isfile(path):
        raise MapError(f"missing sweep output {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise MapError(f"garbled sweep output {path}: {e}")
    vgs, vds = grid(VGS), grid(VDS)
    if data.shape != (len(vgs) * len(vds), 2):
        raise MapError(f"{path}: {data.shape[0]} points where {len(vgs) * len(vds)} were swept")
    if not np.allclose(data[:len(vgs), 0], vgs, atol=1e-6):
        raise MapError(f"{path}: the inner sweep is not Vgs {VGS}")
    return vgs, vds, data[:, 1].reshape(len(vds), len(vgs))


def conversion_gm(gm_at, vgs, vds1, swing, n=128):
    """Half the first harmonic of gm as the LO swings the joint. vds is clipped at 0, since M1
    pulls the joint to ground when M2 is off."""
    th = (np.arange(n) + 0.5) * (2 * np.pi / n)
    vds = np.maximum(vds1 + swing * np.cos(th), 0.0)
    return float(np.mean(gm_at(vgs, vds) * np.cos(th)))


def analyse(vgs, vds, i_d, i_budget, swing_ratio=1.0):
    """dgm/dVds map and the chosen point on the current contour. The joint swings in proportion
    to Vds1, since a swing fixed in volts would drive the choice to the lowest Vds of the
    sweep."""
    from scipy.interpolate import RegularGridInterpolator
    vgs, vds, i_d = np.asarray(vgs, float), np.asarray(vds, float), np.asarray(i_d, float)
    if i_d.shape != (len(vds), len(vgs)):
        raise MapError(f"current table is {i_d.shape}, grids are {len(vds)} x {len(vgs)}")
    if not np.all(np.isfinite(i_d)):
        raise MapError("NaN or infinite drain current in the sweep")
    if len(vgs) < 5 or len(vds) < 5:
        raise MapError("too few sweep points for a second derivative")
    if not swing_ratio > 0:
        raise MapError("the joint's swing ratio must be positive")
    # Sort both axes ascending, so the answer does not depend on the sweep's direction.
    gi, di = np.argsort(vgs), np.argsort(vds)
    vgs, vds, i_d = vgs[gi], vds[di], i_d[np.ix_(di, gi)]
    if np.any(np.diff(vgs) <= 0) or np.any(np.diff(vds) <= 0):
        raise MapError("repeated sweep values")
    gm = np.gradient(i_d, vgs, axis=1)
    dgm = np.gradient(gm, vds, axis=0)
    interp = RegularGridInterpolator((vds, vgs), gm)

    def gm_at(vg, vd):
        return interp(np.column_stack([vd, np.full_like(vd, vg)]))

    best = None
    for j, vd in enumerate(vds):
        swing = swing_ratio * vd
        if vd <= 0:
            continue
        if vd + swing > vds[-1] + 1e-9:
            break
        row = i_d[j]
        if not (row[0] < i_budget < row[-1]):
            continue
        if np.any(np.diff(row) <= 0):
            raise MapError(f"drain current not rising with Vgs at Vds = {vd:.3f} V")
        vg = float(np.interp(i_budget, row, vgs))
        gc = conversion_gm(gm_at, vg, vd, swing)
        if best is None or gc > best[2]:
            best = (vg, vd, gc)
    if best is None:
        raise MapError("the budgeted current is outside the swept range")
    k = int(np.argmin(np.abs(vds - best[1])))
    return {"vgs": vgs, "vds": vds, "id": i_d, "dgm": dgm, "vgs1": best[0], "vds1": best[1],
            "gc": best[2], "dgm_dvds": float(np.interp(best[0], vgs, dgm[k]))}


def plot(res, i_budget, png, fingers):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=110)
    cs = ax.contourf(res["vds"], res["vgs"], res["dgm"].T * 1e3 * fingers, levels=24, cmap="viridis")
    fig.colorbar(cs, ax=ax, label="dgm/dVds of the cell (mS/V)")
    ax.contour(res["vds"], res["vgs"], res["id"].T, levels=[i_budget], colors="w", linewidths=1.2)
    ax.plot(res["vds1"], res["vgs1"], "r*", ms=11)
    ax.set_xlabel("Vds of M1 (V)")
    ax.set_ylabel("Vgs of M1 (V)")
    ax.set_title("M1 bias map, tt 25 C (white: budgeted current)", fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    fig.savefig(png)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell-ma", type=float, default=1.5, help="budgeted cell current at rest (mA)")
    ap.add_argument("--fingers", type=int, default=20, help="fingers of M1 in the cell")
    ap.add_argument("--finger-um", type=float, default=2.0, help="M1's unit finger width (um)")
    ap.add_argument("--swing-ratio", type=float, default=1.0,
                    help="the joint's LO swing as a share of its rest voltage")
    ap.add_argument("--out", default="build/biasmap")
    ap.add_argument("--png", default="doc/biasmap.png")
    a = ap.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    i_budget = a.cell_ma * 1e-3 / a.fingers
    try:
        vgs, vds, i_d = sweep(pdk, a.finger_um, a.out)
        res = analyse(vgs, vds, i_d, i_budget, a.swing_ratio)
    except MapError as e:
        print(f"biasmap: {e}", file=sys.stderr)
        return 1
    np.savetxt(os.path.join(a.out, "dgm_dvds.csv"), res["dgm"], delimiter=",",
               header=f"dgm/dVds (S/V) of one {a.finger_um} um finger; rows Vds {VDS}, columns Vgs {VGS}")
    if a.png:
        plot(res, i_budget, a.png, a.fingers)
    print(f"vgs1_v = {res['vgs1']:.4f}")
    print(f"vds1_v = {res['vds1']:.4f}")
    print(f"dgm_dvds_ms_per_v = {res['dgm_dvds'] * 1e3 * a.fingers:.2f}")
    print(f"gc_cell_ms = {res['gc'] * 1e3 * a.fingers:.3f}")
    print(f"i_cell_ma = {a.cell_ma:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
