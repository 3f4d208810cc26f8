* Detector and pump with the reference's source resistance and the fb driver
* Nodes: the deck drives refs (the reference source), fbs (the fb source), vdd, pd, en, arm, ic0 to
* ic4 and vctrl. fb reaches the detector through a copy of the divider's output stage, which also drives
* the controller's input.

* reference through 50 ohm
Rrs refs ref 50

* fb through a copy of the divider's output stage
Nf1p q2 fbs vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Nf1n q2 fbs 0 0 nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nf2p fb q2 vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nf2n fb q2 0 0 nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Cq2 q2 0 {cw}
Cfb fb 0 {cw}

* the controller's input on fb
Nlp fbl fb vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nln fbl fb 0 0 nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Cfbl fbl 0 {cw}

* bias, detector and pump
Xbias vdd 0 pd icp ivco ipre vdd bias
Xpfd vdd 0 ref fb en up upb dn dnb inwin arm pfd
Xcp vdd 0 up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp en vctrl cp
