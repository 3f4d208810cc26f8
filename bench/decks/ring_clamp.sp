* Ring outputs held at eight states of the cycle
.include ring_sensed.sp

* Disable the converter, so that its stages do not sit at their threshold.
Xd2s vdd 0 op on 0 id2s ck d2s

* hold the outputs and read the first one's current
Vholdan xvco.an 0 dc {hold_an}
Vholdap xvco.ap 0 dc {hold_ap}
Vholdbn xvco.bn 0 dc {hold_bn}
Vholdbp xvco.bp 0 dc {hold_bp}
Vholdon on 0 dc {hold_on}
Vholdop op 0 dc {hold_op}
Hhold hold 0 Vholdan 1

.control
set filetype=ascii

* state 0
alter Vholdan dc = $an0
alter Vholdap dc = $ap0
alter Vholdbn dc = $bn0
alter Vholdbp dc = $bp0
alter Vholdon dc = $on0
alter Vholdop dc = $op0
noise v(hold) Vset dec 5 1e4 1e10 1
setplot noise1
write {$run}_0.raw all
setplot const

* state 1
alter Vholdan dc = $an1
alter Vholdap dc = $ap1
alter Vholdbn dc = $bn1
alter Vholdbp dc = $bp1
alter Vholdon dc = $on1
alter Vholdop dc = $op1
noise v(hold) Vset dec 5 1e4 1e10 1
setplot noise3
write {$run}_1.raw all
setplot const

* state 2
alter Vholdan dc = $an2
alter Vholdap dc = $ap2
alter Vholdbn dc = $bn2
alter Vholdbp dc = $bp2
alter Vholdon dc = $on2
alter Vholdop dc = $op2
noise v(hold) Vset dec 5 1e4 1e10 1
setplot noise5
write {$run}_2.raw all
setplot const

* state 3
alter Vholdan dc = $an3
alter Vholdap dc = $ap3
alter Vholdbn dc = $bn3
alter Vholdbp dc = $bp3
alter Vholdon dc = $on3
alter Vholdop dc = $op3
noise v(hold) Vset dec 5 1e4 1e10 1
setplot noise7
write {$run}_3.raw all
setplot const

* state 4
alter Vholdan dc = $an4
alter Vholdap dc = $ap4
alter Vholdbn dc = $bn4
alter Vholdbp dc = $bp4
alter Vholdon dc = $on4
alter Vholdop dc = $op4
noise v(hold) Vset dec 5 1e4 1e10 1
setplot noise9
write {$run}_4.raw all
setplot const

* state 5
alter Vholdan dc = $an5
alter Vholdap dc = $ap5
alter Vholdbn dc = $bn5
alter Vholdbp dc = $bp5
alter Vholdon dc = $on5
alter Vholdop dc = $op5
noise v(hold) Vset dec 5 1e4 1e10 1
setplot noise11
write {$run}_5.raw all
setplot const

* state 6
alter Vholdan dc = $an6
alter Vholdap dc = $ap6
alter Vholdbn dc = $bn6
alter Vholdbp dc = $bp6
alter Vholdon dc = $on6
alter Vholdop dc = $op6
noise v(hold) Vset dec 5 1e4 1e10 1
setplot noise13
write {$run}_6.raw all
setplot const

* state 7
alter Vholdan dc = $an7
alter Vholdap dc = $ap7
alter Vholdbn dc = $bn7
alter Vholdbp dc = $bp7
alter Vholdon dc = $on7
alter Vholdop dc = $op7
noise v(hold) Vset dec 5 1e4 1e10 1
setplot noise15
write {$run}_7.raw all
setplot const
.endc
