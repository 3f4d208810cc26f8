* Filter preset taps with hold set

* supply and codes, resistor code 1
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vwake wake 0 0
Vpd pd 0 0
Vrs0 rs0 0 {vdd}
Vrs1 rs1 0 0
Vhold hold 0 {vdd}
Vpre0 pre0 0 0
Vpre1 pre1 0 0
.include loop_band.sp

* disabled pump with idle detector levels
Vpen pen 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vic0 ic0 0 {ic0}
Vic1 ic1 0 {ic1}
Vic2 ic2 0 {ic2}
Vic3 ic3 0 {ic3}
Vic4 ic4 0 {ic4}

* bias, pump, filter, and the ring with its converter on vctrl
Xbias vdd 0 pd icp ivco ipre id2s bias
Xcp vdd 0 up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp pen vctrl cp
Xlpf vdd 0 vctrl rs0 rs1 hold pre0 pre1 ipre lpf
Xvco vdd 0 vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on vco
Xd2s vdd 0 op on 0 id2s ck d2s

* The shunts give the open switch nodes of the fast models at -40 C an operating point.
.options rshunt=1e10

.control

* lower tap
alter Vpre0 dc = $high
alter Vpre1 dc = $low
op
let tap_lower = v(vctrl)
print tap_lower

* middle tap
alter Vpre0 dc = $low
alter Vpre1 dc = $high
op
let tap_middle = v(vctrl)
print tap_middle

* upper tap
alter Vpre0 dc = $high
alter Vpre1 dc = $high
op
let tap_upper = v(vctrl)
print tap_upper
.endc
