* Band 8 on the ring's thermometer lines
* Unit k stays in while the band is below k, so c9 to c15 are high.
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Vc7 c7 0 0
Vc8 c8 0 0
Vc9 c9 0 {vdd}
Vc10 c10 0 {vdd}
Vc11 c11 0 {vdd}
Vc12 c12 0 {vdd}
Vc13 c13 0 {vdd}
Vc14 c14 0 {vdd}
Vc15 c15 0 {vdd}
