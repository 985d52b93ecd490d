# The spread on for three modulation periods at each N with k = 0 and 254 where legal, then off,
# and at N = 8, k = 0 turned on and off again mid-period: lock holds, no calibration runs, and the
# ratio's mean over a period lies half the apex's depth (4824 ppm) below N + k/509. Then lock is
# pushed away 1500 cycles into the spread, and the filter must wait for the profile's return.
kind = "spread_lock"
blocks = "blocks_nominal.json"
ratios = [[8, 0], [8, 254], [9, 0], [9, 254], [10, 0]]
phase = 0.45
periods = 3
off_cycles = 1800
toggles = [[true, 800], [false, 300], [true, 600], [false, 1800]]
mean_ppm = 2412
mean_tolerance_ppm = 150
unlock_after = 1500
