* Operating point after the wake

* supply, and power-down through two inverters
Vdd vdd 0 {vdd}
Vps pds 0 0
.include startup_pd_inverters.sp

* en high, wake low
Ven en 0 {vdd}
Vwake wake 0 0
.include startup_wake_blocks.sp

.options rshunt=1e10

.control
op
let final_xvco_vmid = v(xvco.vmid)
let final_xvco_vmf = v(xvco.vmf)
let final_xvco_nfd = v(xvco.nfd)
let final_xvco_nfix = v(xvco.nfix)
let final_xvco_vref = v(xvco.vref)
let final_xvco_vrf = v(xvco.vrf)
let final_xvco_p0 = v(xvco.p0)
let final_xvco_p0f = v(xvco.p0f)
let final_xlpf_c1 = v(xlpf.c1)
let final_vctrl = v(vctrl)
print final_xvco_vmid final_xvco_vmf final_xvco_nfd final_xvco_nfix final_xvco_vref final_xvco_vrf final_xvco_p0 final_xvco_p0f final_xlpf_c1 final_vctrl
.endc
