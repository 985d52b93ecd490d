* txpll_pfd transient bench
* Run from the repository root: ngspice -b benches/dev/pfd_tb.sp

* corner, tt by default, swap in the commented lines for ss or ff
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
*.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
*.temp 125
*.param vsup=1.71
*.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
*.temp -40
*.param vsup=1.89
.include build/netlist/txpll_pfd.spice
.include build/netlist/txpll_cp.spice

* detector with its own clock sources, loaded by a whole pump at code 32, enabled from the start
* so that its switch sources sit at their working voltages, with both filter nodes held at 0.8 V
.subckt pfdcase vdd en up upb dn dnb params: error=0 perdiv=10n highdiv=5n delaydiv=8n
vref rsrc 0 pulse(0 {vsup} {8n-error/2} 50p 50p {5n-50p} 10n)
rref rsrc ref 50
vdiv dsrc 0 pulse(0 {vsup} {delaydiv+error/2} 50p 50p {highdiv-50p} {perdiv})
rdiv dsrc div 50
xpfd vdd 0 ref div en up upb dn dnb txpll_pfd

vrefsrc vrefs 0 0.75
rvref vrefs vref 4k
ibcp ib_cp 0 10u
ibamp ib_amp 0 10u
vhi hi 0 {vsup}
vcp vcp 0 0.8
vc1 vc1 0 0.8
xcp vdd 0 vdd up upb dn dnb vref ib_cp ib_amp 0 0 0 0 0 hi 0 0 0 vcp vc1 txpll_cp
.ends

* supplies and enable, which falls at 58 ns
vdd vdd 0 {vsup}
ven esrc 0 pwl(0 0 5n 0 5.05n {vsup} 58n {vsup} 58.05n 0)
ren esrc en 50

* phase errors, positive when ref leads div, first edges after enable
xz vdd en up_z upb_z dn_z dnb_z pfdcase error=0
xp10 vdd en up_p10 upb_p10 dn_p10 dnb_p10 pfdcase error=10p
xm10 vdd en up_m10 upb_m10 dn_m10 dnb_m10 pfdcase error=-10p
xp50 vdd en up_p50 upb_p50 dn_p50 dnb_p50 pfdcase error=50p
xm50 vdd en up_m50 upb_m50 dn_m50 dnb_m50 pfdcase error=-50p
xp1n vdd en up_p1n upb_p1n dn_p1n dnb_p1n pfdcase error=1n
xm1n vdd en up_m1n upb_m1n dn_m1n dnb_m1n pfdcase error=-1n
xp4n vdd en up_p4n upb_p4n dn_p4n dnb_p4n pfdcase error=4n
xm4n vdd en up_m4n upb_m4n dn_m4n dnb_m4n pfdcase error=-4n

* frequency detection, div at 323 MHz and at 83 MHz
xfast vdd en up_fast upb_fast dn_fast dnb_fast pfdcase perdiv=3.1n highdiv=1.55n
xslow vdd en up_slow upb_slow dn_slow dnb_slow pfdcase perdiv=12n highdiv=6n

* state hold, div high for 15 ns every 40 ns, so up is held 33 ns and dn stays clear
xhold vdd en up_hold upb_hold dn_hold dnb_hold pfdcase perdiv=40n highdiv=15n delaydiv=12n

.tran 10p 70n
.options method=trap

.control
run
meas tran vsupply find v(vdd) at=1n
let half = vsupply/2

* reset pulse, skew and complement crossing at zero error
meas tran tur when v(up_z)=half rise=1 td=25n
meas tran tdr when v(dn_z)=half rise=1 td=25n
meas tran tuf when v(up_z)=half fall=1 td=$&tur
meas tran tdf when v(dn_z)=half fall=1 td=$&tdr
meas tran tubf when v(upb_z)=half fall=1 td=25n
meas tran tubr when v(upb_z)=half rise=1 td=$&tubf
meas tran tdbf when v(dnb_z)=half fall=1 td=25n
meas tran tdbr when v(dnb_z)=half rise=1 td=$&tdbf
meas tran txu when v(up_z)=v(upb_z) cross=1 td=25n
meas tran vxu find v(up_z) at=$&txu
meas tran txd when v(dn_z)=v(dnb_z) cross=1 td=25n
meas tran vxd find v(dn_z) at=$&txd
let reset_width = min(tuf, tdf) - max(tur, tdr)
let skew_rise = tur - tdr
let skew_fall = tuf - tdf
let comp_up_rise = tubf - tur
let comp_up_fall = tubr - tuf
let comp_dn_rise = tdbf - tdr
let comp_dn_fall = tdbr - tdf
let delay_ref_up = tur - 28.025n
print reset_width skew_rise skew_fall comp_up_rise comp_up_fall comp_dn_rise comp_dn_fall vxu vxd delay_ref_up
let passed = 0
let passed = passed + (reset_width ge 150e-12) * (reset_width le 300e-12)
let passed = passed + (abs(skew_rise) le 20e-12) + (abs(skew_fall) le 20e-12)
let passed = passed + (abs(comp_up_rise) lt 20e-12) + (abs(comp_up_fall) lt 20e-12)
let passed = passed + (abs(comp_dn_rise) lt 20e-12) + (abs(comp_dn_fall) lt 20e-12)
let passed = passed + (abs(vxu/vsupply - 0.5) le 0.15) + (abs(vxd/vsupply - 0.5) le 0.15)

* pulse widths against phase error, net width within 20 ps and 1 % of the error
let error_z = 0
let error_p10 = 10e-12
let error_m10 = -10e-12
let error_p50 = 50e-12
let error_m50 = -50e-12
let error_p1n = 1e-9
let error_m1n = -1e-9
let error_p4n = 4e-9
let error_m4n = -4e-9
foreach case z p10 m10 p50 m50 p1n m1n p4n m4n
  unlet ur uf dr df up_width dn_width net_width
  meas tran ur when v(up_$case)=half rise=1 td=25n
  meas tran dr when v(dn_$case)=half rise=1 td=25n
  meas tran uf when v(up_$case)=half fall=1 td=$&ur
  meas tran df when v(dn_$case)=half fall=1 td=$&dr
  let up_width = uf - ur
  let dn_width = df - dr
  let net_width = up_width - dn_width
  echo "phase case $case"
  print up_width dn_width net_width
  let passed = passed + (abs(net_width - error_$case) le 20e-12 + 0.01*abs(error_$case))
end

* frequency detection over 25 to 55 ns
meas tran fast_up avg v(up_fast) from=25n to=55n
meas tran fast_dn avg v(dn_fast) from=25n to=55n
meas tran slow_up avg v(up_slow) from=25n to=55n
meas tran slow_dn avg v(dn_slow) from=25n to=55n
let fast_dn_duty = fast_dn/vsupply
let fast_up_duty = fast_up/vsupply
let slow_up_duty = slow_up/vsupply
let slow_dn_duty = slow_dn/vsupply
print fast_dn_duty fast_up_duty slow_up_duty slow_dn_duty
let passed = passed + (fast_dn_duty gt 0.5) + (fast_up_duty lt 0.1) + (slow_up_duty gt 0.5) + (slow_dn_duty lt 0.1)

* state hold between the div edges at 12 ns and 52 ns
meas tran hold_up min v(up_hold) from=19n to=51n
meas tran hold_upb max v(upb_hold) from=19n to=51n
meas tran hold_dn max v(dn_hold) from=13n to=51n
meas tran hold_dnb min v(dnb_hold) from=13n to=51n
let hold_up_level = hold_up/vsupply
let hold_upb_level = hold_upb/vsupply
let hold_dn_level = hold_dn/vsupply
let hold_dnb_level = hold_dnb/vsupply
print hold_up_level hold_upb_level hold_dn_level hold_dnb_level
let passed = passed + (hold_up_level gt 0.9) + (hold_upb_level lt 0.1) + (hold_dn_level lt 0.1) + (hold_dnb_level gt 0.9)

* enable low before 5 ns and after 58 ns
meas tran en0_up max v(up_m4n) from=0 to=5n
meas tran en0_dn max v(dn_m4n) from=0 to=5n
meas tran en0_upb min v(upb_m4n) from=0 to=5n
meas tran en0_dnb min v(dnb_m4n) from=0 to=5n
meas tran en1_up max v(up_slow) from=59n to=70n
meas tran en1_dn max v(dn_fast) from=59n to=70n
meas tran en1_upb min v(upb_slow) from=59n to=70n
meas tran en1_dnb min v(dnb_fast) from=59n to=70n
print en0_up en0_dn en0_upb en0_dnb en1_up en1_dn en1_upb en1_dnb
let low = 0.1*vsupply
let high = 0.9*vsupply
let passed = passed + (en0_up lt low) + (en0_dn lt low) + (en0_upb gt high) + (en0_dnb gt high)
let passed = passed + (en1_up lt low) + (en1_dn lt low) + (en1_upb gt high) + (en1_dnb gt high)

* pump charge over the cycle at 28 ns, as time at the pump current from the +-1 ns cases
* The late and early halves of the charge curve must bend alike within 10 ps, because a
* step at zero or a slope difference folds the modulator's excursion into fractional spurs.
meas tran q_z integ i(v.xz.vcp) from=25n to=35n
meas tran q_p50 integ i(v.xp50.vcp) from=25n to=35n
meas tran q_m50 integ i(v.xm50.vcp) from=25n to=35n
meas tran q_p1n integ i(v.xp1n.vcp) from=25n to=35n
meas tran q_m1n integ i(v.xm1n.vcp) from=25n to=35n
let icp_charge = (q_p1n - q_m1n)/(error_p1n - error_m1n)
let offset_charge = q_z/icp_charge
let bend_50p = (q_p50 + q_m50 - 2*q_z)/icp_charge
let bend_1n = (q_p1n + q_m1n - 2*q_z)/icp_charge
print icp_charge offset_charge bend_50p bend_1n
let passed = passed + (abs(bend_50p) le 10e-12) + (abs(bend_1n) le 10e-12)

meas tran isup avg i(vdd) from=25n to=55n
print isup

* verdict over 36 checks; a measure that did not run leaves its check uncounted
print passed
if passed eq 36
  echo "pfd bench: pass"
else
  echo "pfd bench: FAIL"
end
rusage all
.endc
.end
