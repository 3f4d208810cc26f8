* Net charge of the pump a reference cycle in lock, vctrl held, fb delayed by its own amount each cycle

* supply, enable and arm after the operating point, codes
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 pwl(0 0 {en_rise} 0 {en_top} {vdd})
Varm arm 0 pwl(0 0 {en_rise} 0 {en_top} {vdd})
Vic0 ic0 0 {vdd*icp_bit0}
Vic1 ic1 0 {vdd*icp_bit1}
Vic2 ic2 0 {vdd*icp_bit2}
Vic3 ic3 0 {vdd*icp_bit3}
Vic4 ic4 0 {vdd*icp_bit4}

* reference at the reference period with 40 ps edges, and fb with the same edges four cycles long
Vrs refs 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {width} {period})
Cref ref 0 10f
Vfs fbs 0 pwl(0 0 {fb_rise0} 0 {fb_top0} {vdd} {fb_fall0} {vdd} {fb_low0} 0 {fb_rise1} 0 {fb_top1} {vdd}
+ {fb_fall1} {vdd} {fb_low1} 0 {fb_rise2} 0 {fb_top2} {vdd} {fb_fall2} {vdd} {fb_low2} 0 {fb_rise3} 0
+ {fb_top3} {vdd} {fb_fall3} {vdd} {fb_low3} 0)

.include detector_pump.sp

* hold the control voltage at the lock point
Vc vctrl 0 {vlock}

* load the unused bias outputs as their receivers would
Nlv ivco ivco vdd vdd pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nlr ipre ipre vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}

.options method=trap rshunt=1e10
.tran 1p {stop} 0 {max_step}

.control
run
wrdata {$run}.txt v(ref) v(fb) i(Vc)
.endc
