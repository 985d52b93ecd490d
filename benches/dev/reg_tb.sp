txpll_reg start-up, regulation and supply rejection
* Run from the repository root with: ngspice -b benches/dev/reg_tb.sp

* corner, tt by default, swap in the commented lines for ss or ff
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27
*.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
*.param supply=1.71
*.temp 125
*.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
*.param supply=1.89
*.temp -40

.include build/netlist/txpll_bias.spice
.include build/netlist/txpll_reg.spice
.include build/netlist/txpll_vco.spice
.option method=trap

* supply at its corner value, moved to 1.71 V at 4 us, 20 mV pp of 10 MHz from 5 us
vsupply vdd_dc 0 pwl 0 {supply} 4u {supply} 4.2u 1.71
vripple vdd vdd_dc sin(0 10m 10meg 5u)

* enable high at 1 us, low again at 8.2 us
venable enx 0 pwl 0 0 1u 0 1.001u 1.8 8.2u 1.8 8.201u 0
renable enx en 200

xbias vdd 0 en vref ib_cp ib_amp ib_reg txpll_bias
xreg vdd 0 en vref ib_reg vreg txpll_reg

* ring load at band 4 and 0.8 V control
vcontrol vctrl 0 0.8
vband band2 0 1.8
xvco vdd vreg 0 en vctrl 0 0 band2 out txpll_vco
cout out 0 15f

* pump bias diodes on the other two current outputs
xdiode_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
xdiode_amp ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1

.control
save v(vreg) v(vdd) v(en) v(vref) v(out) i(vsupply) i(vcontrol)
save @m.xreg.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xreg.xm4.msky130_fd_pr__nfet_01v8[vdsat]
tran 20p 9u 0 20p

* regulated level at the corner supply and at 1.71 V
meas tran vreg_dc avg v(vreg) from=3u to=4u
meas tran vreg_low avg v(vreg) from=4.6u to=5u
meas tran isupply avg i(vsupply) from=3u to=4u

* settling into a 1% band after en
let band_high = 1.01 * vreg_dc
let band_low = 0.99 * vreg_dc
meas tran t_enable when v(en)=0.9 rise=1
meas tran t_rise when v(vreg)=band_low rise=1 from=1u to=4u
meas tran t_over when v(vreg)=band_high fall=last from=1u to=4u
let settle_rise = t_rise - t_enable
let settle_over = t_over - t_enable
print settle_rise settle_over

* tail saturation margin at the corner supply and at 1.71 V, with the ring as load
meas tran tail_vds avg @m.xreg.xm4.msky130_fd_pr__nfet_01v8[vds] from=3u to=4u
meas tran tail_vdsat avg @m.xreg.xm4.msky130_fd_pr__nfet_01v8[vdsat] from=3u to=4u
meas tran tail_vds_low avg @m.xreg.xm4.msky130_fd_pr__nfet_01v8[vds] from=4.6u to=5u
meas tran tail_vdsat_low avg @m.xreg.xm4.msky130_fd_pr__nfet_01v8[vdsat] from=4.6u to=5u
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
meas tran ring_cycles trig v(out) val=0.9 rise=100 targ v(out) val=0.9 rise=1100
let ring_freq = 1000 / ring_cycles
print ring_freq

* off state
meas tran vreg_off avg v(vreg) from=8.7u to=9u
meas tran isupply_off avg i(vsupply) from=8.7u to=9u
print vreg_dc vreg_low isupply vreg_off isupply_off
.endc
.end
