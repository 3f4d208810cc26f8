* Supply bench enable, held high from the operating point
Vens ens 0 0
Nenp en ens vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nenn en ens 0 0 nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Cen en 0 {cw}
