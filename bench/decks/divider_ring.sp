* Ring at one band and control voltage with the converter and dividers

* supply, enables and band
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 20p 0 40p {vdd})
Vwake wake 0 0
Vrst rstn 0 pwl(0 0 0.3n 0 0.32n {vdd})
Vpd pd 0 0
.include vco_bands.sp

* control voltage through the filter's resistor
Vc vc 0 {level}
Rc vc vctrl {r_nom*res_scale}

* bias, ring, converter and dividers
Xbias vdd 0 pd vdd ivco vdd id2s bias
Xvco vdd 0 vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on vco
Xd2s vdd 0 op on en id2s ck d2s
Xdiv2 vdd 0 ck rstn ck2 div2
Xdiv8 vdd 0 ck2 rstn fb div8
.include divider_loads.sp

.tran 0.5p 4.0n 0 1p

.control
run
wrdata {$run}.txt v(ck) v(op) v(on)
.endc
