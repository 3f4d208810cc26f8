* Output clock buffer
.subckt outbuf vdd vss in en out

* gate with enable
Nna1 g in na vss nmos_lvt nfin=3 $ stacked pair, 3 fins to match the parallel pull-up
Nna2 na en vss vss nmos_lvt nfin=3 $ stacked with Nna1
Npa1 g in vdd vdd pmos_lvt nfin=2 $ light load on the converter output
Npa2 g en vdd vdd pmos_lvt nfin=1 $ holds g high when off

* tapered chain
Nn1 g1 g vss vss nmos_lvt nfin=5 $ taper of about three
Np1 g1 g vdd vdd pmos_lvt nfin=5 $ equal to Nn1
Nn2 g2 g1 vss vss nmos_lvt nfin=14 $ taper of about three
Np2 g2 g1 vdd vdd pmos_lvt nfin=14 $ equal to Nn2
Nn3 out g2 vss vss nmos_lvt nfin=32 $ drives 20 fF with edges near 10 ps
Np3 out g2 vdd vdd pmos_lvt nfin=40 $ wider than Nn3 to match the edges at ss

* wire loads
Cna na vss {cw}
Cg g vss {cw}
Cg1 g1 vss {cw}
Cg2 g2 vss {cw}
Co out vss {cw}
.ends outbuf
