# Lock at each N with the edge fractions, then a removed divider edge and a 1% push
kind = "lock"
blocks = "blocks_nominal.json"
ratios = [[8, 0], [8, 1], [8, 6], [8, 254], [8, 508],
          [9, 0], [9, 1], [9, 6], [9, 254], [9, 508], [10, 0]]
phases = [0.0, 0.31, 0.62]
hold_cycles = 10000
disturb = true
slip_cycles = 2000
