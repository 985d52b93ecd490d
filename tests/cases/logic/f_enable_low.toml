# enable low drops the status outputs and keeps N and k
kind = "enable_low"
blocks = "blocks_nominal.json"
ratio = [8, 6]
phase = 0.8
sync_cycles = 4
low_cycles = 500
