# Fast-lock facts of the fitted plant (schematic blocks, sampler clock gate included), from the model
# bench's fit at each corner (signoff sim of the model bench at typical, slow and fast, one run each).
# estimate is the priority encoder's code from the measure-mode samplers with no offset, lock the
# loop's fractional coarse codes in the same band (none when the list is empty). At slow 600 MHz the
# measure path meets its first period three to five taps in, where the loop has no lock point.

[[case]]
name = "typical 400 MHz"
estimate = [15, 13, 13, 11]
lock = [[10.611], [9.297], [8.836], [7.087]]

[[case]]
name = "typical 600 MHz"
estimate = [9, 7, 7, 5]
lock = [[3.974], [3.366, 15.227], [3.206, 14.493], [2.384, 11.687]]

[[case]]
name = "slow 400 MHz"
estimate = [9, 9, 9, 7]
lock = [[5.142], [4.475], [4.265], [3.285, 14.579]]

[[case]]
name = "slow 600 MHz"
estimate = [5, 3, 3, 3]
lock = [[10.463], [9.216], [8.756], [7.072, 14.579]]

[[case]]
name = "fast 400 MHz"
estimate = [0, 0, 0, 13]
no_step = [0, 1, 2]
lock = [[], [14.004], [13.324], [10.636]]

[[case]]
name = "fast 600 MHz"
estimate = [11, 11, 9, 7]
lock = [[8.088], [6.992], [6.632], [5.281]]
