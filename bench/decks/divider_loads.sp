* Next stages of the converter and of div8

* output buffer into its load
Xbuf vdd 0 ck en clk_out outbuf
Cout clk_out 0 20f

* detector gate and a logic input on fb
Nfn fbl fb 0 0 nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nfp fbl fb vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nln fll fb 0 0 nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nlp fll fb vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Cfl fbl 0 {cw}
Cll fll 0 {cw}

* Allow 500 operating-point iterations, because the whole chain at ff can need more than the default
* 100 to converge, and put 10 Gohm on every node, because the ring's operating point at ff and -40 C
* with vctrl at the supply fails without it.
.options method=trap itl1=500 rshunt=1e10
