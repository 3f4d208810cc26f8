* Loop filter, pump and detector buffers, noise at the lock point

* supply and codes
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 {vdd}
Voff off 0 0
.include loop_codes.sp
Vhold hold 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0

* filter with the pump off
Xbiasa vdd 0 pd icpa ivcoa iprea id2sa bias
Nmivcoa ivcoa ivcoa vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Xcpa vdd 0 off vdd off vdd ic0 ic1 ic2 ic3 ic4 icpa en vctrla cp
Xlpfa vdd 0 vctrla rs0 rs1 hold pre0 pre1 iprea lpf

* Hold the filter at the lock voltage through an inductor. It carries the pump's leakage, which a
* shunt resistor of negligible noise would turn into volts, and it is open and noiseless at the offsets.
Vlock lock 0 {vlock} ac 1
Llock lock vctrla 1e9

* pump with both sources on into the lock voltage, its current read as a voltage
Xbiasb vdd 0 pd icpb ivcob ipreb vdd bias
Nmivcob ivcob ivcob vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nmipreb ipreb ipreb vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Xcpb vdd 0 vdd 0 vdd 0 ic0 ic1 ic2 ic3 ic4 icpb en vctrlb cp
Vpump vctrlb lock 0
Hpump pump 0 Vpump 1

* detector input buffers with their inputs held at the switching threshold
* The stage after each measured one is held low, so no chain of stages sits at its threshold, which
* the operating point fails to solve at ff.
Vthr thr 0 {threshold}
Vcr2 xpfdc.rb2 0 0
Vcf2 xpfdc.fb2 0 0
Xpfdc vdd 0 thr thr off upc upbc dnc dnbc inwinc off pfd
Vthr1 xpfdd.rb1 0 {threshold}
Vthf1 xpfdd.fb1 0 {threshold}
Vdrn xpfdd.rn 0 0
Vdfn xpfdd.fn 0 0
Xpfdd vdd 0 off off off upd upbd dnd dnbd inwind off pfd

* converter and divide-by-2 output inverters with their inputs held at the threshold, the divider in reset
Vthc xd2sc.b 0 {threshold}
Xd2sc vdd 0 thr thr vdd id2sa ckc d2s
Vthd xdiv2c.s 0 {threshold}
Xdiv2c vdd 0 ckc off ck2c div2
Cck2c ck2c 0 {cw}

.options rshunt=1e10

* One noise analysis an output. Each leaves two plots, so the spectra are noise1, noise3 and on.
.control
set filetype=ascii
noise v(vctrla) Vlock dec 10 1e4 1.000e+08 1
setplot noise1
write {$run}_0.raw onoise_spectrum
noise v(pump) Vlock dec 10 1e4 1.000e+08 1
setplot noise3
write {$run}_1.raw onoise_spectrum
noise v(xpfdc.rb1) Vlock dec 10 1e4 $top 1
setplot noise5
write {$run}_2.raw onoise_spectrum
noise v(xpfdc.fb1) Vlock dec 10 1e4 $top 1
setplot noise7
write {$run}_3.raw onoise_spectrum
noise v(xpfdd.rb2) Vlock dec 10 1e4 $top 1
setplot noise9
write {$run}_4.raw onoise_spectrum
noise v(xpfdd.fb2) Vlock dec 10 1e4 $top 1
setplot noise11
write {$run}_5.raw onoise_spectrum
noise v(ckc) Vlock dec 10 1e4 $top 1
setplot noise13
write {$run}_6.raw onoise_spectrum
noise v(ck2c) Vlock dec 10 1e4 $top 1
setplot noise15
write {$run}_7.raw onoise_spectrum
.endc
