# Every band above the target: cal_fail after exactly three tries (design review DR-8)
kind = "impossible"
blocks = "blocks_too_fast.json"
ratio = [9, 0]
budget_cycles = 8000
after_cycles = 3000
