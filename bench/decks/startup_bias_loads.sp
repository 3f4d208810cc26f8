* Start-up bias with diodes like the receiving blocks'
* The ring's diode draws through the ammeter Vmv. Nodes vdd and pd come from the deck.

* receivers' diodes, the ring's behind an ammeter
Vmv vdd sv 0
Nlv ivco ivco sv sv pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nlc icp icp vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}
Nlr ipre ipre vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}
Xbias vdd 0 pd icp ivco ipre vdd bias
