# Two corners for tests/test_modeltable.py (made-up figures, typed in)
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
