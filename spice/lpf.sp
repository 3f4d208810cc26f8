* Loop filter
.subckt lpf vdd vss vctrl rs0 rs1 hold pre0 pre1 ipre

* capacitors
C2 vctrl vss {c2_nom*cap_scale}
C1 c1 vss {c1_nom*cap_scale}

* resistor string
R0 vctrl t0 {0.795*r_nom*res_scale}             ; 0.83 of r_nom less the four gates in series, about 350 ohm at tt
R1 t0 t1 {0.17*r_nom*res_scale}                 ; taps at 0.83, 1.0, 1.2 and 1.44 of r_nom
R2 t1 t2 {0.20*r_nom*res_scale}
R3 t2 t3 {0.24*r_nom*res_scale}

* code inverters
Nprs0 rs0b rs0 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} ; static codes, minimum inverters
Nnrs0 rs0b rs0 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nprs1 rs1b rs1 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nnrs1 rs1b rs1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}

* tap select by rs0, then rs1
* Every path crosses two gates, so the switch resistance is the same for all four codes.
Nnt0 t0 rs0b u0 vss nmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)} ; 64 fins a side keep each gate near 90 ohm at tt
Npt0 t0 rs0 u0 vdd pmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)}
Nnt1 t1 rs0 u0 vss nmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)}
Npt1 t1 rs0b u0 vdd pmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)}
Nnt2 t2 rs0b u1 vss nmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)}
Npt2 t2 rs0 u1 vdd pmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)}
Nnt3 t3 rs0 u1 vss nmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)}
Npt3 t3 rs0b u1 vdd pmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)}
Nnu0 u0 rs1b a vss nmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)}
Npu0 u0 rs1 a vdd pmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)}
Nnu1 u1 rs1 a vss nmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)}
Npu1 u1 rs1b a vdd pmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)}

* hold T-switch
Nphi holdb hold vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} ; minimum, drives gates only
Nnhi holdb hold vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nnh1 a holdb h vss nmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)} ; same as the tap gates
Nph1 a hold h vdd pmos_slvt nfin=64 asej={ja(64)} adej={ja(64)} psej={jp(64)} pdej={jp(64)}
Nnh2 h holdb c1 vss nmos_lvt nfin=96 asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} ; lvt on the C1 side, 96 fins to match the slvt gates' resistance
Nph2 h hold c1 vdd pmos_lvt nfin=96 asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)}
Nnhs h hold buf vss nmos_slvt nfin=8 asej={ja(8)} adej={ja(8)} psej={jp(8)} pdej={jp(8)} ; about 2k, holds h within a millivolt against Nnh1's leakage

* buffer following C1
Nbt bt ipre vdd vdd pmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} ; a tenth of the ipre mirror, 1 uA
Nbin o1 c1 bt vdd pmos_slvt nfin=8 l=42n asej={ja(8)} adej={ja(8)} psej={jp(8)} pdej={jp(8)} ; slvt in weak inversion keeps the input range up to 0.45 V at 0.665 V
Nbfb buf buf bt vdd pmos_slvt nfin=8 l=42n asej={ja(8)} adej={ja(8)} psej={jp(8)} pdej={jp(8)} ; matches Nbin
Nbl1 o1s o1 vss vss nmos_rvt nfin=2 l=42n asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} ; rvt under slvt pins both load drains near 0.13 V wherever buf sits
Nbl1c o1 o1 o1s vss nmos_slvt nfin=2 l=42n asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)}
Nbl2 bufs o1 vss vss nmos_rvt nfin=2 l=42n asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)}
Nbl2c buf o1 bufs vss nmos_slvt nfin=2 l=42n asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)}

* preset ladder
* The current source keeps 0.27 V of drain room at the top tap and 0.665 V.
Nprd ipre ipre vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)} ; receives the 10 uA ipre sink
Nprc l3 ipre vdd vdd pmos_lvt nfin=20 l=42n asej={ja(20)} adej={ja(20)} psej={jp(20)} pdej={jp(20)} ; twice ipre, so the ladder's half-size resistors settle a preset in half the time
Rl3 l3 l2 {0.25*(vwin_hi-vwin_lo)/(2*i_bias)*res_scale}
Rl2 l2 l1 {0.25*(vwin_hi-vwin_lo)/(2*i_bias)*res_scale}
Rl1 l1 vss {(0.75*vwin_lo+0.25*vwin_hi)/(2*i_bias)*res_scale}

* preset code logic
Nppr0 pre0b pre0 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} ; static codes, minimum gates
Nnpr0 pre0b pre0 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nppr1 pre1b pre1 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nnpr1 pre1b pre1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Npnor1 nm pre0 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} ; two fins for the stacked pull-up
Npnor2 enb pre1 nm vdd pmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)}
Nnnor1 enb pre0 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nnnor2 enb pre1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Npen en enb vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nnen en enb vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}

* preset tap select
Nnw3 l3 pre0 w vss nmos_slvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)} ; 16 fins, since an NMOS-only select near 0.35 V gets only 0.3 V of gate drive at ss
Nnw2 l2 pre0b w vss nmos_slvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)}
Nnyw w pre1 y vss nmos_slvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)}
Nny1 l1 pre1b y vss nmos_slvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)}

* preset T-switch
Nnp1 y en p vss nmos_slvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} ; a few kohm against 17.5k of ladder
Npp1 y enb p vdd pmos_slvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nnp2 p en vctrl vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} ; lvt on the vctrl side for low leakage
Npp2 p enb vctrl vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nnps p enb buf vss nmos_slvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} ; only holds p against Nnp1's leakage

* wire load
Ct0 t0 vss {cw}
Ct1 t1 vss {cw}
Ct2 t2 vss {cw}
Ct3 t3 vss {cw}
Cu0 u0 vss {cw}
Cu1 u1 vss {cw}
Ca a vss {cw}
Ch h vss {cw}
Cc1 c1 vss {cw}
Crs0b rs0b vss {cw}
Crs1b rs1b vss {cw}
Choldb holdb vss {cw}
Cbt bt vss {cw}
Co1 o1 vss {cw}
Co1s o1s vss {cw}
Cbufs bufs vss {cw}
Cbuf buf vss {cw}
Cl3 l3 vss {cw}
Cl2 l2 vss {cw}
Cl1 l1 vss {cw}
Cpre0b pre0b vss {cw}
Cpre1b pre1b vss {cw}
Cnm nm vss {cw}
Cenb enb vss {cw}
Cen en vss {cw}
Cw w vss {cw}
Cy y vss {cw}
Cp p vss {cw}
.ends lpf
