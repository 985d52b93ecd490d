txpll_reg start-up, regulation, load step and supply rejection
* Run from the repository root with: ngspice -b benches/dev/reg_tb.sp

* corner, tt by default, swap in the commented lines for ss_hot or ff_cold
.include benches/dev/corner_tt.spice
.param supply=1.8 band0=1 band1=1 band2=0 control=0.80
*.include benches/dev/corner_ss_hot.spice
*.param supply=1.71 band0=0 band1=1 band2=1 control=0.79
*.include benches/dev/corner_ff_cold.spice
*.param supply=1.89 band0=0 band1=0 band2=0 control=0.68

.include build/netlist/txpll_bias.spice
.include build/netlist/txpll_reg.spice
.include build/layout/txpll_vco.spice
.option method=trap

* supply at its corner value, moved to 1.71 V at 4.4 us, 20 mV pp of 10 MHz from 5.2 us
vsupply vdd_dc 0 pwl 0 {supply} 4.4u {supply} 4.6u 1.71
vripple vdd vdd_dc sin(0 10m 10meg 5.2u)

* enable high at 1 us, low again at 8.2 us
venable enx 0 pwl 0 0 1u 0 1.001u {supply} 8.2u {supply} 8.201u 0
renable enx en 200

xbias vdd 0 en vref ib_cp ib_amp ib_reg txpll_bias
xreg vdd 0 en vref ib_reg vreg txpll_reg

* drawn ring at the corner's lock band and control voltage
vcontrol vctrl 0 {control}
vband0 band0 0 {band0 * supply}
vband1 band1 0 {band1 * supply}
vband2 band2 0 {band2 * supply}
xvco vdd vreg 0 en vctrl band0 band1 band2 out txpll_vco
cout out 0 15f
cwire vreg 0 20f

* pump bias diodes on the other two current outputs
xdiode_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
xdiode_amp ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1

* load step of 0.5 mA with 1 ns edges, on at 3.6 us and off at 4.0 us
iload vreg 0 pwl 0 0 3.6u 0 3.601u 0.5m 4u 0.5m 4.001u 0

.control
save v(vreg) v(vdd) v(vdd_dc) v(en) v(vref) v(out) i(vsupply) v(xreg.start) v(xreg.vf) v(xreg.fb)
save @m.xreg.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xreg.xm4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xreg.xm9.msky130_fd_pr__pfet_01v8[vds] @m.xreg.xm9.msky130_fd_pr__pfet_01v8[vdsat]
tran 20p 9u 0 20p

* regulated level at the corner supply and at 1.71 V, and the current drawn from vdd
meas tran vreg_dc avg v(vreg) from=3.1u to=3.5u
meas tran vreg_low avg v(vreg) from=4.8u to=5.2u
meas tran isupply avg i(vsupply) from=3.1u to=3.5u
meas tran vdd_low avg v(vdd) from=4.8u to=5.2u

* start-up pulse that bypasses the reference filter
meas tran t_enable when v(en)=0.9 rise=1
meas tran t_start_end when v(xreg.start)=0.9 fall=1 from=1u
let start_pulse = t_start_end - t_enable
print start_pulse

* settling: the last exit from a 1% band about the settled level after en
let band_low = 0.99 * vreg_dc
let outside = abs(v(vreg) - vreg_dc) - 0.01 * vreg_dc
meas tran t_rise when v(vreg)=band_low rise=1 from=1u to=3.5u
meas tran t_settle when outside=0 cross=last from=1u to=3.5u
let settle_rise = t_rise - t_enable
let settle = t_settle - t_enable
print settle_rise settle

* step at the end of the start-up pulse, where the amplifier input moves to the filtered reference
let t_glitch = t_start_end + 0.3u
meas tran vreg_glitch_max max v(vreg) from=$&t_start_end to=$&t_glitch
meas tran vreg_glitch_min min v(vreg) from=$&t_start_end to=$&t_glitch
let glitch_high = vreg_glitch_max - vreg_dc
let glitch_low = vreg_glitch_min - vreg_dc
print glitch_high glitch_low

* load step response, and the time to come within 3 mV of its new level
meas tran vreg_step_min min v(vreg) from=3.6u to=4u
meas tran vreg_step avg v(vreg) from=3.8u to=4u
meas tran vreg_release_max max v(vreg) from=4u to=4.3u
let outside_step = abs(v(vreg) - vreg_step) - 3m
meas tran t_step_settle when outside_step=0 cross=last from=3.6u to=4u
let step_settle = t_step_settle - 3.6u
let step_dip = vreg_dc - vreg_step_min
let step_regulation = vreg_dc - vreg_step
let release_peak = vreg_release_max - vreg_dc
print step_dip step_regulation release_peak step_settle

* headroom and pass device saturation at 1.71 V
let headroom = vdd_low - vreg_low
meas tran pass_vsd avg @m.xreg.xm9.msky130_fd_pr__pfet_01v8[vds] from=4.8u to=5.2u
meas tran pass_vdsat avg @m.xreg.xm9.msky130_fd_pr__pfet_01v8[vdsat] from=4.8u to=5.2u
let pass_margin = abs(pass_vsd) - abs(pass_vdsat)
print headroom pass_margin

* tail saturation margin at the corner supply and at 1.71 V, with the ring as load
meas tran tail_vds avg @m.xreg.xm4.msky130_fd_pr__nfet_01v8[vds] from=3.1u to=3.5u
meas tran tail_vdsat avg @m.xreg.xm4.msky130_fd_pr__nfet_01v8[vdsat] from=3.1u to=3.5u
meas tran tail_vds_low avg @m.xreg.xm4.msky130_fd_pr__nfet_01v8[vds] from=4.8u to=5.2u
meas tran tail_vdsat_low avg @m.xreg.xm4.msky130_fd_pr__nfet_01v8[vdsat] from=4.8u to=5.2u
let tail_margin = tail_vds - tail_vdsat
let tail_margin_low = tail_vds_low - tail_vdsat_low
print tail_margin tail_margin_low

* 10 MHz content of vreg and vdd over 20 periods
let sin10 = sin(2 * pi * 1e7 * time)
let cos10 = cos(2 * pi * 1e7 * time)
let reg_sin = v(vreg) * sin10
let reg_cos = v(vreg) * cos10
let vdd_sin = v(vdd) * sin10
let vdd_cos = v(vdd) * cos10
meas tran a_reg_sin integ reg_sin from=6u to=8u
meas tran a_reg_cos integ reg_cos from=6u to=8u
meas tran a_vdd_sin integ vdd_sin from=6u to=8u
meas tran a_vdd_cos integ vdd_cos from=6u to=8u
let ripple_reg = 2 * 2 / 2e-6 * sqrt(a_reg_sin^2 + a_reg_cos^2)
let ripple_vdd = 2 * 2 / 2e-6 * sqrt(a_vdd_sin^2 + a_vdd_cos^2)
let rejection_db = 20 * log10(ripple_vdd / ripple_reg)
print ripple_vdd ripple_reg rejection_db

* ring frequency over 1000 cycles
meas tran ring_cycles trig v(out) val=0.9 td=1.8u rise=1 targ v(out) val=0.9 td=1.8u rise=1001
let ring_freq = 1000 / ring_cycles
print ring_freq

* off state
meas tran vreg_off avg v(vreg) from=8.7u to=9u
meas tran isupply_off avg i(vsupply) from=8.7u to=9u
print vreg_dc vreg_low isupply vreg_off isupply_off

* drift still to come after the window: the filter's charge against vref, and the charge of C3 and C4
* against the 4:5 divider, each of which relaxes over tens of microseconds
meas tran vf_end avg v(xreg.vf) from=3.1u to=3.5u
meas tran vref_end avg v(vref) from=3.1u to=3.5u
meas tran fb_end avg v(xreg.fb) from=3.1u to=3.5u
let filter_error = vf_end - vref_end
let divider_error = fb_end - vreg_dc * 5 / 9
let drift_after_start = (divider_error - filter_error) * 9 / 5
print filter_error divider_error drift_after_start
.endc
.end
