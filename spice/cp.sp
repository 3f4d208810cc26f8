* Charge pump

.subckt cp vdd vss up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp en vctrl

* Mirror the bias current
* Each reference stack repeats the switch of an output branch, so the switch drop per unit of current
* is the same on both sides of every mirror.
Nrps rp1 vss vdd vdd pmos_rvt nfin=5 asej={ja(5)} adej={jas(5)} psej={jp(5)} pdej={jps(5)} $ replica of the source switch
Nrpa rp2 icp rp1 vdd pmos_lvt nfin=20 l=42n asej={jas(20)} adej={jas(20)} psej={jps(20)} pdej={jps(20)} $ five units at 10 uA, four fins a unit as the up sources
Nrpb icp icp rp2 vdd pmos_lvt nfin=60 l=42n asej={jas(60)} adej={ja(60)} psej={jps(60)} pdej={jp(60)} $ five units, stacked for output resistance, twelve fins a unit as the up sources

* Copy it into the down reference
* The copy's drain sits at the NMOS diode voltage, near the middle of the control window, so up and
* down currents match where the loop settles.
Ncps cp1 vss vdd vdd pmos_rvt nfin=5 asej={ja(5)} adej={jas(5)} psej={jp(5)} pdej={jps(5)} $ same as the diode stack
Ncpa cp2 icp cp1 vdd pmos_lvt nfin=20 l=42n asej={jas(20)} adej={jas(20)} psej={jps(20)} pdej={jps(20)} $ same as the diode stack
Ncpb vbn icp cp2 vdd pmos_lvt nfin=60 l=42n asej={jas(60)} adej={ja(60)} psej={jps(60)} pdej={jp(60)} $ same as the diode stack
Nrns rn1 vdd vss vss nmos_rvt nfin=5 asej={ja(5)} adej={jas(5)} psej={jp(5)} pdej={jps(5)} $ replica of the sink switch
Nrna rn2 vbn rn1 vss nmos_lvt nfin=10 l=42n asej={jas(10)} adej={jas(10)} psej={jps(10)} pdej={jps(10)} $ five units at 10 uA
Nrnb vbn vbn rn2 vss nmos_lvt nfin=10 l=42n asej={jas(10)} adej={ja(10)} psej={jps(10)} pdej={jp(10)} $ five units, stacked for output resistance

* Hold the gate lines still
* A switch that closes lifts its source node by 0.25 V and pulls the gate line along through the
* source devices. These capacitors keep that kick near a millivolt, so a short pulse carries the full
* current. The PMOS line returns to vdd so supply steps do not reach its gate drive. The up sources'
* wider devices kick their line harder, so Cdp is three times Cdn. With 1 pF a held code 31 pulse carried
* 0.9% less up current than with 1.5 pF, and 2 pF gained only 0.5% more (ss, 0.665 V, 85 C, 1.44 times
* the unit current).
Cdp icp vdd {1.5p*cap_scale} $ follows the up sources' gate area
Cdn vbn vss {0.5p*cap_scale}

* Gate the detector outputs with the enable
Nenp enb en vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Nenn enb en vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Nuep uex upb vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={jas(4)} psej={jp(4)} pdej={jps(4)} $ two in series, drives five gates
Nueq upe enb uex vdd pmos_lvt nfin=4 asej={jas(4)} adej={ja(4)} psej={jps(4)} pdej={jp(4)} $ two in series, drives five gates
Nuen upe upb vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ drives five gates
Nuem upe enb vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static input
Ndep dne dn vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ drives five gates
Ndeq dne en vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static input
Nden dne dn dex vss nmos_lvt nfin=4 asej={jas(4)} adej={ja(4)} psej={jps(4)} pdej={jp(4)} $ two in series, drives five gates
Ndem dex en vss vss nmos_lvt nfin=4 asej={ja(4)} adej={jas(4)} psej={jp(4)} pdej={jps(4)} $ two in series, drives five gates

* Source and sink the weighted currents
* Every weight has its own switch and gate, so the drop per unit of current does not follow the code
* and no node sits between two open switches.
* The up sources are sized at their hardest point: code 31 at ss, 0.665 V and 85 C, with the unit current
* at 1.44 times nominal (resistors at 0.8 and the PTAT share at 85 C), where the top of the tracking range
* (0.50 V) leaves the source only 0.165 V. With two fins a unit in the upper device and four in the lower,
* up fell 11.0% short of down there. Four and twelve bring that to 5.4%, under the low end's 5.6%, and
* four and eight left 6.2%. The upper device stops at four because its source swings with the switch and
* kicks the gate line. Note that eight or twelve fins in the lower device raise the reference spur at ff
* from -60.6 to about -49.5 dBc, against a limit of -35 dBc.

* Weight 1
Ni0p icb0 ic0 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Ni0n icb0 ic0 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Ng0p gu0 upe vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ fanout of 1 to the switch
Ng0q gu0 ic0 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static input
Ng0n gu0 upe gu0x vss nmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ two in series, fanout of 1
Ng0m gu0x ic0 vss vss nmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ two in series, fanout of 1
Nh0p hd0x icb0 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ two in series, fanout of 1
Nh0q hd0 dne hd0x vdd pmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ two in series, fanout of 1
Nh0n hd0 dne vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ fanout of 1 to the switch
Nh0m hd0 icb0 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static input
Nsu0 su0 gu0 vdd vdd pmos_rvt nfin=1 asej={ja(1)} adej={jas(1)} psej={jp(1)} pdej={jps(1)} $ one fin a unit, rvt for low leakage when open
Nau0 au0 icp su0 vdd pmos_lvt nfin=4 l=42n asej={jas(4)} adej={jas(4)} psej={jps(4)} pdej={jps(4)} $ 1 x 2 uA, four fins a unit
Nbu0 vctrl icp au0 vdd pmos_lvt nfin=12 l=42n asej={jas(12)} adej={ja(12)} psej={jps(12)} pdej={jp(12)} $ 1 x 2 uA, stacked, twelve fins a unit for headroom
Nsd0 sd0 hd0 vss vss nmos_rvt nfin=1 asej={ja(1)} adej={jas(1)} psej={jp(1)} pdej={jps(1)} $ one fin a unit, rvt for low leakage when open
Nad0 ad0 vbn sd0 vss nmos_lvt nfin=2 l=42n asej={jas(2)} adej={jas(2)} psej={jps(2)} pdej={jps(2)} $ 1 x 2 uA
Nbd0 vctrl vbn ad0 vss nmos_lvt nfin=2 l=42n asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ 1 x 2 uA, stacked

* Weight 2
Ni1p icb1 ic1 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Ni1n icb1 ic1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Ng1p gu1 upe vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ fanout of 2 to the switch
Ng1q gu1 ic1 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static input
Ng1n gu1 upe gu1x vss nmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ two in series, fanout of 2
Ng1m gu1x ic1 vss vss nmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ two in series, fanout of 2
Nh1p hd1x icb1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ two in series, fanout of 2
Nh1q hd1 dne hd1x vdd pmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ two in series, fanout of 2
Nh1n hd1 dne vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ fanout of 2 to the switch
Nh1m hd1 icb1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static input
Nsu1 su1 gu1 vdd vdd pmos_rvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ one fin a unit, rvt for low leakage when open
Nau1 au1 icp su1 vdd pmos_lvt nfin=8 l=42n asej={jas(8)} adej={jas(8)} psej={jps(8)} pdej={jps(8)} $ 2 x 2 uA, four fins a unit
Nbu1 vctrl icp au1 vdd pmos_lvt nfin=24 l=42n asej={jas(24)} adej={ja(24)} psej={jps(24)} pdej={jp(24)} $ 2 x 2 uA, stacked, twelve fins a unit for headroom
Nsd1 sd1 hd1 vss vss nmos_rvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ one fin a unit, rvt for low leakage when open
Nad1 ad1 vbn sd1 vss nmos_lvt nfin=4 l=42n asej={jas(4)} adej={jas(4)} psej={jps(4)} pdej={jps(4)} $ 2 x 2 uA
Nbd1 vctrl vbn ad1 vss nmos_lvt nfin=4 l=42n asej={jas(4)} adej={ja(4)} psej={jps(4)} pdej={jp(4)} $ 2 x 2 uA, stacked

* Weight 4
Ni2p icb2 ic2 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Ni2n icb2 ic2 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Ng2p gu2 upe vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ fanout of 2 to the switch
Ng2q gu2 ic2 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static input
Ng2n gu2 upe gu2x vss nmos_lvt nfin=4 asej={jas(4)} adej={ja(4)} psej={jps(4)} pdej={jp(4)} $ two in series, fanout of 2
Ng2m gu2x ic2 vss vss nmos_lvt nfin=4 asej={ja(4)} adej={jas(4)} psej={jp(4)} pdej={jps(4)} $ two in series, fanout of 2
Nh2p hd2x icb2 vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={jas(4)} psej={jp(4)} pdej={jps(4)} $ two in series, fanout of 2
Nh2q hd2 dne hd2x vdd pmos_lvt nfin=4 asej={jas(4)} adej={ja(4)} psej={jps(4)} pdej={jp(4)} $ two in series, fanout of 2
Nh2n hd2 dne vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ fanout of 2 to the switch
Nh2m hd2 icb2 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static input
Nsu2 su2 gu2 vdd vdd pmos_rvt nfin=4 asej={ja(4)} adej={jas(4)} psej={jp(4)} pdej={jps(4)} $ one fin a unit, rvt for low leakage when open
Nau2 au2 icp su2 vdd pmos_lvt nfin=16 l=42n asej={jas(16)} adej={jas(16)} psej={jps(16)} pdej={jps(16)} $ 4 x 2 uA, four fins a unit
Nbu2 vctrl icp au2 vdd pmos_lvt nfin=48 l=42n asej={jas(48)} adej={ja(48)} psej={jps(48)} pdej={jp(48)} $ 4 x 2 uA, stacked, twelve fins a unit for headroom
Nsd2 sd2 hd2 vss vss nmos_rvt nfin=4 asej={ja(4)} adej={jas(4)} psej={jp(4)} pdej={jps(4)} $ one fin a unit, rvt for low leakage when open
Nad2 ad2 vbn sd2 vss nmos_lvt nfin=8 l=42n asej={jas(8)} adej={jas(8)} psej={jps(8)} pdej={jps(8)} $ 4 x 2 uA
Nbd2 vctrl vbn ad2 vss nmos_lvt nfin=8 l=42n asej={jas(8)} adej={ja(8)} psej={jps(8)} pdej={jp(8)} $ 4 x 2 uA, stacked

* Weight 8
Ni3p icb3 ic3 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Ni3n icb3 ic3 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Ng3p gu3 upe vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ fanout of 4 to the switch
Ng3q gu3 ic3 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static input
Ng3n gu3 upe gu3x vss nmos_lvt nfin=4 asej={jas(4)} adej={ja(4)} psej={jps(4)} pdej={jp(4)} $ two in series, fanout of 4
Ng3m gu3x ic3 vss vss nmos_lvt nfin=4 asej={ja(4)} adej={jas(4)} psej={jp(4)} pdej={jps(4)} $ two in series, fanout of 4
Nh3p hd3x icb3 vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={jas(4)} psej={jp(4)} pdej={jps(4)} $ two in series, fanout of 4
Nh3q hd3 dne hd3x vdd pmos_lvt nfin=4 asej={jas(4)} adej={ja(4)} psej={jps(4)} pdej={jp(4)} $ two in series, fanout of 4
Nh3n hd3 dne vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ fanout of 4 to the switch
Nh3m hd3 icb3 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static input
Nsu3 su3 gu3 vdd vdd pmos_rvt nfin=8 asej={ja(8)} adej={jas(8)} psej={jp(8)} pdej={jps(8)} $ one fin a unit, rvt for low leakage when open
Nau3 au3 icp su3 vdd pmos_lvt nfin=32 l=42n asej={jas(32)} adej={jas(32)} psej={jps(32)} pdej={jps(32)} $ 8 x 2 uA, four fins a unit
Nbu3 vctrl icp au3 vdd pmos_lvt nfin=96 l=42n asej={jas(96)} adej={ja(96)} psej={jps(96)} pdej={jp(96)} $ 8 x 2 uA, stacked, twelve fins a unit for headroom
Nsd3 sd3 hd3 vss vss nmos_rvt nfin=8 asej={ja(8)} adej={jas(8)} psej={jp(8)} pdej={jps(8)} $ one fin a unit, rvt for low leakage when open
Nad3 ad3 vbn sd3 vss nmos_lvt nfin=16 l=42n asej={jas(16)} adej={jas(16)} psej={jps(16)} pdej={jps(16)} $ 8 x 2 uA
Nbd3 vctrl vbn ad3 vss nmos_lvt nfin=16 l=42n asej={jas(16)} adej={ja(16)} psej={jps(16)} pdej={jp(16)} $ 8 x 2 uA, stacked

* Weight 16
Ni4p icb4 ic4 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Ni4n icb4 ic4 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Ng4p gu4 upe vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ fanout of 4 to the switch
Ng4q gu4 ic4 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static input
Ng4n gu4 upe gu4x vss nmos_lvt nfin=8 asej={jas(8)} adej={ja(8)} psej={jps(8)} pdej={jp(8)} $ two in series, fanout of 4
Ng4m gu4x ic4 vss vss nmos_lvt nfin=8 asej={ja(8)} adej={jas(8)} psej={jp(8)} pdej={jps(8)} $ two in series, fanout of 4
Nh4p hd4x icb4 vdd vdd pmos_lvt nfin=8 asej={ja(8)} adej={jas(8)} psej={jp(8)} pdej={jps(8)} $ two in series, fanout of 4
Nh4q hd4 dne hd4x vdd pmos_lvt nfin=8 asej={jas(8)} adej={ja(8)} psej={jps(8)} pdej={jp(8)} $ two in series, fanout of 4
Nh4n hd4 dne vss vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ fanout of 4 to the switch
Nh4m hd4 icb4 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static input
Nsu4 su4 gu4 vdd vdd pmos_rvt nfin=16 asej={ja(16)} adej={jas(16)} psej={jp(16)} pdej={jps(16)} $ one fin a unit, rvt for low leakage when open
Nau4 au4 icp su4 vdd pmos_lvt nfin=64 l=42n asej={jas(64)} adej={jas(64)} psej={jps(64)} pdej={jps(64)} $ 16 x 2 uA, four fins a unit
Nbu4 vctrl icp au4 vdd pmos_lvt nfin=192 l=42n asej={jas(192)} adej={ja(192)} psej={jps(192)} pdej={jp(192)} $ 16 x 2 uA, stacked, twelve fins a unit for headroom
Nsd4 sd4 hd4 vss vss nmos_rvt nfin=16 asej={ja(16)} adej={jas(16)} psej={jp(16)} pdej={jps(16)} $ one fin a unit, rvt for low leakage when open
Nad4 ad4 vbn sd4 vss nmos_lvt nfin=32 l=42n asej={jas(32)} adej={jas(32)} psej={jps(32)} pdej={jps(32)} $ 16 x 2 uA
Nbd4 vctrl vbn ad4 vss nmos_lvt nfin=32 l=42n asej={jas(32)} adej={ja(32)} psej={jps(32)} pdej={jp(32)} $ 16 x 2 uA, stacked

* Load the wires
Cw00 vctrl vss {cw}
Cw01 vbn vss {cw}
Cw02 enb vss {cw}
Cw03 upe vss {cw}
Cw04 dne vss {cw}
Cw05 icb0 vss {cw}
Cw06 gu0 vss {cw}
Cw07 hd0 vss {cw}
Cw08 su0 vss {cw}
Cw09 sd0 vss {cw}
Cw10 icb1 vss {cw}
Cw11 gu1 vss {cw}
Cw12 hd1 vss {cw}
Cw13 su1 vss {cw}
Cw14 sd1 vss {cw}
Cw15 icb2 vss {cw}
Cw16 gu2 vss {cw}
Cw17 hd2 vss {cw}
Cw18 su2 vss {cw}
Cw19 sd2 vss {cw}
Cw20 icb3 vss {cw}
Cw21 gu3 vss {cw}
Cw22 hd3 vss {cw}
Cw23 su3 vss {cw}
Cw24 sd3 vss {cw}
Cw25 icb4 vss {cw}
Cw26 gu4 vss {cw}
Cw27 hd4 vss {cw}
Cw28 su4 vss {cw}
Cw29 sd4 vss {cw}

.ends cp
