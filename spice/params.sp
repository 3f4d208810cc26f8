* Shared loop constants

* control window, volts above vss
.param vwin_lo = 0.25
.param vwin_hi = 0.45
.param vwin_mid = {0.5*(vwin_lo + vwin_hi)}

* tracking range in lock, a quarter band beyond the window on each side
.param vtrack_lo = 0.20
.param vtrack_hi = 0.50

* filter, nominal values before the corner spread
.param r_nom = 10k
.param c1_nom = 12.7p
.param c2_nom = 0.18p

* currents
.param i_unit = 2u
.param i_bias = 10u

* junction areas and perimeters from the fin count
* The fins (7 nm wide, FIN.W.1) merge under the raised source and drain, so a device of n fins has a
* diffusion n fin pitches wide (27 nm, FIN.S.1) and one gate pitch less the gate (54 - 20 nm, GATE.S.1
* and GATE.W.1) long: ASAP7 Design Rule Manual, release 1p7, sections 3.3 and 3.4. A diffusion that two
* stacked devices share is split between them.
.param fin_pitch = 27n
.param gate_pitch = 54n
.param gate_width = 20n
.param sd_length = {gate_pitch - gate_width}
.func ja(n) {n*fin_pitch*sd_length}
.func jp(n) {2*(n*fin_pitch + sd_length)}
.func jas(n) {0.5*ja(n)}
.func jps(n) {0.5*jp(n)}
