# A drawn block of the datasheet tests, on its extracted layout
include = "tests/cases/datasheet/fine_interp_limits.toml"

[[cell]]
name = "fine_interp"
layout = "build/layout/fine_interp.gds"
schematic = "blocks/fine_interp.spice"

[[bench]]
name = "fine"
command = "true"
cell = ["fine_interp"]
