# Locked at N = 9, a write of N = 8 on the monitor window's last cycle: no mon_fail
# (design review R-24)
kind = "monitor_write"
blocks = "blocks_nominal.json"
ratio = [9, 0]
phase = 0.6
write = [8, 0]
watch_cycles = 4
