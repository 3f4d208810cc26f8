* Operating point of the settling run
.include loop_settle_circuit.sp

* Hold C1, vctrl and the ring's phase with sources, since op takes no .ic.
Vheld0 vctrl 0 {vstart}
Vheld1 xlpf.c1 0 {vstart}
Vheld2 xring.lead 0 {start_phase}
* the run's tuning curve and options, without KLU where its operating point fails
* run lines
.tran 1p {stop} 0 {step}

.control
op
print all
.endc
