v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=div}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=en}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=up}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=upb}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=1.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input inverter, small gate load on ref or div, 1.0/0.15} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2
L=0.15
W=0.5
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 0 0 0 {name=l5 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l6 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input inverter, small gate load on ref or div, 0.5/0.15} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3
L=0.15
W=1.4
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l9 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {clock driver for the arm and set gates, 1.4/0.15} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M4
L=0.15
W=0.7
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l13 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l14 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {clock driver for the arm and set gates, 0.7/0.15} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M5
L=0.15
W=1.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l17 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 sig_type=std_logic lab=divb}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {input inverter, small gate load on ref or div, 1.0/0.15} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M6
L=0.15
W=0.5
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l21 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l22 sig_type=std_logic lab=divb}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {input inverter, small gate load on ref or div, 0.5/0.15} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M7
L=0.15
W=1.4
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=divb}
C {devices/lab_pin.sym} 20 170 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {clock driver for the arm and set gates, 1.4/0.15} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M8
L=0.15
W=0.7
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 200 0 0 {name=l29 sig_type=std_logic lab=divb}
C {devices/lab_pin.sym} 620 170 0 1 {name=l30 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {clock driver for the arm and set gates, 0.7/0.15} 660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M9
L=0.15
W=0.6
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l33 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l35 sig_type=std_logic lab=u_p}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {arm stage, pfets have half a period, nfet clears x early in the reset, 0.6/0.15} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M10
L=0.15
W=0.6
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l37 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l38 sig_type=std_logic lab=u_p}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l39 sig_type=std_logic lab=u_x}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {arm stage, pfets have half a period, nfet clears x early in the reset, 0.6/0.15} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M11
L=0.15
W=1.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l41 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l42 sig_type=std_logic lab=u_x}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {arm stage, pfets have half a period, nfet clears x early in the reset, 1.0/0.15} 2460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M12
L=0.15
W=1.5
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l45 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l46 sig_type=std_logic lab=u_y}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l47 sig_type=std_logic lab=u_m}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {sets the state node against its keeper on the clock edge, 1.5/0.15} 3060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13
L=0.15
W=1.5
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=u_x}
C {devices/lab_pin.sym} 20 370 0 1 {name=l50 sig_type=std_logic lab=u_m}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {sets the state node against its keeper on the clock edge, 1.5/0.15} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M14
L=0.15
W=4.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 400 0 0 {name=l53 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 620 370 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 430 0 1 {name=l55 sig_type=std_logic lab=u_y}
C {devices/lab_pin.sym} 620 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {clears the state node against its keeper; sets the reset delay, 4.0/0.15} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M15
L=0.3
W=0.42
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l57 sig_type=std_logic lab=u_t}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l59 sig_type=std_logic lab=u_y}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {weak keeper, holds the state node for whole periods, 0.42/0.3} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M16
L=0.3
W=0.42
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l61 sig_type=std_logic lab=u_t}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l62 sig_type=std_logic lab=u_y}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {weak keeper, holds the state node for whole periods, 0.42/0.3} 1860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M17
L=0.15
W=2.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l65 sig_type=std_logic lab=u_y}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l67 sig_type=std_logic lab=u_t}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {state tap for the keeper and the complement driver, 2.0/0.15} 2460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=M18
L=0.15
W=0.82
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l69 sig_type=std_logic lab=u_y}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l70 sig_type=std_logic lab=u_t}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {state tap nfet, narrow so that upb rises with the falling up, 0.82/0.15} 3060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M19
L=0.15
W=0.6
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 600 0 0 {name=l73 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 570 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {arm stage, pfets have half a period, nfet clears x early in the reset, 0.6/0.15} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M20
L=0.15
W=0.6
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 600 0 0 {name=l77 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 620 570 0 1 {name=l78 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 620 630 0 1 {name=l79 sig_type=std_logic lab=d_x}
C {devices/lab_pin.sym} 620 600 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {arm stage, pfets have half a period, nfet clears x early in the reset, 0.6/0.15} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M21
L=0.15
W=1.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l81 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l82 sig_type=std_logic lab=d_x}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {arm stage, pfets have half a period, nfet clears x early in the reset, 1.0/0.15} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M22
L=0.15
W=1.5
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l85 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l86 sig_type=std_logic lab=d_y}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l87 sig_type=std_logic lab=d_m}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l88 sig_type=std_logic lab=vss}
T {sets the state node against its keeper on the clock edge, 1.5/0.15} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M23
L=0.15
W=1.5
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l89 sig_type=std_logic lab=d_x}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l90 sig_type=std_logic lab=d_m}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {sets the state node against its keeper on the clock edge, 1.5/0.15} 2460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=M24
L=0.15
W=4.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l93 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l95 sig_type=std_logic lab=d_y}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {clears the state node against its keeper; sets the reset delay, 4.0/0.15} 3060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M25
L=0.3
W=0.42
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 800 0 0 {name=l97 sig_type=std_logic lab=d_t}
C {devices/lab_pin.sym} 20 770 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 sig_type=std_logic lab=d_y}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {weak keeper, holds the state node for whole periods, 0.42/0.3} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M26
L=0.3
W=0.42
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 800 0 0 {name=l101 sig_type=std_logic lab=d_t}
C {devices/lab_pin.sym} 620 770 0 1 {name=l102 sig_type=std_logic lab=d_y}
C {devices/lab_pin.sym} 620 830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 800 0 1 {name=l104 sig_type=std_logic lab=vss}
T {weak keeper, holds the state node for whole periods, 0.42/0.3} 660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M27
L=0.15
W=2.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l105 sig_type=std_logic lab=d_y}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l107 sig_type=std_logic lab=d_t}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {state tap for the keeper and the complement driver, 2.0/0.15} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M28
L=0.15
W=1.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l109 sig_type=std_logic lab=d_y}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l110 sig_type=std_logic lab=d_t}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l112 sig_type=std_logic lab=vss}
T {state tap for the keeper and the complement driver, 1.0/0.15} 1860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M29
L=0.15
W=3.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l113 sig_type=std_logic lab=d_y}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l115 sig_type=std_logic lab=rst_p}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {reset OAI21, its wide series pfets set the reset delay, 3.0/0.15} 2460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=M30
L=0.15
W=3.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l117 sig_type=std_logic lab=u_y}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l118 sig_type=std_logic lab=rst_p}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l119 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {reset OAI21, its wide series pfets set the reset delay, 3.0/0.15} 3060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M31
L=0.15
W=0.5
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l121 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 970 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {reset OAI21 enable term, slow input, 0.5/0.15} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M32
L=0.15
W=1.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l125 sig_type=std_logic lab=u_y}
C {devices/lab_pin.sym} 620 970 0 1 {name=l126 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l127 sig_type=std_logic lab=rst_s}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
T {reset OAI21, its wide series pfets set the reset delay, 1.0/0.15} 660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M33
L=0.15
W=1.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l129 sig_type=std_logic lab=d_y}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l130 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l131 sig_type=std_logic lab=rst_s}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l132 sig_type=std_logic lab=vss}
T {reset OAI21, its wide series pfets set the reset delay, 1.0/0.15} 1260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M34
L=0.15
W=1.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l133 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l134 sig_type=std_logic lab=rst_s}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
T {reset OAI21 enable term, slow input, 1.0/0.15} 1860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=M35
L=0.15
W=3.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l137 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l139 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {reset driver for the two clear gates; sets the reset delay, 3.0/0.15} 2460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=M36
L=0.15
W=1.5
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l141 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3020 970 0 1 {name=l142 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 3020 1030 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 1000 0 1 {name=l144 sig_type=std_logic lab=vss}
T {reset driver for the two clear gates; sets the reset delay, 1.5/0.15} 3060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M37
L=0.15
W=3.6
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l145 sig_type=std_logic lab=u_t}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {upb driver pfet, narrower than the up driver so that upb rises with the falling up, 3.6/0.15} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M38
L=0.15
W=1.3
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l149 sig_type=std_logic lab=u_t}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l150 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l152 sig_type=std_logic lab=vss}
T {upb driver nfet, weak so that upb falls with the rising up, which the up switch's channel at v(ctrl) slows, 1.3/0.15} 660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M39
L=0.15
W=0.6
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l154 sig_type=std_logic lab=up_x}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l155 sig_type=std_logic lab=u_y}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l156 sig_type=std_logic lab=vss}
T {pass gate nfet, carries u_y's fall into the wide up driver, delay set against the tap inverter, 0.6/0.15} 1260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M40
L=0.15
W=2.0
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l158 sig_type=std_logic lab=up_x}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l159 sig_type=std_logic lab=u_y}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {pass gate pfet, carries u_y's rise into the wide up driver, delay set against the tap inverter, 2.0/0.15} 1860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=M41
L=0.15
W=9.6
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l161 sig_type=std_logic lab=up_x}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l163 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {up driver pfet, twice the dn driver, so v(ctrl) moves the up edge against upb less, 9.6/0.15} 2460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=M42
L=0.15
W=2.3
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l165 sig_type=std_logic lab=up_x}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l166 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l168 sig_type=std_logic lab=vss}
T {output driver for a pump switch gate, nfet sized to centre the crossing, 2.3/0.15} 3060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M43
L=0.15
W=4.8
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l169 sig_type=std_logic lab=d_t}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l171 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {output driver for a pump switch gate, doubled so the switch's channel charge shifts the edge less with v(ctrl), 4.8/0.15} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=M44
L=0.15
W=2.3
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l173 sig_type=std_logic lab=d_t}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l174 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l176 sig_type=std_logic lab=vss}
T {output driver for a pump switch gate, nfet sized to centre the crossing, 2.3/0.15} 660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M45
L=0.15
W=0.5
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l178 sig_type=std_logic lab=dn_x}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l179 sig_type=std_logic lab=d_y}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l180 sig_type=std_logic lab=vss}
T {pass gate nfet, carries d_y's fall, delay set so that dn rises with the falling dnb, 0.5/0.15} 1260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=M46
L=0.15
W=1.2
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l182 sig_type=std_logic lab=dn_x}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l183 sig_type=std_logic lab=d_y}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {pass gate, always on, delay matched to the tap inverter, 1.2/0.15} 1860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=M47
L=0.15
W=4.8
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l185 sig_type=std_logic lab=dn_x}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l187 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {output driver for a pump switch gate, doubled so the switch's channel charge shifts the edge less with v(ctrl), 4.8/0.15} 2460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1400 0 0 {name=M48
L=0.15
W=2.3
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 1400 0 0 {name=l189 sig_type=std_logic lab=dn_x}
C {devices/lab_pin.sym} 3020 1370 0 1 {name=l190 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 3020 1430 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 1400 0 1 {name=l192 sig_type=std_logic lab=vss}
T {output driver for a pump switch gate, nfet sized to centre the crossing, 2.3/0.15} 3060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M49
L=0.35
W=3
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l217 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {dummy of the pump's lvt up switch on dn, 3.0 wide, not 8, as its channel sits at vdd, not v(ctrl) (width from the detector bench), 3.0/0.35} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=M50
L=0.35
W=3
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l221 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {dummy of the pump's lvt up switch on dnb, 3.0 wide, not 8, as its channel sits at vdd, not v(ctrl) (width from the detector bench), 3.0/0.35} 1260 1590 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 1900 0 0 {name=Cw1 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 0 1890 0 1 {name=l193 sig_type=std_logic lab=refb}
T {local wire, about 10 um} 40 1890 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 1900 0 0 {name=Cw2 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 600 1890 0 1 {name=l194 sig_type=std_logic lab=ckr}
T {wire across the cell, about 20 um} 640 1890 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 1900 0 0 {name=Cw3 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 1200 1890 0 1 {name=l195 sig_type=std_logic lab=divb}
T {local wire, about 10 um} 1240 1890 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 1900 0 0 {name=Cw4 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 1800 1890 0 1 {name=l196 sig_type=std_logic lab=ckd}
T {wire across the cell, about 20 um} 1840 1890 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2400 1900 0 0 {name=Cw5 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 2400 1890 0 1 {name=l197 sig_type=std_logic lab=u_t}
T {local wire, about 10 um} 2440 1890 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 3000 1900 0 0 {name=Cw6 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 3000 1890 0 1 {name=l198 sig_type=std_logic lab=u_x}
T {local wire, about 10 um} 3040 1890 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 2100 0 0 {name=Cw7 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 0 2090 0 1 {name=l199 sig_type=std_logic lab=u_y}
T {local wire, about 10 um} 40 2090 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 2100 0 0 {name=Cw8 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 600 2090 0 1 {name=l200 sig_type=std_logic lab=d_t}
T {local wire, about 10 um} 640 2090 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 2100 0 0 {name=Cw9 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 1200 2090 0 1 {name=l201 sig_type=std_logic lab=d_x}
T {local wire, about 10 um} 1240 2090 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 2100 0 0 {name=Cw10 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 1800 2090 0 1 {name=l202 sig_type=std_logic lab=d_y}
T {local wire, about 10 um} 1840 2090 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2400 2100 0 0 {name=Cw11 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 2400 2090 0 1 {name=l203 sig_type=std_logic lab=rst}
T {wire across the cell, about 20 um} 2440 2090 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 3000 2100 0 0 {name=Cw12 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 3000 2090 0 1 {name=l204 sig_type=std_logic lab=rstb}
T {wire across the cell, about 20 um} 3040 2090 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 2300 0 0 {name=Cw13 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 0 2290 0 1 {name=l205 sig_type=std_logic lab=upb}
T {output wire to the pump, about 20 um} 40 2290 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 2300 0 0 {name=Cw14 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 600 2290 0 1 {name=l206 sig_type=std_logic lab=up_x}
T {local wire, about 10 um} 640 2290 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 2300 0 0 {name=Cw15 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 1200 2290 0 1 {name=l207 sig_type=std_logic lab=up}
T {output wire to the pump, about 20 um} 1240 2290 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 2300 0 0 {name=Cw16 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 1800 2290 0 1 {name=l208 sig_type=std_logic lab=dnb}
T {output wire to the pump, about 20 um} 1840 2290 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2400 2300 0 0 {name=Cw17 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 2400 2290 0 1 {name=l209 sig_type=std_logic lab=dn_x}
T {local wire, about 10 um} 2440 2290 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 3000 2300 0 0 {name=Cw18 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 3000 2290 0 1 {name=l210 sig_type=std_logic lab=dn}
T {output wire to the pump, about 20 um} 3040 2290 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 2500 0 0 {name=Cw19 gnd=vss value=0.5f m=1}
C {devices/lab_pin.sym} 0 2490 0 1 {name=l211 sig_type=std_logic lab=u_p}
T {series-stack node, shared diffusion and a short strap} 40 2490 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 2500 0 0 {name=Cw20 gnd=vss value=0.5f m=1}
C {devices/lab_pin.sym} 600 2490 0 1 {name=l212 sig_type=std_logic lab=u_m}
T {series-stack node, shared diffusion and a short strap} 640 2490 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 2500 0 0 {name=Cw21 gnd=vss value=0.5f m=1}
C {devices/lab_pin.sym} 1200 2490 0 1 {name=l213 sig_type=std_logic lab=d_p}
T {series-stack node, shared diffusion and a short strap} 1240 2490 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 2500 0 0 {name=Cw22 gnd=vss value=0.5f m=1}
C {devices/lab_pin.sym} 1800 2490 0 1 {name=l214 sig_type=std_logic lab=d_m}
T {series-stack node, shared diffusion and a short strap} 1840 2490 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2400 2500 0 0 {name=Cw23 gnd=vss value=0.5f m=1}
C {devices/lab_pin.sym} 2400 2490 0 1 {name=l215 sig_type=std_logic lab=rst_p}
T {series-stack node, shared diffusion and a short strap} 2440 2490 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 3000 2500 0 0 {name=Cw24 gnd=vss value=0.5f m=1}
C {devices/lab_pin.sym} 3000 2490 0 1 {name=l216 sig_type=std_logic lab=rst_s}
T {series-stack node, shared diffusion and a short strap} 3040 2490 0 0 0.2 0.2 {}
