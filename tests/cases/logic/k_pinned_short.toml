# The top band flattens 0.7% short of 900 MHz, so the acquisition ends with v(ctrl) pinned high
# and the ring slipping every 140 cycles: lock never rises, and cal_fail follows three tries
# (design review R-21)
kind = "impossible"
ratio = [9, 0]
budget_cycles = 8000
after_cycles = 1000

[table]
name = "pinned_short"
first_hz = 520e6
step = 0.07
gain_hz_per_v = 400e6
top_hz = 893.7e6
