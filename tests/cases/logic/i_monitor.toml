# Monitor windows at each N: written with enable low (design review DR-7),
# read in lock, then +200 and -200 ppm after forced unlocks a window apart
# (design review DR-8)
kind = "monitor"
blocks = "blocks_nominal.json"

[[runs]]
ratio = [8, 254]
phase = 0.1
offsets_ppm = [0, 200, -200]

[[runs]]
ratio = [9, 508]
phase = 0.7
offsets_ppm = [0, 200, -200, 0]
final_unlock = true

[[runs]]
ratio = [10, 0]
phase = 0.45
offsets_ppm = [0, 200, -200]
