* Filter in standby, held
.include standby_static.sp
Vholdn holdn 0 0
.include standby_blocks.sp

* The run clamps every node to the reference point in its .ic lines. No rshunt, because 10 Gohm on every
* node more than triples C1's drift at tt.
.options method=trap
.tran {tstep} {tstop} 0 {tmax}

.control
run
wrdata {$run}.txt v(xlpf.c1) v(vctrl)
.endc
