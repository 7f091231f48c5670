# Noise reduction cases (py/noise.py, tests/test_noise.py)

Synthetic inputs, written by hand with round numbers; none comes from a simulation.

- phases_*.txt: noise_phases.txt as benches/noise.sp writes it (k, three gate offsets in V, then
  s_out, s_rrf, s_rlo, s_rload in V^2/Hz). flat and flat_double: 8 equal phases, the second with
  twice the output density; two_level: 1e-18 and 3e-18 alternating (arithmetic mean 2e-18);
  noiseless: all of the output is the RF source resistor and the load; the others are broken
  (garbled, nan, short, order, shares larger than the total, negative, empty). calib: s_out
  3e-18 with an RF source share of 2e-19 and 6e-19 alternating (mean 4e-19), for the calibration.
- post_*.log: a post's printed figures (cg_db, cg_image_db), good, garbled or missing. For the
  calibration's known answer: cg_4x (cg_db 6.0206, G = 4), image_2x (cg_image_db 3.0103,
  G_img = 2), ft_good (ft_db 3.0103, G_ft = 2, at RF 650 MHz and LO 6.35 GHz): 8 kTR known.
  Broken feedthrough logs: ft_garbled (ft_db not a number), ft_twice (given twice), ft_wrong_rf
  (a run at RF 7.0 GHz, not at the IF).
- runlog_*.log: the noise run's run.log: t0 (temp_c = 16.85, T0 = 290 K), no_temp (no
  temp_c line), temp_garbled (not a number).
- image/make_image.py: writes (into the test's temporary folder) a synthetic image run: LO
  6.35 GHz above RF 5.7 GHz, an IF line of 20 mV peak into 50 ohm at -30 dBm available, so
  cg_image_db = 20 log10(0.02 / 0.01) = 6.0206 dB, and a run.log with no failed operating point.
