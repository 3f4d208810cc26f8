* Filter preset to a tap from capacitors held at a start voltage

* supply and codes
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vrs0 rs0 0 {vdd}
Vrs1 rs1 0 0
Vhold hold 0 {hold}
Vpre0 pre0 0 {pre0}
Vpre1 pre1 0 {pre1}

* disabled pump with idle detector levels
Ven en 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vic0 ic0 0 {vic0}
Vic1 ic1 0 {vic1}
Vic2 ic2 0 {vic2}
Vic3 ic3 0 {vic3}
Vic4 ic4 0 {vic4}

* bias, pump and filter
Xbias vdd 0 pd icp ivco ipre vdd bias
Nlv ivco ivco vdd vdd pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Xcp vdd 0 up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp en vctrl cp
Xlpf vdd 0 vctrl rs0 rs1 hold pre0 pre1 ipre lpf

* the ring's tuning input on vctrl
Nrv vdd vctrl sv 0 nmos_slvt nfin=2 l=42n asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Rrv sv 0 {60k*res_scale}

* The run holds both capacitors at the start voltage in the operating point. Shunt every node with
* 10 Gohm, because the fast models at -40 C leave open switch nodes without a defined operating point.
.options method=trap rshunt=1e10
.tran {step} {stop} 0 {max_step}

.control
run
wrdata {$run}.txt v(vctrl)
.endc
