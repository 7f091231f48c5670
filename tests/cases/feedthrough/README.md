# Feedthrough cases (py/feedthrough.py, tests/test_feedthrough.py)

Synthetic inputs, written by hand with round numbers; none comes from a simulation.

- make_ft.py: writes (into the test's temporary folder) a run of the feedthrough bench: RF
  650 MHz, LO 6.35 GHz, a line of 20 mV peak at the RF frequency into 50 ohm at -30 dBm
  available (ft_db = 20 log10(0.02 / 0.01) = 6.0206 dB), a 5 mV LO line (-42.04 dBm) and a
  30 mV line at 5.7 GHz (on the mixing grid, larger than the RF line, not read), and a run.log
  with no failed operating point. Its arguments move the RF or the LO, add tones or change the
  log (the refusal cases).
- post_*.log: the post's printed figures for the table's run folders: good and good2 (two
  corners), wrong_rf (a run at 7.0 GHz, not at the IF frequency), garbled (ft_db not a number).
