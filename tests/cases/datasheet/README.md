# Synthetic sign-off run folder for py/plot_datasheet.py (tests/test_plot_datasheet.py)

Synthetic: every number here is made up (round values written by make_case.py beside this file);
none comes from a simulation. The folder is laid out as `signoff run signoff/jeldix.toml` leaves
build/signoff/jeldix: spec/values.csv (row, where, value, unit, netlist), spec/sp/CORNER/
sp_s11.txt and sp_iso.txt (benches/sp.sp's wrdata), spec/wake/CORNER/wake_wave.txt
(benches/wake_body.inc's wrdata), and spec/model/CORNER/model_band.csv and model_p1db.csv, the
files the model's command bench is to write (frf_hz, cg_model_db; prf_dbm, pout_dbm). Three
corners: tt, ss_cold, ff_hot; the worst wake-up is ss_cold (378 ns); ip1db_model at tt is -12 dBm.

broken/: single broken files that the tests lay over a copy of the good folder: values.csv with a
value that is no number or without the unit column, an S11 sweep with an unparsed line or a
frequency that goes back, a model band without its cg_model_db column.
