# Design failures

Each note says what failed and where, what caused it, and what fixed it. Figures come from schematic
simulations of the named bench or scratch run at the named corner.

## bias

The first reference with plain mirrors moved Icp·R by 0.65 per volt of supply in the DC sweep at tt. The
output and PMOS copy devices have drains that follow vdd, and their drain-induced barrier lowering carried
the supply into the current. Stacking an rvt device under an slvt device in every mirror and in the
degenerated pair brought the sensitivity to 0.10 to 0.14 per volt.

The DC sweep found an operating point with a loop gain above one when the degenerated slvt device was the
diode. That point is unstable, so the degenerated device was made the mirror output and the rvt device the
diode again.

With an lvt pull-down in the start-up inverter, the DC sweep at tt, ff and cold settled at 0.25 uA with the
kick device half on, because the inverter switched near 0.27 V. An slvt pull-down moves the switch point to
about 0.2 V, and the kick node now rests at 1 to 10 mV in operation.

Icp·R rose 6.6% from -40 to 85 C with equal fins in the degenerated pair, because the threshold step drifts
with temperature. Giving the slvt pair 20 fins at twice the length cancels the drift, and the span over
temperature is now 0.7%.

The start-up runs at ff and ss aborted with "timestep too small" at the pd and preset edges when the maximum
step was 0.1 to 0.2 ns. The abort moved between nodes from run to run, which points at the integration and
not at the circuit. A maximum step of 2 to 5 ps across the edges runs cleanly at every corner.

## lpf

Switch gates of 32 fins with an lvt hold gate added 0.05 to 0.1 of r_nom to the filter resistor, a spread of
±3% over corners in the resistor sweep. Gates of 64 and 96 fins bring every code within -0.8% to +2.0% of
its target, at the cost of more droop of the held C1 (17.7 mV/ms at ff and 85 C, from 5.9).

The first buffer that drives the hold switch's middle node sat 0.5 to 8 mV below C1 in the droop run,
because of drain-voltage sensitivity in its load. Self-cascoded loads reduced the offset to ±4.6 mV.

With junction areas the preset bench at ss took 78.3 ns to bring vctrl within 2 mV of the middle tap
with hold set, against 51 ns allowed. The ladder's 42 kohm at ss charged C2 through NMOS-only tap
selects that get only 0.3 V of gate drive near 0.35 V. The ladder now carries twice the ipre current
through half-size resistors, so the taps stay where they were, and the selects have 16 fins. The step
takes 29.8 ns at tt, 41.9 ns at ss and 21.0 ns at ff (preset bench), and 40.3 ns at ss and -40 C in a
scratch run.

Currents read from meter sources under trap integration alternated between 9.2 and 10.8 uA from point to
point at steady state. The benches now average a current over a window before they report it.

The standby bench reads a droop of the held C1 of -3.4 mV/ms at tt, -2.4 at ss and -5.7 at ff, and -6.6
at the fast and hot crossing (ff, 85 C, 0.665 V), a leakage of 36 to 67 pA, against the 0.6 pA that the
logic bench's standby cases assume. Most of it is gate-induced leakage of the 96-fin lvt NMOS on C1's side
of the hold switch, about 40 pA from C1 to the body at tt (device currents read with show in a held run).
The driven middle node cannot stop it, because it does not cross the channel. It is not fixed yet. A
refresh every 1.5 ms keeps the droop within 10 mV at the fast and hot crossing. Fewer fins on that device,
or a PMOS-only gate on C1's side, would cut the leakage at the cost of the switch resistance noted above.
The bench runs without node shunts, since 10 Gohm shunts raised the droop at tt to 11.7 mV/ms.

With hold set, vctrl on C2 and the ring's input alone drifts by +8.0 mV/us at ss, because the open pump's
up sources outleak its sinks at 85 C, and by -0.58 mV/us at tt and -1.18 mV/us at ff. At the ss rate vctrl
leaves the tracking range within about 20 us, and where it settles in a long standby has not been run. At
release that charge shares with C1 and moves the held level by (vctrl - V(C1))·C2/(C1 + C2), about 6 mV at
ss for vctrl near vdd with the 0.31 pF that the bench reads on vctrl. The step of the switch's own charge is
far smaller: -0.016 mV at tt, -0.030 mV at ss and +0.019 mV at ff.

The standby bench held C1 only from the window's middle (0.35 V), but C1 leaks far more with the loop
locked at the top of the tracking range. At fast_hot_low (ff, 0.665 V, 85 C, passives at 0.8) it leaks
367 pA from 0.50 V against 66 pA from 0.35 V, which would take 9.5 mV of the 10 mV budget over the 262 us
of 65536 reference cycles at 250 MHz. The bench now also holds C1 from 0.20 and 0.50 V for the whole
interval and reports the worst of the three points, and REFRESH_CYCLES is 32768 (131 us at 250 MHz). C1
then moves 0.75, 0.86 and 4.74 mV from 0.20, 0.35 and 0.50 V at fast_hot_low, and 1.81 mV at tt, 1.81 mV
at ss and 3.07 mV at ff, each from 0.50 V. The leakage itself is not cut.

## vco

The first ring, with a 40-fin input pair and 56-fin loads, rested at its balance point in the tuning run at
tt. The stage gain was below 2, because the weak diode load pushed the replica into driving the biased PMOS
hard. Loads of 96 fins and a wide input pair in weak inversion give the ring its gain back.

Adding the band's fixed capacitance through wider 192 and 288-fin loads stopped the ring at tt. The diode
then carried the whole current and the swing amplifier raised vbp. The fixed capacitance now comes from a
wider, longer input pair, and the loads stay at 96 fins.

MOS capacitors with source, drain and bulk on vss brought singular-matrix aborts at their internal nodes
during gmin stepping at every corner. They were replaced by ideal capacitors, since the kit has no capacitor model.

The tuning bench's operating point gave NaN or "timestep too small" at random codes and corners. The TSPC
divide-by-2 has a floating node while its clock is static and rstn high. The bench now holds div2 in reset
and the converter off at the operating point and releases them after 20 to 80 ps, and the first stage gets
an initial kick.

The rebuilt ring with binary band units could not reach both the slow corner's top band and the fast
corner's bottom band. The fixed and band capacitors are ideal and scale with cap_scale and the tail
current with 1/res_scale, so a band moves from 0.70 (ss, 85 C) to 1.6 (ff, -40 C) of its tt frequency,
and binary units whose top step stays under 0.65 of a band span only 2.4 to 1. A thermometer decoder with
fifteen geometric units spans 3.3 to 1, and the vco bench at tt gives 2.11 to 7.64 GHz with an overlap of
0.63 (scratch runs give 5.57 GHz at the ss top and 3.40 GHz at the ff bottom).

With the replica's tail switched by en, vbp rose to vdd in standby and took several ns to slew back, so
the ring ran up to 15% fast after en rose (scratch decks at tt). The replica now stays biased in standby,
and the start-up bench gives 1.31 ns from en at tt.

The vco bench at ss stopped at band 0, 0.25 V, with three rising edges in its 2.2 ns window: that band runs
near 1.5 GHz at ss, below what the window can measure. The vco bench at ff stopped at band 7 when the
operating point failed ("timestep too small" after gmin and source stepping). Plain Newton from zero goes
to NaN for this ring as for the first one, and whether gmin stepping recovers changes with unrelated edits
(removing the parallel load resistors or shorting Rfix made that deck converge, an itl1 of 1000 made the
scratch decks converge). Both are open: the bench's window and the ring's operating point.

The model bench gave 7.2 ps of jitter at ff against 5 ps, 6.9 ps of it from the tail and load-bias path.
At ff the ring's frequency follows vbp at -4.3 per volt and hardly follows its tail current, and vbp
carried 47 nV/rtHz at 1 MHz (.noise at the balanced point). Most of it was the swing reference's sink
(Nvb) and Rsw, which Csw filtered only above 2.7 MHz, and the rest the swing amplifier and the replica.
The amplifier's reference input now comes through an RC of 400 kohm and 20 pF to vdd, shorted while the
ring wakes.

A Cbp of 20 pF, which set the replica loop near 1 to 3 MHz and filtered the amplifier's and replica's
noise, gave 2.22 ps at tt and 2.63 ps at ff (model bench), but the ring then followed vctrl slowly. At
ff, band 4, a step of vctrl from 0.35 to 0.36 V through 10 kohm moved the frequency by 2.6 MHz within
0.5 ns and by 26 of its final 32 MHz only after 74 ns, where Cbp of 1 pF gives 27 MHz within 5 ns. At
the loop's 10 MHz crossover the ring's gain would be a small part of its DC Kvco. Cbp is back at 1 pF,
and the swing amplifier runs at four times its width and current (32 fins, 40 uA a side) and the
replica at half a stage, which takes the load bias noise at ff from 14.4 to 9.2 nV/rtHz at 1 MHz
(.noise at the balanced point). The model bench gives 2.77 ps at tt (tail and bias path 1.78 ps),
3.34 ps at ss (1.73 ps) and 3.12 ps at ff (2.34 ps).

The tail bench gave 5.6e-8 at tt, 5.4e-8 at ss and 6.4e-8 at ff against 3e-8. About half came through
nfix (Rfix's own noise and the bias devices behind the 20 kHz corner), a third from the tuning path,
whose devices sit in weak inversion and each added about 1e-8 through the mirror gain of 2.3, and the
rest from the tail's own rvt device. Rfix of 1.6 Mohm with 40 pF cut the filter's own noise by four, but
the bias's noise then reached the tails through vmid and Nv2, where it had partly cancelled the nfix
path before. Nv2's gate now takes vmid through a second RC (400 kohm, 20 pF, shorted while the ring
wakes), Np0o's gate takes p0 through an RC (800 kohm, 20 pF to vdd, shorted while en is low), and the
tuning path runs at four times its currents into an 88-fin diode, a gain of 0.57 to the tails,
for 0.30 mW more at tt. The tail bench now gives 2.53e-8 at tt, 2.80e-8 at ss and 2.31e-8 at ff, where
the tail's own rvt device (1.9e-8 at ss) is the largest source. Twice the length on every rvt device of
the nfix mirror took 0.1e-8 more off at ss but left the slvt cascode above it 86 mV at ss, so it was not
kept.

With Rfix at 1.6 Mohm the vco bench's band drift at tt rose from 0.555 to 0.644 band spans, all of it at
-40 C, where band 15 at 0.45 V ran 0.9% faster (7.849 against 7.777 GHz). The bench's 1 Gohm shunt on
every node draws about 0.4 nA from nfix, which set nfix 1.35 mV below nfd in the operating point, against
0.34 mV with 400 kohm, and Rp0 adds a smaller shift of the same kind. With 100 Gohm shunts the same deck
gives 7.754 GHz, and 7.752 GHz with 400 kohm (scratch decks at tt), so the ring itself did not move. The
ring is unchanged for this, since the shunts belong to the bench. Without shunts the gate leakage drops
37 uV across Rfix at -40 C and 94 uV at 85 C (.op at tt, 0.45 V). The vco bench now starts every point from a reference
operating point (.nodeset), which solves under 100 Gohm shunts, and gives a drift of 0.52 band spans at tt
and 0.68 at ff (signoff sim vco at tt and ff).

The band decoder that turned b3..b0 into the fifteen thermometer lines sat inside the ring, 86 of its
204 devices, all static. ngspice evaluates every device at every time point, so a 2 ns ring run took 21 s of
CPU with the decoder and 12 s without it (vco bench deck of band 10 at 85 C, tt). The decoder is now part of
the logic (rtl/band_decode.sv) and the ring takes c1 to c15.

With the larger filters the ring's lines settle slowly from a discharged state. With the wake switches
closed, every filter capacitor at 0 V and the ring enabled, the fixed tails' line took about 1.5 us at tt
to settle (the diode's 20 uA into 40 pF) and the window middle's line more than 3 us (35 kohm with 30 pF),
against a wake of 64 reference cycles in the plan (scratch transient at tt, band 8). The ring is unchanged
for this. The logic's cold-start wake must be set from a bench of that settling at every corner.

The duty bench draws a threshold offset of 15 mV/sqrt(nfin) on every device of the ring, converter and
buffer over 20 fixed seeds. With the first swing reference, three seeds at each corner gave no output clock,
and the worst others read 69.7% (tt), 46.2% (ss) and 89.8% (ff). The reference chain ran small devices at
10 to 20 uA (a 4-fin reference pair, an 8-fin diode, an 8-fin PMOS mirror), so one fin's offset became a 15 to
30% current error and moved vref anywhere from 0.345 to 0.50 V (operating points at tt, band 9, each seed's
offsets applied to one group at a time). At 0.20 V of swing the ring stops. The bias mirror now has 32 fins
over 10 kohm of degeneration (0.1 V), the fixed tails' diode and the reference pair 128 fins at the tails'
2.5 uA a fin, and Rsw is 930 ohm at 320 uA. The wake-only copy of the swing reference was taken out, since
the line settles in tens of ns at that resistance.

With the reference held, ff still read 43.1% at one seed, whose ring ran at 5.83 GHz at the bench's fixed
band and vctrl. The half-size replica and the 32-fin swing amplifier moved vbp by 10 to 20 mV against the
ring's loads, and the faster ring made the converter's own offset (about 2.4% of duty) count for more. The
replica is now twice a stage's side and the amplifier's devices have 128 fins. A first version with Rsw at
937.5 ohm then slowed the ring by 0.5% through the larger amplifier's systematic offset, so that calibration
at -40 C picked band 7 instead of 6 at tt and hold_bw_low read 6.19 MHz. Rsw of 930 ohm puts the replica
back at 0.300 V. The duty bench then reads 52.7% (tt), 46.8% (ss) and 45.5% (ff) at the worst seed, with
every seed running (signoff sim duty at each corner), and the ring's supply current grows by about 1.5 mA.
One ff duty run with 12 kohm of degeneration did not find its operating point at one seed, and every later
run with 10 kohm did.

## d2s, div2, div8, outbuf

The first converter, with a 6-fin diode load, gave 60% duty at tt. Its diode node sat at 0.21 V, far below
the inverter's threshold. A wider diode brings the node near the threshold and the duty to 50%.

A single mirror-loaded 16-fin pair spread the duty by 0.9% (one sigma over 20 seeds at tt), since the mirror
and first inverter added about as much as the pair. A resistor-loaded 32-fin pair ahead of the mirror stage,
a long 24-fin diode and a 4-fin first inverter bring the spread to 0.55%. The worst of 20 seeds is still
51.8% at tt and 51.9% at ss against the converter's own target of 50 ± 1.5%.

The divide-by-8's operating point failed at ff and -40 C with the clock low and reset released, because
clocked-inverter keepers left stacked nodes floating. Each keeper is now an inverter behind a transmission
gate, and all twelve clock and reset states converge at every corner.

The output buffer with equal fins gave a rising edge 1.1 to 1.6 ps late into 20 fF. A 40-fin PMOS against a
32-fin NMOS in the last stage brings rise and fall within 0.5 ps at every corner.

With junction areas on every device, the converter's 6-fin PMOS over a 4-fin NMOS in its first inverter
ran the duty high, 50.5 to 51.2% at ck and 50.8 to 51.4% at the buffer output into 20 fF. The ring at band
15 and a 5.0 GHz sine through 500 ohm gave these at tt, ss and ff (scratch decks with the divider bench's
chain and loads). An equal 4-fin PMOS brought the buffer output to 49.7 to 50.2% in the same runs.

The rebuilt ring swings less at the converter input, and the 4-fin PMOS then gave 49.35 to 49.6% at the
buffer output near 5 GHz (tt band 11 at 0.35 V, ss band 15 at 0.45 V, ff band 3 at 0.35 V, scratch decks
with the ring). A 5-fin PMOS gives 50.0 to 50.3% in the same runs.

The divider bench's ring deck found no operating point at ff with the rebuilt ring and vctrl at the
supply ("timestep too small" at vctrl, with or without an initial condition on the first stage). A
10 Gohm shunt on every node lets it converge, and the ring then runs at 12.5 GHz with a ratio of 2.04
(divider bench at ff).

## pfd and cp

The pump leaked up to 2 uA into vctrl at ss when the off source nodes were clamped to the gate line, since
vctrl then drove the source devices in reverse. Without the clamp and with rvt switches, the leakage is
3.6 nA at ss.

The up current was 20 to 30% off and not linear in the code with one shared source switch and a series code
switch, whose drop grew with the code. Each weight now has its own switch, repeated in the reference stacks,
and the pump bench gives a mismatch of 3.3% at tt, 4.9% at ss and 3.0% at ff.

The pump's operating point failed at ff and -40 C with nodes between two open switches. Every weight now
drives its own switch from its own gate, so no node sits between two open switches, and the ff decks add
a 10 Gohm shunt on every node.

The first pump gave a static phase error of 8 to 12 ps, because the up side dumped more node charge into
vctrl after each pulse. Down switches sized to balance that charge bring the zero-charge point to 4 ps at
tt (window bench).

Short pulses carried about 85% of the DC current, because a closing switch lifted icp by 70 mV for 150 ps.
Capacitors of 0.5 pF on both gate lines keep the kick near a millivolt, and the full current flows within
20 ps.

With junction areas the up sources fell 10.2% below the sinks at ss with vctrl at 0.50 V, the top of
the tracking range (pump bench). At 0.665 V the switch and the stacked source have only 0.165 V there,
and the stack left saturation. Doubling both stacked devices brought ss to 6.9%, but their larger gate
capacitance doubled the kick on the gate line, and held pulses at ff carried 10% less than the DC
current. Four fins a unit on the lower device alone give a tracking mismatch of 4.1% at tt, 7.3% at ss
and 3.5% at ff, and 7.1% at ff, 85 C and 0.665 V in a DC sweep.

With the unit current at 1.44 times nominal (resistors at 0.8 and the PTAT share's 1.15 at 85 C), ss,
0.665 V and 85 C, those sizes left the up current 11.0% below the down current at code 1 with vctrl at
0.50 V (pumptrack bench at res_scale 0.69565, capacitors 0.8), and 9.7% at slow_passives_low. The stacked
source ran out of headroom again. Four fins a unit in the upper device and twelve in the lower, with the
reference and copy stacks scaled alike, bring these to 5.6% and 5.2%, with the low end now the worse, and
the tracking mismatch to 3.5% at tt, 4.5% at ss and 3.3% at ff (from 4.1, 7.3 and 3.5%). Four and eight
gave 6.2% at the 1.44 times point. The larger gate area kicks icp harder when a switch closes, so Cdp went
from 0.5 to 1.5 pF. A held code-31 pulse there carried 0.9% more current than with 1 pF, and 2 pF added
only 0.5% more. The pump bench then gives a window mismatch of 2.0% at tt and ff (2.8% at ff before) and a spur of
-50.8 dBc at tt and -49.5 dBc at ff, against -60.6 dBc at ff before, since vctrl's ripple at the reference
rose from 150 to 541 uV. The window bench gives 44.53 ps at ss as before, but its zero-charge offset at ss
(the first comparison after the operating point) rose from 8.0 to 20.8 ps. Both are still open. In
scratch pump runs at ff the spur follows the lower device: the landed sizes with Cdp at 1.5 pF gave
-60.7 dBc, two fins a unit in the upper device with twelve in the lower gave -50.4 dBc, and four with
eight -49.4 dBc, three with twelve -49.7 dBc. Eight and twelve in the lower device give about the same
spur, and why it steps between four and eight is not found yet.

The detector window grew to 66.5 ps at ss once every node carried its junctions (window bench). A
single minimum stage now stands in for the two slow ones, and the flag reads the slave's inverted
node. The window is 33.4 ps at tt, 44.5 ps at ss and 24.9 ps at ff, and 41.6 ps at ss and -40 C in a
scratch run of the same bench.

The window bench gives a zero-charge offset of 24.7 ps at ff. That figure comes from the first
comparison after the operating point, where the up sources' internal nodes start near 0 V and charge
from vctrl when the switch closes. A scratch run whose measured comparison followed two others at
3.2 ns spacing gave 8.2 ps at tt, 10.3 ps at ss and 5.8 ps at ff. The same run gave 5.2 ps at tt and
3.6 ps at ff before the lower up devices were widened. This is the offset to expect in lock.

The detector's latches rest at their balance point in the DC solution when en is high. Every bench starts
the detector with its enable low.

The first pump cut on reference loss gated the detector's outputs with two-input NOR and NAND gates of
two 8-fin devices in series. The timing balance of the pump's charge moved from 9.30 to 9.78 ps and the
window grew by 1 to 2 ps (window bench at tt), because the extra gate load on ua, ut, da and dt slowed the
inverter branch and the pass-gate branch by different amounts. A 16-fin (and a 32-fin) device at the rail
with the 4-fin switching device kept gave 8.61 ps (8.88 ps), since the PMOS stack under dn and the NMOS stack
under upb slowed differently. The cut now acts inside dt's pass gate, whose gates sit at the rails in normal
operation, with a one-fin pull-up on dt and a tied-off copy on ut: 9.27 ps, and the detector's delay rises
by 2.1 and 1.5 ps for up and dn. The loop bench's settling run at tt moved with it, from 1.52 to 1.87 ps of
lock error and from 0.35 to 0.68 ps of drift at 312.5 MHz, and its transistor run did not move.

The first stopped-reference run failed its measurement, because the run ended exactly 4 fb periods after the
source's last edge and the 50 ohm route puts that edge at the pin about 0.5 ps later. The run now goes on
100 ps past that span.

The pump bench's charge runs stopped with "Timestep too small" at fb's falling edge in the first cycle at
every corner, with literal numbers and with pulse sources alike, and cleared when fb moved by 0.3 ps. The
run is repeated once with fb moved by 0.05 ps, and since the pins are timed in every run the move does not
enter the figures. A 4 ps maximum step moved the zero of the charge by 0.55 ps at tt, so the charge and spur
runs keep 2 ps.

The static phase error over mismatch seeds was first screened from the first comparison after enable, which
carries extra down charge that depends on the corner (-5.7 ps at tt, -0.1 ps at ss, -14 to -17 ps at ff)
and read the worst seeds 0.6 to 2.9 ps low. Every seed within 4 ps of the screened worst is now rerun over
whole cycles in lock, and the figure comes from those runs.

The pump bench took 559 s of CPU at tt and 441 and 439 s at ss and ff (signoff sim with the machine
shared). Every run spends it on time points at its maximum step. Loading the models and solving the
operating point from the nominal's node voltages take 0.06 s of a 5 s first comparison, and KLU or saving
only the three read vectors changed a 31 s seed run by under 1%, so sharing one ngspice process among the
seeds saves nothing. At tt the 42 first comparisons took about 210 s, the five whole-cycle seed runs about
170 s, the spur run 61 s, the nominal charge run 47 s, the window currents 45 s and the ring 30 s (decks
timed one at a time). Each seed now takes one first comparison, at the later of the nominal's two delays,
read through the nominal slope, and the first comparisons run at a 5 ps step because they only rank the
seeds. The bench then took 321, 302 and 370 s at tt, ss and ff.

A seed's zero was extrapolated when it fell outside the two delays of its whole-cycle run. At ff the screen
put seed 13 at -31.6 ps, and its run, about 20 ps from its zero, read -10.6 ps, where a run around the zero
reads +8.3 ps. A seed whose zero falls outside its delays now runs again around that zero. With every seed
run at the nominal's delay and 8 ps either side at ff, the worst are seeds 2 and 14 (11.7 and 11.0 ps), the
two that the new screen confirms. At ff the first read cycle and the second still differ by about 0.2 fC,
so seed 2 reads 11.7 ps from delays at -3 and 13 ps and 13.6 ps from delays at 6 and 16 ps. The
static_phase_stretch figure at ff is therefore uncertain by about 2 ps until the runs settle for more
cycles there.

The spur's pump and resistor codes first came from the ring's local gain at the lock point, which gave codes
that the trim never picks (pump 25, resistor 0 at tt). The trim counts the gain between the quarter presets,
and the bench now takes the codes from that gain.

## Loop

The first closed loop at tt started with vctrl pumped 5 mV high, because the detector saw reference edges
while the divider was still in reset and held up on. The phase error grew from 70 to 265 ps before the loop
turned. The core now has its own detector and pump enable, pen, released with the divider.

The closed loop at tt then missed the lock row with 50.2 ps over the last ten cycles. The ring inside the
whole core runs 0.9% faster than in the tuning deck at the same vctrl, so the loop started with a
frequency error and was still settling. The loop bench now measures the core's own frequency with the
loop open and corrects the preset before it closes the loop, and tt, ss and ff locked to within 10 ps.

The preset phase error at tt came out at 64 ps instead of 200 ps. The divider's first edge follows the
ring's phase at rstn release, which moves from run to run by up to a ring period. A second open-loop pass
at the corrected preset now gives the latency that the closed run repeats.

The loop bench at ff with the 250 MHz reference aborted with "timestep too small" on the reference node at
the first closed-loop reference edge, the same instant in every run. A 10 fF route load on the reference
pin and more Newton iterations (itl4 of 100) did not help. Gear integration runs through that edge, so every
deck of the loop bench now uses gear, and the route load stays because a real reference pin has one. Under
gear the ff runs at both references abort later, 47 and 57 ns into the closed loop, at the bias's
weak-inversion node m. Neither integration method gets every ff run through at a 2 ps step, so the ff
rows of the loop bench stand in the pending list with this reason. A scratch rerun of the ff deck at
250 MHz with trap and a 1 ps maximum step ran to the end and locked to 18.1 ps, which doubles the run time.

The ff aborts came from the netlists without junction areas. The unchanged bench at the revision before
the junction rule aborted again at ff and 312.5 MHz, 57.2 ns into the run at xcore.xbias.m, and with only
the bias's junctions added it aborted at 60.4 ns on the reference node, both times with the step cut to
2.5e-24 s. A step that small is a Newton failure rather than a stiff node, because any capacitance holds
its node still at that step. With every device carrying its junction areas, the same bench (uic, gear,
2 ps) locked at ff to 2.2 ps at 312.5 MHz and 6.3 ps at 250 MHz, and scratch runs under trap went through
the first closed-loop reference edges at 250 MHz from uic and from the operating point. Removing the
junctions again from the bias alone, or from every block but the ring, gave no abort in 70 to 75 ns, so
the device whose missing junction started it was not isolated. The ff rows no longer abort.

The loop bench started every node at 0 V with uic, so the pump's gate lines were still charging when the
loop closed. At ff and 312.5 MHz the first pump pulse moved the phase error by 7 ps (179.6 to 172.5 ps)
and the later ones by up to 35 ps. The decks now solve the operating point with only vctrl and C1
preset, then wake the ring from en, and the first pulse at ff moves the error by 31 ps (180.3 to
149.3 ps, loop bench at ff and 312.5 MHz).

The ring decks of the band search started from 0 V with uic and were measured while the circuit was
still starting up, so at ff they read band 8 at 0.35 V as 5.04 GHz where the core ran 2.5% faster. From the
operating point the same band reads 5.14 GHz, and the open core now lands within 0.02% of the target
before its correction at tt and ff.

With the maximum step raised to 5 ps at 250 MHz, the band search at ff stopped on the ring deck of band
2 at 4.06 ns with "timestep too small" on ivco and the step cut to 6e-24 s. The same deck ran through at
4 ps under gear and at 5 ps under trap, so this is the same kind of Newton failure as above and not a
fault of the ring. Every deck of the loop bench now runs at 4 ps at both references, which takes 0.52 of
the CPU of a 2 ps step and reads the ring 0.17% slow (ring deck at tt, band 8).

With the ring of plan revision 3 the tt loop at 312.5 MHz settled to 18 ps and then drifted back to
48.6 ps as vctrl rose 12 mV, because the ring woken by en slowed by 0.22% over the next 40 ns while its
swing reference (Rsw with Csw, 60 ns at tt) recovered from the wake. A ring in lock has run for
microseconds, so the decks now start it running from its operating point, with only its ports set
unbalanced, and the tt loop locks to 11.8 ps (loop bench at tt, sign-off run).

The loop's settling run puts the bias, detector, pump and filter on transistors around a behavioural ring and
divider. The first behavioural divider was XSPICE's d_osc, whose phase after eleven cycles of a linear
frequency ramp came out 24 ps early against the exact integral, at a 5 ps and at a 50 ps step alike. The ring
is now a B-source integrator of the fitted tuning curve, kept against a ramp at N·fref so that its node holds
a few cycles, and its divider drive is a tanh of a sine of that phase, whose edges the step control finds.

The settling deck stopped with "timestep too small" at its first detector edges whenever its maximum step
was 8 ps or more (trouble on ref, xbias.m or xpfd.fb1, step cut to 1e-23 s). A deck of the detector alone
stopped the same way at its reference edges, and trap, gear, itl4 of 60 and 200, a larger gmin, looser
abstol and vntol and KLU did not help. At 5 ps it runs through, and every fb edge sits within 0.5 ps of a
2 ps run. The CPU at 5 ps was 1.9 s a simulated ns with the sparse solver and 1.19 s with KLU (settling run
at tt and 312.5 MHz, 298 ns in 357 s), where KLU left the whole core's CPU unchanged (8 ns core deck, 71
against 72 s).

KLU's operating point of the settling deck failed when vctrl's start moved by 0.07 mV, and the sparse
solver's failed at 250 MHz whenever fb started low with the reference low. The operating point is now solved
by the sparse solver with C1, vctrl and the ring's phase held by sources, and handed to the KLU transient as
a nodeset, and the first fb edge is placed in the second half of its period so that fb starts high.

The first transistor runs of the two-run loop started 0.45% (tt, 312.5 MHz) to 1.34% (ss, 250 MHz) off
frequency, so at ss and 250 MHz the error walked 54 ps a cycle and the model missed the transistors by
21%. The ring runs that fit the tuning curve last 2 ns and are read from 0.8 ns, while the ring is still
slowing after its start (band 11 at ss read 4.000 GHz there, 3.960 GHz from 2 to 6 ns, and div8's load made
no difference). The loop bench now scales the curve to the ring's frequency in its divider run, which starts
the ring, converter and dividers as the transistor run does and reads it after the divider's release.

The divider's first edge after its release moves by two ring periods with the ring's phase at the release.
At tt and 312.5 MHz the divider run at the fitted lock voltage put it 391 ps before the transistor run's,
which started 7 mV higher, and the step then moved the error by 39 ps instead of 100 ps. The divider is now
timed again at the settling run's lock voltage, and the transistor run's first error was -0.18 ps (loop
bench at tt).

The transistor run at ff and 312.5 MHz stopped with "timestep too small" on the reference node 21 ns in,
at a 4 ps step, in the whole sign-off run of d4f4eea, where a scratch run of the same deck with its
reference 0.1 ps later had gone through. A stopped transistor run is now taken again at 3 ps, as a stopped
settling run is at the next smaller step.

The settling run at ff and 312.5 MHz stopped 5.8 ns in at its 5 ps step and 88.9 ns in at 4 ps, each time at
an fb edge reaching the detector, and went through at 3 ps in 831 s of CPU (sign-off run of e619490). The
log names ref, but ref is only the first node the solver checks. With ngspice's debug output set, ref is NaN
in every retry down to a step of 6e-24 s. The transistor models are evaluated at the last iterate rather
than at a prediction, so once a 5 ps step across the detector's switching leaves NaN, no smaller step
recovers. The stop moved with the time grid (a 4.9 ps step ran through the first 12 ns, a 5.1 ps step
stopped at 2.7 ns), and it stayed with the ring's drive replaced by a pulse source, with a 40 ps fb edge,
with trap, without KLU, and with itl4 of 100, trtol of 1, gmin of 1e-10 or cshunt of 10 aF. Away from the
reference's breakpoints the step control never shortened the step, because chgtol (1e-14 C by default) is
some thirty times the charge a detector node swings. With chgtol at 1e-16 C the step shortens at every
detector edge, and the ff run goes through at 5 ps in 504 s of CPU, with a lock error of 0.84 ps and a drift
of 0.50 ps against 0.61 and 0.57 ps at 3 ps before (loop bench at ff). At ff and 250 MHz it goes through at
5 ps in 409 s, against 506 s at 4 ps before, with 1.03 and 1.25 ps against 2.31 and 1.17 ps. At tt the
settling run took 405 s against 395 s, and the lock error moved from 2.79 to 0.99 ps and the drift from 1.21
to 1.14 ps, because the detector's switching is resolved instead of being crossed in 5 ps steps. The
transistor run's figures at tt moved by less than 0.1%. The same deck at a 3 ps step gives 1.06 and 1.09 ps,
where the old 5 ps lock error was 1.7 ps off it (settling deck of e619490 at tt).

## Benches and scripts

The window bench stopped at ff with "Timestep too small" on the reference node at a 2 ps maximum step. A
1 ps step runs cleanly at every corner.

The preset bench stalled at ff on the preset-code edge with a 50 ps maximum step, and each change of driver
or integration fixed one corner and broke another. The bench now sets its codes statically and holds the
start voltage by an initial condition, so no code edge is simulated.

A divider bench run aborted with "timestep too small" at an unrounded stop time. Stop time and step are now
rounded.

The pump bench at ss failed in one CI run with "Unable to find definition of model pmos_lvt": its two
decks start together in one folder, each rewrote the simulator's start-up file, and one ngspice read it
half-written, without the model library. The file is now replaced in one step and left alone when it is
already right (``tests/test_spice.py``).

The first code pick failed at every gain with a bracketing error in the crossover search at tt. The ideal
pump code was divided by the unit current twice and came out about 10^6 too large. Dividing once gives code
17 at 3 GHz/V (``tests/test_codes.py``).

The oscillator bench at -40 C failed its operating point at tt with "timestep too small" at the bias node
xbias.m for bands 0, 1, 12 and 15, once div8 loaded div2 and sat in reset with its clock low. Its keeper
nodes are held only by off devices, which carry almost no current when cold. Loosened current and voltage
tolerances cured some bands and broke div8 on its own. A 1 Gohm resistor from every node to ground
(rshunt) solves all sixteen bands at -40 C and moves the frequency by under 0.04% (scratch runs, tt).

At ss and 85 C, band 0 at 0.25 V runs near 2.1 GHz and gave only two rising edges between 0.8 and 2 ns,
so the oscillator bench stopped. A band that slow is now read on its last three rising edges after 0.4 ns
(``tests/test_bench_vco.py``).

The benches together took about 326 core-minutes in the whole sign-off run, against about 150. Most
of the time went to two things. The closed loop takes about 7 s of CPU per simulated ns at its 4 ps step,
and every deck solved its operating point by gmin stepping from scratch (600 to 800 iterations, 1 to 5 s),
even where one deck repeats the same operating point for each code or noise output. The lock noise deck
of the model bench spent 4.6 s of each 5 s analysis this way. Those decks now take .nodeset lines from one
operating-point run of the same circuit (``bench/nodeset.py``). Each analysis then converges in 4
iterations, and the spectra agree to 2e-5 (model bench at tt). The runs that only waited were shortened
as well: the model bench's lock transient, the preset bench's hold runs, the window comparison and the
divider chain. The figures at tt moved by 0.25% or less, and the window's zero-charge offset by 0.13 ps.

A pump deck at an 8 ps maximum step stopped at ff and -40 C with "timestep too small" on ref and fb1 at
1.45 ns (scratch runs of the tracking-end decks). At 4 ps every deck runs at tt and ff, and the held
currents read as they do at 2 ps to 0.002%, so the pump bench now runs at 4 ps.

With its ring runs ended 3 periods after the last kick instead of 6, the model bench stopped at tt with
"singular matrix" at xvco.vref, which came during the gmin stepping of one of the eight clamped states.
Those states are taken from the last period of the unkicked run, so they had moved. The runs end 6
periods after the last kick again, and the clamp deck's operating point stays a weak spot for any
change of those states.

The loop bench still misses its budget of 8 CPU-minutes a run. At tt it takes 13.4 minutes at 312.5 MHz
and 15.2 minutes at 250 MHz (14.9 and 18.0 before). Its closed run alone is 687 and 790 s, because
the 31 judged cycles and the 4 ps gear step leave 101 and 126 ns at about 6.8 s of CPU a ns. The step stays
at 4 ps because a coarser one moves the ring's frequency. Every time point takes about 4.2 Newton
iterations, and a relative tolerance of 2e-3 with looser absolute tolerances saved only 9% of them, while
bypass saved none (scratch runs of the open core deck at tt). The model bench misses its 4 minutes as
well, at 5.3 minutes at tt, of which its kicked and unkicked ring runs (12 ns each at a 1 ps step) take
170 s.

The oscillator bench took 779 s of ngspice CPU at tt, against about 300 s that a whole sign-off run can
spend on it. About 40% went to operating points. With the ring's ports held by .ic, each run took about
1400 Newton iterations of gmin stepping before its first time point. The bench now solves one reference
deck (band 8 at 0.35 V) at each temperature, writes its first time point and starts every other
operating point from those node voltages (.nodeset). They converge in 4 to 10 iterations to the same
point (band 0 at -40 C reads 2.17404 GHz either way). Runs end at 1.6 ns instead of 2 ns, and the band
search leaves out the middle points that the window ends already decide. The bench then took 423 s at tt
(82 points instead of 88), with every frequency within 0.08% and every gain within 1.1% of the 2 ns
runs. It still misses 300 s. A run costs about 900 Newton iterations per simulated ns whatever the step,
and shorter runs or a 5 ps step would move a band's gain by up to 2.6% (both read from the 2 ns
waveforms and a trial run at tt), so the cut stops here.

The supply bench took 1210 s at tt, of which its two 105 ns ripple runs took 1080 s. Their window of ten
ripple periods stays, and so does their 4 ps step: against it, a 6 ps step moved single output edges by
up to 0.9 ps and the frequency by 0.5%, and 8 ps stopped with "Timestep too small" at en (scratch runs
of 16 ns at tt, 5.0 GHz). The search's ring runs now start running from the operating point, as the
ripple runs do, and end at 1.6 ns instead of 5 ns after en. The woken ring of the old search was still
drifting, so its ripple runs landed 0.7% below their targets, and they now land 0.2 to 0.35% below. The bench
then took 1040 s at tt with tie_pp_ps 3.15 ps against 3.27 ps before. The search's gain of band 10 now
reads 2.65 rather than 2.93 GHz/V, because 50 mV between two short runs amplifies a 0.1% frequency
difference about 30 times.

The supply row's ss miss (24.7 ps at 5.0 GHz, of which the ripple's share was 2.3 ps) came from the
run's 100 Mohm node shunts, which drained the filter so that vctrl moved by 2.9 mV over the run. The
ripple run at ss found no operating point under 10 Gohm, even from the point solved under 100 Mohm. It
now solves the operating point under the stronger settings in a one-point deck, weakens the shunts a
decade at a time from each point found, and starts the 10 Gohm run from the last one (.nodeset). At ss
both cases then ran under 10 Gohm: 6.75 ps at 4.0 GHz (ripple share 4.9 ps) and 6.49 ps at 5.0 GHz
(ripple share 4.6 ps, vctrl moving 1.0 mV), so the row is met at ss (supply bench, signoff sim at ss,
1096 s of CPU).

With the quieter ring, the loop bench stopped at tt in its first band-search run (band 10 at 0.35 V)
with "singular matrix: check node xd2s.yn". The warning came during dynamic gmin stepping, which then
completed and solved the operating point, and the run itself finished. The log check treated every
singular matrix outside a device's internal node as an error. It now lets one pass only inside a gmin or
source stepping that completes, and still fails it after the stepping, in a stepping that fails, or in a
log that ends inside the stepping (whole sign-off run, tt loop bench).

The whole sign-off run of 816fda5 still took 214 core-minutes. Every ngspice run of the benches spends about
90% of its CPU loading the BSIM-CMG devices, at about 4 Newton iterations for every time point, so a run
costs its simulated time over the maximum step, times its device count. KLU and trapezoidal integration each
changed the CPU of a 16 ns ripple deck at tt by under 5%. The supply bench's ripple runs now load div2 with div8's two
clock inverters (``bench/loads.py``), because they are all that div2 drives and the rest of div8 reaches the
ring only through the held rail. In a 16 ns ripple run at tt (5.0 GHz) every out and ck edge moved by
under 0.003 ps, and the run took 22% less CPU (96 s against 75 s, side by side). The bench then gave the
same TIE as before, 4.21 and 4.37 ps at tt and 5.53 and 5.65 ps at ss. The loop bench's closed run now
ends 100 ns after the step at 250 MHz as at 312.5 MHz (25 cycles instead of 31). Its lock error at tt
and 250 MHz reads 9.8 ps against 8.3 ps after 31 cycles. The ring's fault is aimed at the tail-noise row,
because a fault reruns its row at every corner and the jitter row reran the model bench (about 5
minutes a corner). The patch gives 1.5e-6 per root hertz there against 3e-8 (tail bench at each corner).
The model bench's kicked ring runs stay at a 1 ps step. At 2 ps the ring's share of the jitter read
4.01 ps against 2.00 ps at tt, and at 0.5 ps it read 2.00 ps again (rj 2.73 against 2.77 ps).
The whole sign-off run of 356eac6 then took 193 core-minutes, which still misses 150. Its six loop runs
took 85 of them (13 to 15 each), the supply bench 42 and the oscillator bench 21. Its fault run took 68 s
of wall time, against 365 s in the run of f062efb, which reran the model bench. The next whole run
(a2750e4), which adds the logic bench, its fault and the model bench's trim, took 207 core-minutes. Its
supply bench alone took 47 core-minutes against 42 for the same decks in the run of 356eac6, so two runs
of the same benches differ by several percent. The run of efcbcda, with the model bench's fitted cold
start and relock added, took 206 core-minutes, and that of 56ba5a7, the same benches, 203.

The standby bench first took the release step from vctrl's drift over its 5 us run, extended over the
refresh interval, which put vctrl at vdd at ss (+6.3 mV) and near ground at ff (-6.9 mV). vctrl does not
keep its early drift. It settles within about 50 us where the idle pump's source and sink leakages balance
(0.49 V at ss). The bench now holds for the whole interval (REFRESH_CYCLES at 250 MHz, 262 us) and reads the
step from that run: -1.20, +2.89 and -2.36 mV at tt, ss and ff.

With the two sets of operating-point helpers joined, nine-digit nodesets moved the supply bench's ring gain
in its sixth digit, because the start's precision moves the operating point within Newton's tolerance. The
supply and vco benches keep six digits, with which every figure and waveform of the supply bench is the same
as before the join.

The model bench's flag error first came out at a whole reference period. Each reference edge was paired with
its nearest fb edge, and after the divider stopped, its last fb edge was paired with later reference edges.
Every edge at which the flag is high is now judged against the nearest edge of the other kind, leaving out
fb edges after the last reference edge. The flag latency was counted one high while the flag was read only
at rising edges, since the logic drops it on the falling edge. The watcher now records the lock output's
own changes.

When the benches' decks moved from Python strings into plain deck files under `bench/decks/`, with the run's
values passed as .param, the standby bench's four figures moved in their fourth and fifth digits, the
oscillator bench's kvco_b13_hot from 3.0390 to 3.0389, the tail's current from 571.902 to 571.903 uA, and
the loop bench's figures at tt in their fourth to sixth digits (first_error_ps at 250 MHz from -0.4758 to
-0.5077). ngspice writes a braced value back as %.15e text and reads it up to one unit in the last place
away from the literal that the old deck held, and the standby fits and the loop's ring phase are that
sensitive. Moving a source line ahead of others changed the node order and moved a frequency in its sixth
digit too. Values that must keep every digit now go in as quoted parameters (`spice.written`), which ngspice
puts in as their text, the decks keep the old element order, and a deck marks with `* run lines` where a
run's computed lines go. With that, each converted bench at tt prints the same figures as the whole sign-off
run of 0c108b8, and the waveform files of the supply, start-up, standby and oscillator benches are the
same byte for byte.

A whole sign-off run of 640458d, run beside two other whole runs on the same 8 cores, lost every row of
the model bench: the bench stopped at its 20-minute limit in the middle of its jitter decks at each corner,
where it takes about 8 minutes on its own. Its limit is now 40 minutes, and runs beside the CI run go at
a lower priority.

The swing check on every reading of the oscillator bench raised that bench's CPU at tt from about 230 s to
618 s. Reading the three written vectors in Python costs about a second. The cost came from the runs'
length. Every run went to 2.4 ns instead of 1.6 ns, a band's first run went as long as the slowest band
below it needed (band 1 to 4.2 ns at tt), each stop came 1.5 cycles after the last edge it needed and was
rounded up to 0.1 ns, and band 0 ran a second time from its start at each temperature. That made 66924 time
points at tt, where runs of 1.6 ns take 35700. Each level now runs once in the deck's control section, which
pauses two 4 ps steps past the read window (`stop when time`) and, where the ports have not yet given three
cycles at each end after 0.8 ns, resumes up to the edge that completes them. A ring that loses its swing
loses a share of it each cycle, so three cycles at each end judge a fast band as closely as a slow one.
Before, the fewest rising edges after 0.8 ns that a reading was judged over were seven at tt and ss and
eight at ff, and most readings had eight to ten. Now every reading has seven, or more where the read window
alone holds more. The pauses come after the read window, so every read edge keeps its time points, and every
figure and tuning table at tt, ss and ff is the same to the last digit. The bench then takes 53944 time
points at tt, and 519 s of CPU against 614 s for the old bench run beside it (one deck at a time each).
The runs of 1.6 ns alone take 66% of the new bench's time points, so no cut that keeps every figure and the
check brings the bench near 200 s at tt.

## Jitter estimate

The model bench's noise deck of the detector, pump and filter found no operating point at ff and -40 C.
Each detector buffer was held at its threshold behind the previous one, so a chain of stages sat at its
threshold, and a 1 Tohm shunt let the pump's leakage pull the held filter to 34 mV. The stage after each
measured one is now held low and the filter is held through an inductor, and the deck solves at tt and ff
(model bench, signoff sim at each corner). An inductor in the transient of the same blocks stopped ngspice
at its first step at ff, so the transient keeps the shunt, which the detector's pulse widths do not feel.

The deck that holds the ring's outputs at states of the cycle found no operating point at ff with the ring
of the filtered fixed tail, because the enabled converter between the held outputs sat at its threshold.
The converter is now held off in that deck and in the balanced-point noise deck, where its input pair still
loads the ring (model bench, ff, rerun after the fix).

After the blocks were joined, the ring deck of the model bench's band search found no operating point at
ff for band 6 at 0.35 V ("Transient op failed"), where the same deck had solved before. Shunts of 10 Gohm
on every node let it converge, and the row reads 7.2 ps at ff (model bench at ff).

## Supply ripple

The supply bench with the ring of the first loop gave 20.0 ps of TIE at ss and 4.0 GHz and 41.8 ps at ff
and 4.0 GHz, against 10 ps, where tt gave 1.5 ps. Nearly all of it comes at the ripple's frequency, a
supply sensitivity of 2.4 GHz/V at ss (frequency rising with vdd) and 5.1 to 6.1 GHz/V at ff (falling),
against 0.1 GHz/V at tt. That ring mirrors its tail current through plain devices whose drains follow
vdd. It also cannot reach 5.0 GHz at ss inside the tracking range (band 15 would need 0.82 V), so that
case is not run. The ring of plan revision 3, with stacked mirrors and long tails, is the fix.

With the ring of revision 3 the tt run gave 78.0 ps, of which the ripple's share is only 1.9 ps
(0.24 to 0.30 GHz/V), and the ss run gave 30.4 ps with a ripple share of 4.6 ps (0.58 to 0.67 GHz/V). The rest is a drift of the ring's frequency by -0.45% over the 100 ns after en,
which the straight line of the TIE cannot take up. Two 30 ns scratch runs at tt without ripple, one with
wake low and one with wake high for 20 ns, drifted alike. In both the swing reference vref fell by 0.9 mV
and vbp rose by 0.4 mV from 2 to 28 ns, while the filtered tail line, the V-to-I nodes, ivco and vctrl
stayed within 0.1 mV. Rsw with Csw (30 kohm and 2 pF, 60 ns at tt) settles after en and the wake switch
does not reach it. The row stays open until that node settles within a few ns of en, or the bench waits
five of its time constants, which would take about four times the CPU.

The operating point of the bench's full deck (bias, idle pump, filter, ring, converter, dividers and
buffer) failed at ff and -40 C, through gmin and source stepping alike. Shunts of 10 Gohm on every node
(rshunt) let it converge, as in the other benches, and move vctrl by under a microvolt in the 105 ns run.

The drift after en is avoided by starting the ripple run with the ring running from its operating point,
its ports set unbalanced, as the loop and oscillator benches do. tt then gives 3.3 ps (ripple share
1.7 ps) and ff 9.8 ps (ripple share 5.4 ps). With the ring enabled in the operating point, the ss deck at
4.0 GHz found no operating point through gmin and source stepping. More iterations (itl1=1000) and finer
gmin steps (gminsteps=50) let it converge.
Tried in turn on a failed operating point only, these settings give 3.3 ps at tt and 9.8 ps at ff, but at
ss and 5.0 GHz only the 100 Mohm shunts converge, and that run gives 25.1 ps with a ripple share of 2.2 ps.
The rest is a drift of the frequency over the run, so the row stays open at ss (supply bench, signoff sim
at each corner).

The whole CI run would have stayed near 200 core-minutes with the loop's two runs, against 180. The ripple
runs take most of the supply bench, so their window was cut from ten ripple periods to five. The worst TIE
moved from 4.37, 5.65 and 7.35 ps to 4.32, 5.74 and 7.39 ps at tt, ss and ff (signoff sim supply at each
corner), within 1.6% and both ways, since the loop's shunts move vctrl by under 0.1 mV over either window.

## Control logic

The sequencer test (tests/test_logic_sequence.py) saw the watchdog flag a lost reference during the band
search when the band table put fb at 0.64 of the reference. The fb domain sampled a toggle of the reference,
and two reference edges between fb edges read as none. A 3-bit Gray count of reference edges reads as quiet
only for a multiple of eight, and tests/test_logic_watchdog.py now shows no false alarm from 0.3 to 2.5
times the reference.

In the reference-stop case of the same test the sequencer never left its recovery state, because it
entered that state again on every cycle while the synchronised flag was still high. Recovery is now entered
only from the states that arm the watchdog, and the loop relocks 70 reference cycles after the reference
returns.

A standby refresh turned oen on for one reference cycle at lock, because the refresh passed through the
locked state, which ends the output's hold-off. A refresh now returns to standby on the lock flag, and oen
stays low through both refreshes of the standby case.

The trim took the resistor code nearest nominal whose pump code fitted, so at 312.5 MHz and a count
difference of 110 it chose resistor code 1 and pump code 10, 5.06% above 10 MHz against the 5% that the
code step is given (model). A nearer pair was there (resistor code 0, pump code 11, -3.27%). The generated
table now gives, for every count difference and reference code, the pair whose bandwidth lies nearest
10 MHz, and bench/codes.py picks the benches' codes by the same rule. The worst error is 4.62% at
250 MHz and 4.46% at 312.5 MHz, and 5.04% at reference code 1, where only one pair reaches the top count
(tests/test_logic_trim.py, a sweep of every count difference at codes 0 and 7).

After two bad comparisons the lock flag came back up for half a cycle, because the early drop let go at the
next good comparison before the synchronised flag had fallen. The early drop now also clears the
synchronised flag and the good count on the next rising edge (tests/test_logic_lock.py).

With inwin read only through the two-flop synchroniser, the flag fell 3 comparisons after the first bad
one, at the limit. The drop now reads inwin directly on the falling reference edge. In lock each comparison
ends within about 100 ps of the rising edge, half a period away, so the read cannot catch it moving. The flag
now falls after 2 comparisons.

Icarus 13 stopped on the wait tables with a variable index into a packed two-dimensional localparam. The
tables are flat vectors read with indexed part-selects.

The edge model lost an fb edge that fell exactly at the end of an interval, so fb came one period late
(tests/test_edge.py, supply step). The crossing search took only crossings strictly inside the interval.
It now accepts a crossing at the end and moves the event time only for an earlier crossing.

The long standby case of the logic bench took 43 of the bench's 76 s, because each of its 131,000 reference
cycles went through Python and the model. While the ring is off, the reference now runs on the simulator's
own clock and the model skips those cycles in one step, with the same C1 voltage and refresh count (54 s to
8 s for that case).

The committed reset logs named the folder they were made in, because Icarus prints each source as it was
compiled. The logic bench compiles with relative names and strips the root and run folder from every log it
keeps.

## Start-up

From a discharged state with the wake switches closed, the window middle's line took 6.1 us at tt to come
within 1 mV (35 kohm with Cmid and Cmf, 30 pF) and the swing reference's about 7 us (30 kohm with Csw
and Csf). A wake that long would take the cold start past 20 us at 250 MHz. The window middle's mirror now
runs at 40 uA into 8.75 kohm, the same 0.35 V at a quarter of the time constant, and a wake-only copy of
the swing reference at six times the current into a sixth of Rsw joins vref through a transmission gate
while wake is high. The start-up bench then gives 3.24, 5.08 and 2.11 us for the slowest line (vrf) at tt,
ss and ff, and 2.28, 3.36 and 1.44 us for C1 (signoff sim startup at each corner).

A wake-only copy of the window middle's line was tried first, at six times the current into a sixth of
Rmid. Against a 1-sigma delvtrand of 15 mV/sqrt(nfin), the copy's offset from Npm left a step of about
21 mV on vmf at the wake's end, which relaxes through Rmf and Cmf over 8 us, during the band search and the
gain counts (operating-point estimate at tt). That copy was taken out for the fourfold current. The swing
reference's copy leaves about 2.4 mV on vref by the same estimate.

A copy switched in its drain shifted the copy's drain and left vmid 1.3 mV low. The copies are switched at
a gate. lvt transmission gates leaked enough at 85 C to move vmid by -0.34 mV and vref by +0.45 mV, and a
PMOS beside Nwr leaked onto vrf. The gates are rvt, and vrf still lags vref by up to 1 us, because Nwr is an
NMOS that is nearly off with vref near vdd.

At ss the swing reference never came within 1 mV of the operating point with en high and wake low. There,
the fixed tails' line sits below its diode by the leakage through Rfix (0.2 to 0.29 mV), which the wake's
short removes, and vref repeats that drop about five times (0.7 to 1.1 mV). It relaxes through Rfix and
Cfix with a 64 us time constant, long after the calibration, so the bench times each line to the level
that the wake holds it at and prints the operating point's distance from it.

Neither operating point of the wake deck converged without 10 Gohm shunts, which bias vref by about 0.6 mV
at tt. The bench keeps the shunts for the operating point only and runs the wake from 0 V without them.

## Crossings

Each block's shortest bench was run at four crossings of process, supply, temperature and passives
(`make crossings`, doc/crossings.md). At ff devices with resistors and capacitors 20% high (0.735 V, -40 C),
the converter gave no clock edge after the first: its first pair's nodes sat at 0.19 to 0.27 V, because the
pair's tail current is a device's while its 4 kohm loads scale with the resistors, so the load drop grows.
At ss devices with resistors and capacitors 20% low (0.665 V, 85 C), the ring's swing died away within 4 ns,
most likely because the stage gain falls with 0.8 times the 1130 ohm loads. Neither block is mended yet, and
the vco bench then read the decay of its own start-up kick as a frequency, since it does not check that the
swing holds to the end of its run. The vco bench's operating point at ff, 0.665 V and -40 C converged only
with a 10 Gohm shunt in place of its 100 Gohm, and the duty and pump benches' ring decks did not converge at
ss and -40 C. These crossings were run on the ring before its swing reference was enlarged.

On the present ring, the pump bench's ring deck at ss and -40 C (band 10 at 0.35 V) found no operating point
from the default guess. Gmin stepping, source stepping and the transient operating point all failed, with
ngspice pointing at vctrl. In scratch runs of the same deck band 9 failed too, while bands 8 and 11 solved.
The oscillator bench's reference deck (band 8, converter off, dividers in reset) solves at the same
conditions. A pump ring deck whose operating point fails is now run again with the reference deck's node
voltages as its nodeset, from which it solves. Runs that solve alone are not touched. The duty bench's ring
decks solved alone at ss and -40 C on this ring (the duty bench and scratch runs of bands 8, 9, 10 and 12).
Its deck at ff, 0.735 V and -40 C with resistors and capacitors 1.2 (band 8 at 0.35 V) found no operating
point even when started from the solved point of the same ring, div2 and buffer with the converter off, so
it is left with the converter's failure at that crossing.

The oscillator bench's reference at ff, 0.665 V and -40 C failed the same way on the ring before its swing
reference was enlarged, and solves alone on the present ring. A reference that fails at one temperature is
now started from the other temperature's point. A scratch deck of the earlier ring at that crossing then
solved at -40 C from the 85 C point.

With the converter's new tails and the 240-fin ring pairs, seed 5 of the duty bench at ss, 0.665 V, -40 C with
resistors and capacitors 1.2 found no operating point with the ring's ports held at vdd - 0.16 V (gmin and
source stepping and the transient operating point all failed, ngspice pointing at vctrl). The same seed
solves with the ports started at vdd - 0.20 V, and the duty is read after 1.2 ns, well after the start has
died out. A duty deck whose operating point fails is now run again at vdd - 0.20 V and then vdd - 0.12 V, as
the sustain bench does, and the duty at slow_cold is then 53.33% at its worst seed (crossings table).

The vco bench at fast_passives_high and fast_resistors_high still gives no hold figure. It simulates 85 C
as well as the crossing's -40 C, and at ff, 0.735 V and 85 C with the resistors at 1.2 the ring tunes only
about 1.5% over the window in every band (band 10 from 4.138 to 4.198 GHz between 0.25 and 0.45 V), while
at -40 C band 11 still tunes from 3.82 to 4.19 GHz. No pump code then serves the trim, and bands 11 and 14
fall with vctrl near 0.15 V. The cause is under "Ring tuning at ff, 85 C and resistors 1.2", and the case
is listed in signoff/pending.

## Logic flow

The first constraints gave every path from the fb domain to ref_clk one fb period, output ports included,
and the host bus an output delay of 40% of the reference period. After the clock tree, at the slow corner,
the watchdog's path to reg_rdata[0] missed by 32 ps and the lock flag's, launched on the falling reference
edge, by 108 ps, because the output delay took most of both budgets. The bus output delay is now 30% of the
period, and the watchdog's paths to pen, hold, lock and reg_rdata[0] get one fb period beyond their output
delay.

One flow run took 1899 s of CPU, 1410 s of it in detailed routing, whose violations went 751, 100, 73 and
0 over its iterations while global routing used under 10% of the tracks. The sign-off runs the flow twice
(the bench and its planted fault). A larger, sparser core (35% to 20% utilization) did not help, because
pin access across rows of abutting cells still took about 4 minutes and the router had more regions to
work through. Padding each cell by two sites in global placement and one in detailed placement cut pin
access from about 255 s to 50 s, and the flow now takes 1565 s. The router's first two iterations, about
15 minutes of CPU with 750 to 770 violations at the first, are not cut yet.

Each of the router's first two passes reroutes every net and took about 350 s of CPU. The time is spread
over every routing region, in setting up its grid and fixed shapes and in the maze search, so it hardly
depends on the core's size. A denser core (45% utilization, density 0.60) routed no faster and left 932
violations after the first pass instead of 765. Thinning the power grid's M1 to M2 vias from one cut every
36 nm along each rail to one every 0.54 um, or routing the clock from M2, did not speed up the first pass
either. Most of its violations were end-of-line ones on M2, through which every pin on M1 is reached, and
DFFASRHQNx1 (361 of the 3142 cells) blocks six of the seven M2 tracks over itself. Global routing now keeps
90% of M2 and 60% of M3 free and routes up to M5 only. The first pass then leaves 586 violations, detailed
routing takes 779 s of CPU instead of 1033 s, and one flow run takes 1057 s of CPU and 836 s wall instead
of 1338 s and 866 s (NUM_CORES=2 in both, the new run under a heavier machine load). Cells padded by three and
two sites left 508 violations after the first pass, but detailed routing then took 838 s of CPU and the
flow 1144 s, so the padding stays at two and one.

## Ring gain at resistors 0.8, first attempt

At ss devices, 0.665 V and 85 C with the resistors at 0.8, the ring's swing dies away within 12 ns at 0.45 V
in bands 8 and 15 (capacitors 0.8) and at 0.35 V in bands 8 and 10 (capacitors 1.2). At the balance point
(band 8, 0.45 V) each stage carries 354 uA a side, the pair's gm is 5.30 mS and the loads give 2.33 mS, so a
stage's gain is 2.27, against 2.56 with the resistors at 1.0, because the load conductance grows with the
current while gm grows more slowly. Widening the input pairs from 160 to 320 fins (the replica's pair with
them) and trimming the fixed load from 54 to 50 fF raised the gain to 2.92 and kept the swing at 0.74 and
0.70 of tt's at slow_passives_low and slow_resistors_low in scratch decks, over bands 0, 4, 8, 10, 12 and 15
at 0.20, 0.35 and 0.50 V. A whole sign-off run of that ring (bad959d) then missed the duty row at ff with
44.90% against 45 to 55% at its worst seed, and moved band_drift at ff from 0.75 to 0.85 band and
hold_bw_low at tt from 7.84 to 7.34 MHz, so the change was not taken and the ring is still open.

## Converter tails at fast passives high

The converter gave no clock edge after its first at ff devices, 0.735 V and -40 C with the resistors and
capacitors at 1.2, and the divider, duty and pump benches stopped there. Both tails took their gate from en,
so their current followed the devices while the first pair's 4 kohm loads followed the resistors, and the
load drop took the second pair's headroom. The bias now has a fourth 10 uA output (id2s), which the
converter mirrors into both tails, and en only switches the mirror. The first pair's drop is then an I·R
product of resistors of one kind.

The first mirror, with a 4-fin tail diode and 4 kohm loads, centred the duty near 47.8% at tt, and one
mismatch seed left both first-pair nodes at 0.21 V with no edge at all, because the mirror's offsets moved
the first tail by -20% to +20% over 20 seeds. The loads are now 3.2 kohm (0.32 V at balance), the mirror
devices are 4 to 8 times wider (64 fins in the tails' diode), and the second tail is a 96-fin copy that
carries about 95 uA in triode at balance and 120 uA once the pair switches. The first restoring inverter was
widened from 5/4 to 13/12 fins to move the duty down by about 0.4% at ss, where seed 17 stood at 53.9%.

## Ring gain at resistors 0.8, second attempt

The same stop was run again in scratch decks of the ring with its bias, converter and the core's loads,
started 10 mV off balance and run for 12 ns, with the differential swing read over the last nanosecond. At
slow_passives_low the swing fell to 0.1 to 2 mV at 0.45 and 0.50 V in bands 8 and 15, and at
slow_resistors_low to 0.0 to 1.4 mV at 0.35 and 0.50 V in bands 8 and 10, against 300 to 314 mV at tt. The
cause is the one above: every tail carries 1.25 times its current, the loads' conductance follows it, and
the pair's gm follows it more slowly.

Input pairs of 200, 240 and 280 fins (the replica's pair at twice a stage) gave 0.36, 0.58 and 0.68 of the
untouched ring's tt swing at slow_resistors_low, band 10, 0.50 V. A cross-coupled PMOS pair on each stage's outputs, which adds
negative conductance without loading the stage before, was also tried: 24 fins a side left the ring
stopping at that point, and 80 fins gave 0.48 of tt's swing while it slowed band 10 at tt by 12%, so it was
not kept. The pairs now have 240 fins and the replica's pair 480, and the fixed load stays at 54 fF.
At the balance point of slow_passives_low (band 8, 0.45 V) the pair's gm is 6.26 mS against 2.36 mS of
load, a gain of 2.65 (operating point).
Over bands 0, 6, 8, 10 and 15 at 0.20, 0.35, 0.45 and 0.50 V the lowest swing against tt's is 0.64 at
slow_passives_low and 0.57 at slow_resistors_low (both band 10, 0.50 V), and 0.86 at fast_hot_low and
1.00 at slow_cold over bands 0, 8 and 15 at 0.20 and 0.50 V. At tt the swing and the output common mode
move by under 1.5% and 1 mV, and Kvco rises by 0 to 4% (vco bench). At fast_passives_high and
fast_resistors_high only band 0 at 0.20 V found its operating point in these decks (1.11 and 1.08 of tt's),
and the untouched ring's decks failed in the same way at 0.50 V, so those two crossings are still open.

The duty bench at ff then gave 44.87% at its worst seed (seed 20). That is not a change of the converter's
balance: band 4 at 0.35 V now runs at 5.003 GHz instead of 4.986 GHz, so the bench serves 5.0 GHz from band 3
at 0.446 V instead of band 4 at 0.354 V. Seed 20 gives 45.42% with this ring at band 4, 0.354 V, and the
untouched ring gives 44.94% at band 3, 0.446 V (scratch runs of the bench's own seed-20 deck). The duty row at
ff therefore depends on which band serves 5.0 GHz, and the converter's own offsets set most of the error
(seed 20 with offsets on the converter and buffer alone gives 47.53%, with the ring's alone 49.98%).

Against the whole sign-off run of ece1cbb, the benches on this ring (signoff sim, one corner each) give:
range 2.283 to 7.297 GHz at tt (2.254 to 7.464 before), 1.559 to 5.506 GHz at ss (5.581 at the top before)
and 3.457 to 9.986 GHz at ff; band_drift 0.680, 0.701 and 0.787 band at tt, ss and ff (0.591, 0.595 and
0.752); hold_bw_low 7.692, 7.712 and 7.187 MHz (7.839, 7.415 and 7.505), so the row now misses at ff instead
of ss; hold_bw_high 13.02, 12.61 and 14.38 MHz (12.78, 12.70 and 14.2); duty 52.70% at tt (52.69%);
divider_margin 2.203 and 2.039 at tt and ff (2.148 and 1.984); tail_noise 2.529e-8 at tt (2.527e-8);
supply_tie 5.365 ps at tt (5.001 ps); and from the model bench at tt, jitter 2.42 ps (2.52 ps, an estimate
from .noise and the ring's ISF), bandwidth 9.63 MHz (9.55) and phase margin 68.5 deg (68.2). The wider pairs add device capacitance to every stage, and the drift
and hold rows moved with them as they did with 320 fins. Which part of that capacitance drifts was not
measured. The ring is sustained at both slow crossings, but the temperature rows are not mended by
it, and hold_bw_low at ff is a new miss.

## Ring tuning at ff, 85 C and resistors 1.2

Scratch decks of the ring with its bias and converter (band 10, 0.25 and 0.45 V) reproduce the flat tuning
at ff devices, 0.735 V, 85 C and resistors and capacitors 1.2: 4.139 to 4.181 GHz, while the differential swing grows from 0.21 to
0.27 V. The supply does not set it, since 0.665 and 0.70 V give the same 1 to 2%. Each of the resistors at
1.0 (6.3%), tt devices (8%) and 25 C (4%) brings the tuning back.

The converter is not the cause. At that point each tail's tuning part still rises from 15 to 128 uA between
0.15 and 0.50 V (.op), and the replica holds rep within 2 mV of vref. Nv2 leaves saturation below 0.25 V,
which only slows the rise there. The loads are the cause. In the replica at its 0.3 V drop, Rprep takes a
share that follows 1/R as the tails' current does, while the diode half's current is a device's and is
largest with ff devices at 85 C. At 0.20 V the diode half took 404 of the 455 uA that Rprep leaves, and the
amplifier raised vbp until the biased half carried 51 uA. Each stage's load was then the diode half and
Rpan, whose conductance does not follow the tail current, so the tuning current moved the swing and not the
delay. A stage's load conductance at balance even falls from 1.81 to 1.71 mS between 0.15 and 0.45 V, as
the diode half's share shrinks, which is why bands 11 and 14 fall near 0.15 V. At 0.25 V a stage's diode half
carries 48 uA at balance at 85 C and 4 uA at -40 C.

Narrower loads were tried. 44, 40 and 36 fins (twice that in the replica) leave the biased half 80, 110 and
140 uA at that point, and 40 and 36 fins tune band 10 at 85 C by 6.2% and 8.8% in the scratch decks. With
36 fins the vco bench gives every figure at both crossings. At fast_passives_high band 10 at 85 C then runs
from 3.783 to 4.108 GHz over the window, against 3.586 to 4.131 GHz at -40 C, and at fast_resistors_high
the range, band_overlap (0.219 band) and hold_vctrl rows are met. The hot gain is still only 0.59 to 0.64 of
the cold one at the hold points there, against about 0.7 at the ff corner, so hold_bw_low (2.47 and
5.96 MHz), hold_bw_high (17.19 and 16.49 MHz) and band_drift (0.86 and 0.60 band) miss at the two crossings,
and at fast_passives_high band_overlap is 0.094 band at 85 C and hold_vctrl_low 0.196 V. The corners lose
more. Against the whole CI run of e619490, band_drift goes from 0.70 to 0.91 band at tt and from 0.67 to
0.89 at ss, hold_vctrl_high at tt from 0.433 to 0.511 V (at most 0.5), and hold_bw_low from 7.59 to
6.79 MHz at tt and from 7.51 to 7.38 MHz at ss, while hold_bw_high at ss goes from 12.32 to 13.00 MHz
(signoff sim vco at tt and ss, ff not run). Four binding rows that the corners met would then miss, so the
change was not taken. The vco bench's reference at ff, 0.735 V and -40 C with the resistors at 1.2 also
found no operating point with 36 fins, from the default guess or from 85 C's, and solved with 10 Gohm shunts.

## Supply ripple at slow_passives_low

The supply bench gave 11.86 ps at ss devices, 0.665 V and 85 C with the resistors and capacitors at 0.8
(5.0 GHz, band 4, 1.75 GHz/V at -11 degrees against the ripple), and 10.35 ps at fast_resistors_high
(4.0 GHz, band 7), against 10 ps (signoff sim supply at each passives crossing, Cbp of 1 pF). The corner
runs never met this point, because the bench ran at tt, ss and ff alone and the crossing set had no supply
row.

The cause is the replica loop. With the ripple at 25 MHz, where the loop follows it fully, the ring moves
by 1.96 GHz/V at slow_passives_low against 0.67 at tt. Taking the ripple off one group at a time in scratch
reruns of the bench's own ripple deck, the stage loads give +11.1 GHz/V and the replica with its swing
reference -10.1, the gates held at vdd (Nri, Nsw0 and the enable stand-ins) 0.65 and the mirrors and
tuning path 0.47. At
100 MHz Cbp holds vbp to vdd and the loads see no change, but 0.8 pF left the loop still acting there.
Cbp of 0.8, 1.2, 1.6, 2.4 and 4 pF at that point gave 11.9, 10.0, 8.3, 5.5 and 3.0 ps, and 0.4 pF 13.9 ps.

A larger Cbp slows the ring's response to vctrl, which the loop model does not include. With vctrl driven
by a 2 mV, 10 MHz sine, the ring's gain lags by 3.2 and 5.4 degrees at tt and ss with 1 pF, 5.8 and 9.8
with 2 pF and 10.7 and 16.8 with 4 pF (scratch decks, 5.0 GHz). Cbp is now 2 pF, and the supply bench
gives 8.56 ps at slow_passives_low, 9.89 ps at fast_resistors_high and 3.42 to 7.84 ps at the other four
crossings (make crossings). Filtering the gates of Nri and Nsw0 through 20 kohm and 0.5 pF took
slow_passives_low to 6.2 ps with 2 pF in the scratch reruns, but raised tt, ss and fast_resistors_high by
up to 0.3 ps, so it was not taken.

What is left at fast_resistors_high comes through the V-to-I's mirrors from vdd, whose p1 node follows the
supply and couples into vctrl through Nv1. With those mirrors on a clean rail the same point reads 6.8 ps
and vctrl's ripple falls from 3.15 to 1.78 mV peak to peak (scratch rerun).

In the whole CI run of 2097256 the supply row reads 4.62, 6.11 and 6.92 ps at tt, ss and ff (6.47, 7.04 and
7.60 in the run of 8a94fa6) and cross_supply_passives_low 8.56 ps. model_agreement rises from 8.95, 6.78
and 7.95% to 11.46, 11.66 and 12.03%, since the edge model has no lag between vctrl and the ring's
frequency. lock_flag_truth at ss moves from 14.68 to 23.08 ps, in the model's cold start at 312.5 MHz, and
ring_start at ff falls from 0.82 to 0.53 ns. Every other row moves by under 2% or keeps its status.
