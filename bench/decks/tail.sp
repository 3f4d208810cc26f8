* Ring tail current noise at one band and control voltage

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vwake wake 0 0
Vpd pd 0 0
.include vco_bands.sp
Vset vset 0 {vctrl} ac 1
Rset vset vctrl {r_nom*res_scale}

* bias with the pump and filter mirrors as loads
Xbias vdd 0 pd icp ivco ipre id2s bias
Nmcp icp icp vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Nmpre ipre ipre vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}

* ring with a meter on each tail
Xvco vdd 0 vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on sense1 sense2 sense3 vco_sensed

* the converter as the ring's load
Xd2s vdd 0 op on 0 id2s ck d2s

.control
* Set vctrl again from its text, because a value that passes through .param can come out one bit off
* and move the sixth digit of the results.
alter Vset dc=$vctrl
op
let tail1 = i(v.xvco.vsense1)
let tail2 = i(v.xvco.vsense2)
let tail3 = i(v.xvco.vsense3)
print tail1 tail2 tail3

* noise of the first two tails' currents
set filetype=ascii
noise v(sense1) Vset dec $per_decade $low $high 1
setplot noise1
write {$run}_1.raw all
noise v(sense2) Vset dec $per_decade $low $high 1
setplot noise3
write {$run}_2.raw all
.endc
