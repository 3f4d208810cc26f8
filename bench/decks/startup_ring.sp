* Ring enable at band 8
* vhigh is the supply as the run writes it, which ngspice reads one bit away from the vdd parameter.

* supply, enable and band
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 PWL(0 0 0.01n 0 0.05n {vhigh})
Vwake wake 0 0
Vrst rstn 0 PWL(0 0 60p 0 80p {vdd})
.include startup_band.sp

* control voltage through the filter's resistor
Vc vc 0 {level}
Rc vc vctrl {r_nom*res_scale}

* bias, ring, converter and its loads
Xbias vdd 0 pd icp ivco ipre id2s bias
Nlc icp icp vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}
Nlr ipre ipre vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}
.include startup_ring_loads.sp

* Start from the operating point with en low and no node set, since the ring must start from en alone.
.options method=trap
.tran 0.5p {stop} 0 1p

.control
run
wrdata {$run}.txt v(en) v(ck)
.endc
