# Trim on the blocks of the slow corner with low resistors and capacitors (ss, 1.71 V, 125 C),
# whose top band gains about 210 MHz/V at lock, so the code at N = 10 reaches 65 (phase 0.41)
kind = "trim"
blocks = ["blocks_ss_rc_low.json"]
ratios = [[10, 0]]
phases = [0.0, 0.125, 0.25, 0.375, 0.41, 0.5, 0.625, 0.75, 0.875]
hold_cycles = 1000
code_above = 60
