# Noise reduction cases (py/noise.py, tests/test_noise.py)

Synthetic inputs, written by hand with round numbers; none comes from a simulation.

- phases_*.txt: noise_phases.txt as benches/noise.sp writes it (k, three gate offsets in V, then
  s_out, s_rrf, s_rlo, s_rload in V^2/Hz). flat and flat_double: 8 equal phases, the second with
  twice the output density; two_level: 1e-18 and 3e-18 alternating (arithmetic mean 2e-18);
  noiseless: all of the output is the RF source resistor and the load; the others are broken
  (garbled, nan, short, order, shares larger than the total, negative, empty).
- post_*.log: a post's printed figures (cg_db, cg_image_db), good, garbled or missing.
- image/make_image.py: writes (into the test's temporary folder) a synthetic image run: LO
  6.35 GHz above RF 5.7 GHz, an IF line of 20 mV peak into 50 ohm at -30 dBm available, so
  cg_image_db = 20 log10(0.02 / 0.01) = 6.0206 dB, and a run.log with no failed operating point.
