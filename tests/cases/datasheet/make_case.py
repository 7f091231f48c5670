#!/usr/bin/env python3
"""Writes the synthetic sign-off run folder beside it (python3 make_case.py): spec/values.csv and
spec/{sp,wake,model}/CORNER/ files laid out as `signoff run signoff/jeldix.toml` leaves them, with
made-up round numbers (no simulation). The model's files follow the model bench's announced
outputs: model_band.csv (frf_hz, cg_model_db) and model_p1db.csv (prf_dbm, pout_dbm)."""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = {"tt": 0.0, "ss_cold": -1.0, "ff_hot": 0.5}     # gain offset of each corner, dB
T_WAKE = {"tt": 300.0, "ss_cold": 378.0, "ff_hot": 250.0}
IP1DB = {"tt": -12.0, "ss_cold": -13.0, "ff_hot": -11.0}


def put(rel, text):
    path = os.path.join(HERE, rel)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def gain(corner, f_ghz):
    return 7.0 + CORNERS[corner] - 0.4 * (f_ghz - 7.0) ** 2


def main():
    rows = ["row,where,value,unit,netlist"]
    for c in CORNERS:
        for f in (6.0e9, 7.0e9, 8.5e9):
            rows.append(f"cg_band,{c} frf={f:.1f},{gain(c, f / 1e9) - 0.2:.4f},dB,schematic")
        rows.append(f"rl_rf,{c},{14.0 + CORNERS[c]:.4f},dB,schematic")
        rows.append(f"iso_lo_rf,{c},{31.0 + CORNERS[c]:.4f},dB,schematic")
        rows.append(f"t_wake,{c},{T_WAKE[c]:.3f},ns,schematic")
        rows.append(f"model_cg_err,{c},0.2000,dB,schematic")
        rows.append(f"ip1db_model,{c},{IP1DB[c]:.4f},dBm,schematic")
    rows.append("cg_7g_mismatch,tt frf=7000000000.0 sample 1,7.4628,dB,schematic")
    put("spec/values.csv", "\n".join(rows) + "\n")
    for c in CORNERS:
        s11 = [" frequency         rl"]
        iso = [" frequency         iso"]
        for k in range(11):
            f = 5.35e9 + k * 0.315e9
            s11.append(f" {f:.10e}  {14.0 + CORNERS[c] + k * 0.3:.10e}")
            iso.append(f" {f:.10e}  {31.0 + CORNERS[c] + k * 0.5:.10e}")
        put(f"spec/sp/{c}/sp_s11.txt", "\n".join(s11) + "\n")
        put(f"spec/sp/{c}/sp_iso.txt", "\n".join(iso) + "\n")
        band = ["frf_hz,cg_model_db"]
        for k in range(6):
            f = 6.0e9 + k * 0.5e9
            band.append(f"{f:.6e},{gain(c, f / 1e9):.4f}")
        put(f"spec/model/{c}/model_band.csv", "\n".join(band) + "\n")
        p1 = ["prf_dbm,pout_dbm"]
        for pin in range(-30, 1, 2):
            comp = 1.0 * 10 ** ((pin - IP1DB[c]) / 10)      # 1 dB at the 1 dB point
            p1.append(f"{pin:.1f},{pin + 7.0 + CORNERS[c] - comp:.4f}")
        put(f"spec/model/{c}/model_p1db.csv", "\n".join(p1) + "\n")
    names = "time i(vam_vdd) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3)"
    for c in CORNERS:
        lines = [" " + names]
        for k in range(31):
            t = k * 50e-9
            on = 0.0 if t < 100e-9 else 1.0 - 0.5 ** ((t - 100e-9) / (T_WAKE[c] * 1e-9 / 5.6))
            vals = [t, 12.5e-3 * on] + [0.72 * on] * 3 + [0.80 * on] * 3
            lines.append(" " + "  ".join(f"{v:.10e}" for v in vals))
        put(f"spec/wake/{c}/wake_wave.txt", "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
