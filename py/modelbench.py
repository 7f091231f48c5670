#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# modelbench.py: the model bench: block benches, fit, comparison
# ---------------------------------------------------------------------------------------------
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import ifpower  # noqa: E402
import modelfit  # noqa: E402
import runlog  # noqa: E402

ROOT = os.path.dirname(HERE)
OSDI = os.path.join(ROOT, "build", "model", "jeldix.osdi")
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
IP_INCLUDE = ".include ip/jeldix.sp"
FIF = 650e6
FBIN = 50e6                    # 1 / (20 ns record)
BAND = [6.0e9, 6.5e9, 7.0e9, 7.5e9, 8.0e9, 8.5e9]
F_CHECK = 7.0e9                # model against cg.sp, outside every fit
# fitted points, two each side of F_CHECK
GC_FREQS = [6.0e9, 6.5e9, 8.0e9, 8.5e9]
F_BIG = 6.5e9                  # large-signal point
CV_BOUND_DB = 0.1              # half what a 1 dB slip leaves
LO_BOUND_DB = 0.05             # LO section's worst residual
BUF_RUNS = 6                   # amplitudes in benches/model/ifbuf_swing.sp
TONE_BINS = (12, 14)           # gc.sp's tones at 600 and 700 MHz
PLO = 4.0                      # dBm: cg's LO
P_SMALL = -30.0                # dBm: the block bench's small-signal RF (cg's)
P_BIG = -10.0                  # dBm: the block bench's large-signal RF
# model's RF sweep at F_CHECK (dBm), flat from -30 to -17
SWEEP = [-30, -17, -15, -13, -11, -9, -7, -5, -3, -1, 1]
SWEEP_EXTRA = [3, 5, 7, 9]     # dBm, only while the model has not compressed by 1 dB
MINUTES = 30                   # a run's time-out
WORKERS = 4                    # ngspice runs side by side, each single-threaded in its own folder

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"Unable to open input file|^Too (few|many) parameters for subcircuit|"
                    r"unrecognized parameter|unknown subckt", re.M)
_FAILED = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.M)


def ghz(f):
    """7.0e9 -> '7g0', for names."""
    return f"{f / 1e9:.1f}".replace(".", "g")


class Failed(Exception):
    """A simulation, a measure or a fit failed: the bench gives no figure."""


# ------------------------------------------------------------------------------- ngspice runs
def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Failed("PDK_ROOT is not set")
    if not os.path.isfile(OSDI):
        raise Failed(f"{OSDI} is missing: build the model first (make model)")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in KIT_OSDI:
        path = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", name)
        if not os.path.isfile(path):
            raise Failed(f"the kit's {path} is missing")
        lines.append(f"osdi {path}")
    lines.append(f"osdi {OSDI}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def compose(src, header, netlist=None, swap=None, params=None):
    """Deck from a bench file, the IP swapped when asked"""
    with open(os.path.join(ROOT, src)) as f:
        lines = f.read().rstrip().split("\n")
    body = lines[1:]
    if body and body[-1].strip().lower() == ".end":
        body = body[:-1]
    if swap is not None:
        hits = [i for i, ln in enumerate(body) if ln.strip() == IP_INCLUDE]
        if len(hits) != 1:
            raise Failed(f"{src} does not include ip/jeldix.sp exactly once")
        body[hits[0]] = swap
    out = [lines[0], f'.include "{header}"']
    if netlist:
        out.append(f'.include "{netlist}"')
    out += body
    out += [f".param {k}={v}" for k, v in (params or {}).items()]
    out.append(".end")
    return "\n".join(out) + "\n"


def ngspice(folder, deck):
    """Run a deck in its own folder"""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise Failed(f"{folder}: ngspice ran out of its {MINUTES} minutes")
    text = done.stdout + done.stderr
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(text)
    where = os.path.relpath(folder, os.environ.get("SIGNOFF_DIR", ROOT))
    if done.returncode != 0:
        raise Failed(f"{where}: ngspice exited {done.returncode} (run.log)")
    errs = [ln.strip() for ln in text.split("\n") if _ERROR.search(ln) and not _FAILED.match(ln)]
    if errs:
        raise Failed(f"{where}: ngspice: {errs[0][:160]}")
    failed = [m[0] or m[1] for m in _FAILED.findall(text)]
    if failed:
        raise Failed(f"{where}: the measure {failed[0]} failed")
    try:
        runlog.check(folder)
    except runlog.Refused as e:
        raise Failed(str(e))
    if "Doing analysis at TEMP" not in text and "No. of Data Rows" not in text:
        raise Failed(f"{where}: the deck ran no analysis")
    return text


def values(text):
    """{name: last value} of the 'name = number' lines of a log."""
    out = {}
    for name, val in _VALUE.findall(text):
        try:
            out[name.lower()] = float(val)
        except ValueError:
            pass
    return out


def need(vals, name, where):
    if name not in vals or not math.isfinite(vals[name]):
        raise Failed(f"{where}: no value for {name}")
    return vals[name]


def read_table(path, ncomplex=None):
    """A wrdata file (wr_singlescale, wr_vecnames): returns (names, columns)."""
    try:
        names, cols = ifpower.read_wave(path)
    except ifpower.Refused as e:
        raise Failed(str(e))
    return names, cols


def read_ac(path, count):
    """A wrdata file of `count` complex vectors: (f, [complex arrays])."""
    if not os.path.isfile(path):
        raise Failed(f"missing .ac result {path}")
    with open(path) as f:
        rows = [ln.split() for ln in f.read().splitlines() if ln.strip()]
    if len(rows) < 3:
        raise Failed(f"{path}: too few lines")
    data = []
    for n, r in enumerate(rows[1:], 2):
        if len(r) != 1 + 2 * count:
            raise Failed(f"{path}:{n}: {len(r)} fields where {1 + 2 * count} are needed")
        try:
            data.append([float(x) for x in r])
        except ValueError:
            raise Failed(f"{path}:{n}: unparsed line")
    a = np.array(data)
    if not np.all(np.isfinite(a)):
        raise Failed(f"{path}: NaN in the data")
    return a[:, 0], [a[:, 1 + 2 * i] + 1j * a[:, 2 + 2 * i] for i in range(count)]


def side_by_side(calls):
    """Calls run WORKERS at a time. Every call ends before the first Failed is raised."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(call[0], *call[1:]) for key, call in calls.items()}
    return {key: future.result() for key, future in futures.items()}


# ------------------------------------------------------------------------------- block benches
def run_gc(base, header, netlist, frf, prf):
    folder = os.path.join(base, f"gc_{ghz(frf)}_{prf:+.0f}dbm")
    text = ngspice(folder, compose("benches/model/gc.sp", header, netlist,
                                   params={"frf": f"{frf:.6g}", "prf_dbm": f"{prf:g}"}))
    return read_gc(folder, text, frf, prf)


def read_gc(folder, text, frf, prf):
    """The figures of one gc run: tones of the IF short's current, the pins and the gates."""
    names, cols = read_table(os.path.join(folder, "gc_wave.txt"))
    t = cols["time"]
    need_cols = ["i(vam_if)", "v(xdut.dl_1)", "v(pin_rf)", "v(pin_lo)", "i(vam_vdd)", "v(pin_vdd)"] + \
        [f"v(xdut.g{g}_{k})" for g in (1, 2) for k in (1, 2, 3)]
    for c in need_cols:
        if c not in cols:
            raise Failed(f"{folder}: gc_wave.txt has no column {c}")
    rec = {}
    try:
        for c in need_cols:
            rec[c], _ = ifpower.take_record(t, cols[c], 10e-9, 30e-9)
    except ifpower.Refused as e:
        raise Failed(f"{folder}: {e}")
    k_rf, k_lo, k_if = (int(round(x / FBIN)) for x in (frf, frf - FIF, FIF))
    r = {
        "frf": frf, "flo": frf - FIF, "prf": prf,
        "i_am": modelfit.phasor(rec["i(vam_if)"], k_if),
        "v_if": modelfit.phasor(rec["v(xdut.dl_1)"], k_if),
        "i_am_lo": modelfit.phasor(rec["i(vam_if)"], k_lo),
        "v_ifn_lo": modelfit.phasor(rec["v(xdut.dl_1)"], k_lo),
        "v_rf": modelfit.tone(rec["v(pin_rf)"], k_rf),
        "v_lo": modelfit.tone(rec["v(pin_lo)"], k_lo),
        "v_g1": float(np.mean([modelfit.tone(rec[f"v(xdut.g1_{k})"], k_rf) for k in (1, 2, 3)])),
        "v_g2": float(np.mean([modelfit.tone(rec[f"v(xdut.g2_{k})"], k_lo) for k in (1, 2, 3)])),
        "i_vdd": float(np.mean(rec["i(vam_vdd)"])),
        # pumped admittance; i(vam_if) flows out of ifn
        "f_tone": [k * FBIN for k in TONE_BINS],
        "y_pump": [-modelfit.phasor(rec["i(vam_if)"], k) / modelfit.phasor(rec["v(xdut.dl_1)"], k)
                   for k in TONE_BINS],
        "iref_ua": need(values(text), "iref_ua", folder),
    }
    # IF current: the short's plus the node's
    y_if = 0.5 * (r["y_pump"][0] + r["y_pump"][1])
    r["i_if"] = float(abs(r["i_am"] + y_if * r["v_if"]))
    r["i_am"], r["v_if"] = float(abs(r["i_am"])), float(abs(r["v_if"]))
    for key in ("i_if", "v_rf", "v_lo", "v_g2"):
        if not r[key] > 0:
            raise Failed(f"{folder}: no {key} line in the record")
    return r


def run_ac(base, header, netlist):
    folder = os.path.join(base, "ac")
    text = ngspice(folder, compose("benches/model/ac.sp", header, netlist))
    return read_ac_run(folder, text)


def read_ac_run(folder, text):
    """The figures of the ac run: ports, IF node, buffer, supply and reference at rest."""
    v = values(text)
    out = {k: need(v, k, folder) for k in ("i_on_ma", "iref_pin_v", "iref_ua")}
    f, (vrf,) = read_ac(os.path.join(folder, "ac_rf.txt"), 1)
    out["f_port"] = f
    s11 = 2 * vrf - 1
    out["z_rf"] = 50 * (1 + s11) / (1 - s11)
    f2, (vlo, vrf2) = read_ac(os.path.join(folder, "ac_lo.txt"), 2)
    s22 = 2 * vlo - 1
    out["z_lo"] = 50 * (1 + s22) / (1 - s22)
    out["s_rf_lo"] = 2 * vrf2
    fi, (zif, vout) = read_ac(os.path.join(folder, "ac_if.txt"), 2)
    out["f_if"], out["z_if"], out["a_load"] = fi, zif, vout / zif
    fo, (zo,) = read_ac(os.path.join(folder, "ac_out.txt"), 1)
    if len(fo) != len(fi) or np.max(np.abs(fo - fi)) > 1e-6 * np.max(fi):
        raise Failed("ac_out.txt and ac_if.txt differ in frequency")
    out["z_out_load"] = zo
    return out


def run_buf(base, header, netlist):
    """benches/model/ifbuf_swing.sp: the fundamental at ifn and at ifout for each amplitude."""
    folder = os.path.join(base, "ifbuf_swing")
    ngspice(folder, compose("benches/model/ifbuf_swing.sp", header, netlist))
    v_in, v_out = [], []
    for n in range(1, BUF_RUNS + 1):
        names, cols = read_table(os.path.join(folder, f"ifbuf_{n}.txt"))
        for c in ("v(ifn)", "v(ifout)"):
            if c not in cols:
                raise Failed(f"{folder}: ifbuf_{n}.txt has no column {c}")
        try:
            xi, _ = ifpower.take_record(cols["time"], cols["v(ifn)"], 10e-9, 30e-9)
            xo, _ = ifpower.take_record(cols["time"], cols["v(ifout)"], 10e-9, 30e-9)
        except ifpower.Refused as e:
            raise Failed(f"{folder}: ifbuf_{n}.txt: {e}")
        k = int(round(FIF / FBIN))
        v_in.append(modelfit.tone(xi, k))
        v_out.append(modelfit.tone(xo, k))
    return np.array(v_in), np.array(v_out)


def run_body(base, header, netlist, name, body, keys):
    folder = os.path.join(base, name)
    deck = (f"* {name}: the whole mixer (benches/{body})\n.include \"{header}\"\n"
            f".include \"{netlist}\"\n.include ip/jeldix.sp\n.include benches/{body}\n.end\n")
    v = values(ngspice(folder, deck))
    return {k: need(v, k, folder) for k in keys}


# ------------------------------------------------------------------------------- the fit
def fit(gc, big, ac, wake, pd, buf):
    """Model parameters from the block results; returns (params, rows for model_params.csv)."""
    p, rows = {}, []
    # fit points, none at F_CHECK
    try:
        frf = modelfit.check_points(np.array([g["frf"] for g in gc], float), F_CHECK)
    except modelfit.Refused as e:
        raise Failed(f"fit: {e}")
    small = {g["frf"]: g for g in gc}
    if any(g["prf"] > P_SMALL for g in gc):
        raise Failed(f"fit: a fitted point is not a small-signal run (RF above {P_SMALL:g} dBm)")
    if big["frf"] not in small or big["frf"] == F_CHECK:
        raise Failed(f"fit: the large-signal run at {big['frf'] / 1e9:g} GHz is not at a fitted point")

    def put(name, value, unit, source, scale=1.0, card=True):
        """A fitted figure: a parameter of the model's card, or (card=False) one shown only."""
        if not math.isfinite(value):
            raise Failed(f"fit: {name} is not finite")
        if card:
            p[name] = value
        rows.append((name, value / scale, unit, source))

    try:
        # ports, R || C
        band = (ac["f_port"] >= 6.0e9) & (ac["f_port"] <= 8.5e9)
        r, c = modelfit.fit_port(ac["f_port"][band], ac["z_rf"][band])
        put("rin_rf", r, "ohm", "ac"); put("cin_rf", c, "fF", "ac", 1e-15)
        lob = (ac["f_port"] >= 5.35e9) & (ac["f_port"] <= 7.85e9)
        r, c = modelfit.fit_port(ac["f_port"][lob], ac["z_lo"][lob])
        put("rin_lo", r, "ohm", "ac"); put("cin_lo", c, "fF", "ac", 1e-15)

        # The sections below are referred to the model's own pin voltages, so that its
        # conversion from 50 ohm matches at the fitted points whatever its port misses.
        def pin_rf(f, prf):
            zm = 1.0 / (1.0 / p["rin_rf"] + 2j * np.pi * f * p["cin_rf"])
            return 2 * math.sqrt(100e-3 * 10 ** (prf / 10)) * float(modelfit.pin_ratio(zm))

        def pin_lo(f):
            zm = 1.0 / (1.0 / p["rin_lo"] + 2j * np.pi * f * p["cin_lo"])
            return 2 * math.sqrt(100e-3 * 10 ** (PLO / 10)) * float(modelfit.pin_ratio(zm))

        # LO-to-RF coupling at the worst frequency
        f = ac["f_port"][lob]
        s = np.abs(ac["s_rf_lo"][lob])
        i = int(np.argmax(s))
        zrf = 1.0 / (1.0 / p["rin_rf"] + 2j * np.pi * f[i] * p["cin_rf"])
        zlo = 1.0 / (1.0 / p["rin_lo"] + 2j * np.pi * f[i] * p["cin_lo"])
        # v_lo = 2 a zlo/(zlo+50) for an incident wave a; v_rf = -i (zrf || 50); S = 2 v_rf / (2 a)... with a = 0.5
        v_lo = abs(zlo / (zlo + 50.0))
        z_p = abs(zrf * 50.0 / (zrf + 50.0))
        put("c_lorf", s[i] / (2.0 * v_lo * z_p * 2 * np.pi * f[i]), "fF", "ac", 1e-15)
        # LO line section
        flo = np.array([g["flo"] for g in gc])
        lo_gain = np.array([g["v_g2"] / pin_lo(g["flo"]) for g in gc])
        k, f0, q = modelfit.fit_section(flo, lo_gain, max_err_db=LO_BOUND_DB)
        put("k_lo", k, "", "gc"); put("f_lo", f0, "GHz", "gc", 1e9); put("q_lo", q, "", "gc")
        lo_res = 20 * np.log10(np.abs(modelfit.section(flo, k, f0, q)) / lo_gain)
        put("lo_res_max", float(np.max(np.abs(lo_res))), "dB", "gc", card=False)

        def a_at(f_lo):
            return pin_lo(f_lo) * abs(modelfit.section(f_lo, k, f0, q))

        a_loc = {g["frf"]: a_at(g["flo"]) for g in gc}
        a_lo = a_at(F_CHECK - FIF)
        vl = 0.5 * a_lo
        put("vl", vl, "V", "gc (LO section)")
        put("a_lo", a_lo, "V", "gc (LO section)")
        # conversion, i_IF = gc |H_rf| v_rf c1(a_loc / vl) / 2
        gcv, f0, q, res = modelfit.fit_conversion(
            frf, np.array([g["i_if"] for g in gc]), np.array([pin_rf(g["frf"], g["prf"]) for g in gc]),
            np.array([a_loc[g["frf"]] for g in gc]), vl, held_out=F_CHECK, max_err_db=CV_BOUND_DB)
        put("gc", gcv, "mS", "gc", 1e-3); put("f_rf", f0, "GHz", "gc", 1e9); put("q_rf", q, "", "gc")
        for fr, e in zip(frf, res):
            put(f"cv_res_{ghz(fr)}", float(e), "dB", "gc", card=False)
        put("cv_res_max", float(np.max(np.abs(res))), "dB", "gc", card=False)
        # compression at F_BIG
        fb = big["frf"]
        hb = abs(modelfit.section(fb, 1.0, f0, q))
        nb = (int(round(fb / FBIN)), int(round((fb - FIF) / FBIN)))
        ic = modelfit.fit_limit(pin_rf(fb, small[fb]["prf"]) * hb, small[fb]["i_if"],
                                pin_rf(fb, big["prf"]) * hb, big["i_if"], a_loc[fb], p["gc"], vl, *nb)
        put("ic_max", min(ic, 1.0), "mA", f"gc_{ghz(fb)} at {big['prf']:g} and {small[fb]['prf']:g} dBm",
            1e-3)
        # IF node at rest
        fi = ac["f_if"]
        sel = fi <= 2.0e9
        tk = list(modelfit.fit_tank(fi[sel], ac["z_if"][sel]))
        # The model has one pumped IF node for the whole band, taken at F_CHECK.
        def z_at(ft):
            return np.interp(ft, fi, ac["z_if"].real) + 1j * np.interp(ft, fi, ac["z_if"].imag)

        dys = np.array([np.mean([y - 1.0 / z_at(ft) for ft, y in zip(g["f_tone"], g["y_pump"])])
                        for g in gc])
        dy = complex(modelfit.interpolate(frf, dys.real, F_CHECK)[0],
                     modelfit.interpolate(frf, dys.imag, F_CHECK)[0])
        g_if = 1.0 / tk[0] + dy.real
        if not g_if > 0:
            raise Failed(f"fit: the pumped IF node's conductance {g_if:.4g} S is not positive")
        tk[0] = 1.0 / g_if
        tk[1] = tk[1] + dy.imag / (2 * np.pi * FIF)
        if not tk[1] > 0:
            raise Failed("fit: the pumped IF node's capacitance is not positive")
        tk = tuple(tk)
        for name, v, unit, sc, src in zip(("r_if", "c_if", "l_if", "r_ls", "r_c"), tk,
                                          ("ohm", "pF", "nH", "ohm", "ohm"), (1, 1e-12, 1e-9, 1, 1),
                                          ("ac, gc", "ac, gc", "ac", "ac", "ac")):
            put(name, v, unit, src, sc)
        # buffer, exact at the IF
        bf = modelfit.fit_buffer(fi, ac["a_load"], ac["z_out_load"], f_if=FIF)
        for name, v, unit, sc in zip(("a_oc", "tau_b", "r_out", "l_out", "c_out"), bf,
                                     ("", "ps", "ohm", "nH", "pF"), (1, 1e-12, 1, 1e-9, 1e-12)):
            put(name, v, unit, "ac", sc)
        # buffer swing limit
        vbo = modelfit.fit_swing(buf[0], buf[1], bf[0])
        put("vbo_max", min(vbo, 10.0), "V", "ifbuf_swing")
        # LO into the IF node. It falls about 10 dB across the fitted points, and the model's
        # one g_lk is interpolated to F_CHECK's LO in dB.
        def g_lk_at(g):
            fl = g["flo"]
            z_lo = z_at(fl)
            a_lo_buf = np.interp(fl, fi, ac["a_load"].real) + 1j * np.interp(fl, fi, ac["a_load"].imag)
            i_lo = abs(g["i_am_lo"] + g["v_ifn_lo"] / z_lo)
            mo = abs(modelfit.tank(fl, *tk) * modelfit.buffer_gain(fl, *bf))
            return i_lo / a_loc[g["frf"]] * abs(z_lo * a_lo_buf) / mo

        g_lk, e_lk = modelfit.interpolate(frf, np.array([g_lk_at(g) for g in gc]), F_CHECK, log=True)
        put("g_lk", g_lk, "mS", "gc, ac", 1e-3)
        put("g_lk_res", e_lk, "dB", "gc, ac", card=False)
        # supply and reference
        put("i_on", ac["i_on_ma"] * 1e-3, "mA", "ac", 1e-3)
        di, e_di = modelfit.interpolate(frf, np.array([(g["i_vdd"] - ac["i_on_ma"] * 1e-3) /
                                                       (a_loc[g["frf"]] / a_lo) ** 2 for g in gc]), F_CHECK)
        put("di_lo", di, "mA", "gc, ac", 1e-3)
        put("di_lo_res", e_di, "mA", "gc, ac", 1e-3, card=False)
        put("i_sleep", max(pd["i_vdd_ua"], 0.0) * 1e-6, "uA", "pd", 1e-6)
        put("r_ref", ac["iref_pin_v"] / (ac["iref_ua"] * 1e-6), "kohm", "ac", 1e3)
        put("g_ref_off", max(pd["i_iref_ua"], 1e-6) * 1e-6 / pd["iref_pin_v"], "nS", "pd", 1e-9)
        # wake, first order
        share = p["i_on"] / (p["i_on"] + p["i_sleep"])
        put("tau_w", wake["t_wake_ns"] * 1e-9 / math.log(50.0 * share), "ns", "wake", 1e-9)
    except modelfit.Refused as e:
        raise Failed(f"fit: {e}")
    return p, rows


def model_card(p, path):
    keys = sorted(p)
    body = " ".join(f"{k}={p[k]:.8g}" for k in keys)
    with open(path, "w") as f:
        f.write("* jeldix_model: the Verilog-A model (model/jeldix.va) in the place of the IP, with\n"
                "* the parameters fitted at this corner (written by py/modelbench.py)\n")
        f.write(f".model jeldix_va jeldix {body}\n")
        f.write(".subckt jeldix rf lo ifout en iref vdd vss\n")
        f.write("N1 rf lo ifout en iref vdd vss jeldix_va\n")
        f.write(".ends jeldix\n")


# ------------------------------------------------------------------------------- model runs
def cg_run(folder, deck):
    ngspice(folder, deck)
    try:
        meta = ifpower.read_meta(os.path.join(folder, "cg_meta.txt"))
        names, cols = ifpower.read_wave(os.path.join(folder, "cg_wave.txt"))
        return ifpower.analyse(meta, names, cols)
    except (ifpower.Refused, runlog.Refused) as e:
        raise Failed(f"{folder}: {e}")


def model_cg(base, header, card, frf, prf=-30.0):
    folder = os.path.join(base, f"m_cg_{ghz(frf)}_{prf:+.0f}dbm")
    os.makedirs(folder, exist_ok=True)
    with open(card) as f:
        text = f.read()
    with open(os.path.join(folder, "jeldix_model.sp"), "w") as f:
        f.write(text)
    return cg_run(folder, compose("benches/model/cg_model.sp", header,
                                  params={"frf": f"{frf:.6g}", "prf_dbm": f"{prf:g}"}))


def model_deck(base, header, card, name, src, swap):
    folder = os.path.join(base, name)
    os.makedirs(folder, exist_ok=True)
    with open(card) as f:
        text = f.read()
    with open(os.path.join(folder, "jeldix_model.sp"), "w") as f:
        f.write(text)
    return values(ngspice(folder, compose(src, header, swap=swap)))


def main():
    base = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        for name, v in (("SIGNOFF_DIR", base), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not v or not os.path.exists(v):
                raise Failed(f"{name} is not set or does not exist")
        base, header, netlist = (os.path.abspath(x) for x in (base, header, netlist))
        if not os.path.isfile(OSDI):
            raise Failed(f"{OSDI} is missing: run make model (openvaf model/jeldix.va)")
        out = {}
        # block benches and cg at 7 GHz, longest first
        down = sorted(GC_FREQS, reverse=True)
        runs = {f"gc_{f:g}": (run_gc, base, header, netlist, f, P_SMALL) for f in down[:2]}
        runs |= {
            "wake": (run_body, base, header, netlist, "wake", "wake_body.inc", ["t_wake_ns"]),
            "big": (run_gc, base, header, netlist, F_BIG, P_BIG),
            "tr": (cg_run, os.path.join(base, f"tr_cg_{ghz(F_CHECK)}"),
                   compose("benches/cg.sp", header, netlist, params={"frf": f"{F_CHECK:.6g}"})),
        }
        runs |= {f"gc_{f:g}": (run_gc, base, header, netlist, f, P_SMALL) for f in down[2:]}
        runs |= {
            "buf": (run_buf, base, header, netlist),
            "pd": (run_body, base, header, netlist, "pd", "pd_body.inc", ["i_vdd_ua", "i_iref_ua", "iref_pin_v"]),
            "ac": (run_ac, base, header, netlist),
        }
        got = side_by_side(runs)
        ac, wake, pd, buf, big, tr = (got[k] for k in ("ac", "wake", "pd", "buf", "big", "tr"))
        gc = [got[f"gc_{f:g}"] for f in GC_FREQS]
        params, rows = fit(gc, big, ac, wake, pd, buf)
        card = os.path.join(base, "jeldix_model.sp")
        model_card(params, card)
        with open(os.path.join(base, "model_params.csv"), "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["name", "value", "unit", "source"])
            for r in rows:
                w.writerow([r[0], f"{r[1]:.6g}", r[2], r[3]])
        # model runs
        runs = {("band", f): (model_cg, base, header, card, f) for f in BAND}
        runs |= {("sweep", p): (model_cg, base, header, card, F_CHECK, p) for p in SWEEP if p != -30}
        runs |= {"sp": (model_deck, base, header, card, "m_sp", "benches/sp.sp", ".include jeldix_model.sp"),
                 "wake": (model_deck, base, header, card, "m_wake", "benches/model/wake_model.sp", None)}
        got = side_by_side(runs)
        band = [(f, got["band", f]) for f in BAND]
        m7 = dict(band)[F_CHECK]
        with open(os.path.join(base, "model_band.csv"), "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["frf_hz", "cg_model_db"])
            for fr, r in band:
                w.writerow([f"{fr:.4g}", f"{r['cg_db']:.4f}"])
        sweep = [(prf, m7 if prf == -30 else got["sweep", prf]) for prf in SWEEP]
        # a model that compresses beyond the sweep gets the sweep extended, one point at a time
        extra = iter(SWEEP_EXTRA)
        while True:
            try:
                ip1db = modelfit.p1db(np.array([s[0] for s in sweep], float),
                                      np.array([s[1]["if_dbm"] for s in sweep]))
                break
            except modelfit.Uncompressed as e:
                prf = next(extra, None)
                if prf is None:
                    raise Failed(f"p1db: {e} (swept to {SWEEP_EXTRA[-1]} dBm)")
                sweep.append((prf, model_cg(base, header, card, F_CHECK, prf)))
            except modelfit.Refused as e:
                raise Failed(f"p1db: {e}")
        with open(os.path.join(base, "model_p1db.csv"), "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["prf_dbm", "pout_dbm"])
            for prf, r in sweep:
                w.writerow([prf, f"{r['if_dbm']:.4f}"])
        spm, wkm = got["sp"], got["wake"]
        out["cg_err_db"] = abs(m7["cg_db"] - tr["cg_db"])
        # band error at F_CHECK
        out[f"band_err_{ghz(F_CHECK)}_db"] = m7["cg_db"] - tr["cg_db"]
        out["ip1db_dbm"] = ip1db
        out["cg_model_db"] = m7["cg_db"]
        out["cg_tr_db"] = tr["cg_db"]
        out["p_supply_model_mw"] = m7["p_supply_mw"]
        out["p_supply_tr_mw"] = tr["p_supply_mw"]
        out["lo_ifout_model_dbm"] = m7["lo_ifout_dbm"]
        out["lo_ifout_tr_dbm"] = tr["lo_ifout_dbm"]
        out["iso_lo_rf_model_db"] = need(spm, "iso_lo_rf_db", "m_sp")
        out["rl_rf_model_db"] = need(spm, "rl_rf_db", "m_sp")
        out["t_wake_model_ns"] = need(wkm, "t_wake_ns", "m_wake")
        out["t_wake_tr_ns"] = wake["t_wake_ns"]
        out["i_sleep_model_ua"] = need(wkm, "i_sleep_ua", "m_wake")
        out["i_sleep_tr_ua"] = pd["i_vdd_ua"] + pd["i_iref_ua"]
        for fr, r in band:
            out[f"cg_model_{ghz(fr)}_db"] = r["cg_db"]
        for g in gc:
            out[f"gc_{ghz(g['frf'])}_ms"] = g["i_if"] / g["v_rf"] * 1e3
    except Failed as e:
        print(f"modelbench: failed: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.4f}")
    for name, value, unit, source in rows:
        key = f"fit_{name}" + (f"_{unit}" if unit else "")
        print(f"{key} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
