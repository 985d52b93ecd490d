v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=mid}
T {main pull-up, P/N 2.4 centres the threshold} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 340 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {main pull-down, passes the clock at any vc} 260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPH L=0.15 W=4 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 660 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 660 30 0 1 {name=l12 sig_type=std_logic lab=mid}
T {helper pull-up, 2x MP1 for reach past 47% at ff_cold} 580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPC L=0.15 W=8 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 0 0 0 {name=l13 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 980 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 30 0 1 {name=l16 sig_type=std_logic lab=pc}
T {weights MPH, 2x so vc sets its share} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNH L=0.15 W=1.68 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l17 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l20 sig_type=std_logic lab=nc}
T {helper pull-down, 2x MN1} 1220 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNC L=0.15 W=3.36 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l21 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l24 sig_type=std_logic lab=vss}
T {weights MNH, 2x so vc sets its share} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M3 L=0.15 W=4.4 nf=2 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l25 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l28 sig_type=std_logic lab=vss}
T {edges under 90 ps into 58 fF at ss_hot} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M4 L=0.15 W=11 nf=2 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l29 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l32 sig_type=std_logic lab=out}
T {P/N 2.5 for equal edges} 2180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 260 0 0 {name=RS1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 290 0 1 {name=l34 sig_type=std_logic lab=av1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l35 sig_type=std_logic lab=vss}
T {about 11 kohm, first averaging section} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 260 0 0 {name=CS1 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l36 sig_type=std_logic lab=av1}
C {devices/lab_pin.sym} 320 290 0 1 {name=l37 sig_type=std_logic lab=vss}
T {about 43 fF, 0.5 ns with RS1} 260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 260 0 0 {name=RS2 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 230 0 1 {name=l38 sig_type=std_logic lab=av1}
C {devices/lab_pin.sym} 640 290 0 1 {name=l39 sig_type=std_logic lab=avg}
C {devices/lab_pin.sym} 620 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {second section, cuts the ripple on avg} 580 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 260 0 0 {name=CS2 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 230 0 1 {name=l41 sig_type=std_logic lab=avg}
C {devices/lab_pin.sym} 960 290 0 1 {name=l42 sig_type=std_logic lab=vss}
T {as CS1} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 260 0 0 {name=RT L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l44 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l45 sig_type=std_logic lab=vss}
T {equal halves set vdd/2} 1220 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 260 0 0 {name=RB L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l46 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {equal halves set vdd/2} 1540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 260 0 0 {name=CR model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l49 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l50 sig_type=std_logic lab=vss}
T {holds vref against kicks from M5} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 260 0 0 {name=M5 L=1 W=8 nf=2 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l51 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2260 260 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l53 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 2260 290 0 1 {name=l54 sig_type=std_logic lab=tail}
T {long and wide for a small offset} 2180 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M6 L=1 W=8 nf=2 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 520 0 0 {name=l55 sig_type=std_logic lab=avg}
C {devices/lab_pin.sym} 20 520 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 490 0 1 {name=l57 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 550 0 1 {name=l58 sig_type=std_logic lab=tail}
T {long and wide for a small offset} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 520 0 0 {name=M8 L=2 W=4 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 520 0 0 {name=l59 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 340 520 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 490 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 550 0 1 {name=l62 sig_type=std_logic lab=dd}
T {mirror, long for gain} 260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=M9 L=2 W=4 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 0 {name=l63 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 660 520 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 490 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 550 0 1 {name=l66 sig_type=std_logic lab=vc}
T {mirror, long for gain} 580 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=M7 L=2 W=4 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 520 0 0 {name=l67 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 980 520 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 490 0 1 {name=l69 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 550 0 1 {name=l70 sig_type=std_logic lab=vss}
T {tail, a current source so ripple does not rectify} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=M10 L=2 W=4 nf=1 mult=1 m=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l71 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l73 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l74 sig_type=std_logic lab=vss}
T {tail mirror diode} 1220 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 520 0 0 {name=RNB L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 490 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 550 0 1 {name=l76 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l77 sig_type=std_logic lab=vss}
T {about 40 uA into M10} 1540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 520 0 0 {name=CV model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 490 0 1 {name=l78 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l79 sig_type=std_logic lab=vss}
T {about 250 fF, the loop's dominant pole} 1860 580 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 780 0 0 {name=C1 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l80 sig_type=std_logic lab=mid}
T {estimated wire, short link between stages} -60 840 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 780 0 0 {name=C2 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 320 770 0 1 {name=l81 sig_type=std_logic lab=in}
T {estimated wire, input pin stub} 260 840 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 640 780 0 0 {name=C3 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 640 770 0 1 {name=l82 sig_type=std_logic lab=out}
T {estimated wire, output route to the serializer pin} 580 840 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 960 780 0 0 {name=C4 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 960 770 0 1 {name=l83 sig_type=std_logic lab=avg}
T {estimated wire, averaging filter to amplifier} 900 840 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 780 0 0 {name=C5 gnd=vss value=3f m=1}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l84 sig_type=std_logic lab=vc}
T {estimated wire, vc to both weighting gates} 1220 840 0 0 0.2 0.2 {}
