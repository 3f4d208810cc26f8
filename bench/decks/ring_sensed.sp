* Sensed ring with its bias at a band and control voltage
* The deck includes the run's vco_sensed.sp, which brings the tail currents out as sense1 to sense3.

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vwake wake 0 0
Vpd pd 0 0
.include loop_band.sp
Vset vset 0 {vcontrol} ac 1
Rset vset vctrl {r_nom*res_scale}

* bias with the pump and filter mirrors as loads
Xbias vdd 0 pd icp ivco ipre id2s bias
Nmcp icp icp vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Nmpre ipre ipre vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}

* ring
Xvco vdd 0 vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on sense1 sense2 sense3 vco_sensed
