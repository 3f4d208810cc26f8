* Wake circuit from the logic's levels on
* Nodes vdd, pd, en and wake come from the deck.

* logic's levels: hold clear, middle preset (2), resistor code 1, pump code 16, pump and divider off
Vhold hold 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 {vdd}
Vrs0 rs0 0 {vdd}
Vrs1 rs1 0 0
Vic0 ic0 0 0
Vic1 ic1 0 0
Vic2 ic2 0 0
Vic3 ic3 0 0
Vic4 ic4 0 {vdd}
Vpen pen 0 0
Vrst rstn 0 0
.include startup_band.sp

* idle detector levels
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* bias, pump, filter, ring, converter and its loads
Xbias vdd 0 pd icp ivco ipre id2s bias
Xcp vdd 0 up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp pen vctrl cp
Xlpf vdd 0 vctrl rs0 rs1 hold pre0 pre1 ipre lpf
.include startup_ring_loads.sp
