# Small limits file for the datasheet tests
kind = "models"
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
name = "relock"
figure = "loop.relock_cycles"
max = 48
unit = "cycles"
about = "Relock from held codes after a 100 ps phase error"

[[spec]]
name = "supply_jitter"
figure = "supply.jitter_pp_ps"
max = 45
unit = "ps"
at = { fck = [400e6, 600e6] }
about = "Output jitter for 20 mV peak-to-peak supply ripple at 10 MHz"

[[spec]]
name = "pd_offset"
figure = "pd.offset_ps"
min = -10
max = 10
samples = 30
statistic = "3sigma"
corners = ["typical", "slow", "fast"]
unit = "ps"
about = "Detector offset, mean +- 3 sigma over mismatch"

[[spec]]
name = "fine_step_mean"
figure = "fine.mean_step_lowest_band_ps"
max = 25
unit = "ps"
corners = ["slow"]
reason = "the mean fine step is largest at slow"
about = "Mean fine step in the lowest band"

[[spec]]
name = "cold_lock"
figure = "model.cold_lock_cycles"
max = 200
unit = "cycles"
about = "Cold lock from any start code, band search included (model)"

[[spec]]
name = "power_locked"
figure = "power.locked_mw"
max = 3
unit = "mW"
corners = ["typical"]
reason = "the specification states power at the typical corner"
about = "Power in lock at 600 MHz"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["typical"]
reason = "the logic bench simulates RTL around the model"
about = "Failed checks of the logic's self-checking bench"

[[spec]]
name = "random_jitter"
figure = "model.rj_rms_ps"
max = 2
unit = "ps"
stretch = true
about = "Random jitter, 10 kHz to 300 MHz (estimate)"
