* Three-stage differential ring with replica bias and 4-bit band

.subckt vco vdd vss vctrl ivco b0 b1 b2 b3 en wake op on

* mirror the bias current
Npi ivco ivco vdd vdd pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ diode for the 10 uA that the bias sinks
Npm nbr ivco vdd vdd pmos_lvt nfin=8 l=42n asej={ja(8)} adej={ja(8)} psej={jp(8)} pdej={jp(8)} $ twice Npi, 20 uA into the tail reference
Nnb nbr nbr vss vss nmos_lvt nfin=2 l=42n asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ the tails repeat it 28 times
Nps nsr ivco vdd vdd pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ equal to Npi, 10 uA for the swing reference
Nns nsr nsr vss vss nmos_lvt nfin=2 l=42n asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ small diode, only a gate voltage
Nnr vref nsr vss vss nmos_lvt nfin=2 l=42n asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ equal to Nns
Rsw vdd vref {30k*res_scale} $ 0.3 V swing as an I*R product

* add the tuning current
Nnv pv vctrl sv vss nmos_slvt nfin=2 l=42n asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ slvt still conducts at the window's low end
Rv sv ev {60k*res_scale} $ degeneration keeps the gain near linear
Nne ev en vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ switch, small against Rv
Npv pv pv vdd vdd pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ diode of the 1 to 4 uA tuning current
Npa nbr pv vdd vdd pmos_lvt nfin=5 l=42n asej={ja(5)} adej={ja(5)} psej={jp(5)} pdej={jp(5)} $ 1.25x Npv makes each band about 12% wide

* hold the mirrors off when disabled
Npe ivco en vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ takes the bias current while off

* swing amplifier
Nxa xm rep xt vss nmos_slvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ slvt for headroom at a 0.4 V input level
Nxb vbp vref xt vss nmos_slvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ equal to Nxa
Nxt xt nbr vss vss nmos_lvt nfin=2 l=42n asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ equal to Nnb, 20 uA
Nxm xm xm vdd vdd pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ mirror at 10 uA a side
Nxo vbp xm vdd vdd pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ equal to Nxm

* replica half stage at a quarter of the current
Nri rep vdd tr vss nmos_lvt nfin=320 l=42n asej={jas(320)} adej={ja(320)} psej={jps(320)} pdej={jp(320)} $ quarter of Nia1, held on
Nrt tr nbr vss vss nmos_lvt nfin=14 l=42n asej={ja(14)} adej={jas(14)} psej={jp(14)} pdej={jps(14)} $ quarter of Nit1
Nrd rep rep vdd vdd pmos_slvt nfin=24 l=42n asej={ja(24)} adej={ja(24)} psej={jp(24)} pdej={jp(24)} $ quarter of Nld1a
Nrb rep vbp vdd vdd pmos_slvt nfin=24 l=42n asej={ja(24)} adej={ja(24)} psej={jp(24)} pdej={jp(24)} $ quarter of Nlb1a

* invert the band bits
Nbp0 g0 b0 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum size
Nbn0 g0 b0 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum size
Nbp1 g1 b1 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum size
Nbn1 g1 b1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum size
Nbp2 g2 b2 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum size
Nbn2 g2 b2 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum size
Nbp3 g3 b3 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum size
Nbn3 g3 b3 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum size

* stage 1
Nia1 an on t1 vss nmos_lvt nfin=1280 l=42n asej={ja(1280)} adej={ja(1280)} psej={jp(1280)} pdej={jp(1280)} $ wide and long, its gate is most of the fixed load
Nib1 ap op t1 vss nmos_lvt nfin=1280 l=42n asej={ja(1280)} adej={ja(1280)} psej={jp(1280)} pdej={jp(1280)} $ equal to Nia1
Nit1 t1 nbr vss vss nmos_lvt nfin=56 l=42n asej={ja(56)} adej={ja(56)} psej={jp(56)} pdej={jp(56)} $ 560 uA plus the tuning share
Nld1a an an vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ diode carries under half the tail at the replica swing
Nlb1a an vbp vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ equal to the diode, symmetric load
Nld1b ap ap vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ equal to Nld1a
Nlb1b ap vbp vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ equal to Nlb1a
Cf1a an vss {23f*cap_scale} $ sets the top band with the device capacitance
Cf1b ap vss {23f*cap_scale}

* stage 2, sized as stage 1
Nia2 bn ap t2 vss nmos_lvt nfin=1280 l=42n asej={ja(1280)} adej={ja(1280)} psej={jp(1280)} pdej={jp(1280)} $ as Nia1
Nib2 bp an t2 vss nmos_lvt nfin=1280 l=42n asej={ja(1280)} adej={ja(1280)} psej={jp(1280)} pdej={jp(1280)} $ as Nia1
Nit2 t2 nbr vss vss nmos_lvt nfin=56 l=42n asej={ja(56)} adej={ja(56)} psej={jp(56)} pdej={jp(56)} $ as Nit1
Nld2a bn bn vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ as Nld1a
Nlb2a bn vbp vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ as Nlb1a
Nld2b bp bp vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ as Nld1a
Nlb2b bp vbp vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ as Nlb1a
Cf2a bn vss {23f*cap_scale}
Cf2b bp vss {23f*cap_scale}

* stage 3, sized as stage 1
Nia3 on bp t3 vss nmos_lvt nfin=1280 l=42n asej={ja(1280)} adej={ja(1280)} psej={jp(1280)} pdej={jp(1280)} $ as Nia1
Nib3 op bn t3 vss nmos_lvt nfin=1280 l=42n asej={ja(1280)} adej={ja(1280)} psej={jp(1280)} pdej={jp(1280)} $ as Nia1
Nit3 t3 nbr vss vss nmos_lvt nfin=56 l=42n asej={ja(56)} adej={ja(56)} psej={jp(56)} pdej={jp(56)} $ as Nit1
Nld3a on on vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ as Nld1a
Nlb3a on vbp vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ as Nlb1a
Nld3b op op vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ as Nld1a
Nlb3b op vbp vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ as Nlb1a
Cf3a on vss {23f*cap_scale}
Cf3b op vss {23f*cap_scale}

* band capacitors, a floating pair per bit and stage
* The switch sits between the two capacitors, so it carries only the differential current and
* its channel stays at vss through the 40k pull-downs, which dwarf the capacitors' reactance.
C1a0 an x10 {5.9f*cap_scale} $ 1x the unit step of 5.9 fF a side
C1b0 ap y10 {5.9f*cap_scale}
Nsw10 x10 g0 y10 vss nmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)} $ one fin a fF keeps the loss small
R1a0 x10 vss {40k*res_scale}
R1b0 y10 vss {40k*res_scale}
C1a1 an x11 {11.8f*cap_scale} $ 2x the unit step of 5.9 fF a side
C1b1 ap y11 {11.8f*cap_scale}
Nsw11 x11 g1 y11 vss nmos_lvt nfin=12 asej={ja(12)} adej={ja(12)} psej={jp(12)} pdej={jp(12)} $ one fin a fF keeps the loss small
R1a1 x11 vss {40k*res_scale}
R1b1 y11 vss {40k*res_scale}
C1a2 an x12 {23.6f*cap_scale} $ 4x the unit step of 5.9 fF a side
C1b2 ap y12 {23.6f*cap_scale}
Nsw12 x12 g2 y12 vss nmos_lvt nfin=24 asej={ja(24)} adej={ja(24)} psej={jp(24)} pdej={jp(24)} $ one fin a fF keeps the loss small
R1a2 x12 vss {40k*res_scale}
R1b2 y12 vss {40k*res_scale}
C1a3 an x13 {47.2f*cap_scale} $ 8x the unit step of 5.9 fF a side
C1b3 ap y13 {47.2f*cap_scale}
Nsw13 x13 g3 y13 vss nmos_lvt nfin=48 asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ one fin a fF keeps the loss small
R1a3 x13 vss {40k*res_scale}
R1b3 y13 vss {40k*res_scale}

C2a0 bn x20 {5.9f*cap_scale}
C2b0 bp y20 {5.9f*cap_scale}
Nsw20 x20 g0 y20 vss nmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)} $ as Nsw10
R2a0 x20 vss {40k*res_scale}
R2b0 y20 vss {40k*res_scale}
C2a1 bn x21 {11.8f*cap_scale}
C2b1 bp y21 {11.8f*cap_scale}
Nsw21 x21 g1 y21 vss nmos_lvt nfin=12 asej={ja(12)} adej={ja(12)} psej={jp(12)} pdej={jp(12)} $ as Nsw11
R2a1 x21 vss {40k*res_scale}
R2b1 y21 vss {40k*res_scale}
C2a2 bn x22 {23.6f*cap_scale}
C2b2 bp y22 {23.6f*cap_scale}
Nsw22 x22 g2 y22 vss nmos_lvt nfin=24 asej={ja(24)} adej={ja(24)} psej={jp(24)} pdej={jp(24)} $ as Nsw12
R2a2 x22 vss {40k*res_scale}
R2b2 y22 vss {40k*res_scale}
C2a3 bn x23 {47.2f*cap_scale}
C2b3 bp y23 {47.2f*cap_scale}
Nsw23 x23 g3 y23 vss nmos_lvt nfin=48 asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ as Nsw13
R2a3 x23 vss {40k*res_scale}
R2b3 y23 vss {40k*res_scale}

C3a0 on x30 {5.9f*cap_scale}
C3b0 op y30 {5.9f*cap_scale}
Nsw30 x30 g0 y30 vss nmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)} $ as Nsw10
R3a0 x30 vss {40k*res_scale}
R3b0 y30 vss {40k*res_scale}
C3a1 on x31 {11.8f*cap_scale}
C3b1 op y31 {11.8f*cap_scale}
Nsw31 x31 g1 y31 vss nmos_lvt nfin=12 asej={ja(12)} adej={ja(12)} psej={jp(12)} pdej={jp(12)} $ as Nsw11
R3a1 x31 vss {40k*res_scale}
R3b1 y31 vss {40k*res_scale}
C3a2 on x32 {23.6f*cap_scale}
C3b2 op y32 {23.6f*cap_scale}
Nsw32 x32 g2 y32 vss nmos_lvt nfin=24 asej={ja(24)} adej={ja(24)} psej={jp(24)} pdej={jp(24)} $ as Nsw12
R3a2 x32 vss {40k*res_scale}
R3b2 y32 vss {40k*res_scale}
C3a3 on x33 {47.2f*cap_scale}
C3b3 op y33 {47.2f*cap_scale}
Nsw33 x33 g3 y33 vss nmos_lvt nfin=48 asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ as Nsw13
R3a3 x33 vss {40k*res_scale}
R3b3 y33 vss {40k*res_scale}

* wire loads
Cwnbr nbr vss {cw}
Cwnsr nsr vss {cw}
Cwvref vref vss {cw}
Cwsv sv vss {cw}
Cwev ev vss {cw}
Cwpv pv vss {cw}
Cwxm xm vss {cw}
Cwxt xt vss {cw}
Cwvbp vbp vss {cw}
Cwrep rep vss {cw}
Cwtr tr vss {cw}
Cwg0 g0 vss {cw}
Cwg1 g1 vss {cw}
Cwg2 g2 vss {cw}
Cwg3 g3 vss {cw}
Cwt1 t1 vss {cw}
Cwt2 t2 vss {cw}
Cwt3 t3 vss {cw}
Cwan an vss {cw}
Cwap ap vss {cw}
Cwbn bn vss {cw}
Cwbp bp vss {cw}
Cwop op vss {cw}
Cwon on vss {cw}
Cwx10 x10 vss {cw}
Cwy10 y10 vss {cw}
Cwx11 x11 vss {cw}
Cwy11 y11 vss {cw}
Cwx12 x12 vss {cw}
Cwy12 y12 vss {cw}
Cwx13 x13 vss {cw}
Cwy13 y13 vss {cw}
Cwx20 x20 vss {cw}
Cwy20 y20 vss {cw}
Cwx21 x21 vss {cw}
Cwy21 y21 vss {cw}
Cwx22 x22 vss {cw}
Cwy22 y22 vss {cw}
Cwx23 x23 vss {cw}
Cwy23 y23 vss {cw}
Cwx30 x30 vss {cw}
Cwy30 y30 vss {cw}
Cwx31 x31 vss {cw}
Cwy31 y31 vss {cw}
Cwx32 x32 vss {cw}
Cwy32 y32 vss {cw}
Cwx33 x33 vss {cw}
Cwy33 y33 vss {cw}
.ends vco
