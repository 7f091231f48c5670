# rowtable's test configuration: two corners, a minimum row with frequencies, a maximum row with
# mismatch samples, a stretch row. Written for tests/test_rowtable.py.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105

[[spec]]
name = "gain"
figure = "cg.cg_db"
min = -6.0
unit = "dB"

[[spec]]
name = "power"
figure = "cg.p_supply_mw"
max = 20.0
unit = "mW"
samples = 2

[[spec]]
name = "err"
figure = "model.cg_err_db"
max = 1.0
unit = "dB"
stretch = true

[[spec]]
name = "area"
figure = "blk.area_um2"
unit = "um2"
stretch = true
