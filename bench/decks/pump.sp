* Pump currents at a held control voltage, each code in turn

* supply, enable and codes
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en 0 PWL(0 0 {en_start} 0.0 {en_end} {vdd})
Vic0 ic0 0 0
Vic1 ic1 0 0
Vic2 ic2 0 0
Vic3 ic3 0 0
Vic4 ic4 0 0

* reference through 50 ohm
Vrs refs 0 PWL(0 0 {ref_start} 0.0 {ref_end} {vdd})
Rrs refs ref 50

* feedback through a two-inverter driver, reset, then set again
Vfs fbs 0 PWL(0 0 {fb_reset_start} 0.0 {fb_reset_end} {vdd} {fb_fall_start} {vdd} {fb_fall_end} 0.0 {fb_set_start} 0.0 {fb_set_end} {vdd})
Nf1p fb1 fbs vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Nf1n fb1 fbs 0 0 nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Nf2p fb fb1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Nf2n fb fb1 0 0 nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Cfb1 fb1 0 {cw}
Cfb fb 0 {cw}

* bias, detector and pump into a held control voltage
Xbias vdd 0 pd icp ivco ipre vdd bias
Varm arm 0 PWL(0 0 {en_start} 0.0 {en_end} {vdd})
Xpfd vdd 0 ref fb en up upb dn dnb inwin arm pfd
Xcp vdd 0 up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp en vctrl cp
* run lines

* load the unused bias outputs as their receivers would
Nlv ivco ivco vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}
Nlp ipre ipre vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}

* Shunt every node with 10 Gohm, because the fast models at -40 C leave open switch nodes without a
* defined operating point. The shunt adds under 0.1 nA to vctrl.
.options method=trap rshunt=1e10
.tran 1p {stop} 0 {max_step}

* Set each code's bits from its number, then write the current into vctrl.
.control
foreach code $codes
  let value = $code
  let k = 0
  while k < 5
    let level = $vdd * (floor(value / 2 ^ k) % 2)
    alter vic$&k dc = $&level
    let k = k + 1
  end
  run
  wrdata {$run}_c{$code}.txt i(Vc)
end
.endc
