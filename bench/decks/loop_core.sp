* Whole core from the lock voltages with a reference phase step

* supply, the trim's codes, the ring running
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vwake wake 0 0
Voen oen 0 {vdd}
Vpd pd 0 0
Vhold hold 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0
.include loop_codes.sp
.include loop_band.sp

* divider released on the ring, the detector half a reference period before the divider's first edge
Vrstn rstn 0 pwl(0 0 {release} 0 {release_end} {vdd})
Vpen pen 0 pwl(0 0 {pump_on} 0 {pump_on_end} {vdd})
Vlock lock 0 pwl(0 0 {pump_on} 0 {pump_on_end} {vdd})

* Reference through 50 ohm, into its route to the detector. The run gives its source, Vref from refsrc,
* because the count of cycles ahead of the step depends on the divider's latency.
* run lines
Rref refsrc ref 50
Cref ref 0 10f

* core into the output load
Xcore vdd 0 ref en wake pen oen pd ic0 ic1 ic2 ic3 ic4 rs0 rs1 hold pre0 pre1 rstn c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ vctrl clk_out fb inwin lock pll_core
Cout clk_out 0 20f

* Start from the operating point with the filter at the settling run's voltages and the ring unbalanced
* at its ports, so the bias and the pump's gate lines are settled before the first pulse.
.ic v(vctrl)={vstart} v(xcore.xlpf.c1)={c1_start} v(xcore.op)={vdd-0.04} v(xcore.on)={vdd-0.28}
.options method=gear rshunt=1e10
.tran 1p {stop} 0 {step}

.control
save v(ref) v(fb) v(vctrl) v(xcore.xlpf.c1) i(vdd)
run
wrdata {$run}.dat v(ref) v(fb) v(vctrl) v(xcore.xlpf.c1) i(vdd)
.endc
