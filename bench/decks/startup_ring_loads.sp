* Start-up ring with its converter and loads
* The buffer is always on and div2's output carries its wire load alone. Nodes vdd, vctrl, ivco, id2s, c1 to
* c15, en, wake and rstn come from the deck.
Xvco vdd 0 vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on vco
Xd2s vdd 0 op on en id2s ck d2s
Xdiv2 vdd 0 ck rstn ck2 div2
Xbuf vdd 0 ck vdd clk_out outbuf
Cout clk_out 0 20f
Cck2 ck2 0 {cw}
