v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vreg}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vctrl}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=band0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=band1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=band2}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP L=0.15 W=0.84 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=enb}
T {enable inverter, minimum size} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 340 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter, minimum size} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MBP0 L=0.15 W=1.0 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 660 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 30 0 1 {name=l12 sig_type=std_logic lab=bandb0}
T {inverts band bit, drives 3 switch gates} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MBN0 L=0.15 W=0.5 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 0 0 0 {name=l13 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 980 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=bandb0}
C {devices/lab_pin.sym} 980 30 0 1 {name=l16 sig_type=std_logic lab=vss}
T {inverts band bit, drives 3 switch gates} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MBP1 L=0.15 W=1.0 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l17 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l20 sig_type=std_logic lab=bandb1}
T {inverts band bit, drives 3 switch gates} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MBN1 L=0.15 W=0.5 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l21 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 sig_type=std_logic lab=bandb1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l24 sig_type=std_logic lab=vss}
T {inverts band bit, drives 3 switch gates} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MBP2 L=0.15 W=1.0 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l25 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l28 sig_type=std_logic lab=bandb2}
T {inverts band bit, drives 3 switch gates} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MBN2 L=0.15 W=0.5 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l29 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l31 sig_type=std_logic lab=bandb2}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l32 sig_type=std_logic lab=vss}
T {inverts band bit, drives 3 switch gates} 2180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 260 0 0 {name=MC L=0.9 W=3.7 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l33 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 260 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 290 0 1 {name=l36 sig_type=std_logic lab=foot}
T {native, near-linear V to I from 0.4 V, L 0.9 for flicker} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 260 0 0 {name=RFX L=12.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 230 0 1 {name=l37 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 290 0 1 {name=l38 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 300 260 0 0 {name=l39 sig_type=std_logic lab=vss}
T {3.0 kohm fixed share, less corner spread than a fet} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 260 0 0 {name=MCX L=0.5 W=2.5 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3500 260 0 0 {name=l40 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 3540 260 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3540 230 0 1 {name=l42 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3540 290 0 1 {name=l43 sig_type=std_logic lab=foot}
T {lvt square law offsets ring compression at high v(ctrl)} 3460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MFT L=0.15 W=10 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 260 0 0 {name=l44 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 660 260 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 230 0 1 {name=l46 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 660 290 0 1 {name=l47 sig_type=std_logic lab=vss}
T {enable switch, wide so its drop is small} 580 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 260 0 0 {name=MPD L=0.35 W=60 nf=4 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 260 0 0 {name=l48 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 980 260 0 1 {name=l49 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 980 230 0 1 {name=l50 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 980 290 0 1 {name=l51 sig_type=std_logic lab=pbias}
T {wide diode keeps MC drain up, 1:3.36 to a stage} 900 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 260 0 0 {name=MPU L=0.15 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l52 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l53 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l54 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l55 sig_type=std_logic lab=pbias}
T {pulls pbias to vreg when disabled, minimum} 1220 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 260 0 0 {name=MPM L=0.35 W=60 nf=4 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l56 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l57 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l58 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l59 sig_type=std_logic lab=nbias}
T {copies the control current into nbias, 1:1} 1540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 260 0 0 {name=MND L=0.3 W=30 nf=2 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1940 260 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l62 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1940 290 0 1 {name=l63 sig_type=std_logic lab=vss}
T {nbias diode, 1:3.36 to a stage} 1860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 260 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l64 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2260 260 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l66 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2260 290 0 1 {name=l67 sig_type=std_logic lab=vss}
T {pulls nbias low when disabled, minimum} 2180 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 260 0 0 {name=MST L=0.15 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 260 0 0 {name=l68 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3220 260 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l70 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3220 290 0 1 {name=l71 sig_type=std_logic lab=vss}
T {parks n1 low when disabled so start-up is defined} 3140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 260 0 0 {name=CBP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2560 230 0 1 {name=l72 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2560 290 0 1 {name=l73 sig_type=std_logic lab=pbias}
T {about 80 fF, filters ring kicks on pbias} 2500 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 260 0 0 {name=CBN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 230 0 1 {name=l74 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2880 290 0 1 {name=l75 sig_type=std_logic lab=vss}
T {about 80 fF, filters ring kicks on nbias} 2820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPS1 L=0.35 W=201.6 nf=7 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 520 0 0 {name=l76 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 520 0 1 {name=l77 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 20 490 0 1 {name=l78 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 20 550 0 1 {name=l79 sig_type=std_logic lab=ps1}
T {lvt, 5.6x the inverter: starves lightly at 1.35 V} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 520 0 0 {name=MPI1 L=0.35 W=36 nf=3 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 520 0 0 {name=l80 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 340 520 0 1 {name=l81 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 340 490 0 1 {name=l82 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 340 550 0 1 {name=l83 sig_type=std_logic lab=n1}
T {lvt at its minimum L: 1.35 V leaves no overdrive for std Vt} 260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 520 0 0 {name=MNI1 L=0.3 W=18 nf=2 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 0 {name=l84 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 660 520 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 490 0 1 {name=l86 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 660 550 0 1 {name=l87 sig_type=std_logic lab=ns1}
T {lvt, twice minimum L for flicker} 580 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 520 0 0 {name=MNS1 L=0.3 W=100.8 nf=4 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 520 0 0 {name=l88 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 980 520 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 490 0 1 {name=l90 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 980 550 0 1 {name=l91 sig_type=std_logic lab=vss}
T {lvt, 5.6x the inverter: starves lightly at 1.35 V} 900 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 520 0 0 {name=CB10 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l92 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l93 sig_type=std_logic lab=bb10}
T {1 x 23 fF unit, sized on the extracted ring} 1220 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MSW10 L=0.15 W=1.5 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l94 sig_type=std_logic lab=bandb0}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l96 sig_type=std_logic lab=bb10}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l97 sig_type=std_logic lab=vss}
T {width scales with the cap, same Ron C on every bit} 1540 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=MKN10 L=4 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l98 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1940 520 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 490 0 1 {name=l100 sig_type=std_logic lab=bb10}
C {devices/lab_pin.sym} 1940 550 0 1 {name=l101 sig_type=std_logic lab=vmid}
T {long keeper holds an open plate at 0.6 vreg, no p+ on the plate} 1860 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 520 0 0 {name=CB11 model=cap_mim_m3_1 W=3.2 L=3.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2240 490 0 1 {name=l102 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2240 550 0 1 {name=l103 sig_type=std_logic lab=bb11}
T {2 x 23 fF unit, sized on the extracted ring} 2180 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 520 0 0 {name=MSW11 L=0.15 W=3 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 520 0 0 {name=l104 sig_type=std_logic lab=bandb1}
C {devices/lab_pin.sym} 2580 520 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 490 0 1 {name=l106 sig_type=std_logic lab=bb11}
C {devices/lab_pin.sym} 2580 550 0 1 {name=l107 sig_type=std_logic lab=vss}
T {width scales with the cap, same Ron C on every bit} 2500 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 520 0 0 {name=MKN11 L=4 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 520 0 0 {name=l108 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 2900 520 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 490 0 1 {name=l110 sig_type=std_logic lab=bb11}
C {devices/lab_pin.sym} 2900 550 0 1 {name=l111 sig_type=std_logic lab=vmid}
T {long keeper holds an open plate at 0.6 vreg, no p+ on the plate} 2820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 520 0 0 {name=CB12 model=cap_mim_m3_1 W=3.2 L=3.2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3200 490 0 1 {name=l112 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3200 550 0 1 {name=l113 sig_type=std_logic lab=bb12}
T {4 x 23 fF unit, sized on the extracted ring} 3140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 520 0 0 {name=MSW12 L=0.15 W=6 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 520 0 0 {name=l114 sig_type=std_logic lab=bandb2}
C {devices/lab_pin.sym} 3540 520 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3540 490 0 1 {name=l116 sig_type=std_logic lab=bb12}
C {devices/lab_pin.sym} 3540 550 0 1 {name=l117 sig_type=std_logic lab=vss}
T {width scales with the cap, same Ron C on every bit} 3460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 520 0 0 {name=MKN12 L=4 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 520 0 0 {name=l118 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 3860 520 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3860 490 0 1 {name=l120 sig_type=std_logic lab=bb12}
C {devices/lab_pin.sym} 3860 550 0 1 {name=l121 sig_type=std_logic lab=vmid}
T {long keeper holds an open plate at 0.6 vreg, no p+ on the plate} 3780 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MPS2 L=0.35 W=201.6 nf=7 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 780 0 0 {name=l122 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 780 0 1 {name=l123 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 20 750 0 1 {name=l124 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 20 810 0 1 {name=l125 sig_type=std_logic lab=ps2}
T {lvt, 5.6x the inverter: starves lightly at 1.35 V} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 780 0 0 {name=MPI2 L=0.35 W=36 nf=3 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 780 0 0 {name=l126 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 340 780 0 1 {name=l127 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 340 750 0 1 {name=l128 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 340 810 0 1 {name=l129 sig_type=std_logic lab=n2}
T {lvt at its minimum L: 1.35 V leaves no overdrive for std Vt} 260 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 780 0 0 {name=MNI2 L=0.3 W=18 nf=2 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 780 0 0 {name=l130 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 660 780 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 750 0 1 {name=l132 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 660 810 0 1 {name=l133 sig_type=std_logic lab=ns2}
T {lvt, twice minimum L for flicker} 580 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 780 0 0 {name=MNS2 L=0.3 W=100.8 nf=4 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 780 0 0 {name=l134 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 980 780 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 750 0 1 {name=l136 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 980 810 0 1 {name=l137 sig_type=std_logic lab=vss}
T {lvt, 5.6x the inverter: starves lightly at 1.35 V} 900 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 780 0 0 {name=CB20 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l138 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l139 sig_type=std_logic lab=bb20}
T {1 x 23 fF unit, sized on the extracted ring} 1220 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=MSW20 L=0.15 W=1.5 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l140 sig_type=std_logic lab=bandb0}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l142 sig_type=std_logic lab=bb20}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l143 sig_type=std_logic lab=vss}
T {width scales with the cap, same Ron C on every bit} 1540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 780 0 0 {name=MKN20 L=4 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l144 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1940 780 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 750 0 1 {name=l146 sig_type=std_logic lab=bb20}
C {devices/lab_pin.sym} 1940 810 0 1 {name=l147 sig_type=std_logic lab=vmid}
T {long keeper holds an open plate at 0.6 vreg, no p+ on the plate} 1860 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 780 0 0 {name=CB21 model=cap_mim_m3_1 W=3.2 L=3.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2240 750 0 1 {name=l148 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2240 810 0 1 {name=l149 sig_type=std_logic lab=bb21}
T {2 x 23 fF unit, sized on the extracted ring} 2180 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 780 0 0 {name=MSW21 L=0.15 W=3 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 780 0 0 {name=l150 sig_type=std_logic lab=bandb1}
C {devices/lab_pin.sym} 2580 780 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 750 0 1 {name=l152 sig_type=std_logic lab=bb21}
C {devices/lab_pin.sym} 2580 810 0 1 {name=l153 sig_type=std_logic lab=vss}
T {width scales with the cap, same Ron C on every bit} 2500 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 780 0 0 {name=MKN21 L=4 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 780 0 0 {name=l154 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 2900 780 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 750 0 1 {name=l156 sig_type=std_logic lab=bb21}
C {devices/lab_pin.sym} 2900 810 0 1 {name=l157 sig_type=std_logic lab=vmid}
T {long keeper holds an open plate at 0.6 vreg, no p+ on the plate} 2820 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 780 0 0 {name=CB22 model=cap_mim_m3_1 W=3.2 L=3.2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3200 750 0 1 {name=l158 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3200 810 0 1 {name=l159 sig_type=std_logic lab=bb22}
T {4 x 23 fF unit, sized on the extracted ring} 3140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 780 0 0 {name=MSW22 L=0.15 W=6 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 780 0 0 {name=l160 sig_type=std_logic lab=bandb2}
C {devices/lab_pin.sym} 3540 780 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3540 750 0 1 {name=l162 sig_type=std_logic lab=bb22}
C {devices/lab_pin.sym} 3540 810 0 1 {name=l163 sig_type=std_logic lab=vss}
T {width scales with the cap, same Ron C on every bit} 3460 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 780 0 0 {name=MKN22 L=4 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 780 0 0 {name=l164 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 3860 780 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3860 750 0 1 {name=l166 sig_type=std_logic lab=bb22}
C {devices/lab_pin.sym} 3860 810 0 1 {name=l167 sig_type=std_logic lab=vmid}
T {long keeper holds an open plate at 0.6 vreg, no p+ on the plate} 3780 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MPS3 L=0.35 W=201.6 nf=7 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l168 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l169 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l170 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l171 sig_type=std_logic lab=ps3}
T {lvt, 5.6x the inverter: starves lightly at 1.35 V} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1040 0 0 {name=MPI3 L=0.35 W=36 nf=3 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l172 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 340 1040 0 1 {name=l173 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l174 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l175 sig_type=std_logic lab=n3}
T {lvt at its minimum L: 1.35 V leaves no overdrive for std Vt} 260 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1040 0 0 {name=MNI3 L=0.3 W=18 nf=2 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l176 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 660 1040 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l178 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l179 sig_type=std_logic lab=ns3}
T {lvt, twice minimum L for flicker} 580 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1040 0 0 {name=MNS3 L=0.3 W=100.8 nf=4 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l180 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 980 1040 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l182 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l183 sig_type=std_logic lab=vss}
T {lvt, 5.6x the inverter: starves lightly at 1.35 V} 900 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1040 0 0 {name=CB30 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l184 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l185 sig_type=std_logic lab=bb30}
T {1 x 23 fF unit, sized on the extracted ring} 1220 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1040 0 0 {name=MSW30 L=0.15 W=1.5 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l186 sig_type=std_logic lab=bandb0}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l188 sig_type=std_logic lab=bb30}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l189 sig_type=std_logic lab=vss}
T {width scales with the cap, same Ron C on every bit} 1540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1040 0 0 {name=MKN30 L=4 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1040 0 0 {name=l190 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1940 1040 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 1010 0 1 {name=l192 sig_type=std_logic lab=bb30}
C {devices/lab_pin.sym} 1940 1070 0 1 {name=l193 sig_type=std_logic lab=vmid}
T {long keeper holds an open plate at 0.6 vreg, no p+ on the plate} 1860 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1040 0 0 {name=CB31 model=cap_mim_m3_1 W=3.2 L=3.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1010 0 1 {name=l194 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2240 1070 0 1 {name=l195 sig_type=std_logic lab=bb31}
T {2 x 23 fF unit, sized on the extracted ring} 2180 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1040 0 0 {name=MSW31 L=0.15 W=3 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1040 0 0 {name=l196 sig_type=std_logic lab=bandb1}
C {devices/lab_pin.sym} 2580 1040 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 1010 0 1 {name=l198 sig_type=std_logic lab=bb31}
C {devices/lab_pin.sym} 2580 1070 0 1 {name=l199 sig_type=std_logic lab=vss}
T {width scales with the cap, same Ron C on every bit} 2500 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1040 0 0 {name=MKN31 L=4 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 1040 0 0 {name=l200 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 2900 1040 0 1 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 1010 0 1 {name=l202 sig_type=std_logic lab=bb31}
C {devices/lab_pin.sym} 2900 1070 0 1 {name=l203 sig_type=std_logic lab=vmid}
T {long keeper holds an open plate at 0.6 vreg, no p+ on the plate} 2820 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1040 0 0 {name=CB32 model=cap_mim_m3_1 W=3.2 L=3.2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3200 1010 0 1 {name=l204 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 3200 1070 0 1 {name=l205 sig_type=std_logic lab=bb32}
T {4 x 23 fF unit, sized on the extracted ring} 3140 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 1040 0 0 {name=MSW32 L=0.15 W=6 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 1040 0 0 {name=l206 sig_type=std_logic lab=bandb2}
C {devices/lab_pin.sym} 3540 1040 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3540 1010 0 1 {name=l208 sig_type=std_logic lab=bb32}
C {devices/lab_pin.sym} 3540 1070 0 1 {name=l209 sig_type=std_logic lab=vss}
T {width scales with the cap, same Ron C on every bit} 3460 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1040 0 0 {name=MKN32 L=4 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 1040 0 0 {name=l210 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 3860 1040 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3860 1010 0 1 {name=l212 sig_type=std_logic lab=bb32}
C {devices/lab_pin.sym} 3860 1070 0 1 {name=l213 sig_type=std_logic lab=vmid}
T {long keeper holds an open plate at 0.6 vreg, no p+ on the plate} 3780 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CC model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l214 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l215 sig_type=std_logic lab=rx}
T {about 35 fF, 5x the restorer input load} -60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 1300 0 0 {name=RF L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l216 sig_type=std_logic lab=ry}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l217 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l218 sig_type=std_logic lab=vss}
T {about 21 kohm self bias, high-pass near 0.18 GHz} 260 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1300 0 0 {name=MRH L=0.15 W=8 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l219 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l222 sig_type=std_logic lab=rh}
T {enable header, 4x MRP so it drops little} 580 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1300 0 0 {name=MRP L=0.15 W=3 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l223 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l225 sig_type=std_logic lab=rh}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l226 sig_type=std_logic lab=ry}
T {restorer, 3:1 puts its trip point at the next stage} 900 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1300 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l227 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l229 sig_type=std_logic lab=ry}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l230 sig_type=std_logic lab=vss}
T {restorer, trip point near vdd/2} 1220 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MRD L=0.15 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l231 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l233 sig_type=std_logic lab=ry}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l234 sig_type=std_logic lab=vss}
T {parks ry low when disabled, minimum} 1540 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1300 0 0 {name=MMP L=0.15 W=3 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l235 sig_type=std_logic lab=ry}
C {devices/lab_pin.sym} 1940 1300 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 1270 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 1330 0 1 {name=l238 sig_type=std_logic lab=rz}
T {squares ry, taper of about 3} 1860 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1300 0 0 {name=MMN L=0.15 W=1.5 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l239 sig_type=std_logic lab=ry}
C {devices/lab_pin.sym} 2260 1300 0 1 {name=l240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 1270 0 1 {name=l241 sig_type=std_logic lab=rz}
C {devices/lab_pin.sym} 2260 1330 0 1 {name=l242 sig_type=std_logic lab=vss}
T {squares ry, taper of about 3} 2180 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1300 0 0 {name=MOP L=0.15 W=8 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1300 0 0 {name=l243 sig_type=std_logic lab=rz}
C {devices/lab_pin.sym} 2580 1300 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 1270 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 1330 0 1 {name=l246 sig_type=std_logic lab=out}
T {drives about 40 fF} 2500 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1300 0 0 {name=MON L=0.15 W=4 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 1300 0 0 {name=l247 sig_type=std_logic lab=rz}
C {devices/lab_pin.sym} 2900 1300 0 1 {name=l248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 1270 0 1 {name=l249 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2900 1330 0 1 {name=l250 sig_type=std_logic lab=vss}
T {drives about 40 fF} 2820 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3840 260 0 0 {name=RM1 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3840 230 0 1 {name=l281 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 3840 290 0 1 {name=l282 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 3820 260 0 0 {name=l283 sig_type=std_logic lab=vss}
T {about 85 kohm: open plates at 0.6 vreg, clear of vss, 6 uA} 3780 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4160 260 0 0 {name=RM2 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4160 230 0 1 {name=l284 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 4160 290 0 1 {name=l285 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4140 260 0 0 {name=l286 sig_type=std_logic lab=vss}
T {about 125 kohm, lower leg of the plate divider} 4100 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4480 260 0 0 {name=CM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4480 230 0 1 {name=l287 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 4480 290 0 1 {name=l288 sig_type=std_logic lab=vss}
T {about 0.2 pF, soaks the keepers' ring-rate current} 4420 310 0 0 0.2 0.2 {}
