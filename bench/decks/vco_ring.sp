* Ring and converter with the core's dividers and buffer

* supply, enables and band
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vwake wake 0 0
Vcen cen 0 pwl(0 0 20p 0 40p {vdd})
Vpd pd 0 0
Vrst rstn 0 pwl(0 0 60p 0 80p {vdd})
.include vco_bands.sp

* control voltage through the filter's resistor
Vc vc 0 {level}
Rc vc vctrl {r_nom*res_scale}

* bias, ring and converter
Xbias vdd 0 pd vdd ivco vdd id2s bias
Xvco vdd 0 vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on vco
Xd2s vdd 0 op on cen id2s ck d2s

* dividers with the detector gate and a logic input on fb
Xdiv2 vdd 0 ck rstn ck2 div2
Xdiv8 vdd 0 ck2 rstn fb div8
Nfn fbl fb 0 0 nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nfp fbl fb vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nln fll fb 0 0 nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nlp fll fb vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Cfb fb 0 {cw}
Cfl fbl 0 {cw}

* output buffer into its load
Xbuf vdd 0 ck en clk_out outbuf
Cout clk_out 0 20f

* start the ring unbalanced at its ports, the converter off and the dividers in reset
.ic v(op)={vdd-0.04} v(on)={vdd-0.28}

* Every node gets 100 Gohm to ground, for the nodes that only off devices hold (the dividers'
* keepers in reset) at -40 C. 1 Gohm drew 0.4 nA through the tail filter's 1.6 Mohm and ran the
* ring up to 1% fast.
.options method=trap rshunt=1e11
