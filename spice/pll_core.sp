* PLL core
.subckt pll_core vdd vss ref en wake pen oen pd ic0 ic1 ic2 ic3 ic4 rs0 rs1 hold pre0 pre1 rstn
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ vctrl clk_out fb inwin lock

* bias and detector
Xbias vdd vss pd icp ivco ipre id2s bias
Xpfd vdd vss ref fb pen up upb dn dnb inwin lock pfd

* pump and filter
Xcp vdd vss up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp pen vctrl cp
Xlpf vdd vss vctrl rs0 rs1 hold pre0 pre1 ipre lpf

* ring and converter
Xvco vdd vss vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on vco
Xd2s vdd vss op on en id2s ck d2s

* feedback divider
Xdiv2 vdd vss ck rstn ck2 div2
Xdiv8 vdd vss ck2 rstn fb div8

* output
Xbuf vdd vss ck oen clk_out outbuf
.ends pll_core
