* Ring and feedback divider, behavioural

* The ring is a phase integrator on the fitted tuning curve tuning(v), which the deck defines, and emits
* no ring waveform. Its phase is kept against a ramp at fnom, so the node stays a few cycles in size and
* the solver's tolerance does not blur the fb edges. phase0 is the ring's lead over the ramp at the start.
.subckt ring_divider vdd vss vctrl fb fnom=5g nratio=16 phase0=0 edge=20p cin=20f

* tuning input
Cin vctrl vss {cin}

* ring phase in cycles ahead of the ramp
Bphase vss lead I = 1p*(tuning(v(vctrl)) - fnom)
Clead lead vss 1p ic={phase0}

* divide by nratio, with smooth edges of about edge so that the step control finds them
Bdrive drive vss V = {0.5*vdd}*(1 + tanh({2/(edge*2*pi*fnom/nratio)}*sin(2*pi*(fnom*time + v(lead))/nratio)))

* copy of the divider's output stage into the detector's fb input and the logic's
Nf1p q2 drive vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}
Nf1n q2 drive vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nf2p fb q2 vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nf2n fb q2 vss vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}
Nlp fbl fb vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Nln fbl fb vss vss nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}
Cq2 q2 vss {cw}
Cfb fb vss {cw}
Cfbl fbl vss {cw}
.ends ring_divider
