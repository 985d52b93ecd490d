* trueprime-txpll analog core

.subckt txpll_core vdd vss ref en band0 band1 band2 icp0 icp1 icp2 icp3 icp4 icp5 icp6
+ cal0 cal1 r0 r1 r2 r3 clk_out pre_clk div_clk

* bias and ring supply
xbias vdd vss en vref ib_cp ib_amp ib_reg txpll_bias
xreg vdd vss en vref ib_reg vreg txpll_reg

* detector, pump and filter
xpfd vdd vss ref div_clk en up upb dn dnb txpll_pfd
xcp vdd vss en up upb dn dnb vref ib_cp ib_amp icp0 icp1 icp2 icp3 icp4 icp5 icp6
+ cal0 cal1 vcp vc1 txpll_cp
xlf vcp vc1 vctrl vss txpll_lf

* ring, dividers and output buffer
xvco vdd vreg vss en vctrl band0 band1 band2 vco_out txpll_vco
xdiv vdd vss vco_out r0 r1 r2 r3 div_clk txpll_div
xpre vdd vss vco_out pre_clk txpll_div16
xbuf vdd vss vco_out clk_out txpll_buf

* estimated wire loads between blocks
* The ring output runs to three blocks, about 150 um of metal 2 in all.
cw_vco vco_out vss 15f
cw_div div_clk vss 6f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vref vref vss 8f
cw_vreg vreg vss 20f
cw_vctrl vctrl vss 5f

.ends txpll_core
