# Locked at k = 254, then writes of k = 0 and of N = 10, k = 0: the ratio is constant after each
# (design review R-22)
kind = "modulator_clear"
blocks = "blocks_nominal.json"
ratio = [9, 254]
phase = 0.35
writes = [[9, 0], [10, 0]]
skip_cycles = 4
watch_cycles = 600
