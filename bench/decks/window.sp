* Detector window, one comparison with the fb source edge offset from the reference's

* supply, enable and code
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 PWL(0 0 {en_rise} 0 {en_top} {vdd})
Varm arm 0 PWL(0 0 {en_rise} 0 {en_top} {vdd})
Vic0 ic0 0 {vic0}
Vic1 ic1 0 {vic1}
Vic2 ic2 0 {vic2}
Vic3 ic3 0 {vic3}
Vic4 ic4 0 {vic4}

* reference and fb sources, each with one rising edge
Vrs refs 0 PWL(0 0 {ref_rise} 0 {ref_top} {vdd})
Vfs fbs 0 PWL(0 0 {fb_rise} 0 {fb_top} {vdd})

.include detector_pump.sp

* hold the control voltage
Vc vctrl 0 {level}

* load the unused bias outputs as their receivers would
Nlv ivco ivco vdd vdd pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nlr ipre ipre vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}

* Shunt every node with 10 Gohm, because the fast models at -40 C leave open switch nodes without a
* defined operating point.
.options method=trap rshunt=1e10
.tran 1p {stop} 0 1p

.control
run
wrdata {$run}.txt v(ref) v(fb) v(inwin) i(Vc)
.endc
