* Ring at one band at the corner's temperature, a run for each control voltage

* supply, enables and reset
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vwake wake 0 0
Vpd pd 0 0
Vrst rstn 0 pwl(0 0 60p 0 80p {vdd})

* band lines, unit k in while the band is below k
Vc1 c1 0 {band < 1 ? vdd : 0}
Vc2 c2 0 {band < 2 ? vdd : 0}
Vc3 c3 0 {band < 3 ? vdd : 0}
Vc4 c4 0 {band < 4 ? vdd : 0}
Vc5 c5 0 {band < 5 ? vdd : 0}
Vc6 c6 0 {band < 6 ? vdd : 0}
Vc7 c7 0 {band < 7 ? vdd : 0}
Vc8 c8 0 {band < 8 ? vdd : 0}
Vc9 c9 0 {band < 9 ? vdd : 0}
Vc10 c10 0 {band < 10 ? vdd : 0}
Vc11 c11 0 {band < 11 ? vdd : 0}
Vc12 c12 0 {band < 12 ? vdd : 0}
Vc13 c13 0 {band < 13 ? vdd : 0}
Vc14 c14 0 {band < 14 ? vdd : 0}
Vc15 c15 0 {band < 15 ? vdd : 0}

* control voltage through the filter's resistor
Vc vc 0 {level}
Rc vc vctrl {r_nom*res_scale}

* bias with the pump's and filter's mirrors as loads
Xbias vdd 0 pd icp ivco ipre id2s bias
Nmcp icp icp vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Nmpre ipre ipre vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}

.include ring_loaded.sp

* start the ring unbalanced at its ports
.ic v(op)={vdd-0.04} v(on)={vdd-0.28}

* Shunt every node with 100 Gohm for the nodes that only off devices hold at -40 C. Runs as long and
* at the step of the oscillator bench's.
.options method=trap rshunt=1e11
.tran 0.5p 1.6n 0 4p

.control
foreach level $levels
  alter Vc dc=$level
  run
  wrdata {$run}_{$level}.txt v(ck)
end
.endc
