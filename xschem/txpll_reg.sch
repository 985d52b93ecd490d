v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=ib}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=ib}
T {diode for the 10 uA from ib} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=2 W=4 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l8 sig_type=std_logic lab=nt}
T {1:1 copy into the NMOS diode} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.5 W=4 nf=2 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 620 30 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail diode, 10 uA in two 2 um fingers, low Vdsat} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.5 W=64 nf=32 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 30 0 1 {name=l16 sig_type=std_logic lab=vss}
T {tail, 16 x 10 uA at half the density: saturated at ss_hot} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 L=0.5 W=40 nf=4 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l20 sig_type=std_logic lab=tail}
T {lvt for tail headroom, wide for gm} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M6 L=0.5 W=40 nf=4 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l24 sig_type=std_logic lab=tail}
T {lvt for tail headroom, wide for gm} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7 L=0.5 W=8 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l25 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 260 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l28 sig_type=std_logic lab=mirror}
T {load on vdd, gate tracks ripple} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M8 L=0.5 W=8 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 260 0 0 {name=l29 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 320 260 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 290 0 1 {name=l32 sig_type=std_logic lab=gate}
T {load on vdd, gate tracks ripple} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=M9 L=1 W=2000 nf=100 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 260 0 0 {name=l33 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 260 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 290 0 1 {name=l36 sig_type=std_logic lab=vreg}
T {3 mA at Vsd 0.31 V at ss, L = 1 for ro} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 260 0 0 {name=l37 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 260 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 290 0 1 {name=l40 sig_type=std_logic lab=enb}
T {enable inverter} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l43 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l44 sig_type=std_logic lab=vss}
T {enable inverter} 1140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l45 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l48 sig_type=std_logic lab=gate}
T {off: pass gate to vdd} 1440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 520 0 0 {name=l49 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 520 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 490 0 1 {name=l51 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 20 550 0 1 {name=l52 sig_type=std_logic lab=vss}
T {off: tail gate to vss} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 520 0 0 {name=l53 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 520 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 490 0 1 {name=l55 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 320 550 0 1 {name=l56 sig_type=std_logic lab=vss}
T {off: drains vreg in about 0.1 us} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 520 0 0 {name=R1 L=7.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 490 0 1 {name=l57 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 600 550 0 1 {name=l58 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 520 0 0 {name=l59 sig_type=std_logic lab=vss}
T {7.5 k unit, 20 uA divider} 540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 520 0 0 {name=R2 L=7.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 490 0 1 {name=l60 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 900 550 0 1 {name=l61 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 880 520 0 0 {name=l62 sig_type=std_logic lab=vss}
T {7.5 k unit, 20 uA divider} 840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 520 0 0 {name=R3 L=7.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 490 0 1 {name=l63 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l64 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l65 sig_type=std_logic lab=vss}
T {7.5 k unit, 20 uA divider} 1140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 520 0 0 {name=R4 L=7.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l66 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l67 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l68 sig_type=std_logic lab=vss}
T {7.5 k unit, 20 uA divider} 1440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 780 0 0 {name=R5 L=7.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 750 0 1 {name=l69 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 0 810 0 1 {name=l70 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} -20 780 0 0 {name=l71 sig_type=std_logic lab=vss}
T {7.5 k unit, 20 uA divider} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 780 0 0 {name=R6 L=7.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 750 0 1 {name=l72 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 300 810 0 1 {name=l73 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 280 780 0 0 {name=l74 sig_type=std_logic lab=vss}
T {7.5 k unit, 20 uA divider} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 780 0 0 {name=R7 L=7.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 750 0 1 {name=l75 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 600 810 0 1 {name=l76 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 580 780 0 0 {name=l77 sig_type=std_logic lab=vss}
T {7.5 k unit, 20 uA divider} 540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 780 0 0 {name=R8 L=7.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 750 0 1 {name=l78 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 900 810 0 1 {name=l79 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 880 780 0 0 {name=l80 sig_type=std_logic lab=vss}
T {7.5 k unit, 20 uA divider} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 780 0 0 {name=R9 L=7.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l81 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l83 sig_type=std_logic lab=vss}
T {7.5 k unit, 20 uA divider} 1140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 780 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l84 sig_type=std_logic lab=damp}
C {devices/lab_pin.sym} 1500 810 0 1 {name=l85 sig_type=std_logic lab=vss}
T {12 x 1.8 pF MIM, damped by R10} 1440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1040 0 0 {name=R10 L=7.8 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l86 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l87 sig_type=std_logic lab=damp}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l88 sig_type=std_logic lab=vss}
T {series zero for phase margin} -60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1040 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l89 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l90 sig_type=std_logic lab=vss}
T {4 x 1.8 pF MIM, ring switching current} 240 1100 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 1040 0 0 {name=C3 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l91 sig_type=std_logic lab=nt}
T {estimated wire, local to the tail mirror} 540 1100 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 900 1040 0 0 {name=C4 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 900 1030 0 1 {name=l92 sig_type=std_logic lab=tail}
T {estimated wire, local to the input pair} 840 1100 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 1040 0 0 {name=C5 gnd=vss value=3f m=1}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l93 sig_type=std_logic lab=mirror}
T {estimated wire, across the load pair, 20 um} 1140 1100 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1500 1040 0 0 {name=C6 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l94 sig_type=std_logic lab=gate}
T {estimated wire, strap along the pass device, 200 um} 1440 1100 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 1300 0 0 {name=C7 gnd=vss value=3f m=1}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l95 sig_type=std_logic lab=fb}
T {estimated wire, divider tap to M5, 20 um} -60 1360 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 300 1300 0 0 {name=C8 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 300 1290 0 1 {name=l96 sig_type=std_logic lab=enb}
T {estimated wire, to three switches, 20 um} 240 1360 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 1300 0 0 {name=C9 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 600 1290 0 1 {name=l97 sig_type=std_logic lab=vreg}
T {estimated wire, strap over pass, caps and ring feed} 540 1360 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 900 1300 0 0 {name=C10 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 900 1290 0 1 {name=l98 sig_type=std_logic lab=damp}
T {estimated wire, strap along C1, 50 um} 840 1360 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 1300 0 0 {name=C11 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1200 1290 0 1 {name=l99 sig_type=std_logic lab=ib}
T {estimated wire, route from the bias, 100 um} 1140 1360 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1500 1300 0 0 {name=C12 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 1500 1290 0 1 {name=l100 sig_type=std_logic lab=d1}
T {estimated wire, link between divider units} 1440 1360 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 1560 0 0 {name=C13 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 0 1550 0 1 {name=l101 sig_type=std_logic lab=d2}
T {estimated wire, link between divider units} -60 1620 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 300 1560 0 0 {name=C14 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 300 1550 0 1 {name=l102 sig_type=std_logic lab=d3}
T {estimated wire, link between divider units} 240 1620 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 1560 0 0 {name=C15 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 600 1550 0 1 {name=l103 sig_type=std_logic lab=d5}
T {estimated wire, link between divider units} 540 1620 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 900 1560 0 0 {name=C16 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 900 1550 0 1 {name=l104 sig_type=std_logic lab=d6}
T {estimated wire, link between divider units} 840 1620 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 1560 0 0 {name=C17 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 1200 1550 0 1 {name=l105 sig_type=std_logic lab=d7}
T {estimated wire, link between divider units} 1140 1620 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1500 1560 0 0 {name=C18 gnd=vss value=1f m=1}
C {devices/lab_pin.sym} 1500 1550 0 1 {name=l106 sig_type=std_logic lab=d8}
T {estimated wire, link between divider units} 1440 1620 0 0 0.2 0.2 {}
T {The pass gate follows vdd through the PMOS load mirror and the large Cgs of M9, so ripple on vdd leaves Vsg nearly unchanged.} -200 1880 0 0 0.3 0.3 {}
T {R10 puts a zero near 15 MHz in the output impedance, which keeps the phase margin with the fast amplifier.} -200 1910 0 0 0.3 0.3 {}
T {C2 stays undamped to carry the ring switching current at 1 GHz.} -200 1940 0 0 0.3 0.3 {}
