# Rows of the crossings table's test (tests/test_crossings.py): a made-up limits file.
[[spec]]
name = "gain"
figure = "cg.cg_db"
min = -6.0
unit = "dB"
at = { frf = [6e9, 7e9] }

[[spec]]
name = "gain_typ"
figure = "cg.cg_db"
min = -3.0
unit = "dB"
at = { frf = 7e9 }
corners = ["tt"]

[[spec]]
name = "gain_mismatch"
figure = "cg.cg_db"
min = -3.0
unit = "dB"
samples = 8

[[spec]]
name = "power"
figure = "cg.p_mw"
max = 20.0
unit = "mW"
