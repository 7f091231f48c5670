# Configuration of the crossings table's test: includes the made-up limits, adds a row of its own.
include = "tests/cases/crossings/limits.toml"

# one drawn block and one without a layout: the Runs table names only the drawn one
[[cell]]
name = "x_core"
schematic = "x_core.sp"
layout = "build/gds/x_core.gds"

[[cell]]
name = "x_lines"
schematic = "x_lines.sp"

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
