txpll_bias and txpll_reg noise on vreg with the drawn ring as load
* Run from the repository root with: ngspice -b benches/dev/reg_noise.sp

* corner and the ring's lock band and control voltage there, swap in the commented lines for ss_hot or ff_cold
.include benches/dev/corner_tt.spice
.param supply=1.8 band0=1 band1=1 band2=0 control=0.80
*.include benches/dev/corner_ss_hot.spice
*.param supply=1.71 band0=0 band1=1 band2=1 control=0.79
*.include benches/dev/corner_ff_cold.spice
*.param supply=1.89 band0=0 band1=0 band2=0 control=0.68

.include build/netlist/txpll_bias.spice
.include build/netlist/txpll_reg.spice
.include build/layout/txpll_vco.spice

* The ring sits at its balanced operating point, where its supply current is about 1.9 mA against
* about 2.4 mA when it runs, and its own devices add under 2 nV/rtHz on vreg.
vsupply vdd 0 dc {supply} ac 1
ven en 0 {supply}
xbias vdd 0 en vref ib_cp ib_amp ib_reg txpll_bias
xreg vdd 0 en vref ib_reg vreg txpll_reg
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

.control
op
print v(vreg) v(vref) i(vsupply)

* ten points a decade from 1 kHz, so index 20 is 100 kHz and index 40 is 10 MHz
noise v(vreg) vsupply dec 10 1k 100meg
setplot noise1
let nv = 1e9 * onoise_spectrum
let noise_10k = nv[10]
let noise_100k = nv[20]
let noise_300k = nv[25]
let noise_1m = nv[30]
let noise_3m = nv[35]
let noise_10m = nv[40]
print frequency[20] frequency[40]
print noise_10k noise_100k noise_300k noise_1m noise_3m noise_10m
.endc
.end
