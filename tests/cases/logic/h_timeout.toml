# The ring runs at 0.6 of its table during the first calibration only, so the
# first acquisition times out and the second locks
kind = "timeout"
blocks = "blocks_nominal.json"
ratio = [9, 0]
first_scale = 0.6
budget_cycles = 4000
timeout_cycles = 1000
hold_cycles = 2000
