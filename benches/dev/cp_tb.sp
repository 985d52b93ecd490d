charge pump development bench
* run from the repository root: ngspice -b benches/dev/cp_tb.sp

* corner, tt by default, swap in the commented lines for ss or ff
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup=1.8
.temp 27
*.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
*.param vsup=1.71
*.temp 125
*.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
*.param vsup=1.89
*.temp -40
.csparam vsup={vsup}

.include build/netlist/txpll_cp.spice
.include build/netlist/txpll_lf.spice
.option method=trap

* supplies and references
vdd vdd 0 {vsup}
vss vss 0 0
vrefsrc vrefs 0 0.75
rrefa vrefs vrefa 4k
rrefb vrefs vrefb 4k
rrefc vrefs vrefc 4k
rrefk vrefs vrefk 4k
iibcpa ibcpa 0 10u
iibampa ibampa 0 10u
iibcpb ibcpb 0 10u
iibampb ibampb 0 10u
iibcpc ibcpc 0 10u
iibampc ibampc 0 10u
iibcpk ibcpk 0 10u
iibampk ibampk 0 10u
ven ens 0 {vsup}
ren ens en 50

* code pins from one code voltage
vcode codeset 0 32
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
vaup aups 0 {vsup}
vadn adns 0 0
rahi aups ahi 50
ralo adns alo 50
rbhi hi bhi 50
rblo lo blo 50
vcala cala 0 0
xa vdd vss en ahi alo alo ahi vrefa ibcpa ibampa icp0 icp1 icp2 icp3 icp4 icp5 icp6 cala lo vcpa vc1a txpll_cp
xb vdd vss en blo bhi bhi blo vrefb ibcpb ibampb icp0 icp1 icp2 icp3 icp4 icp5 icp6 lo lo vcpb vc1b txpll_cp

* one node voltage for both pumps, with ammeters
vsweep vs 0 pwl(0 0.4 1u 0.4 11u {vsup - 0.45} 21u 0.4)
vma vs vcpa 0
vmb vs vcpb 0
vc1a vc1a 0 0.8
vc1b vc1b 0 0.8

* pulsed pump c into a held vcp: two cycles with both on for 200 ps, then 1 ns up alone and 1 ns down alone
vupc upcs 0 pwl(0 0 5n 0 5.05n {vsup} 5.2n {vsup} 5.25n 0 15n 0 15.05n {vsup} 15.2n {vsup} 15.25n 0
+ 25n 0 25.05n {vsup} 26n {vsup} 26.05n 0)
vupbc upbcs 0 pwl(0 {vsup} 5n {vsup} 5.05n 0 5.2n 0 5.25n {vsup} 15n {vsup} 15.05n 0 15.2n 0 15.25n {vsup}
+ 25n {vsup} 25.05n 0 26n 0 26.05n {vsup})
vdnc dncs 0 pwl(0 0 5n 0 5.05n {vsup} 5.2n {vsup} 5.25n 0 15n 0 15.05n {vsup} 15.2n {vsup} 15.25n 0
+ 35n 0 35.05n {vsup} 36n {vsup} 36.05n 0)
vdnbc dnbcs 0 pwl(0 {vsup} 5n {vsup} 5.05n 0 5.2n 0 5.25n {vsup} 15n {vsup} 15.05n 0 15.2n 0 15.25n {vsup}
+ 35n {vsup} 35.05n 0 36n 0 36.05n {vsup})
rupc upcs upc 50
rupbc upbcs upbc 50
rdnc dncs dnc 50
rdnbc dnbcs dnbc 50
vmc vdd vddc 0
xc vddc vss en upc upbc dnc dnbc vrefc ibcpc ibampc icp0 icp1 icp2 icp3 icp4 icp5 icp6 lo lo vcpc vc1c txpll_cp
vcpc vcpc 0 0.8
vc1c vc1c 0 0.8

* calibration into the loop filter: 10 (0.8 V), 01 (0.6 V), 11 (1.0 V), 10 again
vk0 k0s 0 pwl(0 0 0.6u 0 0.601u {vsup} 1.6u {vsup} 1.601u 0)
vk1 k1s 0 pwl(0 0 0.2u 0 0.201u {vsup} 0.6u {vsup} 0.601u 0 1.1u 0 1.101u {vsup})
rk0 k0s k0 50
rk1 k1s k1 50
xk vdd vss en lo hi lo hi vrefk ibcpk ibampk icp0 icp1 icp2 icp3 icp4 icp5 icp6 k0 k1 vcpk vc1k txpll_cp
xf vcpk vc1k vctrlk vss txpll_lf
.ic v(vcpk)=0.5 v(vc1k)=0.5 v(vctrlk)=0.5

* calibration passes: pump r forced to a level, both nodes held 20 mV above it through ammeters
vr0 r0s 0 0
vr1 r1s 0 0
rr0 r0s r0 50
rr1 r1s r1 50
xr vdd vss en lo hi lo hi vrefr ibcpr ibampr icp0 icp1 icp2 icp3 icp4 icp5 icp6 r0 r1 vcpr vc1r txpll_cp
rrefr vrefs vrefr 4k
iibcpr ibcpr 0 10u
iibampr ibampr 0 10u
vpassr vpr 0 0.62
vmr vpr vcpr 0
vmr1 vpr vc1r 0

.control
set noaskquit

* ramp v(vcp) up and back down at codes 32, 8, 63, 80 and 127
* Average the two passes so that the node capacitance current cancels.
foreach code 32 8 63 80 127
  alter vcode dc = $code
  tran 5n 21u 0 20n
  let iup = -i(vma)
  let idn = i(vmb)
  echo "code $code"
  echo "  vcp(V)    iup(uA)    idn(uA)    mismatch(%)    idle error sourcing, sinking (mV)"
  let worst = 0
  let worst_idle = 0
  let vtop = vsup - 0.4501
  let vv = 0.4001
  while vv < vtop + 0.05
    if vv > vtop
      let vv = vtop
    end
    let ur = 1
    let uf = 1
    let dr = 1
    let df = 1
    meas tran ur find iup when v(vs)=$&vv rise=1
    meas tran uf find iup when v(vs)=$&vv fall=1
    meas tran dr find idn when v(vs)=$&vv rise=1
    meas tran df find idn when v(vs)=$&vv fall=1
    let u = (ur + uf) / 2
    let d = (dr + df) / 2
    let m = 200 * (u - d) / (u + d)
    if abs(m) > worst
      let worst = abs(m)
    end

    * Idle node of pump a sources the down current, that of pump b sinks the up current.
    let ear = 1
    let eaf = 1
    let ebr = 1
    let ebf = 1
    meas tran ear find v(xa.vidle) when v(vs)=$&vv rise=1
    meas tran eaf find v(xa.vidle) when v(vs)=$&vv fall=1
    meas tran ebr find v(xb.vidle) when v(vs)=$&vv rise=1
    meas tran ebf find v(xb.vidle) when v(vs)=$&vv fall=1
    let ea = ((ear + eaf) / 2 - vv) * 1e3
    let eb = ((ebr + ebf) / 2 - vv) * 1e3
    if abs(ea) > worst_idle
      let worst_idle = abs(ea)
    end
    if abs(eb) > worst_idle
      let worst_idle = abs(eb)
    end
    let uu = u * 1e6
    let dd = d * 1e6
    let vp = floor(vv * 100 + 0.5) / 100
    if vp = 0.4 or vp = 0.45 or vp = 0.5 or vp = 0.8 or vp = 1.0 or vv = vtop
      echo "  $&vv    $&uu    $&dd    $&m    $&ea    $&eb"
    end
    let vv = vv + 0.05
  end
  echo "  worst mismatch over 0.40 V to vdd - 0.45 V in 50 mV steps: $&worst %"
  echo "  worst idle-node error over the same window: $&worst_idle mV"
  if worst > 1
    echo "  LIMIT MISSED: mismatch above 1 %"
  end
end

* static code steps at v(vcp) = 0.8 V, at the ends and at every carry
alter @vsweep[pwl] = [ 0 0.8 1 0.8 ]
foreach code 1 127
  alter vcode dc = $code
  op
  let u = -i(vma)
  let d = i(vmb)
  set up$code = $&u
  set dn$code = $&d
end
let lsbu = ($up127 - $up1) / 126
let lsbd = ($dn127 - $dn1) / 126
let lsbuu = lsbu * 1e6
let lsbdu = lsbd * 1e6
set lsbu = $&lsbu
set lsbd = $&lsbd
echo "code steps at vcp 0.8 V"
echo "  step from codes 1 and 127: up $&lsbuu uA, down $&lsbdu uA"
foreach low 1 3 7 15 31 63
  alter vcode dc = $low
  op
  let u = -i(vma)
  let d = i(vmb)
  set ulow = $&u
  set dlow = $&d
  let high = $low + 1
  set hi = $&high
  alter vcode dc = $hi
  op
  let dnlu = (-i(vma) - $ulow) / $lsbu - 1
  let dnld = (i(vmb) - $dlow) / $lsbd - 1
  let inlu = (-i(vma) - $up1 - $lsbu * ($hi - 1)) / $lsbu
  let inld = (i(vmb) - $dn1 - $lsbd * ($hi - 1)) / $lsbd
  echo "  $low to $hi: DNL up $&dnlu LSB, down $&dnld LSB, INL at $hi up $&inlu LSB, down $&inld LSB"
end

* pump a with calibration 01 and both nodes held at 0.6 V, up on and then down on
* Any DAC current would move i(vma) by twice its value between the two points.
alter vcode dc = 32
alter @vsweep[pwl] = [ 0 0.6 1 0.6 ]
alter vc1a dc = 0.6
alter vcala dc = $&vsup
op
let u = -i(vma)
set ical1 = $&u
alter vaup dc = 0
alter vadn dc = $&vsup
op
let ileak = 1e3
let ileak = ($ical1 + i(vma)) / 2 * 1e6
echo "DAC current with calibration 01 at code 32: $&ileak uA"
if abs(ileak) > 0.1
  echo "  LIMIT MISSED: DAC not off while calibrating"
end
alter vaup dc = $&vsup
alter vadn dc = 0
alter vcala dc = 0
alter vc1a dc = 0.8
alter @vsweep[pwl] = [ 0 0.8 1 0.8 ]

* supply current of one idle pump at code 32
alter vcode dc = 32
op
let isup = i(vmc) * 1e6
echo "supply current, pump c idle, code 32, enabled: $&isup uA"
alter ven dc = 0
alter iibcpc dc = 0
alter iibampc dc = 0
op
let isupoff = i(vmc) * 1e6
echo "supply current, pump c disabled with its bias sinks off: $&isupoff uA"
alter ven dc = $&vsup
alter iibcpc dc = 10u
alter iibampc dc = 10u

* charge per cycle at zero phase error
let vtopc = vsup - 0.45
foreach vc 0.4 0.8 $&vtopc
  alter vcpc dc = $vc
  alter vc1c dc = $vc
  tran 2p 45n 0 10p
  let qboth = 1
  let qup = 1
  let qdn = 1
  meas tran qboth integ i(vcpc) from=10n to=20n
  meas tran qup integ i(vcpc) from=20n to=30n
  meas tran qdn integ i(vcpc) from=30n to=40n
  let qb = qboth * 1e15
  let qu = qup * 1e15
  let qd = qdn * 1e15
  echo "vcp $vc V: net charge per 200 ps up and down pair $&qb fC, 1 ns up $&qu fC, 1 ns down $&qd fC"
end

* calibration pass resistance at each level, from the held nodes' currents
foreach bits 01 10 11
  if $bits = 01
    alter vr0 dc = 0
    alter vr1 dc = $&vsup
    alter vpassr dc = 0.62
  end
  if $bits = 10
    alter vr0 dc = $&vsup
    alter vr1 dc = 0
    alter vpassr dc = 0.82
  end
  if $bits = 11
    alter vr0 dc = $&vsup
    alter vr1 dc = $&vsup
    alter vpassr dc = 1.02
  end
  op
  let rcp = (v(vcpr) - v(xr.vidle)) / i(vmr)
  let rc1 = (v(vc1r) - v(xr.vidle)) / i(vmr1)
  echo "calibration $bits: pass on vcp $&rcp ohm, on vc1 $&rc1 ohm"
  if rcp > 1000
    echo "  LIMIT MISSED: vcp pass above 1 kohm"
  end
end

* calibration settling, C1 and C2 of the loop filter
tran 0.2n 2.1u 0 0.5n
let tstart = vector(4)
let tstart[0] = 0.201u
let tstart[1] = 0.601u
let tstart[2] = 1.101u
let tstart[3] = 1.601u
let level = vector(4)
let level[0] = 0.8
let level[1] = 0.6
let level[2] = 1.0
let level[3] = 0.8
let k = 0
while k < 4
  let t0 = tstart[k]
  let t1 = t0 + 0.4u
  if k = 3
    let t1 = 2.1u
  end
  let tend = t1 - 2n
  let vcpend = -1
  let vc1end = -1
  meas tran vcpend find v(vcpk) at=$&tend
  meas tran vc1end find v(vc1k) at=$&tend
  let ecp = abs(v(vcpk) - vcpend)
  let ec1 = abs(v(vc1k) - vc1end)
  let scp = 1
  let sc1 = 1
  meas tran scp when ecp=1m cross=last from=$&t0 to=$&t1
  meas tran sc1 when ec1=1m cross=last from=$&t0 to=$&t1
  let dcp = (scp - t0) * 1e9
  let dc1 = (sc1 - t0) * 1e9
  let lv = level[k]
  echo "cal to $&lv V: vcp $&vcpend V settled in $&dcp ns, vc1 $&vc1end V settled in $&dc1 ns"
  if dcp > 300
    echo "  LIMIT MISSED: vcp not settled within 0.3 us"
  end
  if dc1 > 300
    echo "  LIMIT MISSED: vc1 not settled within 0.3 us"
  end
  let k = k + 1
end
.endc
.end
