* Bias, detector, pump and filter as transistors around the behavioural ring and divider
* The run defines tuning(v), the ring's fitted tuning curve.
.include ../behav/ring_divider.sp

* supply, enable after the operating point, and the trim's codes
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 pwl(0 0 {en_start} 0 {en_end} {vdd})
Vhold hold 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0
.include loop_codes.sp

* reference through 50 ohm, into its route to the detector
Vref refsrc 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {ref_width} {ref_period})
Rref refsrc ref 50
Cref ref 0 10f

* bias, detector, pump and filter, the ring's bias input as the bias's load
Xbias vdd 0 pd icp ivco ipre vdd bias
Nlv ivco ivco vdd vdd pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Varm arm 0 0
Xpfd vdd 0 ref fb en up upb dn dnb inwin arm pfd
Xcp vdd 0 up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp en vctrl cp
Xlpf vdd 0 vctrl rs0 rs1 hold pre0 pre1 ipre lpf

* ring and dividers
Xring vdd 0 vctrl fb ring_divider fnom={ring_nominal} nratio={divide} phase0={ring_phase} edge={fb_edge} cin={ring_input}
