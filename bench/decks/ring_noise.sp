* Ring frequency noise from the tails and the load bias
.include ring_sensed.sp

* Disable the converter, so that its stages do not sit at their threshold.
Xd2s vdd 0 op on 0 id2s ck d2s

* relative frequency, a third from each tail and the rest from the load bias
Efreq freq 0 poly(4) sense1 0 sense2 0 sense3 0 xvco.vbp 0
+ 0 {weight} {weight} {weight} {per_volt}

.control
set filetype=ascii
noise v(freq) Vset dec 10 1e4 1e8 1
setplot noise1
write {$run}.raw all
.endc
