* Settling run with the ring and dividers behavioural
.include loop_settle_circuit.sp

* Start from the operating point with C1 and vctrl at the lock voltage and the ring's phase set.
.ic v(vctrl)={vstart} v(xlpf.c1)={vstart} v(xring.lead)={start_phase}
* the run's tuning curve and options, without KLU where its operating point fails
* run lines
.tran 1p {stop} 0 {step}

.control
run
wrdata {$run}.dat v(ref) v(fb) v(vctrl) v(xlpf.c1) v(up) v(dn)
.endc
