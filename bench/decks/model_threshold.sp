* Detector input buffer threshold
Vdd vdd 0 {vdd}
Ven en 0 0
Vin in 0 0
Xpfd vdd 0 in in en up upb dn dnb inwin en pfd

.control
dc Vin 0.1 0.6 0.001
meas dc threshold when v(xpfd.rb1)=$half
.endc
