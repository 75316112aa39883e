# Coarse bench (schematic), one run a corner: the runs that the README's results table names for the
# coarse rows. estimate is the priority encoder's code from the measure-mode samplers with no offset,
# lock the loop's fractional coarse code at phase code 0 of the same band.

[[case]]
name = "typical 400 MHz"
estimate = [13, 13, 11, 9]
lock = [10.784, 9.4116, 8.9624, 7.1969]

[[case]]
name = "typical 600 MHz"
estimate = [7, 7, 7, 5]
lock = [4.0435, 3.4787, 3.302, 2.5561]

[[case]]
name = "slow 400 MHz"
estimate = [9, 7, 7, 7]
lock = [5.2905, 4.6261, 4.3819, 3.4027]

# the measure path meets the first period at tap 3 in every band; the loop locks one period later
[[case]]
name = "slow 600 MHz"
estimate = [3, 3, 3, 3]
lock = [10.624, 9.3574, 8.9055, 7.1799]

# bands 0 and 1 are too short for a whole period at 400 MHz
[[case]]
name = "fast 400 MHz"
estimate = [0, 0, 15, 13]
no_step = [0, 1]
lock = [0, 14.18, 13.512, 10.796]
no_lock = [0]

[[case]]
name = "fast 600 MHz"
estimate = [11, 9, 9, 7]
lock = [8.1945, 7.1149, 6.7825, 5.3592]
