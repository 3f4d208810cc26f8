* Operating point after the wake, en swept

* supply, and power-down through two inverters
Vdd vdd 0 {vdd}
Vps pds 0 0
.include startup_pd_inverters.sp

* en swept up from low, wake low
Ven en 0 0
Vwake wake 0 0
.include startup_wake_blocks.sp

.options rshunt=1e10

.control
dc Ven 0 $en_top $en_step
let last = length(v(en)) - 1
let final_en = v(en)[last]
let final_xvco_vmid = v(xvco.vmid)[last]
let final_xvco_vmf = v(xvco.vmf)[last]
let final_xvco_nfd = v(xvco.nfd)[last]
let final_xvco_nfix = v(xvco.nfix)[last]
let final_xvco_vref = v(xvco.vref)[last]
let final_xvco_vrf = v(xvco.vrf)[last]
let final_xvco_p0 = v(xvco.p0)[last]
let final_xvco_p0f = v(xvco.p0f)[last]
let final_xlpf_c1 = v(xlpf.c1)[last]
let final_vctrl = v(vctrl)[last]
print final_en final_xvco_vmid final_xvco_vmf final_xvco_nfd final_xvco_nfix final_xvco_vref final_xvco_vrf final_xvco_p0 final_xvco_p0f final_xlpf_c1 final_vctrl
.endc
