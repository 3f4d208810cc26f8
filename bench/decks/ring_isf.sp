* Ring at the lock point without kicks
.include ring_outputs.sp

.control
run
wrdata {$run}.dat v(op) v(on) v(xvco.an) v(xvco.ap) v(xvco.bn) v(xvco.bp) v(ck) v(ck2) i(v.xvco.vsense1) v(xvco.vbp)
.endc
