* Ring at the lock point with charge kicks into one stage output
.include ring_outputs.sp

* Kick xvco.an with twenty triangles of equal charge. Each corner time is a parameter of its own, so
* that the breakpoints fall exactly on the run's kick times.
Ikick 0 xvco.an pwl(0 0
+ {kick1_start} 0 {kick1} {kick_peak} {kick1_end} 0
+ {kick2_start} 0 {kick2} {kick_peak} {kick2_end} 0
+ {kick3_start} 0 {kick3} {kick_peak} {kick3_end} 0
+ {kick4_start} 0 {kick4} {kick_peak} {kick4_end} 0
+ {kick5_start} 0 {kick5} {kick_peak} {kick5_end} 0
+ {kick6_start} 0 {kick6} {kick_peak} {kick6_end} 0
+ {kick7_start} 0 {kick7} {kick_peak} {kick7_end} 0
+ {kick8_start} 0 {kick8} {kick_peak} {kick8_end} 0
+ {kick9_start} 0 {kick9} {kick_peak} {kick9_end} 0
+ {kick10_start} 0 {kick10} {kick_peak} {kick10_end} 0
+ {kick11_start} 0 {kick11} {kick_peak} {kick11_end} 0
+ {kick12_start} 0 {kick12} {kick_peak} {kick12_end} 0
+ {kick13_start} 0 {kick13} {kick_peak} {kick13_end} 0
+ {kick14_start} 0 {kick14} {kick_peak} {kick14_end} 0
+ {kick15_start} 0 {kick15} {kick_peak} {kick15_end} 0
+ {kick16_start} 0 {kick16} {kick_peak} {kick16_end} 0
+ {kick17_start} 0 {kick17} {kick_peak} {kick17_end} 0
+ {kick18_start} 0 {kick18} {kick_peak} {kick18_end} 0
+ {kick19_start} 0 {kick19} {kick_peak} {kick19_end} 0
+ {kick20_start} 0 {kick20} {kick_peak} {kick20_end} 0
+ )

.options method=trap rshunt=1e10
.tran 0.5p {stop} 0 {step}

.control
run
wrdata {$run}.dat v(op) v(on) v(xvco.an) v(xvco.ap) v(xvco.bn) v(xvco.bp) v(ck) v(ck2) i(v.xvco.vsense1) v(xvco.vbp)
.endc
