* Supply bench converter and its loads
* en resets div2 and enables the buffer. The buffer drives out into 20 fF.

* Load div2 with div8's two clock inverters alone (bench/loads.py checks them against spice/div8.sp),
* because the rest of div8 reaches the ring only through the supply.
Xd2s vdd 0 op on en id2s ck d2s
Xdiv2 vdd 0 ck en ck2 div2
Nnc1_l8 l8b ck2 0 0 nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Npc1_l8 l8b ck2 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Nnc2_l8 l8 l8b 0 0 nmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)}
Npc2_l8 l8 l8b vdd vdd pmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)}
Xbuf vdd 0 ck en out outbuf
Cout out 0 20f
