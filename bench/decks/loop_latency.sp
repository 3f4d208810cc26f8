* Divider latency from its release

* supply, the band and a held control voltage
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vwake wake 0 0
Vpd pd 0 0
.include loop_band.sp
Vset vset 0 {vcontrol}
Rset vset vctrl 10k
Vrstn rstn 0 pwl(0 0 {release} 0 {release_end} {vdd})

* bias, ring, converter, dividers and buffer as in the core
Xbias vdd 0 pd icp ivco ipre id2s bias
Nmcp icp icp vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Nmpre ipre ipre vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Xvco vdd 0 vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on vco
Xd2s vdd 0 op on en id2s ck d2s
Xdiv2 vdd 0 ck rstn ck2 div2
Xdiv8 vdd 0 ck2 rstn fb div8
Xbuf vdd 0 ck en clk_out outbuf
Cout clk_out 0 20f
Nlp fbl fb vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nln fbl fb 0 0 nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}

.ic v(op)={vdd-0.04} v(on)={vdd-0.28}
.options method=gear rshunt=1e10
.tran 1p {stop} 0 {step}

.control
run
wrdata {$run}.dat v(ck) v(fb)
.endc
