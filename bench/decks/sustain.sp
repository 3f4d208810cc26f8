* Ring sustain from its operating point at one band and control voltage

* supply, enables and band
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vwake wake 0 0
Vpd pd 0 0
Vrst rstn 0 pwl(0 0 60p 0 80p {vdd})
.include vco_bands.sp

* control voltage through the filter's resistor
Vc vc 0 {vctrl}
Rc vc vctrl {r_nom*res_scale}

* bias, then the ring with its converter, div2, div8's clock input and the buffer into 20 fF
Xbias vdd 0 pd vdd ivco vdd id2s bias
.include ring_loaded.sp

* Start from the operating point with the ports held 10 mV apart about vdd - drop, as the duty bench
* does. The balanced ring has no operating point that gmin or source stepping finds, and at some corners
* none is found with the ports held far from their own level, so the bench tries more than one drop.
.ic v(op)={vdd-drop+0.005} v(on)={vdd-drop-0.005}

.options method=trap rshunt=1e11
.tran 0.5p {t_stop} 0 {t_max}

.control
save v(op) v(on) v(ck)
run
wrdata {$run}.txt v(op) v(on) v(ck)
.endc
