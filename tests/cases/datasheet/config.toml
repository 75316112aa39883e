# Benches and cells for the datasheet tests
include = "tests/cases/datasheet/limits.toml"
name = "datasheet"

[[cell]]
name = "coarse_cell"
schematic = "blocks/coarse_cell.spice"

[[cell]]
name = "fine_interp"
schematic = "blocks/fine_interp.spice"

[[bench]]
name = "loop"
command = "true"
cell = ["coarse_cell", "fine_interp"]

[[bench]]
name = "model"
command = "true"
cell = ["coarse_cell", "fine_interp"]

[[bench]]
name = "supply"
command = "true"
cell = ["coarse_cell", "fine_interp"]

[[bench]]
name = "pd"
command = "true"
cell = ["coarse_cell"]

[[bench]]
name = "fine"
command = "true"
cell = ["fine_interp", "coarse_cell"]

[[bench]]
name = "power"
command = "true"
cell = ["coarse_cell", "fine_interp"]

[[bench]]
name = "logic"
command = "true"
no_corners = "RTL only"

[[spec]]
name = "band_accepted_400"
figure = "coarse.band_accepted_400"
min = 1
about = "Band search accepts a band at 400 MHz"
