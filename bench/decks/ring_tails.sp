* Ring at the lock point with current added to each tail
.include ring_outputs.sp

* perturb each tail
Iinject0 xvco.t1 0 dc {inject}
Iinject1 xvco.t2 0 dc {inject}
Iinject2 xvco.t3 0 dc {inject}

.options method=trap rshunt=1e10
.tran 0.5p {stop} 0 {step}

.control
run
wrdata {$run}.dat v(op) v(on) v(xvco.an) v(xvco.ap) v(xvco.bn) v(xvco.bp) v(ck) v(ck2) i(v.xvco.vsense1) v(xvco.vbp)
.endc
