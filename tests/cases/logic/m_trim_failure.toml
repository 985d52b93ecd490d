# Rings whose trim must fail at N = 9: no gain (a count difference about zero), a falling gain
# (below zero) and 80 MHz/V (code about 160, above the DAC's 127). A code of 0 needs a
# difference above 2 x 182 x 8 = 2912 counts, and the sequencer refuses any difference from
# 1024 up as negative, so no ring reaches it (design review R-21)
kind = "trim_failure"
ratio = [9, 0]
budget_cycles = 5000
kept_code = 32

[[tables]]
name = "flat"
first_hz = 760e6
step = 0.07
gain_hz_per_v = 0.0

[[tables]]
name = "falling"
first_hz = 760e6
step = 0.07
gain_hz_per_v = -100e6

[[tables]]
name = "low_gain"
first_hz = 760e6
step = 0.07
gain_hz_per_v = 80e6
