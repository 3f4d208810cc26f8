* Band lines c1 to c15 held at the logic's levels for {band}

* thermometer code, unit k in while the band is below k
Vc1 c1 0 {band < 1 ? vdd : 0}
Vc2 c2 0 {band < 2 ? vdd : 0}
Vc3 c3 0 {band < 3 ? vdd : 0}
Vc4 c4 0 {band < 4 ? vdd : 0}
Vc5 c5 0 {band < 5 ? vdd : 0}
Vc6 c6 0 {band < 6 ? vdd : 0}
Vc7 c7 0 {band < 7 ? vdd : 0}
Vc8 c8 0 {band < 8 ? vdd : 0}
Vc9 c9 0 {band < 9 ? vdd : 0}
Vc10 c10 0 {band < 10 ? vdd : 0}
Vc11 c11 0 {band < 11 ? vdd : 0}
Vc12 c12 0 {band < 12 ? vdd : 0}
Vc13 c13 0 {band < 13 ? vdd : 0}
Vc14 c14 0 {band < 14 ? vdd : 0}
Vc15 c15 0 {band < 15 ? vdd : 0}
