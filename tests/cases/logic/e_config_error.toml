# Out-of-range writes: N below 8, N above 10, k above 508, N = 10 with k above 0
kind = "config_error"
blocks = "blocks_nominal.json"
ratio = [9, 254]
phase = 0.4
writes = [[7, 0], [11, 0], [9, 509], [10, 1], [0, 0], [15, 511]]
valid = [8, 6]
