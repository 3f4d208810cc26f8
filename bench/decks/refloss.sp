* Stopped reference in lock, the reference stopping while fb runs on

* supply, enable and arm after the operating point, codes
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 pwl(0 0 {en_rise} 0 {en_top} {vdd})
Varm arm 0 pwl(0 0 {arm_rise} 0 {arm_top} {vdd})
Vhold hold 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vic0 ic0 0 {vdd*icp_bit0}
Vic1 ic1 0 {vdd*icp_bit1}
Vic2 ic2 0 {vdd*icp_bit2}
Vic3 ic3 0 {vdd*icp_bit3}
Vic4 ic4 0 {vdd*icp_bit4}
Vrs0 rs0 0 {vdd*rs_bit0}
Vrs1 rs1 0 {vdd*rs_bit1}

* Four reference edges with 40 ps edges, then the source stays at stop_level: the last fall is flat when
* it stays high.
Vrs refs 0 pwl(0 0 {rise0} 0 {top0} {vdd} {fall0} {vdd} {low0} 0 {rise1} 0 {top1} {vdd} {fall1} {vdd} {low1} 0
+ {rise2} 0 {top2} {vdd} {fall2} {vdd} {low2} 0 {rise3} 0 {top3} {vdd} {fall3} {vdd} {low3} {stop_level})
Cref ref 0 10f

* fb source, running on at the reference period
Vfs fbs 0 pulse(0 {vdd} {fb_delay} {edge} {edge} {fb_width} {period})

.include detector_pump.sp

* filter, and the ring's bias and control inputs as their loads
Nlv ivco ivco vdd vdd pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Xlpf vdd 0 vctrl rs0 rs1 hold pre0 pre1 ipre lpf
Cring vctrl 0 {c_ring}

.options method=trap rshunt=1e10
.tran 1p {stop} 0 {max_step}

.control
run
wrdata {$run}.txt v(ref) v(fb) v(dn) v(xlpf.c1)
.endc
