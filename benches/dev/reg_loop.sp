txpll_reg loop gain by Tian's method, opened at the pass device's gate
* Run from the repository root, after opening the loop in a copy of the netlist, with:
*   mkdir -p build/dev && sed -e '/^XM9 /s/ gate / gate_pass /' -e '/^.subckt txpll_reg /s/$/ gate gate_pass/'
*     build/netlist/txpll_reg.spice > build/dev/txpll_reg_open.spice
*   ngspice -b benches/dev/reg_loop.sp

* corner and the ring's lock band and control voltage there, swap in the commented lines for ss_hot or ff_cold
.include benches/dev/corner_tt.spice
.param band0=1 band1=1 band2=0 control=0.80
*.include benches/dev/corner_ss_hot.spice
*.param band0=0 band1=1 band2=1 control=0.79
*.include benches/dev/corner_ff_cold.spice
*.param band0=0 band1=0 band2=0 control=0.68

* every corner at 1.71 V, where the pass device has the least headroom
.param supply=1.71

.include build/netlist/txpll_bias.spice
.include build/dev/txpll_reg_open.spice
.include build/layout/txpll_vco.spice

vsupply vdd 0 dc {supply} ac 0
ven en 0 {supply}
xbias vdd 0 en vref ib_cp ib_amp ib_reg txpll_bias
xreg vdd 0 en vref ib_reg vreg gate gate_pass txpll_reg

* probe between the amplifier output and the pass gate
vprobe gate gate_pass dc 0 ac 0
iprobe 0 gate dc 0 ac 0

* ring at its balanced operating point, a resistive load of about 300 ohm on vreg
vcontrol vctrl 0 {control}
vband0 band0 0 {band0 * supply}
vband1 band1 0 {band1 * supply}
vband2 band2 0 {band2 * supply}
xvco vdd vreg 0 en vctrl band0 band1 band2 out txpll_vco
cout out 0 15f
cwire vreg 0 20f
xdiode_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
xdiode_amp ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1

.control
op

* voltage injection, then current injection
alter vprobe acmag=1
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g

* loop gain from the two runs
let v1 = ac1.v(gate)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(gate)
let i2 = ac2.i(vprobe)
let d = i1 * v2 - v1 * i2
let loop = -1 / (1 - 1 / (2 * d + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1e3
meas ac crossover when loop_db=0
meas ac phase_at_crossover find loop_deg when loop_db=0
meas ac gain_margin_db find loop_db when loop_deg=-180
let phase_margin = 180 + phase_at_crossover
print dc_gain_db crossover phase_margin gain_margin_db

* feedback factor, flat when C3 and C4 match the divider
let beta = mag(ac1.v(xreg.fb) / ac1.v(vreg))
meas ac beta_1k find beta at=1e3
meas ac beta_100k find beta at=1e5
meas ac beta_10m find beta at=1e7
print beta_1k beta_100k beta_10m

* supply rejection at 10 MHz, small signal
alter iprobe acmag=0
alter vsupply acmag=1
ac dec 10 1meg 100meg
let rejection = -db(v(vreg))
meas ac rejection_10m_db find rejection at=1e7
print rejection_10m_db
.endc
.end
