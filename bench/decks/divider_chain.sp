* Converter and dividers fed by a sine pair of the ring's swing

* supply, enable and divider reset
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrst rstn 0 pwl(0 0 0.3n 0 0.32n {vdd})
Vpd pd 0 0

* the ring's swing through its load resistance
Vp sp 0 sin({common} {amplitude} {f_in} 0 0 90)
Vn sn 0 sin({common} {-amplitude} {f_in} 0 0 90)
Rp sp op 500
Rn sn on 500

* bias, converter and dividers
Xbias vdd 0 pd vdd vdd vdd id2s bias
Xd2s vdd 0 op on en id2s ck d2s
Xdiv2 vdd 0 ck rstn ck2 div2
Xdiv8 vdd 0 ck2 rstn fb div8
.include divider_loads.sp

.tran {t_step} {t_stop} 0 {t_max}

.control
run
wrdata {$run}.txt v(fb)
.endc
