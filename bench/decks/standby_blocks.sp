* Standby hold inverter and blocks
* holdn comes from the deck.

* hold from a four-fin logic inverter
Nhp hold holdn vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nhn hold holdn 0 0 nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}

* bias, pump, filter and the ring with its converter, all in standby
Xbias vdd 0 pd icp ivco ipre id2s bias
Xcp vdd 0 up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp pen vctrl cp
Xlpf vdd 0 vctrl rs0 rs1 hold pre0 pre1 ipre lpf
Xvco vdd 0 vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on vco
Xd2s vdd 0 op on en id2s ck d2s
