* Standby supply, static codes and idle detector levels
* band_high is the supply as the run writes it, which ngspice reads one bit away from the vdd parameter.

* supply and static codes, band lines c1 to c8 high
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vrs0 rs0 0 {vdd}
Vrs1 rs1 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vic0 ic0 0 {vdd}
Vic1 ic1 0 0
Vic2 ic2 0 0
Vic3 ic3 0 0
Vic4 ic4 0 0
Ven en 0 0
Vwake wake 0 0
Vpen pen 0 0
Vc1 c1 0 {band_high}
Vc2 c2 0 {band_high}
Vc3 c3 0 {band_high}
Vc4 c4 0 {band_high}
Vc5 c5 0 {band_high}
Vc6 c6 0 {band_high}
Vc7 c7 0 {band_high}
Vc8 c8 0 {band_high}
Vc9 c9 0 0
Vc10 c10 0 0
Vc11 c11 0 0
Vc12 c12 0 0
Vc13 c13 0 0
Vc14 c14 0 0
Vc15 c15 0 0

* idle detector levels
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
