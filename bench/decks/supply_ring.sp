* Ring at one band and control voltage, no ripple

* supply, and enable held high from the operating point
Vdd vdd 0 {vdd}
.include supply_enable.sp

* control voltage through the filter's resistor
Vset vset 0 {vset}
Rset vset vctrl {r_nom*res_scale}

* bias with the pump and filter mirrors as loads
Xbias vdd 0 0 icp ivco ipre id2s bias
Nmcp icp icp vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}
Nmpre ipre ipre vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}

* ring at the run's band (supply_band, which the run defines), converter and its loads
Xband vdd vctrl ivco en op on supply_band
.include supply_loads.sp

* start the ring unbalanced at its ports
.ic v(op)={vdd-0.04} v(on)={vdd-0.28}
.options method=gear
.tran 1p {stop} 0 {max_step}

.control
if $snapshot
  set filetype=ascii
  run
  write {$run}.raw all
else
  save v(vdd) v(ck) v(out) v(vctrl)
  run
  wrdata {$run}.dat v(vdd) v(ck) v(out) v(vctrl)
end
.endc
