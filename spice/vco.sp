* Three-stage differential ring with replica bias and thermometer band

.subckt vco vdd vss vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on

* mirror the bias current
Npi pix ivco pis vdd pmos_rvt nfin=32 l=42n asej={ja(32)} adej={jas(32)} psej={jp(32)} pdej={jps(32)} $ rvt under slvt as in the bias; 32 fins at ivco's 10 uA, because its offset moves every current below
Rpi vdd pis {10k*res_scale} $ 0.1 V of degeneration makes the mirror several times less sensitive to its offsets, and ivco stays near 0.29 V
Npic ivco ivco pix vdd pmos_slvt nfin=32 l=42n asej={jas(32)} adej={ja(32)} psej={jps(32)} pdej={jp(32)} $ top of the self-cascoded diode
Npf pfx ivco pfs vdd pmos_rvt nfin=1024 l=42n asej={ja(1024)} adej={jas(1024)} psej={jp(1024)} pdej={jps(1024)} $ 32 times Npi at its density, 320 uA into the fixed tails' diode
Rpf vdd pfs {312.5*res_scale} $ the same 0.1 V as Rpi
Npfc nfd ivco pfx vdd pmos_slvt nfin=1024 l=42n asej={jas(1024)} adej={ja(1024)} psej={jps(1024)} pdej={jp(1024)} $ as Npic
Npm pmx ivco pms vdd pmos_rvt nfin=128 l=42n asej={ja(128)} adej={jas(128)} psej={jp(128)} pdej={jps(128)} $ four times Npi, 40 uA into a quarter of the resistor, so the line charges from 0 V within the wake
Rpm vdd pms {2.5k*res_scale} $ the same 0.1 V as Rpi
Npmc vmid ivco pmx vdd pmos_slvt nfin=128 l=42n asej={jas(128)} adej={ja(128)} psej={jps(128)} pdej={jp(128)} $ as Npic, at Npm's width
Rmid vmid vss {8.75k*res_scale} $ 0.35 V as an I*R product, flat like the bias's I*R
Cmid vmid vss {10p*cap_scale} $ filters the resistor's noise above 1.8 MHz
Rmf vmid vmf {400k*res_scale} $ corner near 20 kHz with Cmf, so the bias's noise stays off the tuning path
Cmf vmf vss {20p*cap_scale}
Nwm vmid wake vmf vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ shorts Rmf while the ring wakes

* fixed tails' diode and gate filter
Nds nfd vdd dsx vss nmos_lvt nfin=128 asej={ja(128)} adej={ja(128)} psej={jp(128)} pdej={jp(128)} $ stands for the tails' enable switch
Ndt dsx nfd dmx vss nmos_slvt nfin=128 l=42n asej={jas(128)} adej={ja(128)} psej={jps(128)} pdej={jp(128)} $ slvt over rvt as in the tails
Ndb dmx nfd vss vss nmos_rvt nfin=128 l=42n asej={ja(128)} adej={jas(128)} psej={jp(128)} pdej={jps(128)} $ rvt bottom, long in effect so vdd barely moves the copies; 128 fins, because its offset moves every copy
Rfix nfd nfix {1.6meg*res_scale} $ corner near 2.5 kHz with Cfix, so its own noise at nfix is a quarter of that of 400k with 20p
Cfix nfix vss {40p*cap_scale}
Nwk nfd wake nfix vss nmos_lvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)} $ shorts Rfix while the ring wakes, wide enough for the diode's 320 uA

* swing reference from the filtered line
Nvt vref nfix vrx vss nmos_slvt nfin=128 l=42n asej={jas(128)} adej={ja(128)} psej={jps(128)} pdej={jp(128)} $ as wide as the diode at 320 uA, since its offset against the tails moves the swing alone
Nvb vrx nfix vss vss nmos_rvt nfin=128 l=42n asej={ja(128)} adej={jas(128)} psej={jp(128)} pdej={jps(128)} $ as Nvt
Rsw vdd vref {930*res_scale} $ 0.3 V swing as an I*R product at rep, over the amplifier's 2.6 mV systematic offset
Csw vdd vref {2p*cap_scale}
Rsf vref vrf {400k*res_scale} $ corner near 20 kHz with Csf, so the sink's and Rsw's noise stays off vbp
Csf vdd vrf {20p*cap_scale} $ to vdd, so the filtered reference still follows the supply
Nwr vref wake vrf vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ shorts Rsf while the ring wakes

* tuning current, I0 + I(vctrl) - I(vmid)
* The diode is wider than a tail and carries more than a tail's tuning part, because the noise that this
* path adds to a tail grows with the mirror gain times the tuning current.
Nv1 p1 vctrl s1 vss nmos_slvt nfin=1200 l=42n asej={ja(1200)} adej={ja(1200)} psej={jp(1200)} pdej={jp(1200)} $ weak inversion keeps vgs low at the tracking range's low end
Rv1 s1 vss {1.25k*res_scale}
Nv2 x vmf s2 vss nmos_slvt nfin=1200 l=42n asej={ja(1200)} adej={ja(1200)} psej={jp(1200)} pdej={jp(1200)} $ equal to Nv1, so thresholds cancel
Rv2 s2 vss {1.25k*res_scale}
Npd p1 p1 vdd vdd pmos_slvt nfin=800 l=42n asej={ja(800)} adej={ja(800)} psej={jp(800)} pdej={jp(800)} $ wide, so its vsg leaves Nv1 in saturation
Npo x p1 vdd vdd pmos_slvt nfin=800 l=42n asej={ja(800)} adej={ja(800)} psej={jp(800)} pdej={jp(800)} $ equal to Npd
N0t p0 nfix n0x vss nmos_slvt nfin=48 l=42n asej={jas(48)} adej={ja(48)} psej={jps(48)} pdej={jp(48)} $ I0 from the filtered line
N0b n0x nfix vss vss nmos_rvt nfin=48 l=42n asej={ja(48)} adej={jas(48)} psej={jp(48)} pdej={jps(48)} $ as N0t
Np0 p0 p0 vdd vdd pmos_slvt nfin=400 l=42n asej={ja(400)} adej={ja(400)} psej={jp(400)} pdej={jp(400)} $ wide diode, gain 1 to its copy
Rp0 p0 p0f {800k*res_scale} $ corner near 10 kHz with Cp0, so only Np0o's own noise reaches x
Cp0 vdd p0f {20p*cap_scale}
Nsp p0f en p0 vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ shorts Rp0 while en is low; I0 flows in standby, so the line is settled when en rises
Np0o x p0f vdd vdd pmos_slvt nfin=400 l=42n asej={ja(400)} adej={ja(400)} psej={jp(400)} pdej={jp(400)} $ equal to Np0
Nxs x vdd xsx vss nmos_lvt nfin=352 asej={ja(352)} adej={ja(352)} psej={jp(352)} pdej={jp(352)} $ stands for the tails' enable switch
Nxt xsx x xmx vss nmos_slvt nfin=88 l=42n asej={jas(88)} adej={ja(88)} psej={jps(88)} pdej={jp(88)} $ tuning diode, the tails repeat it at a gain of 0.57
Nxb xmx x vss vss nmos_rvt nfin=88 l=42n asej={ja(88)} adej={jas(88)} psej={jp(88)} pdej={jps(88)} $ as Nxt

* swing amplifier
Nxa xm rep xt vss nmos_slvt nfin=128 l=42n asej={ja(128)} adej={ja(128)} psej={jp(128)} pdej={jp(128)} $ slvt for headroom at a 0.4 V input level, 128 fins at 40 uA, since its offset adds to the swing
Nxb2 vbp vrf xt vss nmos_slvt nfin=128 l=42n asej={ja(128)} adej={ja(128)} psej={jp(128)} pdej={jp(128)} $ equal to Nxa
Nat xt nfix atx vss nmos_slvt nfin=32 l=42n asej={jas(32)} adej={ja(32)} psej={jps(32)} pdej={jp(32)} $ a quarter of the fixed diode, 80 uA for the amplifier
Nab atx nfix vss vss nmos_rvt nfin=32 l=42n asej={ja(32)} adej={jas(32)} psej={jp(32)} pdej={jps(32)} $ as Nat
Nxm xm xm vdd vdd pmos_lvt nfin=128 l=42n asej={ja(128)} adej={ja(128)} psej={jp(128)} pdej={jp(128)} $ mirror at 40 uA a side, as wide as Nxa for its offset
Nxo vbp xm vdd vdd pmos_lvt nfin=128 l=42n asej={ja(128)} adej={ja(128)} psej={jp(128)} pdej={jp(128)} $ equal to Nxm
Cbp vdd vbp {2p*cap_scale} $ holds the loads' vsg through 100 MHz supply ripple down to capacitors at 0.8, and lags the tuning by under 10 deg at 10 MHz

* replica of one side at twice a stage's current
* Its offsets against the ring's loads and tails move vbp, and with it every stage's frequency and the
* output duty, so it is sized at twice a stage rather than half.
Nri rep vdd t0 vss nmos_slvt nfin=480 l=42n asej={ja(480)} adej={ja(480)} psej={jp(480)} pdej={jp(480)} $ held on, twice the pair
Nsw0 t0 vdd u0 vss nmos_lvt nfin=400 asej={ja(400)} adej={ja(400)} psej={jp(400)} pdej={jp(400)} $ held on, twice a stage's switch
Nft0 u0 nfix fm0 vss nmos_slvt nfin=400 l=42n asej={jas(400)} adej={ja(400)} psej={jps(400)} pdej={jp(400)} $ twice a stage's fixed tail
Nfb0 fm0 nfix vss vss nmos_rvt nfin=400 l=42n asej={ja(400)} adej={jas(400)} psej={jp(400)} pdej={jps(400)} $ as Nft0
Ntt0 u0 x tm0 vss nmos_slvt nfin=100 l=42n asej={jas(100)} adej={ja(100)} psej={jps(100)} pdej={jp(100)} $ twice a stage's tuning tail
Ntb0 tm0 x vss vss nmos_rvt nfin=100 l=42n asej={ja(100)} adej={jas(100)} psej={jp(100)} pdej={jps(100)} $ as Ntt0
Nldrep rep rep vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ twice a side's diode load
Nlbrep rep vbp vdd vdd pmos_slvt nfin=96 l=42n asej={ja(96)} adej={ja(96)} psej={jp(96)} pdej={jp(96)} $ twice a side's biased load
Rprep vdd rep {565*res_scale} $ half Rpan

* stage 1
* The pairs are sized for 1.25 times a stage's nominal current plus the tuning part at 0.50 V, which the
* tails carry with the resistors at 0.8. At ss, 0.665 V and 85 C there, 160 fins gave a gain of 2.27 and
* the ring stopped. 240 fins hold the swing at 0.57 of tt's or more at both slow crossings, and add
* half the gate load that 320 fins add, which moved the drift over temperature further.
Nia1 an on t1 vss nmos_slvt nfin=240 l=42n asej={ja(240)} adej={ja(240)} psej={jp(240)} pdej={jp(240)} $ moderate inversion, gain 2.65 at that point (band 8, 0.45 V)
Nib1 ap op t1 vss nmos_slvt nfin=240 l=42n asej={ja(240)} adej={ja(240)} psej={jp(240)} pdej={jp(240)} $ equal to Nia1
Nsw1 t1 en u1 vss nmos_lvt nfin=200 asej={ja(200)} adej={ja(200)} psej={jp(200)} pdej={jp(200)} $ enable switch, drops about 40 mV
Nft1 u1 nfix fm1 vss nmos_slvt nfin=200 l=42n asej={jas(200)} adej={ja(200)} psej={jps(200)} pdej={jp(200)} $ 500 uA fixed part at 2.5 uA a fin, slvt over rvt for a high output resistance
Nfb1 fm1 nfix vss vss nmos_rvt nfin=200 l=42n asej={ja(200)} adej={jas(200)} psej={jp(200)} pdej={jps(200)} $ as Nft1
Ntt1 u1 x tm1 vss nmos_slvt nfin=50 l=42n asej={jas(50)} adej={ja(50)} psej={jps(50)} pdej={jp(50)} $ tuning part, 2.3 times the tuning diode
Ntb1 tm1 x vss vss nmos_rvt nfin=50 l=42n asej={ja(50)} adej={jas(50)} psej={jp(50)} pdej={jps(50)} $ as Ntt1
* The diode half's current at the replica's 0.3 V drop is a device's, while the tails' current and Rprep's
* share of it follow 1/R. At ff and 85 C with the resistors at 1.2 the diode half takes nearly all that
* Rprep leaves, the amplifier nearly shuts the biased half, and the ring tunes by only 1 to 2% over the
* window. Narrower loads cure that but move the drift and hold rows at tt and ss past their limits.
Nldan an an vdd vdd pmos_slvt nfin=48 l=42n asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ diode half of the symmetric load
Nlban an vbp vdd vdd pmos_slvt nfin=48 l=42n asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ biased half, equal to the diode
Nldap ap ap vdd vdd pmos_slvt nfin=48 l=42n asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ as Nldan
Nlbap ap vbp vdd vdd pmos_slvt nfin=48 l=42n asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ as Nlban
Rpan vdd an {1130*res_scale} $ a resistor in parallel with the symmetric load keeps the edges' shape, and the frequency, flat over temperature
Rpap vdd ap {1130*res_scale} $ as Rpan
Cfan an vss {54f*cap_scale} $ fixed load, an ideal capacitor rather than device capacitance, so it does not drift
Cfap ap vss {54f*cap_scale} $ as Cfan

* stage 2
Nia2 bn ap t2 vss nmos_slvt nfin=240 l=42n asej={ja(240)} adej={ja(240)} psej={jp(240)} pdej={jp(240)} $ as Nia1
Nib2 bp an t2 vss nmos_slvt nfin=240 l=42n asej={ja(240)} adej={ja(240)} psej={jp(240)} pdej={jp(240)} $ as Nib1
Nsw2 t2 en u2 vss nmos_lvt nfin=200 asej={ja(200)} adej={ja(200)} psej={jp(200)} pdej={jp(200)} $ as Nsw1
Nft2 u2 nfix fm2 vss nmos_slvt nfin=200 l=42n asej={jas(200)} adej={ja(200)} psej={jps(200)} pdej={jp(200)} $ as Nft1
Nfb2 fm2 nfix vss vss nmos_rvt nfin=200 l=42n asej={ja(200)} adej={jas(200)} psej={jp(200)} pdej={jps(200)} $ as Nfb1
Ntt2 u2 x tm2 vss nmos_slvt nfin=50 l=42n asej={jas(50)} adej={ja(50)} psej={jps(50)} pdej={jp(50)} $ as Ntt1
Ntb2 tm2 x vss vss nmos_rvt nfin=50 l=42n asej={ja(50)} adej={jas(50)} psej={jp(50)} pdej={jps(50)} $ as Ntb1
Nldbn bn bn vdd vdd pmos_slvt nfin=48 l=42n asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ as Nldan
Nlbbn bn vbp vdd vdd pmos_slvt nfin=48 l=42n asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ as Nlban
Nldbp bp bp vdd vdd pmos_slvt nfin=48 l=42n asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ as Nldan
Nlbbp bp vbp vdd vdd pmos_slvt nfin=48 l=42n asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ as Nlban
Rpbn vdd bn {1130*res_scale} $ as Rpan
Rpbp vdd bp {1130*res_scale} $ as Rpan
Cfbn bn vss {54f*cap_scale} $ as Cfan
Cfbp bp vss {54f*cap_scale} $ as Cfan

* stage 3
Nia3 on bp t3 vss nmos_slvt nfin=240 l=42n asej={ja(240)} adej={ja(240)} psej={jp(240)} pdej={jp(240)} $ as Nia1
Nib3 op bn t3 vss nmos_slvt nfin=240 l=42n asej={ja(240)} adej={ja(240)} psej={jp(240)} pdej={jp(240)} $ as Nib1
Nsw3 t3 en u3 vss nmos_lvt nfin=200 asej={ja(200)} adej={ja(200)} psej={jp(200)} pdej={jp(200)} $ as Nsw1
Nft3 u3 nfix fm3 vss nmos_slvt nfin=200 l=42n asej={jas(200)} adej={ja(200)} psej={jps(200)} pdej={jp(200)} $ as Nft1
Nfb3 fm3 nfix vss vss nmos_rvt nfin=200 l=42n asej={ja(200)} adej={jas(200)} psej={jp(200)} pdej={jps(200)} $ as Nfb1
Ntt3 u3 x tm3 vss nmos_slvt nfin=50 l=42n asej={jas(50)} adej={ja(50)} psej={jps(50)} pdej={jp(50)} $ as Ntt1
Ntb3 tm3 x vss vss nmos_rvt nfin=50 l=42n asej={ja(50)} adej={jas(50)} psej={jp(50)} pdej={jps(50)} $ as Ntb1
Nldon on on vdd vdd pmos_slvt nfin=48 l=42n asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ as Nldan
Nlbon on vbp vdd vdd pmos_slvt nfin=48 l=42n asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ as Nlban
Nldop op op vdd vdd pmos_slvt nfin=48 l=42n asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ as Nldan
Nlbop op vbp vdd vdd pmos_slvt nfin=48 l=42n asej={ja(48)} adej={ja(48)} psej={jp(48)} pdej={jp(48)} $ as Nlban
Rpon vdd on {1130*res_scale} $ as Rpan
Rpop vdd op {1130*res_scale} $ as Rpan
Cfon on vss {54f*cap_scale} $ as Cfan
Cfop op vss {54f*cap_scale} $ as Cfan

* start: hold an low while en is low
Nei enb en vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ inverts en for the start device
Nep enb en vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ as Nei
Nst an enb vss vss nmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ one fin holds an near 0.4 V while the tails are off, so the ring leaves its balance point at once when en rises

* band units, a floating pair per unit and stage, geometric so that every step is the same ratio
* The logic decodes the 4-bit band into c1 to c15: c<k> high keeps unit k in, so band 0 has every unit.
C1a1 an x1_1 {15.9f*cap_scale}
C1b1 ap y1_1 {15.9f*cap_scale}
Nsw1_1 x1_1 c1 y1_1 vss nmos_lvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)}
R1a1 x1_1 vss {40k*res_scale}
R1b1 y1_1 vss {40k*res_scale}
C1a2 an x1_2 {14.8f*cap_scale}
C1b2 ap y1_2 {14.8f*cap_scale}
Nsw1_2 x1_2 c2 y1_2 vss nmos_lvt nfin=15 asej={ja(15)} adej={ja(15)} psej={jp(15)} pdej={jp(15)}
R1a2 x1_2 vss {40k*res_scale}
R1b2 y1_2 vss {40k*res_scale}
C1a3 an x1_3 {13.8f*cap_scale}
C1b3 ap y1_3 {13.8f*cap_scale}
Nsw1_3 x1_3 c3 y1_3 vss nmos_lvt nfin=14 asej={ja(14)} adej={ja(14)} psej={jp(14)} pdej={jp(14)}
R1a3 x1_3 vss {40k*res_scale}
R1b3 y1_3 vss {40k*res_scale}
C1a4 an x1_4 {12.8f*cap_scale}
C1b4 ap y1_4 {12.8f*cap_scale}
Nsw1_4 x1_4 c4 y1_4 vss nmos_lvt nfin=13 asej={ja(13)} adej={ja(13)} psej={jp(13)} pdej={jp(13)}
R1a4 x1_4 vss {40k*res_scale}
R1b4 y1_4 vss {40k*res_scale}
C1a5 an x1_5 {11.9f*cap_scale}
C1b5 ap y1_5 {11.9f*cap_scale}
Nsw1_5 x1_5 c5 y1_5 vss nmos_lvt nfin=12 asej={ja(12)} adej={ja(12)} psej={jp(12)} pdej={jp(12)}
R1a5 x1_5 vss {40k*res_scale}
R1b5 y1_5 vss {40k*res_scale}
C1a6 an x1_6 {11.1f*cap_scale}
C1b6 ap y1_6 {11.1f*cap_scale}
Nsw1_6 x1_6 c6 y1_6 vss nmos_lvt nfin=11 asej={ja(11)} adej={ja(11)} psej={jp(11)} pdej={jp(11)}
R1a6 x1_6 vss {40k*res_scale}
R1b6 y1_6 vss {40k*res_scale}
C1a7 an x1_7 {10.3f*cap_scale}
C1b7 ap y1_7 {10.3f*cap_scale}
Nsw1_7 x1_7 c7 y1_7 vss nmos_lvt nfin=10 asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}
R1a7 x1_7 vss {40k*res_scale}
R1b7 y1_7 vss {40k*res_scale}
C1a8 an x1_8 {9.6f*cap_scale}
C1b8 ap y1_8 {9.6f*cap_scale}
Nsw1_8 x1_8 c8 y1_8 vss nmos_lvt nfin=10 asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}
R1a8 x1_8 vss {40k*res_scale}
R1b8 y1_8 vss {40k*res_scale}
C1a9 an x1_9 {8.9f*cap_scale}
C1b9 ap y1_9 {8.9f*cap_scale}
Nsw1_9 x1_9 c9 y1_9 vss nmos_lvt nfin=9 asej={ja(9)} adej={ja(9)} psej={jp(9)} pdej={jp(9)}
R1a9 x1_9 vss {40k*res_scale}
R1b9 y1_9 vss {40k*res_scale}
C1a10 an x1_10 {8.3f*cap_scale}
C1b10 ap y1_10 {8.3f*cap_scale}
Nsw1_10 x1_10 c10 y1_10 vss nmos_lvt nfin=8 asej={ja(8)} adej={ja(8)} psej={jp(8)} pdej={jp(8)}
R1a10 x1_10 vss {40k*res_scale}
R1b10 y1_10 vss {40k*res_scale}
C1a11 an x1_11 {7.7f*cap_scale}
C1b11 ap y1_11 {7.7f*cap_scale}
Nsw1_11 x1_11 c11 y1_11 vss nmos_lvt nfin=8 asej={ja(8)} adej={ja(8)} psej={jp(8)} pdej={jp(8)}
R1a11 x1_11 vss {40k*res_scale}
R1b11 y1_11 vss {40k*res_scale}
C1a12 an x1_12 {7.2f*cap_scale}
C1b12 ap y1_12 {7.2f*cap_scale}
Nsw1_12 x1_12 c12 y1_12 vss nmos_lvt nfin=7 asej={ja(7)} adej={ja(7)} psej={jp(7)} pdej={jp(7)}
R1a12 x1_12 vss {40k*res_scale}
R1b12 y1_12 vss {40k*res_scale}
C1a13 an x1_13 {6.7f*cap_scale}
C1b13 ap y1_13 {6.7f*cap_scale}
Nsw1_13 x1_13 c13 y1_13 vss nmos_lvt nfin=7 asej={ja(7)} adej={ja(7)} psej={jp(7)} pdej={jp(7)}
R1a13 x1_13 vss {40k*res_scale}
R1b13 y1_13 vss {40k*res_scale}
C1a14 an x1_14 {6.2f*cap_scale}
C1b14 ap y1_14 {6.2f*cap_scale}
Nsw1_14 x1_14 c14 y1_14 vss nmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)}
R1a14 x1_14 vss {40k*res_scale}
R1b14 y1_14 vss {40k*res_scale}
C1a15 an x1_15 {5.8f*cap_scale}
C1b15 ap y1_15 {5.8f*cap_scale}
Nsw1_15 x1_15 c15 y1_15 vss nmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)}
R1a15 x1_15 vss {40k*res_scale}
R1b15 y1_15 vss {40k*res_scale}
C2a1 bn x2_1 {15.9f*cap_scale}
C2b1 bp y2_1 {15.9f*cap_scale}
Nsw2_1 x2_1 c1 y2_1 vss nmos_lvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)}
R2a1 x2_1 vss {40k*res_scale}
R2b1 y2_1 vss {40k*res_scale}
C2a2 bn x2_2 {14.8f*cap_scale}
C2b2 bp y2_2 {14.8f*cap_scale}
Nsw2_2 x2_2 c2 y2_2 vss nmos_lvt nfin=15 asej={ja(15)} adej={ja(15)} psej={jp(15)} pdej={jp(15)}
R2a2 x2_2 vss {40k*res_scale}
R2b2 y2_2 vss {40k*res_scale}
C2a3 bn x2_3 {13.8f*cap_scale}
C2b3 bp y2_3 {13.8f*cap_scale}
Nsw2_3 x2_3 c3 y2_3 vss nmos_lvt nfin=14 asej={ja(14)} adej={ja(14)} psej={jp(14)} pdej={jp(14)}
R2a3 x2_3 vss {40k*res_scale}
R2b3 y2_3 vss {40k*res_scale}
C2a4 bn x2_4 {12.8f*cap_scale}
C2b4 bp y2_4 {12.8f*cap_scale}
Nsw2_4 x2_4 c4 y2_4 vss nmos_lvt nfin=13 asej={ja(13)} adej={ja(13)} psej={jp(13)} pdej={jp(13)}
R2a4 x2_4 vss {40k*res_scale}
R2b4 y2_4 vss {40k*res_scale}
C2a5 bn x2_5 {11.9f*cap_scale}
C2b5 bp y2_5 {11.9f*cap_scale}
Nsw2_5 x2_5 c5 y2_5 vss nmos_lvt nfin=12 asej={ja(12)} adej={ja(12)} psej={jp(12)} pdej={jp(12)}
R2a5 x2_5 vss {40k*res_scale}
R2b5 y2_5 vss {40k*res_scale}
C2a6 bn x2_6 {11.1f*cap_scale}
C2b6 bp y2_6 {11.1f*cap_scale}
Nsw2_6 x2_6 c6 y2_6 vss nmos_lvt nfin=11 asej={ja(11)} adej={ja(11)} psej={jp(11)} pdej={jp(11)}
R2a6 x2_6 vss {40k*res_scale}
R2b6 y2_6 vss {40k*res_scale}
C2a7 bn x2_7 {10.3f*cap_scale}
C2b7 bp y2_7 {10.3f*cap_scale}
Nsw2_7 x2_7 c7 y2_7 vss nmos_lvt nfin=10 asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}
R2a7 x2_7 vss {40k*res_scale}
R2b7 y2_7 vss {40k*res_scale}
C2a8 bn x2_8 {9.6f*cap_scale}
C2b8 bp y2_8 {9.6f*cap_scale}
Nsw2_8 x2_8 c8 y2_8 vss nmos_lvt nfin=10 asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}
R2a8 x2_8 vss {40k*res_scale}
R2b8 y2_8 vss {40k*res_scale}
C2a9 bn x2_9 {8.9f*cap_scale}
C2b9 bp y2_9 {8.9f*cap_scale}
Nsw2_9 x2_9 c9 y2_9 vss nmos_lvt nfin=9 asej={ja(9)} adej={ja(9)} psej={jp(9)} pdej={jp(9)}
R2a9 x2_9 vss {40k*res_scale}
R2b9 y2_9 vss {40k*res_scale}
C2a10 bn x2_10 {8.3f*cap_scale}
C2b10 bp y2_10 {8.3f*cap_scale}
Nsw2_10 x2_10 c10 y2_10 vss nmos_lvt nfin=8 asej={ja(8)} adej={ja(8)} psej={jp(8)} pdej={jp(8)}
R2a10 x2_10 vss {40k*res_scale}
R2b10 y2_10 vss {40k*res_scale}
C2a11 bn x2_11 {7.7f*cap_scale}
C2b11 bp y2_11 {7.7f*cap_scale}
Nsw2_11 x2_11 c11 y2_11 vss nmos_lvt nfin=8 asej={ja(8)} adej={ja(8)} psej={jp(8)} pdej={jp(8)}
R2a11 x2_11 vss {40k*res_scale}
R2b11 y2_11 vss {40k*res_scale}
C2a12 bn x2_12 {7.2f*cap_scale}
C2b12 bp y2_12 {7.2f*cap_scale}
Nsw2_12 x2_12 c12 y2_12 vss nmos_lvt nfin=7 asej={ja(7)} adej={ja(7)} psej={jp(7)} pdej={jp(7)}
R2a12 x2_12 vss {40k*res_scale}
R2b12 y2_12 vss {40k*res_scale}
C2a13 bn x2_13 {6.7f*cap_scale}
C2b13 bp y2_13 {6.7f*cap_scale}
Nsw2_13 x2_13 c13 y2_13 vss nmos_lvt nfin=7 asej={ja(7)} adej={ja(7)} psej={jp(7)} pdej={jp(7)}
R2a13 x2_13 vss {40k*res_scale}
R2b13 y2_13 vss {40k*res_scale}
C2a14 bn x2_14 {6.2f*cap_scale}
C2b14 bp y2_14 {6.2f*cap_scale}
Nsw2_14 x2_14 c14 y2_14 vss nmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)}
R2a14 x2_14 vss {40k*res_scale}
R2b14 y2_14 vss {40k*res_scale}
C2a15 bn x2_15 {5.8f*cap_scale}
C2b15 bp y2_15 {5.8f*cap_scale}
Nsw2_15 x2_15 c15 y2_15 vss nmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)}
R2a15 x2_15 vss {40k*res_scale}
R2b15 y2_15 vss {40k*res_scale}
C3a1 on x3_1 {15.9f*cap_scale}
C3b1 op y3_1 {15.9f*cap_scale}
Nsw3_1 x3_1 c1 y3_1 vss nmos_lvt nfin=16 asej={ja(16)} adej={ja(16)} psej={jp(16)} pdej={jp(16)}
R3a1 x3_1 vss {40k*res_scale}
R3b1 y3_1 vss {40k*res_scale}
C3a2 on x3_2 {14.8f*cap_scale}
C3b2 op y3_2 {14.8f*cap_scale}
Nsw3_2 x3_2 c2 y3_2 vss nmos_lvt nfin=15 asej={ja(15)} adej={ja(15)} psej={jp(15)} pdej={jp(15)}
R3a2 x3_2 vss {40k*res_scale}
R3b2 y3_2 vss {40k*res_scale}
C3a3 on x3_3 {13.8f*cap_scale}
C3b3 op y3_3 {13.8f*cap_scale}
Nsw3_3 x3_3 c3 y3_3 vss nmos_lvt nfin=14 asej={ja(14)} adej={ja(14)} psej={jp(14)} pdej={jp(14)}
R3a3 x3_3 vss {40k*res_scale}
R3b3 y3_3 vss {40k*res_scale}
C3a4 on x3_4 {12.8f*cap_scale}
C3b4 op y3_4 {12.8f*cap_scale}
Nsw3_4 x3_4 c4 y3_4 vss nmos_lvt nfin=13 asej={ja(13)} adej={ja(13)} psej={jp(13)} pdej={jp(13)}
R3a4 x3_4 vss {40k*res_scale}
R3b4 y3_4 vss {40k*res_scale}
C3a5 on x3_5 {11.9f*cap_scale}
C3b5 op y3_5 {11.9f*cap_scale}
Nsw3_5 x3_5 c5 y3_5 vss nmos_lvt nfin=12 asej={ja(12)} adej={ja(12)} psej={jp(12)} pdej={jp(12)}
R3a5 x3_5 vss {40k*res_scale}
R3b5 y3_5 vss {40k*res_scale}
C3a6 on x3_6 {11.1f*cap_scale}
C3b6 op y3_6 {11.1f*cap_scale}
Nsw3_6 x3_6 c6 y3_6 vss nmos_lvt nfin=11 asej={ja(11)} adej={ja(11)} psej={jp(11)} pdej={jp(11)}
R3a6 x3_6 vss {40k*res_scale}
R3b6 y3_6 vss {40k*res_scale}
C3a7 on x3_7 {10.3f*cap_scale}
C3b7 op y3_7 {10.3f*cap_scale}
Nsw3_7 x3_7 c7 y3_7 vss nmos_lvt nfin=10 asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}
R3a7 x3_7 vss {40k*res_scale}
R3b7 y3_7 vss {40k*res_scale}
C3a8 on x3_8 {9.6f*cap_scale}
C3b8 op y3_8 {9.6f*cap_scale}
Nsw3_8 x3_8 c8 y3_8 vss nmos_lvt nfin=10 asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}
R3a8 x3_8 vss {40k*res_scale}
R3b8 y3_8 vss {40k*res_scale}
C3a9 on x3_9 {8.9f*cap_scale}
C3b9 op y3_9 {8.9f*cap_scale}
Nsw3_9 x3_9 c9 y3_9 vss nmos_lvt nfin=9 asej={ja(9)} adej={ja(9)} psej={jp(9)} pdej={jp(9)}
R3a9 x3_9 vss {40k*res_scale}
R3b9 y3_9 vss {40k*res_scale}
C3a10 on x3_10 {8.3f*cap_scale}
C3b10 op y3_10 {8.3f*cap_scale}
Nsw3_10 x3_10 c10 y3_10 vss nmos_lvt nfin=8 asej={ja(8)} adej={ja(8)} psej={jp(8)} pdej={jp(8)}
R3a10 x3_10 vss {40k*res_scale}
R3b10 y3_10 vss {40k*res_scale}
C3a11 on x3_11 {7.7f*cap_scale}
C3b11 op y3_11 {7.7f*cap_scale}
Nsw3_11 x3_11 c11 y3_11 vss nmos_lvt nfin=8 asej={ja(8)} adej={ja(8)} psej={jp(8)} pdej={jp(8)}
R3a11 x3_11 vss {40k*res_scale}
R3b11 y3_11 vss {40k*res_scale}
C3a12 on x3_12 {7.2f*cap_scale}
C3b12 op y3_12 {7.2f*cap_scale}
Nsw3_12 x3_12 c12 y3_12 vss nmos_lvt nfin=7 asej={ja(7)} adej={ja(7)} psej={jp(7)} pdej={jp(7)}
R3a12 x3_12 vss {40k*res_scale}
R3b12 y3_12 vss {40k*res_scale}
C3a13 on x3_13 {6.7f*cap_scale}
C3b13 op y3_13 {6.7f*cap_scale}
Nsw3_13 x3_13 c13 y3_13 vss nmos_lvt nfin=7 asej={ja(7)} adej={ja(7)} psej={jp(7)} pdej={jp(7)}
R3a13 x3_13 vss {40k*res_scale}
R3b13 y3_13 vss {40k*res_scale}
C3a14 on x3_14 {6.2f*cap_scale}
C3b14 op y3_14 {6.2f*cap_scale}
Nsw3_14 x3_14 c14 y3_14 vss nmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)}
R3a14 x3_14 vss {40k*res_scale}
R3b14 y3_14 vss {40k*res_scale}
C3a15 on x3_15 {5.8f*cap_scale}
C3b15 op y3_15 {5.8f*cap_scale}
Nsw3_15 x3_15 c15 y3_15 vss nmos_lvt nfin=6 asej={ja(6)} adej={ja(6)} psej={jp(6)} pdej={jp(6)}
R3a15 x3_15 vss {40k*res_scale}
R3b15 y3_15 vss {40k*res_scale}

* wire loads
Cwpix pix vss {cw}
Cwpis pis vss {cw}
Cwpfx pfx vss {cw}
Cwpfs pfs vss {cw}
Cwnfd nfd vss {cw}
Cwnfix nfix vss {cw}
Cwpmx pmx vss {cw}
Cwpms pms vss {cw}
Cwvmid vmid vss {cw}
Cwvmf vmf vss {cw}
Cwdsx dsx vss {cw}
Cwdmx dmx vss {cw}
Cwvrx vrx vss {cw}
Cwvref vref vss {cw}
Cwvrf vrf vss {cw}
Cwp1 p1 vss {cw}
Cws1 s1 vss {cw}
Cws2 s2 vss {cw}
Cwx x vss {cw}
Cwn0x n0x vss {cw}
Cwp0 p0 vss {cw}
Cwp0f p0f vss {cw}
Cwxsx xsx vss {cw}
Cwxmx xmx vss {cw}
Cwxm xm vss {cw}
Cwxt xt vss {cw}
Cwatx atx vss {cw}
Cwvbp vbp vss {cw}
Cwrep rep vss {cw}
Cwenb enb vss {cw}
Cwan an vss {cw}
Cwap ap vss {cw}
Cwbn bn vss {cw}
Cwbp bp vss {cw}
Cwon on vss {cw}
Cwop op vss {cw}
Cwt0 t0 vss {cw}
Cwu0 u0 vss {cw}
Cwfm0 fm0 vss {cw}
Cwtm0 tm0 vss {cw}
Cwt1 t1 vss {cw}
Cwu1 u1 vss {cw}
Cwfm1 fm1 vss {cw}
Cwtm1 tm1 vss {cw}
Cwt2 t2 vss {cw}
Cwu2 u2 vss {cw}
Cwfm2 fm2 vss {cw}
Cwtm2 tm2 vss {cw}
Cwt3 t3 vss {cw}
Cwu3 u3 vss {cw}
Cwfm3 fm3 vss {cw}
Cwtm3 tm3 vss {cw}
Cwx1_1 x1_1 vss {cw}
Cwy1_1 y1_1 vss {cw}
Cwx1_2 x1_2 vss {cw}
Cwy1_2 y1_2 vss {cw}
Cwx1_3 x1_3 vss {cw}
Cwy1_3 y1_3 vss {cw}
Cwx1_4 x1_4 vss {cw}
Cwy1_4 y1_4 vss {cw}
Cwx1_5 x1_5 vss {cw}
Cwy1_5 y1_5 vss {cw}
Cwx1_6 x1_6 vss {cw}
Cwy1_6 y1_6 vss {cw}
Cwx1_7 x1_7 vss {cw}
Cwy1_7 y1_7 vss {cw}
Cwx1_8 x1_8 vss {cw}
Cwy1_8 y1_8 vss {cw}
Cwx1_9 x1_9 vss {cw}
Cwy1_9 y1_9 vss {cw}
Cwx1_10 x1_10 vss {cw}
Cwy1_10 y1_10 vss {cw}
Cwx1_11 x1_11 vss {cw}
Cwy1_11 y1_11 vss {cw}
Cwx1_12 x1_12 vss {cw}
Cwy1_12 y1_12 vss {cw}
Cwx1_13 x1_13 vss {cw}
Cwy1_13 y1_13 vss {cw}
Cwx1_14 x1_14 vss {cw}
Cwy1_14 y1_14 vss {cw}
Cwx1_15 x1_15 vss {cw}
Cwy1_15 y1_15 vss {cw}
Cwx2_1 x2_1 vss {cw}
Cwy2_1 y2_1 vss {cw}
Cwx2_2 x2_2 vss {cw}
Cwy2_2 y2_2 vss {cw}
Cwx2_3 x2_3 vss {cw}
Cwy2_3 y2_3 vss {cw}
Cwx2_4 x2_4 vss {cw}
Cwy2_4 y2_4 vss {cw}
Cwx2_5 x2_5 vss {cw}
Cwy2_5 y2_5 vss {cw}
Cwx2_6 x2_6 vss {cw}
Cwy2_6 y2_6 vss {cw}
Cwx2_7 x2_7 vss {cw}
Cwy2_7 y2_7 vss {cw}
Cwx2_8 x2_8 vss {cw}
Cwy2_8 y2_8 vss {cw}
Cwx2_9 x2_9 vss {cw}
Cwy2_9 y2_9 vss {cw}
Cwx2_10 x2_10 vss {cw}
Cwy2_10 y2_10 vss {cw}
Cwx2_11 x2_11 vss {cw}
Cwy2_11 y2_11 vss {cw}
Cwx2_12 x2_12 vss {cw}
Cwy2_12 y2_12 vss {cw}
Cwx2_13 x2_13 vss {cw}
Cwy2_13 y2_13 vss {cw}
Cwx2_14 x2_14 vss {cw}
Cwy2_14 y2_14 vss {cw}
Cwx2_15 x2_15 vss {cw}
Cwy2_15 y2_15 vss {cw}
Cwx3_1 x3_1 vss {cw}
Cwy3_1 y3_1 vss {cw}
Cwx3_2 x3_2 vss {cw}
Cwy3_2 y3_2 vss {cw}
Cwx3_3 x3_3 vss {cw}
Cwy3_3 y3_3 vss {cw}
Cwx3_4 x3_4 vss {cw}
Cwy3_4 y3_4 vss {cw}
Cwx3_5 x3_5 vss {cw}
Cwy3_5 y3_5 vss {cw}
Cwx3_6 x3_6 vss {cw}
Cwy3_6 y3_6 vss {cw}
Cwx3_7 x3_7 vss {cw}
Cwy3_7 y3_7 vss {cw}
Cwx3_8 x3_8 vss {cw}
Cwy3_8 y3_8 vss {cw}
Cwx3_9 x3_9 vss {cw}
Cwy3_9 y3_9 vss {cw}
Cwx3_10 x3_10 vss {cw}
Cwy3_10 y3_10 vss {cw}
Cwx3_11 x3_11 vss {cw}
Cwy3_11 y3_11 vss {cw}
Cwx3_12 x3_12 vss {cw}
Cwy3_12 y3_12 vss {cw}
Cwx3_13 x3_13 vss {cw}
Cwy3_13 y3_13 vss {cw}
Cwx3_14 x3_14 vss {cw}
Cwy3_14 y3_14 vss {cw}
Cwx3_15 x3_15 vss {cw}
Cwy3_15 y3_15 vss {cw}
Cwc1 c1 vss {cw}
Cwc2 c2 vss {cw}
Cwc3 c3 vss {cw}
Cwc4 c4 vss {cw}
Cwc5 c5 vss {cw}
Cwc6 c6 vss {cw}
Cwc7 c7 vss {cw}
Cwc8 c8 vss {cw}
Cwc9 c9 vss {cw}
Cwc10 c10 vss {cw}
Cwc11 c11 vss {cw}
Cwc12 c12 vss {cw}
Cwc13 c13 vss {cw}
Cwc14 c14 vss {cw}
Cwc15 c15 vss {cw}
.ends vco
