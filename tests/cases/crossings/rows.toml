# Configuration of the crossings table's test: includes the made-up limits, adds a row of its own.
include = "tests/cases/crossings/limits.toml"

[[spec]]
name = "iso"
figure = "sp.iso_db"
min = 20.0
unit = "dB"

[[spec]]
name = "iso_stretch"
figure = "sp.iso_db"
min = 40.0
unit = "dB"
stretch = true
