* Operating point before en rises

* supply, and power-down through two inverters
Vdd vdd 0 {vdd}
Vps pds 0 0
.include startup_pd_inverters.sp

* en and wake low
Ven en 0 0
Vwake wake 0 0
.include startup_wake_blocks.sp

.options rshunt=1e10

.control
op
print all
.endc
