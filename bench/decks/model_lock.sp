* Detector, pump and filter in lock

* supply, enable after the operating point, codes
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 pwl(0 0 100p 0 120p {vdd})
.include loop_codes.sp
Vhold hold 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0

* reference and feedback through 50 ohm, aligned as in lock
Vref refsrc 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {ref_width} {ref_period})
Rref refsrc ref 50
Vfb fbsrc 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {ref_width} {ref_period})
Rfb fbsrc fb 50

* bias, detector, pump and filter
Xbias vdd 0 pd icp ivco ipre vdd bias
Nmivco ivco ivco vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Varm arm 0 pwl(0 0 100p 0 120p {vdd})
Xpfd vdd 0 ref fb en up upb dn dnb inwin arm pfd
Xcp vdd 0 up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp en vctrl cp
Xlpf vdd 0 vctrl rs0 rs1 hold pre0 pre1 ipre lpf

* Hold the filter near the lock voltage through a large shunt. The pump's leakage can pull it off, but
* the detector's pulse widths, which are all that this run gives, do not depend on it, and an inductor
* here stops the transient at its first step at ff.
Vlock lock 0 {vlock}
Rlock lock vctrl 1e12

.options method=trap rshunt=1e10
.tran 1p {stop} 0 1p

.control
run
wrdata {$run}.dat v(ref) v(fb) v(up) v(dn) v(xpfd.rb1) v(xpfd.rb2) v(xpfd.fb1) v(xpfd.fb2)
.endc
