#!/usr/bin/env python3
"""Synthetic feedthrough-run case for tests/test_feedthrough.py (no simulation): write(folder)
puts in folder the cg_meta.txt, cg_wave.txt and run.log of a run of benches/cg.sp with the RF at
650 MHz and the LO at 6.35 GHz above it (or as given), -30 dBm available. On v(pin_ifout): a line
of a_rf peak at the RF frequency (20 mV into 50 ohm: ft_db = 20 log10(0.02 / 0.01) = 6.0206 dB),
a 5 mV LO line, and 30 mV at 5.7 GHz (LO - RF, on the mixing grid, larger than the RF line and
not read), plus any extra (frequency, peak) tones; 0-30 ns at 10 ps. The test writes it into its
own temporary folder (python3 make_ft.py DIR does the same by hand); no waveform is committed."""
import math
import os
import sys


def write(folder, frf=650e6, flo=6.35e9, a_rf=0.02, extra=(), log="Circuit: synthetic (no simulation)\n"):
    tones = [(frf, a_rf), (flo, 0.005), (abs(flo - frf), 0.03), *extra]
    with open(os.path.join(folder, "cg_meta.txt"), "w") as f:
        f.write(f"frf = {frf:.6E}\nflo = {flo:.6E}\nt_start = 1E-08\nt_stop = 3E-08\n"
                "rload = 50\nprf_dbm = -30\n")
    with open(os.path.join(folder, "cg_wave.txt"), "w") as f:
        f.write("time v(pin_ifout) v(pin_vdd) i(vam_vdd)\n")
        for n in range(3001):
            t = n * 10e-12
            v = sum(a * math.cos(2 * math.pi * fr * t + 0.4 * k) for k, (fr, a) in enumerate(tones))
            f.write(f"{t:.6e} {v:.9e} 1.2 0.0115\n")
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else ".")
