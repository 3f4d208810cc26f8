* Wake from a discharged state

* supply, and power-down through two inverters
Vdd vdd 0 {vdd}
Vps pds 0 PWL(0 {vdd} 0.04n 0)
.include startup_pd_inverters.sp

* wake high with en low
Ven en 0 0
Vwake wake 0 {vdd}
.include startup_wake_blocks.sp

* Start with every capacitor discharged (uic, no node set). The ring's tails are off while en is low, so
* the step follows the filters' time constants. en stays low to the end, which stands for the wake until
* en rises 51.2 ns before its end.
.options method=gear reltol=1e-4 vntol=1e-7
.save v(xvco.vmid) v(xvco.vmf) v(xvco.nfd) v(xvco.nfix) v(xvco.vref) v(xvco.vrf) v(xvco.p0) v(xvco.p0f) v(xlpf.c1) v(vctrl)
.tran 5.0n 8.0u 0 10.0n uic

.control
run
wrdata {$run}.txt v(xvco.vmid) v(xvco.vmf) v(xvco.nfd) v(xvco.nfix) v(xvco.vref) v(xvco.vrf) v(xvco.p0) v(xvco.p0f) v(xlpf.c1) v(vctrl)
.endc
