# The drawn block's rows for the datasheet tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "fine_step_min"
figure = "fine.step_min_ratio"
cell = "fine_interp"
min = 0.5
about = "Smallest fine step over the mean, every band"

[[spec]]
name = "fine_step_mean"
figure = "fine.mean_step_lowest_band_ps"
cell = "fine_interp"
max = 25
unit = "ps"
corners = ["slow"]
reason = "the mean fine step is largest at slow"
about = "Mean fine step in the lowest band"

[[spec]]
name = "area"
figure = "fine_interp.area_um2"
unit = "um2"
stretch = true
about = "Area of the drawn block"
