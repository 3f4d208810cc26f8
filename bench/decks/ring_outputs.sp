* Ring run from its balanced point, with the converter, divider and buffer as its loads

.include ring_sensed.sp

* Release the converter and divider after the operating point, so that no node floats.
Vcen cen 0 pwl(0 0 20p 0 40p {vdd})
Vrstn rstn 0 pwl(0 0 60p 0 80p {vdd})
Xd2s vdd 0 op on cen id2s ck d2s
Xdiv2 vdd 0 ck rstn ck2 div2
Xbuf vdd 0 ck en clk_out outbuf
Cout clk_out 0 20f
Cck2 ck2 0 {cw}

* start from the balanced point
Istart 0 xvco.an pwl(0 0 10p 0 20p 100u 40p 100u 50p 0)
