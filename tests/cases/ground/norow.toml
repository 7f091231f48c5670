# A configuration that lacks the iso_lo_rf row (tests/test_ground.py)
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "rl_rf"
figure = "sp.rl_rf_db"
min = 8.0
unit = "dB"
