# The ring held 0.5% and 1.2% off the target on either side from the filter's release, so the
# divider slips within eight lock windows: lock never rises and the acquisition times out
# (design review R-21)
kind = "off_frequency"
blocks = "blocks_nominal.json"
ratio = [9, 254]
phase = 0.2
errors = [0.005, -0.005, 0.012, -0.012]
budget_cycles = 3000
timeout_cycles = 1000
