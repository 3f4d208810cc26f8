* Phase-frequency detector

.subckt pfd vdd vss ref fb en up upb dn dnb inwin arm

* Buffer the reference
Nrb1p rb1 ref vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ restores the slow 50 ohm edge
Nrb1n rb1 ref vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ restores the slow 50 ohm edge
Nrb2p rb2 rb1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ light load, minimum drive
Nrb2n rb2 rb1 vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ light load, minimum drive

* Invert both inputs for the latches
* The NAND latches fire on a falling input, so each side gets one more inverter. The feedback input
* takes a copy of the reference chain so both edges see the same delay.
Nrnp rn rb2 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ same as the feedback side
Nrnn rn rb2 vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ same as the feedback side
Nfb1p fb1 fb vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ copy of the reference buffer
Nfb1n fb1 fb vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ copy of the reference buffer
Nfb2p fb2 fb1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ copy of the reference buffer
Nfb2n fb2 fb1 vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ copy of the reference buffer
Nfnp fn fb2 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ same as the reference side
Nfnn fn fb2 vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ same as the reference side

* Latch the reference edge
Nu1p u1 rn vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nu1q u1 ub vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nu1n u1 rn u1x vss nmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ minimum logic
Nu1m u1x ub vss vss nmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ minimum logic
Nu2p u2 u1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nu2q u2 u3 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nu2n u2 u1 u2x vss nmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ minimum logic
Nu2m u2x u3 vss vss nmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ minimum logic
Nu3p u3 u2 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nu3q u3 rst vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nu3n u3 u2 u3x vss nmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ minimum logic
Nu3m u3x rst vss vss nmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ minimum logic
Nubp ub u1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nubq ub u2 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nubr ub rst vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nubn ub u1 ubx vss nmos_lvt nfin=3 asej={jas(3)} adej={ja(3)} psej={jps(3)} pdej={jp(3)} $ three in series
Nubm ubx u2 uby vss nmos_lvt nfin=3 asej={jas(3)} adej={jas(3)} psej={jps(3)} pdej={jps(3)} $ three in series
Nubo uby rst vss vss nmos_lvt nfin=3 asej={ja(3)} adej={jas(3)} psej={jp(3)} pdej={jps(3)} $ three in series

* Latch the feedback edge
Nd1p d1 fn vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nd1q d1 db vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nd1n d1 fn d1x vss nmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ minimum logic
Nd1m d1x db vss vss nmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ minimum logic
Nd2p d2 d1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nd2q d2 d3 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nd2n d2 d1 d2x vss nmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ minimum logic
Nd2m d2x d3 vss vss nmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ minimum logic
Nd3p d3 d2 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nd3q d3 rst vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nd3n d3 d2 d3x vss nmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ minimum logic
Nd3m d3x rst vss vss nmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ minimum logic
Ndbp db d1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Ndbq db d2 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Ndbr db rst vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Ndbn db d1 dbx vss nmos_lvt nfin=3 asej={jas(3)} adej={ja(3)} psej={jps(3)} pdej={jp(3)} $ three in series
Ndbm dbx d2 dby vss nmos_lvt nfin=3 asej={jas(3)} adej={jas(3)} psej={jps(3)} pdej={jps(3)} $ three in series
Ndbo dby rst vss vss nmos_lvt nfin=3 asej={ja(3)} adej={jas(3)} psej={jp(3)} pdej={jps(3)} $ three in series

* Detect both latches set
Nrrp rr u1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nrrq rr u2 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nrrr rr d1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nrrs rr d2 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nrrn rr u1 rrx vss nmos_lvt nfin=3 asej={jas(3)} adej={ja(3)} psej={jps(3)} pdej={jp(3)} $ four in series
Nrrm rrx u2 rry vss nmos_lvt nfin=3 asej={jas(3)} adej={jas(3)} psej={jps(3)} pdej={jps(3)} $ four in series
Nrro rry d1 rrz vss nmos_lvt nfin=3 asej={jas(3)} adej={jas(3)} psej={jps(3)} pdej={jps(3)} $ four in series
Nrrl rrz d2 vss vss nmos_lvt nfin=3 asej={ja(3)} adej={jas(3)} psej={jp(3)} pdej={jps(3)} $ four in series

* Delay the reset against the dead zone
Nrap ra rr vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ also clocks the window flop
Nran ra rr vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ also clocks the window flop
Nr1p r1 ra vdd vdd pmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ slow stage sets the reset delay
Nr1n r1 ra vss vss nmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ slow stage sets the reset delay
Nr2p r2 r1 vdd vdd pmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ slow stage sets the reset delay
Nr2n r2 r1 vss vss nmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ slow stage sets the reset delay

* Gate the reset with the enable
Nenp enb en vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nenn enb en vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nrsp rsx r2 vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={jas(4)} psej={jp(4)} pdej={jps(4)} $ two in series, drives eight gates
Nrsq rst enb rsx vdd pmos_lvt nfin=4 asej={jas(4)} adej={ja(4)} psej={jps(4)} pdej={jp(4)} $ two in series, drives eight gates
Nrsn rst r2 vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ drives eight gates
Nrsm rst enb vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ holds the reset while disabled

* Drive the up pair
* The pass gate stands in for an inverter's delay so that up and upb switch together.
Nuap ua ub vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nuan ua ub vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nutp ut vss ub vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ matches the inverter delay
Nutn ut vdd ub vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ matches the inverter delay
Nupp up ut vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ drives the pump clamp
Nupn up ut vss vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ drives the pump clamp
Nubbp upb ua vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ drives the up source switch
Nubbn upb ua vss vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ drives the up source switch
Nutc ut vdd vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ tied off, matches the cut device on dt
Nulp ul up vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ dummy, matches the cut flop's input on dnb
Nuln ul up vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ dummy, matches the cut flop's input on dnb

* Drive the down pair
Ndap da db vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Ndan da db vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
* The cut opens the pass gate and pulls dt high. Its gates sit at the rails in normal operation, so dn
* keeps the delay of upb.
Ndtp dt cut db vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ matches the inverter delay
Ndtn dt cutb db vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ matches the inverter delay
Ndtc dt cutb vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ holds dn low once cut, minimum to keep dt light
Ndnp dn dt vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ drives the down source switch
Ndnn dn dt vss vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ drives the down source switch
Ndbbp dnb da vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ drives the pump clamp
Ndbbn dnb da vss vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ drives the pump clamp

* Cut the pump when dn outlasts its fb period
* While arm is high, a flop takes dn at the falling fb edge and, once set, holds the pump's dn low until
* arm falls. dnb keeps the latch's state. The flop needs no synchroniser, because in lock dn pulses last
* under 100 ps and the reference edges sit half a period from that falling edge. It reads dnb and clocks
* from fn, and up and rn carry copies of those loads.
Nfcp fc fn vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ light load on fn
Nfcn fc fn vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ light load on fn
Nrcp rc rn vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ dummy, matches the clock's load on fn
Nrcn rc rn vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ dummy, matches the clock's load on fn
Nrkp rk rc vdd vdd pmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)} $ dummy, six fins as on fc
Nrkn rk rc vss vss nmos_lvt nfin=3 asej={ja(3)} adej={ja(3)} psej={jp(3)} pdej={jp(3)} $ dummy, six fins as on fc
Nfkp fk fc vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum logic
Nfkn fk fc vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum logic
Narp armb arm vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum
Narn armb arm vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ static, minimum

* Hold the flop's input high once cut
Ncdp cd dnb vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum logic
Ncdq cd cutb vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum logic
Ncdn cd dnb cdx vss nmos_lvt nfin=1 asej={jas(1)} adej={ja(1)} psej={jps(1)} pdej={jp(1)} $ two in series, settles within half a period
Ncdm cdx cutb vss vss nmos_lvt nfin=1 asej={ja(1)} adej={jas(1)} psej={jp(1)} pdej={jps(1)} $ two in series, settles within half a period

* Master, open while fb is high
Nmap ma fk cd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Nman ma fc cd vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Nmbp mb ma vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum logic
Nmbq mb arm vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ clears the master while arm is low
Nmbn mb ma mbx vss nmos_lvt nfin=1 asej={jas(1)} adej={ja(1)} psej={jps(1)} pdej={jp(1)} $ two in series, minimum
Nmbm mbx arm vss vss nmos_lvt nfin=1 asej={ja(1)} adej={jas(1)} psej={jp(1)} pdej={jps(1)} $ two in series, minimum
Nmcp mc mb vdd vdd pmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ weak keeper
Nmcn mc mb vss vss nmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ weak keeper
Nmkp ma fc mc vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Nmkn ma fk mc vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate

* Slave, open while fb is low
Nsap sa fc mb vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Nsan sa fk mb vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Nsbq sbx armb vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={jas(4)} psej={jp(4)} pdej={jps(4)} $ two in series, drives the pass gate and the keeper
Nsbp cut sa sbx vdd pmos_lvt nfin=4 asej={jas(4)} adej={ja(4)} psej={jps(4)} pdej={jp(4)} $ two in series, drives the pass gate and the keeper
Nsbn cut sa vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ drives the pass gate and the keeper
Nsbm cut armb vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ clears the cut while arm is low
Nscp sc cut vdd vdd pmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ weak keeper
Nscn sc cut vss vss nmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ weak keeper
Nskp sa fk sc vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Nskn sa fc sc vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Nctp cutb cut vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ drives the pass gate and the pull-up on dt
Nctn cutb cut vss vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)} $ drives the pass gate and the pull-up on dt

* Flag the first edge of a comparison
Npsp ps ub vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Npsq ps db vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Npsn ps ub psx vss nmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ minimum logic
Npsm psx db vss vss nmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ minimum logic

* Invert it for the sampler
* The window is the time this stage and the flag take, less the time from the second edge to ra. One
* plain stage gives 25 to 45 ps from ff to ss once the junctions load every node.
Nw1p w1 ps vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ one minimum stage sets the window
Nw1n w1 ps vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ one minimum stage sets the window

* Sample it when the second edge arrives
Nckp ckb ra vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nckn ckb ra vss vss nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)} $ minimum logic
Nm1p m1 ra w1 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Nm1n m1 ckb w1 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Nm2p m2 m1 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum logic
Nm2n m2 m1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum logic
Nm3p m3 m2 vdd vdd pmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ weak keeper
Nm3n m3 m2 vss vss nmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ weak keeper
Nm4p m1 ckb m3 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Nm4n m1 ra m3 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Ns1p s1 ckb m2 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Ns1n s1 ra m2 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Ns2p s2 s1 vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum logic
Ns2n s2 s1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum logic
Ns3p s3 s2 vdd vdd pmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ weak keeper
Ns3n s3 s2 vss vss nmos_lvt nfin=1 l=42n asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ weak keeper
Ns4p s1 ra s3 vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate
Ns4n s1 ckb s3 vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum pass gate

* Report a sample taken inside the window
* s1 holds the inverse of the sampled w1, so it is low when the second edge came in time.
Niwp iwx s1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={jas(2)} psej={jp(2)} pdej={jps(2)} $ two in series
Niwq inwin enb iwx vdd pmos_lvt nfin=2 asej={jas(2)} adej={ja(2)} psej={jps(2)} pdej={jp(2)} $ two in series
Niwn inwin s1 vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum logic
Niwm inwin enb vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)} $ minimum logic

* Load the wires
Cw01 rb1 vss {cw}
Cw02 rb2 vss {cw}
Cw03 rn vss {cw}
Cw04 fb1 vss {cw}
Cw05 fb2 vss {cw}
Cw06 fn vss {cw}
Cw07 u1 vss {cw}
Cw08 u2 vss {cw}
Cw09 u3 vss {cw}
Cw10 ub vss {cw}
Cw11 d1 vss {cw}
Cw12 d2 vss {cw}
Cw13 d3 vss {cw}
Cw14 db vss {cw}
Cw15 rr vss {cw}
Cw16 ra vss {cw}
Cw17 r1 vss {cw}
Cw18 r2 vss {cw}
Cw19 enb vss {cw}
Cw20 rst vss {cw}
Cw21 ua vss {cw}
Cw22 ut vss {cw}
Cw23 da vss {cw}
Cw24 dt vss {cw}
Cw25 ps vss {cw}
Cw26 w1 vss {cw}
Cw28 ckb vss {cw}
Cw29 m1 vss {cw}
Cw30 m2 vss {cw}
Cw31 m3 vss {cw}
Cw32 s1 vss {cw}
Cw33 s2 vss {cw}
Cw34 s3 vss {cw}
Cw35 up vss {cw}
Cw36 upb vss {cw}
Cw37 dn vss {cw}
Cw38 dnb vss {cw}
Cw39 inwin vss {cw}
Cw40 ul vss {cw}
Cw41 fc vss {cw}
Cw42 rc vss {cw}
Cw43 fk vss {cw}
Cw44 armb vss {cw}
Cw45 cd vss {cw}
Cw46 ma vss {cw}
Cw47 mb vss {cw}
Cw48 mc vss {cw}
Cw49 sa vss {cw}
Cw50 cut vss {cw}
Cw51 sc vss {cw}
Cw52 cutb vss {cw}
Cw53 rk vss {cw}

.ends pfd
