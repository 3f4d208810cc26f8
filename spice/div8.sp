* Divide-by-8 synchronous counter
.subckt div8 vdd vss clk rstn out

* clock phases and reset
Nnc1 ckb clk vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ the only load on the div2 output
Npc1 ckb clk vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ equal to Nnc1
Nnc2 ck ckb vss vss nmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)} $ drives twelve gates in the three flops
Npc2 ck ckb vdd vdd pmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)} $ equal to Nnc2
Nnr rst rstn vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum, static
Npr rst rstn vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum, static

* Keepers are an inverter behind a transmission gate rather than a clocked inverter,
* so that no stack node floats in the operating point (ff at -40 C failed to converge).

* bit 0 master, fed from its own complement s0
Nm0a m0 ckb s0 vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ transmission gate open while clk is low
Nm0b m0 ck s0 vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ other half of the gate
Nm0c xm0 m0 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ series pull-up of the reset NOR
Nm0d mn0 rst xm0 vdd pmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ equal to Nm0c
Nm0e mn0 m0 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ parallel pull-down, minimum
Nm0f mn0 rst vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ clears the master in reset
Nm0g km0 mn0 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper inverter, minimum
Nm0h km0 mn0 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper inverter, minimum
Nm0i m0 ck km0 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper gate open while clk is high
Nm0j m0 ckb km0 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ other half

* bit 0 slave
Ns0a s0 ck mn0 vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ transmission gate open while clk is high
Ns0b s0 ckb mn0 vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ other half of the gate
Ns0c xs0 s0 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ series pull-up of the reset NOR
Ns0d q0 rst xs0 vdd pmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ equal to Ns0c
Ns0e q0 s0 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ parallel pull-down, minimum
Ns0f q0 rst vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ clears the count in reset
Ns0g ks0 q0 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper inverter, minimum
Ns0h ks0 q0 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper inverter, minimum
Ns0i s0 ckb ks0 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper gate open while clk is low
Ns0j s0 ck ks0 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ other half

* bit 1 input, q1 xor q0
Nx1a d1 s0 q1 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ passes q1 while q0 is low
Nx1b d1 q0 q1 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ other half
Nx1c d1 q0 s1 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ passes the complement s1 while q0 is high
Nx1d d1 s0 s1 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ other half

* bit 1 master
Nm1a m1 ckb d1 vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ transmission gate open while clk is low
Nm1b m1 ck d1 vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ other half of the gate
Nm1c xm1 m1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ series pull-up of the reset NOR
Nm1d mn1 rst xm1 vdd pmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ equal to Nm1c
Nm1e mn1 m1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ parallel pull-down, minimum
Nm1f mn1 rst vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ clears the master in reset
Nm1g km1 mn1 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper inverter, minimum
Nm1h km1 mn1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper inverter, minimum
Nm1i m1 ck km1 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper gate open while clk is high
Nm1j m1 ckb km1 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ other half

* bit 1 slave
Ns1a s1 ck mn1 vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ transmission gate open while clk is high
Ns1b s1 ckb mn1 vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ other half of the gate
Ns1c xs1 s1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ series pull-up of the reset NOR
Ns1d q1 rst xs1 vdd pmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ equal to Ns1c
Ns1e q1 s1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ parallel pull-down, minimum
Ns1f q1 rst vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ clears the count in reset
Ns1g ks1 q1 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper inverter, minimum
Ns1h ks1 q1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper inverter, minimum
Ns1i s1 ckb ks1 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper gate open while clk is low
Ns1j s1 ck ks1 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ other half

* carry into bit 2
Ncy1 cb q0 ny vss nmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ stacked NAND pull-down
Ncy2 ny q1 vss vss nmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ stacked NAND pull-down
Ncy3 cb q0 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ parallel pull-up, minimum
Ncy4 cb q1 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ parallel pull-up, minimum
Ncy5 cy cb vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum inverter
Ncy6 cy cb vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum inverter

* bit 2 input, q2 xor carry
Nx2a d2 cb q2 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ passes q2 without a carry
Nx2b d2 cy q2 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ other half
Nx2c d2 cy s2 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ passes the complement s2 on a carry
Nx2d d2 cb s2 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ other half

* bit 2 master
Nm2a m2 ckb d2 vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ transmission gate open while clk is low
Nm2b m2 ck d2 vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ other half of the gate
Nm2c xm2 m2 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ series pull-up of the reset NOR
Nm2d mn2 rst xm2 vdd pmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ equal to Nm2c
Nm2e mn2 m2 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ parallel pull-down, minimum
Nm2f mn2 rst vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ clears the master in reset
Nm2g km2 mn2 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper inverter, minimum
Nm2h km2 mn2 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper inverter, minimum
Nm2i m2 ck km2 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper gate open while clk is high
Nm2j m2 ckb km2 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ other half

* bit 2 slave
Ns2a s2 ck mn2 vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ transmission gate open while clk is high
Ns2b s2 ckb mn2 vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ other half of the gate
Ns2c xs2 s2 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ series pull-up of the reset NOR
Ns2d q2 rst xs2 vdd pmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ equal to Ns2c
Ns2e q2 s2 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ parallel pull-down, minimum
Ns2f q2 rst vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ clears the count in reset
Ns2g ks2 q2 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper inverter, minimum
Ns2h ks2 q2 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper inverter, minimum
Ns2i s2 ckb ks2 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ keeper gate open while clk is low
Ns2j s2 ck ks2 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ other half

* Take out from the complement of bit 2, so out is high in reset and first rises on
* the eighth rising clk edge, one output period after rstn rises.
Nno out q2 vss vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ drives the detector's fb gate and a logic input
Npo out q2 vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ equal to Nno

* wire loads
Cckb ckb vss {cw}
Cck ck vss {cw}
Crst rst vss {cw}
Cd1 d1 vss {cw}
Cny ny vss {cw}
Ccb cb vss {cw}
Ccy cy vss {cw}
Cd2 d2 vss {cw}
Cm0 m0 vss {cw}
Cxm0 xm0 vss {cw}
Cmn0 mn0 vss {cw}
Ckm0 km0 vss {cw}
Cs0 s0 vss {cw}
Cxs0 xs0 vss {cw}
Cq0 q0 vss {cw}
Cks0 ks0 vss {cw}
Cm1 m1 vss {cw}
Cxm1 xm1 vss {cw}
Cmn1 mn1 vss {cw}
Ckm1 km1 vss {cw}
Cs1 s1 vss {cw}
Cxs1 xs1 vss {cw}
Cq1 q1 vss {cw}
Cks1 ks1 vss {cw}
Cm2 m2 vss {cw}
Cxm2 xm2 vss {cw}
Cmn2 mn2 vss {cw}
Ckm2 km2 vss {cw}
Cs2 s2 vss {cw}
Cxs2 xs2 vss {cw}
Cq2 q2 vss {cw}
Cks2 ks2 vss {cw}
Cout out vss {cw}
.ends div8
