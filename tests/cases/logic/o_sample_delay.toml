# div_clk reaches the lock detector 2.3 ns late, the flow's bound on the samplers' path
# (5 ns less 2.5 ns of divider edge and 0.2 ns of duty error), at N = 8, k = 6, where the
# divider edge moves furthest (design review R-23)
kind = "sample_delay"
blocks = "blocks_nominal.json"
ratio = [8, 6]
phase = 0.5
delay_ns = 2.3
hold_cycles = 15000
