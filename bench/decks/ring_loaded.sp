* Ring with its converter and next-stage loads
* Nodes: vdd, vctrl, ivco, id2s, c1 to c15, en, wake and rstn come from the deck. The ring drives op and on,
* the converter ck, div2 ck2 and the buffer clk_out into 20 fF. en enables the ring, converter and buffer.

* ring and converter
Xvco vdd 0 vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on vco
Xd2s vdd 0 op on en id2s ck d2s

* Load div2 with the two clock inverters of div8 alone (bench/loads.py takes the same lines from
* spice/div8.sp), because the rest of div8 reaches the ring only through the held supply.
Xdiv2 vdd 0 ck rstn ck2 div2
Nnc1_l8 l8b ck2 0 0 nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Npc1_l8 l8b ck2 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Nnc2_l8 l8 l8b 0 0 nmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)}
Npc2_l8 l8 l8b vdd vdd pmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)}

* output buffer into its load
Xbuf vdd 0 ck en clk_out outbuf
Cout clk_out 0 20f
