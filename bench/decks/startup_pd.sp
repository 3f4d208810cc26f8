* Bias start-up on power-down release
* vhigh is the supply as the run writes it, which ngspice reads one bit away from the vdd parameter.

* supply, and power-down through two inverters
Vdd vdd 0 {vdd}
Vps pds 0 PWL(0 {vhigh} 5.0n {vhigh} 5.04n 0)
.include startup_pd_inverters.sp

.include startup_bias_loads.sp

.options method=trap rshunt=1e10
.tran 1p 60.0n 0 2p

.control
run
wrdata {$run}.txt v(pd) i(Vmv)
.endc
