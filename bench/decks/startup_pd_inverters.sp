* Power-down through two inverters, as the logic's output drives it
* The source node pds comes from the deck, pd goes to the bias.
Np1p pdb pds vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Np1n pdb pds 0 0 nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Np2p pd pdb vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Np2n pd pdb 0 0 nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Cpdb pdb 0 {cw}
Cpd pd 0 {cw}
