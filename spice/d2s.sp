* Ring to CMOS clock converter
.subckt d2s vdd vss inp inn en ib out

* tail line from the bias's delta-V/R current
* Both tails copy the bias's 10 uA, so the first pair's load drop is an I*R product. Tails gated from en
* stopped the converter at ff, 0.735 V, -40 C with the passives at 1.2.
Npb ib ib vdd vdd pmos_lvt nfin=64 l=42n asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)} $ 10 uA diode, wide because its offset moves both tails and the duty with them
Npc nc ib vdd vdd pmos_lvt nfin=512 l=42n asej={ja(512)} adej={ja(512)} psej={jp(512)} pdej={jp(512)} $ eight times Npb, 80 uA, so the tails' diode can be wide at the tails' density
Nsw nb enb nc vdd pmos_lvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)} $ in the drain, where its drop leaves the copy's current alone
Nnd nb nb vss vss nmos_lvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)} $ 1.25 uA a fin like the tails; 64 fins, because its offset moves the duty by about 0.4% a sigma
Ncl nb enb vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ holds both tails off while en is low
Nie enb en vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Npe enb en vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}

* resistor-loaded input pair
Nin1 yn inp t1 vss nmos_lvt nfin=32 asej={ja(32)} adej={ja(32)} psej={jp(32)} pdej={jp(32)} $ 32 fins hold this pair's share of the duty spread near 0.4%
Nin2 yp inn t1 vss nmos_lvt nfin=32 asej={ja(32)} adej={ja(32)} psej={jp(32)} pdej={jp(32)} $ matched to Nin1
Nt1 t1 nb vss vss nmos_lvt nfin=160 asej={ja(160)} adej={ja(160)} psej={jp(160)} pdej={jp(160)} $ 2.5 times Nnd, 200 uA at tt and 230 uA with the resistors at 0.8, where t1 is still 0.17 V
Rl1 vdd yn {3.2k*res_scale} $ drops about 0.32 V at balance; with 4k the mirror's offsets, up to 20% of the tail, took the second pair's headroom
Rl2 vdd yp {3.2k*res_scale} $ matched to Rl1

* mirror-loaded second pair
Nin3 y yp t2 vss nmos_lvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)} $ its offset is divided by the first pair's gain of about 2.5
Nin4 x yn t2 vss nmos_lvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)} $ matched to Nin3
Nt2 t2 nb vss vss nmos_lvt nfin=96 asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ 1.5 times Nnd, 120 uA when switched and near 95 uA in triode at balance; this current centres the duty
Nld1 x x vdd vdd pmos_lvt nfin=24 l=42n asej={ja(24)} adej={ja(24)} psej={jp(24)} pdej={jp(24)} $ long diode puts x near the inverter threshold with less gm
Nld2 y x vdd vdd pmos_lvt nfin=24 l=42n asej={ja(24)} adej={ja(24)} psej={jp(24)} pdej={jp(24)} $ matched to Nld1

* hold y high when off
Npu y en vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum, only holds the idle level

* restoring inverters
Nn1 a y vss vss nmos_lvt nfin=12 asej={ja(12)} adej={ja(12)} psej={jp(12)} pdej={jp(12)} $ 12 fins keep its threshold offset small
Np1 a y vdd vdd pmos_lvt nfin=13 asej={ja(13)} adej={ja(13)} psej={jp(13)} pdej={jp(13)} $ one fin over Nn1 centres the duty over the corners with the mirrored tails
Nn2 b a vss vss nmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)} $ taper towards the output
Np2 b a vdd vdd pmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)} $ equal to Nn2
Nn3 out b vss vss nmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)} $ drives div2 and outbuf
Np3 out b vdd vdd pmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)} $ equal to Nn3

* wire loads
Cnc nc vss {cw}
Cnb nb vss {cw}
Cenb enb vss {cw}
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
