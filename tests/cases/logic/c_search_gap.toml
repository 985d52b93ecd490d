# 13% band step, targets above the lower band's reach (design review DR-4)
kind = "search_gap"
blocks = "blocks_step13.json"
ratios = [[9, 0], [9, 100]]
phase = 0.3
hold_cycles = 2000
