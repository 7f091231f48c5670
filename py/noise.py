#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# noise.py: noise-figure estimate from frozen LO phases
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/noise.py image [FOLDER]
       python3 py/noise.py reduce NOISE_RUN CG_RUN IMAGE_RUN FT_RUN [--out FILE]
                               [--command TEXT ...]"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ifpower  # noqa: E402
import runlog  # noqa: E402

K_BOLTZ = 1.380649e-23
T0 = 290.0
R_LOAD = 50.0
MIN_PHASES = 8
TEMP_RANGE_C = (-60.0, 200.0)
C_TO_K = 273.15
FLO = 6.35e9           # the noise deck's LO (RF 7.0 GHz)
FIF = 650e6            # the IF, where the feedthrough run puts its RF
LEFT_OUT = [
    "the upstream sources at 7.0 and 5.7 GHz: the RF and LO gate lines' losses (ind_q10), the "
    "lines' terminations, M1's gate resistance; they reach the IF by conversion, and the "
    "frozen-phase .noise, run at 650 MHz, sees them only at 650 MHz",
    "noise folded from the LO's harmonics through the cells' reactive paths (the frozen "
    "operating point is quasi-static)",
    "the correlation between the sidebands of the cyclostationary noise",
]
COLUMNS = ["k", "v_ph1", "v_ph2", "v_ph3", "s_out", "s_rrf", "s_rlo", "s_rload"]


class Refused(Exception):
    """The reduction gives no figure."""


def corner_of(folder):
    """The corner of a signoff run folder (spec/BENCH/CORNER or spec/BENCH/CORNER_name=...)."""
    return os.path.basename(os.path.normpath(folder))


def check_runs(noise_run, others):
    """Every run at the noise run's corner"""
    corner = corner_of(noise_run)
    for folder in others:
        name = corner_of(folder)
        if name != corner and not name.startswith(corner + "_"):
            raise Refused(f"{folder} is not a run at the noise run's corner {corner}")


def read_phases(path):
    """Rows of noise_phases.txt as a dict of numpy arrays, one per column."""
    if not os.path.isfile(path):
        raise Refused(f"missing phase file {path}")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != len(COLUMNS):
                raise Refused(f"{path}:{n}: {len(parts)} fields where {len(COLUMNS)} are needed")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise Refused(f"{path}:{n}: unparsed line {line[:60]!r}")
            if not all(math.isfinite(v) for v in vals):
                raise Refused(f"{path}:{n}: NaN or infinite value")
            rows.append(vals)
    if not rows:
        raise Refused(f"{path}: no phases")
    if len(rows) < MIN_PHASES:
        raise Refused(f"{path}: {len(rows)} phases where {MIN_PHASES} are needed")
    data = np.array(rows)
    cols = {name: data[:, i] for i, name in enumerate(COLUMNS)}
    if not np.array_equal(cols["k"], np.arange(len(rows))):
        raise Refused(f"{path}: phase indices are not 0..{len(rows) - 1} in order")
    for name in COLUMNS[4:]:
        if np.any(cols[name] < 0):
            raise Refused(f"{path}: negative density in {name}")
    if np.any(cols["s_out"] <= 0):
        raise Refused(f"{path}: an output density of zero (no noise in the run)")
    shares = cols["s_rrf"] + cols["s_rload"] + cols["s_rlo"]
    if np.any(shares > cols["s_out"] * (1 + 1e-6)):
        raise Refused(f"{path}: the bench resistors' shares exceed the total output density")
    return cols


def read_figure(path, name):
    """The value printed as 'name = number' in a post.log (exactly one line)."""
    if not os.path.isfile(path):
        raise Refused(f"missing {path}")
    found = []
    with open(path, errors="replace") as f:
        for line in f:
            if "=" in line and line.split("=", 1)[0].strip() == name:
                val = line.split("=", 1)[1].strip()
                try:
                    found.append(float(val))
                except ValueError:
                    raise Refused(f"{path}: {name} is not a number: {val!r}")
    if len(found) != 1:
        raise Refused(f"{path}: {len(found)} lines give {name}, where one is needed")
    if not math.isfinite(found[0]):
        raise Refused(f"{path}: {name} is not finite")
    return found[0]


def db_to_lin(db):
    return 10 ** (db / 10.0)


def noise_factor(s_mix, cg_db, cg_image_db, ft_db, r_load=R_LOAD, t0=T0):
    """SSB noise factor"""
    if s_mix < 0:
        raise Refused("the mixer's own output density is negative")
    g = db_to_lin(cg_db)
    src = g + db_to_lin(cg_image_db) + db_to_lin(ft_db)
    kt0 = K_BOLTZ * t0
    return (s_mix / r_load + kt0 * src) / (kt0 * g)


def calibration(s_rrf, cg_db, cg_image_db, ft_db, temp_c, r_load=R_LOAD):
    """RF source, frozen phases against the transients"""
    if not TEMP_RANGE_C[0] <= temp_c <= TEMP_RANGE_C[1]:
        raise Refused(f"temperature {temp_c} C is outside {TEMP_RANGE_C[0]:g} to "
                      f"{TEMP_RANGE_C[1]:g} C")
    if not s_rrf > 0:
        raise Refused("the RF source resistor's share is zero: nothing to calibrate against")
    ktr = K_BOLTZ * (temp_c + C_TO_K) * r_load
    parts = {"signal": db_to_lin(cg_db), "image": db_to_lin(cg_image_db),
             "direct": db_to_lin(ft_db)}
    known = sum(parts.values())
    read = s_rrf / ktr
    return {"read_ktr": read, "known_ktr": known, "parts_ktr": parts,
            "gap_db": 10 * math.log10(read / known)}


def estimate(cols, cg_db, cg_image_db, ft_db):
    """The noise figure from the phases' averages and the transients' gains (no calibration)."""
    n = len(cols["s_out"])
    avg = {name: float(np.mean(cols[name])) for name in ("s_out", "s_rrf", "s_rlo", "s_rload")}
    s_mix = avg["s_out"] - avg["s_rrf"] - avg["s_rload"]
    f = noise_factor(s_mix, cg_db, cg_image_db, ft_db)
    f_no_direct = noise_factor(s_mix, cg_db, cg_image_db, -math.inf)
    swing = [float(np.max(cols[c]) - np.min(cols[c])) for c in ("v_ph1", "v_ph2", "v_ph3")]
    return {
        "phases": n,
        "s_out_avg_v2hz": avg["s_out"],
        "s_rrf_avg_v2hz": avg["s_rrf"],
        "s_rlo_avg_v2hz": avg["s_rlo"],
        "s_rload_avg_v2hz": avg["s_rload"],
        "s_mix_avg_v2hz": s_mix,
        "s_out_min_v2hz": float(np.min(cols["s_out"])),
        "s_out_max_v2hz": float(np.max(cols["s_out"])),
        "g2_swing_pp_v": swing,
        "cg_db": cg_db,
        "cg_image_db": cg_image_db,
        "ft_db": ft_db,
        "nf_ssb_db": 10 * math.log10(f),
        "nf_ssb_without_direct_db": 10 * math.log10(f_no_direct),
        "nf_source_only_db": 10 * math.log10(noise_factor(0.0, cg_db, cg_image_db, ft_db)),
    }


def reduce(cols, cg_db, cg_image_db, ft_db, temp_c):
    """The estimate with its calibration: the uncertainty and the scaled figure."""
    res = estimate(cols, cg_db, cg_image_db, ft_db)
    cal = calibration(res["s_rrf_avg_v2hz"], cg_db, cg_image_db, ft_db, temp_c)
    s_scaled = res["s_mix_avg_v2hz"] * cal["known_ktr"] / cal["read_ktr"]
    res.update({
        "temp_c": temp_c,
        "calibration": cal,
        "nf_uncertainty_db": abs(cal["gap_db"]),
        "nf_ssb_scaled_db": 10 * math.log10(noise_factor(s_scaled, cg_db, cg_image_db, ft_db)),
    })
    return res


def image_gain(meta, names, cols):
    """Conversion gain of the image sideband (LO above the RF): IF line against P_avail."""
    frf, flo = meta["frf"], meta["flo"]
    if frf <= 0 or flo <= 0:
        raise Refused("frf and flo must be positive")
    if flo <= frf:
        raise Refused(f"the LO ({flo:.6g} Hz) is not above the RF ({frf:.6g} Hz): an image run "
                      "needs --at fif=-6.5e8 (LO = RF + 650 MHz)")
    fbin = 1.0 / (meta["t_stop"] - meta["t_start"])
    bins = {}
    for name, f in (("frf", frf), ("flo", flo), ("IF", flo - frf)):
        k = f / fbin
        if abs(k - round(k)) > 1e-6:
            raise Refused(f"{name} = {f:.6g} Hz is not on a {fbin:.6g} Hz bin: record not coherent")
        bins[name] = int(round(k))
    if "v(pin_ifout)" not in cols:
        raise Refused("the waveform has no v(pin_ifout) column")
    try:
        x, _ = ifpower.take_record(cols["time"], cols["v(pin_ifout)"], meta["t_start"],
                                   meta["t_stop"])
    except ifpower.Refused as e:
        raise Refused(str(e))
    amp = ifpower.line_amplitudes(x)
    if bins["flo"] >= len(amp):
        raise Refused("sampling too coarse for the LO")
    a_if = amp[bins["IF"]]
    if not a_if > 0:
        raise Refused("no IF line in the record")
    on = ifpower.grid_bins(bins["flo"], bins["frf"], len(amp))
    off = np.flatnonzero(~on)
    if len(off) and np.max(amp[off]) > a_if:
        raise Refused("a tone off the mixing grid stands above the IF: oscillation suspected")
    p_if = a_if ** 2 / (2.0 * meta["rload"])
    p_av = 1e-3 * 10 ** (meta["prf_dbm"] / 10.0)
    return 10 * math.log10(p_if / p_av)


def main_image(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        g = image_gain(*ifpower.read_run(folder))
    except (Refused, ifpower.Refused, runlog.Refused) as e:
        print(f"noise: refused: {e}", file=sys.stderr)
        return 1
    print(f"cg_image_db = {g:.4f}")
    return 0


def calibration_line(cal):
    p = cal["parts_ktr"]
    how = "low" if cal["gap_db"] < 0 else "high"
    return (f"calibration: the frozen phases read the RF source's own noise at ifout as "
            f"{cal['read_ktr']:.2f} kTR against {cal['known_ktr']:.2f} kTR known from the "
            f"transients (signal {p['signal']:.2f} + image {p['image']:.2f} + direct "
            f"{p['direct']:.2f}): {cal['gap_db']:+.2f} dB (reads {how})")


def report(res, commands):
    cal = res["calibration"]
    lines = [
        f"# Jeldix noise figure at RF {(FLO + FIF) / 1e9:.1f} GHz, LO {FLO / 1e9:.2f} GHz, IF "
        f"{FIF / 1e6:.0f} MHz, {res.get('corner', '?')}: estimate from .noise",
        "# (frozen LO phases; the core from its extraction with each RF transistor's fingers merged,",
        "# the other blocks schematic). Written by py/noise.py (make noise) from the runs of these",
        "# commands:",
    ]
    lines += [f"#   {c}" for c in commands]
    lines += [
        f"nf_ssb_db = {res['nf_ssb_db']:.2f}   (estimate from .noise; uncertainty "
        f"+/- {res['nf_uncertainty_db']:.2f} dB, the calibration's gap)",
        calibration_line(cal),
        f"calibration_gap_db = {cal['gap_db']:.2f}",
        f"nf_uncertainty_db = {res['nf_uncertainty_db']:.2f}",
        f"nf_ssb_scaled_db = {res['nf_ssb_scaled_db']:.2f}   (the mixer's own noise scaled by "
        "the calibration's ratio, known / read)",
        f"nf_ssb_without_direct_db = {res['nf_ssb_without_direct_db']:.2f}   (the RF source's "
        "direct path at the IF not counted)",
        f"nf_source_only_db = {res['nf_source_only_db']:.2f}   (a noiseless mixer: the source by "
        "the signal, image and direct paths)",
        f"cg_db = {res['cg_db']:.3f}",
        f"cg_image_db = {res['cg_image_db']:.3f}",
        f"ft_db = {res['ft_db']:.3f}",
        f"temp_c = {res['temp_c']:.2f}",
        f"phases = {res['phases']}",
        "g2_swing_pp_v = " + " ".join(f"{v:.3f}" for v in res["g2_swing_pp_v"]),
    ]
    for key in ("s_out_avg_v2hz", "s_mix_avg_v2hz", "s_rrf_avg_v2hz", "s_rlo_avg_v2hz",
                "s_rload_avg_v2hz", "s_out_min_v2hz", "s_out_max_v2hz"):
        lines.append(f"{key} = {res[key]:.4e}")
    lines += [f"left out: {item}" for item in LEFT_OUT]
    return "\n".join(lines) + "\n"


def main_reduce(argv):
    out, commands, pos = None, [], []
    i = 0
    while i < len(argv):
        if argv[i] == "--out" and i + 1 < len(argv):
            out = argv[i + 1]
            i += 2
        elif argv[i] == "--command" and i + 1 < len(argv):
            commands.append(argv[i + 1])
            i += 2
        else:
            pos.append(argv[i])
            i += 1
    if len(pos) != 4:
        print("usage: noise.py reduce NOISE_RUN CG_RUN IMAGE_RUN FT_RUN [--out FILE] "
              "[--command TEXT]", file=sys.stderr)
        return 2
    noise_run, cg_run, image_run, ft_run = pos
    try:
        for folder in pos:
            if not os.path.isdir(folder):
                raise Refused(f"missing run folder {folder}")
            runlog.check(folder)
        cols = read_phases(os.path.join(noise_run, "noise_phases.txt"))
        cg_db = read_figure(os.path.join(cg_run, "post.log"), "cg_db")
        cg_image_db = read_figure(os.path.join(image_run, "post.log"), "cg_image_db")
        ft_db = read_figure(os.path.join(ft_run, "post.log"), "ft_db")
        temp_c = read_figure(os.path.join(noise_run, "run.log"), "temp_c")
        check_runs(noise_run, [cg_run, image_run, ft_run])
        for name, want in (("frf_ghz", FIF / 1e9), ("flo_ghz", FLO / 1e9)):
            got = read_figure(os.path.join(ft_run, "post.log"), name)
            if abs(got - want) > 1e-6 * want:
                raise Refused(f"{ft_run}: the feedthrough run has {name} = {got:g}, where "
                              f"{want:g} is needed (RF at the IF, the noise run's LO)")
        res = reduce(cols, cg_db, cg_image_db, ft_db, temp_c)
        res["corner"] = corner_of(noise_run)
    except (Refused, runlog.Refused) as e:
        print(f"noise: refused: {e}", file=sys.stderr)
        return 1
    text = report(res, commands)
    sys.stdout.write(text)
    if out:
        with open(out, "w") as f:
            f.write(text)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "image":
        return main_image(argv[1:])
    if argv and argv[0] == "reduce":
        return main_reduce(argv[1:])
    print("usage: noise.py image [FOLDER] | noise.py reduce NOISE_RUN CG_RUN IMAGE_RUN FT_RUN ...",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
