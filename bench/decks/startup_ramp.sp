* Bias start-up on a supply ramp
* vhigh is the supply as the run writes it, which ngspice reads one bit away from the vdd parameter.

* supply ramp with power-down low
Vdd vdd 0 PWL(0 0 100.0n {vhigh})
Vpd pd 0 0

.include startup_bias_loads.sp

.options method=trap rshunt=1e10
.tran 10p 300.0n 0 100p

.control
run
wrdata {$run}.txt i(Vmv)
.endc
