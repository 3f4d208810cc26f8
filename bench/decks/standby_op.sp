* Reference operating point of the filter in standby
.include standby_static.sp
Vholdn holdn 0 {vdd}
.include standby_blocks.sp

* lock voltage on vctrl
Vforce vctrl 0 {start}

* Shunt every node with 10 Gohm, because the fast corner at -40 C finds no operating point for the bias
* and the disabled pump without them.
.options rshunt=1e10

.control
op
.endc
