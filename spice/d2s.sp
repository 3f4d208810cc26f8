* Ring to CMOS clock converter
.subckt d2s vdd vss inp inn en out

* resistor-loaded input pair
Nin1 yn inp t1 vss nmos_lvt nfin=32 asej={ja(32)} adej={ja(32)} psej={jp(32)} pdej={jp(32)} $ 32 fins hold this pair's share of the duty spread near 0.4%
Nin2 yp inn t1 vss nmos_lvt nfin=32 asej={ja(32)} adej={ja(32)} psej={jp(32)} pdej={jp(32)} $ matched to Nin1
Nt1 t1 en vss vss nmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)} $ en as gate, about 190 uA at tt and off when en is low
Rl1 vdd yn {4k*res_scale} $ drops about 0.37 V to the second pair's input level
Rl2 vdd yp {4k*res_scale} $ matched to Rl1

* mirror-loaded second pair
Nin3 y yp t2 vss nmos_lvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)} $ its offset is divided by the first pair's gain of about 3
Nin4 x yn t2 vss nmos_lvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)} $ matched to Nin3
Nt2 t2 en vss vss nmos_lvt nfin=8 asej={ja(8)} adej={ja(8)} psej={jp(8)} pdej={jp(8)} $ en as gate, about 70 uA at tt and off when en is low
Nld1 x x vdd vdd pmos_lvt nfin=24 l=42n asej={ja(24)} adej={ja(24)} psej={jp(24)} pdej={jp(24)} $ long diode puts x near the inverter threshold with less gm
Nld2 y x vdd vdd pmos_lvt nfin=24 l=42n asej={ja(24)} adej={ja(24)} psej={jp(24)} pdej={jp(24)} $ matched to Nld1

* hold y high when off
Npu y en vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum, only holds the idle level

* restoring inverters
Nn1 a y vss vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ 4 fins keep its threshold offset small
Np1 a y vdd vdd pmos_lvt nfin=5 asej={ja(5)} adej={ja(5)} psej={jp(5)} pdej={jp(5)} $ one fin over Nn1 centres the duty on the ring's swing with junctions
Nn2 b a vss vss nmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)} $ taper towards the output
Np2 b a vdd vdd pmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)} $ equal to Nn2
Nn3 out b vss vss nmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)} $ drives div2 and outbuf
Np3 out b vdd vdd pmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)} $ equal to Nn3

* wire loads
Cyn yn vss {cw}
Cyp yp vss {cw}
Ct1 t1 vss {cw}
Ct2 t2 vss {cw}
Cx x vss {cw}
Cy y vss {cw}
Ca a vss {cw}
Cb b vss {cw}
Co out vss {cw}
.ends d2s
