* Ring frequency at a band and control voltage
.include ring_outputs.sp

* The 10 Gohm shunts let the operating point converge at ff, where gmin and source stepping fail.
.options method=trap rshunt=1e10
.tran 0.5p {stop} 0 {step}

.control
run
wrdata {$run}.dat v(op) v(on)
.endc
