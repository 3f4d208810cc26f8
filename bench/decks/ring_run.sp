* Ring frequency at a band and control voltage
.include ring_outputs.sp

.control
run
wrdata {$run}.dat v(op) v(on)
.endc
