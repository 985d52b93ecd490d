# The spread bit set before enable, so the spread starts with the first monitor window: its count
# against the sum of the profile's words over the window, at N = 8, k = 6, where k borrows from N
kind = "spread_monitor"
blocks = "blocks_nominal.json"
ratio = [8, 6]
phase = 0.15
depth_ppm = 4500
