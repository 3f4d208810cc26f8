* Output clock buffer
.subckt outbuf vdd vss in en out

* gate with enable
Nna1 g in na vss nmos_lvt nfin=3 asej={jas(3)} adej={ja(3)} psej={jps(3)} pdej={jp(3)} $ stacked pair, 3 fins to match the parallel pull-up
Nna2 na en vss vss nmos_lvt nfin=3 asej={ja(3)} adej={jas(3)} psej={jp(3)} pdej={jps(3)} $ stacked with Nna1
Npa1 g in vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ light load on the converter output
Npa2 g en vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ holds g high when off

* tapered chain
Nn1 g1 g vss vss nmos_lvt nfin=5 asej={ja(5)} adej={ja(5)} psej={jp(5)} pdej={jp(5)} $ taper of about three
Np1 g1 g vdd vdd pmos_lvt nfin=5 asej={ja(5)} adej={ja(5)} psej={jp(5)} pdej={jp(5)} $ equal to Nn1
Nn2 g2 g1 vss vss nmos_lvt nfin=14 asej={ja(14)} adej={ja(14)} psej={jp(14)} pdej={jp(14)} $ taper of about three
Np2 g2 g1 vdd vdd pmos_lvt nfin=14 asej={ja(14)} adej={ja(14)} psej={jp(14)} pdej={jp(14)} $ equal to Nn2
Nn3 out g2 vss vss nmos_lvt nfin=32 asej={ja(32)} adej={ja(32)} psej={jp(32)} pdej={jp(32)} $ drives 20 fF with edges near 10 ps
Np3 out g2 vdd vdd pmos_lvt nfin=40 asej={ja(40)} adej={ja(40)} psej={jp(40)} pdej={jp(40)} $ wider than Nn3 to match the edges at ss

* wire loads
Cna na vss {cw}
Cg g vss {cw}
Cg1 g1 vss {cw}
Cg2 g2 vss {cw}
Co out vss {cw}
.ends outbuf
