* Supply ripple at one band and control voltage

* supply with its ripple, shared by every block
Vdd vdd 0 dc {vdd} sin({vdd} {ripple} {ripple_hz})

* enable held high from the operating point
.include supply_enable.sp

* bias, and the pump held off with its detector inputs idle (supply_trim, which the run defines, holds
* the pump and filter at the run's codes)
Xbias vdd 0 0 icp ivco ipre id2s bias
Xtrim vdd icp ipre vctrl supply_trim

* ring at the run's band, converter, div2 with div8's clock input as its load, and output
Xband vdd vctrl ivco en op on supply_band
.include supply_loads.sp

* Set the filter's two nodes and unbalance the ring at its ports: every other node starts from the
* operating point. A ring woken by en after the operating point drifts for hundreds of ns while its
* swing reference (Rsw with Csw, 60 ns at tt) recovers from the wake, which the TIE would count.
* Node shunts let the operating point of the running ring converge (see SOLVER_SETTINGS in supply.py).
.ic v(vctrl)={vset} v(xtrim.xlpf.c1)={vset} v(op)={vdd-0.04} v(on)={vdd-0.28}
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
