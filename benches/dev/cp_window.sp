charge pump window at high codes
* Run from the repository root: ngspice -b benches/dev/cp_window.sp

* ss_hot: slow transistors, high resistors and capacitors, 1.71 V, 125 C. The kit's
* library has no section that joins a process corner to a resistor corner, so its files
* are read one by one. For ss_rc_low put low in place of high in the four rescap lines.
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.param vsup=1.71
.temp 125
.csparam vsup={vsup}

.include build/netlist/txpll_cp.spice
.option method=trap

* supplies and references
vdd vdd 0 {vsup}
vss vss 0 0
vrefsrc vrefs 0 0.75
rrefa vrefs vrefa 4k
rrefb vrefs vrefb 4k
iibcpa ibcpa 0 10u
iibampa ibampa 0 10u
iibcpb ibcpb 0 10u
iibampb ibampb 0 10u
ven ens 0 {vsup}
ren ens en 50

* code pins from one code voltage
vcode codeset 0 80
bcode code 0 v = v(codeset)
bb0 icp0 0 v = {vsup} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bb1 icp1 0 v = {vsup} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bb2 icp2 0 v = {vsup} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bb3 icp3 0 v = {vsup} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bb4 icp4 0 v = {vsup} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bb5 icp5 0 v = {vsup} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
bb6 icp6 0 v = {vsup} * (floor((v(code) + 0.25) / 64) - 2 * floor((v(code) + 0.25) / 128))

* static switch drive: pump a up, pump b down
vhi hi 0 {vsup}
vlo lo 0 0
rahi hi ahi 50
ralo lo alo 50
rbhi hi bhi 50
rblo lo blo 50
xa vdd vss en ahi alo alo ahi vrefa ibcpa ibampa icp0 icp1 icp2 icp3 icp4 icp5 icp6 lo lo vcpa vc1a txpll_cp
xb vdd vss en blo bhi bhi blo vrefb ibcpb ibampb icp0 icp1 icp2 icp3 icp4 icp5 icp6 lo lo vcpb vc1b txpll_cp

* one node voltage for both pumps, with ammeters
vsweep vs 0 pwl(0 0.4 1u 0.4 11u {vsup - 0.45} 21u 0.4)
vma vs vcpa 0
vmb vs vcpb 0
vc1a vc1a 0 0.8
vc1b vc1b 0 0.8

.control
set noaskquit

* Ramp v(vcp) up and back down, and average the two passes so that the node capacitance
* current cancels. Up and down are compared at each window edge and at 0.80 V.
foreach code 63 72 76 80 96 127
  alter vcode dc = $code
  tran 5n 21u 0 20n
  let iup = -i(vma)
  let idn = i(vmb)
  let vtop = vsup - 0.4501
  echo "code $code"
  foreach vv 0.4001 0.8001 $&vtop
    let ur = 1
    let uf = 1
    let dr = 1
    let df = 1
    meas tran ur find iup when v(vs)=$vv rise=1
    meas tran uf find iup when v(vs)=$vv fall=1
    meas tran dr find idn when v(vs)=$vv rise=1
    meas tran df find idn when v(vs)=$vv fall=1
    let u = (ur + uf) / 2 * 1e6
    let d = (dr + df) / 2 * 1e6
    let m = 200 * (u - d) / (u + d)
    echo "  vcp $vv V: up $&u uA, down $&d uA, mismatch $&m %"
    if abs(m) > 1
      echo "  LIMIT MISSED: mismatch above 1 %"
    end
  end
end
.endc
.end
