* TSPC divide-by-2
.subckt div2 vdd vss clk rstn q

* input stage, held high in reset
Np1 n1 s vdd vdd pmos_lvt nfin=3 asej={ja(3)} adej={jas(3)} psej={jp(3)} pdej={jps(3)} $ series pair, wider than Nn1 to match its pull-down
Np2 a clk n1 vdd pmos_lvt nfin=3 asej={jas(3)} adej={ja(3)} psej={jps(3)} pdej={jp(3)} $ equal to Np1
Nn1 n2 s vss vss nmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ stacked with Nrs
Nrs a rstn n2 vss nmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ opens the pull-down in reset
Npa a rstn vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum, reset only

* precharged middle stage
Np3 b clk vdd vdd pmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)} $ precharge within half a 7.6 GHz period at ss
Nn2 b a n3 vss nmos_lvt nfin=3 asej={jas(3)} adej={ja(3)} psej={jps(3)} pdej={jp(3)} $ evaluate stack
Nn3 n3 clk vss vss nmos_lvt nfin=3 asej={ja(3)} adej={jas(3)} psej={jp(3)} pdej={jps(3)} $ evaluate stack

* output stage, held high in reset
Np4 s b vdd vdd pmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)} $ pull-up of the toggle node
Nn4 s clk n4 vss nmos_lvt nfin=3 asej={jas(3)} adej={ja(3)} psej={jps(3)} pdej={jp(3)} $ clocked stack
Nn5 n4 b vss vss nmos_lvt nfin=3 asej={ja(3)} adej={jas(3)} psej={jp(3)} pdej={jps(3)} $ clocked stack
Nps s rstn vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum, keeps s static while the clock stops in reset

* output inverter, q first rises on the first rising clk edge after rstn rises
Nnq q s vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ isolates s from the div8 clock input
Npq q s vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ equal to Nnq

* wire loads
Cn1 n1 vss {cw}
Cn2 n2 vss {cw}
Cn3 n3 vss {cw}
Cn4 n4 vss {cw}
Ca a vss {cw}
Cb b vss {cw}
Cs s vss {cw}
Cq q vss {cw}
.ends div2
