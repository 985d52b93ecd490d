# Trim at the ends of the ring gain, N = 8 and 10, eight prescaler phases (design review DR-5)
kind = "trim"
blocks = ["blocks_kvco250.json", "blocks_kvco600.json"]
ratios = [[8, 0], [10, 0]]
phases = [0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875]
hold_cycles = 1000
