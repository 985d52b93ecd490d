# txpll_ctrl constraints
current_design txpll_ctrl

# Clocks, asynchronous to each other
set ref_period 10.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
# Ring at up to 1.6 GHz through the divide-by-16 prescaler
create_clock -name pre_clk -period 10.0 [get_ports pre_clk]
# Ring at up to 1.6 GHz divided by 5 during acquisition
create_clock -name div_clk -period 3.3 [get_ports div_clk]

# Derate cells and nets by 5% either way
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# Host writes, launched on ref_clk by the host's own registers
set_input_delay -clock ref_clk -max 4.0 [get_ports {wr_en wr_n[*] wr_k[*]}]
set_input_delay -clock ref_clk -min 0.5 [get_ports {wr_en wr_n[*] wr_k[*]}]

# Reset and enable are asynchronous and each enters a two-flop synchroniser,
# so only the length of the wire is bounded
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rst_n enable}]
set_false_path -hold -from [get_ports {rst_n enable}]

# Static and slow outputs to the analog blocks and the host's registers
set slow_outputs [get_ports {en band[*] icp[*] cal[*] lock mon_pass mon_fail mon_count[*] cal_fail cfg_err}]
set_output_delay -clock ref_clk -max [expr $ref_period / 2] $slow_outputs
set_output_delay -clock ref_clk -min 0.0 $slow_outputs

# Ratio to the divider's register. The divider takes ratio on its own
# output edge, which lies within 2.5 ns of the reference's rising edge in
# lock, so the modulator's falling-edge registers must reach the ports
# within that less the budgets below.
set divider_window 2.5
# Divider register setup: the kit buffer delay plus the register aperture
set divider_setup 0.3
# Reference duty error: 50 +- 2% at 100 MHz
set duty_error 0.2
# Static phase offset: a bound above the 8 to 27 ps found at the corners
set phase_offset 0.05
set ratio_budget [expr $divider_window - $divider_setup - $duty_error - $phase_offset]

# Time ratio from the falling edge of ref_clk at its pin to the ports. Any
# change after the falling edge holds, because the divider's last edge came
# at least 2.3 ns before it.
set_output_delay -clock ref_clk -clock_fall -max [expr $ref_period - $ratio_budget] [get_ports {ratio[*]}]
set_output_delay -clock ref_clk -clock_fall -min 0.0 [get_ports {ratio[*]}]

# Gray counts of pre_clk into ref_clk: each bit arrives within 3 ns, so a sample is off by one step at most
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks pre_clk] -to [get_clocks ref_clk]

# Divider edges into the lock detector's falling-edge samplers. In lock the
# divider edge comes at most 2.5 ns after the reference's rising edge, and the
# falling edge follows that edge by half a period less the duty error, so
# the Gray step must reach the samplers within the rest. Both clocks' latency
# counts here, because the sample must take every edge in the cycle it falls in.
set sample_budget [expr $ref_period / 2 - $divider_window - $duty_error]
set_max_delay $sample_budget -from [get_clocks div_clk] -to [get_clocks ref_clk]

# Gray samples need no hold check, because a late bit is read one sample later
set_false_path -hold -from [get_clocks {pre_clk div_clk}] -to [get_clocks ref_clk]
# Reset release into the counters' clocks is only bounded, because the first edge out of zero changes one bit
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks {pre_clk div_clk}]
# Reset removal into the counters' clocks needs no hold check for the same reason
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks {pre_clk div_clk}]
