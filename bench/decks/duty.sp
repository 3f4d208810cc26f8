* Output duty of the ring through the converter and buffer at one band and control voltage

* supply, enables and band
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vwake wake 0 0
Vpd pd 0 0
Vrst rstn 0 pwl(0 0 60p 0 80p {vdd})
.include vco_bands.sp

* control voltage through the filter's resistor
Vc vc 0 {vctrl}
Rc vc vctrl {r_nom*res_scale}

* bias, then the ring with its converter, div2, div8's clock input and the buffer into 20 fF
Xbias vdd 0 pd vdd ivco vdd id2s bias
.include ring_loaded.sp

* Start the ring 10 mV off balance at its ports, with div2 in reset. The band units' floating nodes
* settle with 40 kohm against their capacitors (about 0.8 ns), and a 240 mV start left them 15 mV apart
* after 1.4 ns, which held the duty 0.5% low (tt, band 9). From 10 mV the duty is within 0.1% of its
* settled value after 1.2 ns. The ports sit about 0.16 V below vdd, and a deck whose operating point fails
* there is started again at the bench's other drops.
.ic v(op)={vdd-drop+0.005} v(on)={vdd-drop-0.005}

* Every node gets 100 Gohm to ground, for the nodes that only off devices hold in reset.
.options method=trap rshunt=1e11
.tran 0.5p {t_stop} 0 {t_max}

.control
save v(ck) v(clk_out)
run
wrdata {$run}.txt v(ck) v(clk_out)
.endc
