#!/usr/bin/env python3
"""Synthetic image-run case for tests/test_noise.py (no simulation): write(folder) puts in folder
the cg_meta.txt, cg_wave.txt and run.log of an image run, RF 5.7 GHz with the LO at 6.35 GHz
above it (or as given), an IF line of 20 mV peak at 650 MHz on v(pin_ifout) into 50 ohm at
-30 dBm available (cg_image_db = 20 log10(0.02 / 0.01) = 6.0206 dB), plus a 5 mV LO line;
0-30 ns at 10 ps. The test writes it into its own temporary folder (python3 make_image.py DIR
does the same by hand); the waveform is not committed."""
import math
import os
import sys


def write(folder, frf=5.7e9, flo=6.35e9, a_if=0.02):
    fif = abs(flo - frf)
    with open(os.path.join(folder, "cg_meta.txt"), "w") as f:
        f.write(f"frf = {frf:.6E}\nflo = {flo:.6E}\nt_start = 1E-08\nt_stop = 3E-08\n"
                "rload = 50\nprf_dbm = -30\n")
    with open(os.path.join(folder, "cg_wave.txt"), "w") as f:
        f.write("time v(pin_ifout) v(pin_vdd) i(vam_vdd)\n")
        for n in range(3001):
            t = n * 10e-12
            v = a_if * math.cos(2 * math.pi * fif * t) + 0.005 * math.sin(2 * math.pi * flo * t)
            f.write(f"{t:.6e} {v:.9e} 1.2 0.0115\n")
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write("Circuit: synthetic image run (no simulation)\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else ".")
