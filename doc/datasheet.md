# saker-clock datasheet

saker-clock multiplies a 250 to 312.5 MHz reference by 16 into a 4.0 to 5.0 GHz CMOS clock for the fabric
of a network switch ASIC. It is a charge-pump PLL with a three-stage differential ring, designed on the
ASAP7 FinFET models at 0.7 V ± 5% from -40 to 85 C. The loop bandwidth is trimmed to 10 MHz: after the band
search the ring's gain is measured, and the pump current and the filter resistor are set together from it.

This is a pre-layout design. Every figure below says whether it comes from the schematic (transistor
simulation of `spice/` with estimated wire loads) or from the model (`model/`), and names the run that made
it. Figures from `signoff` runs are for the corner named, at the reference frequency named. A figure that
is not measured yet is marked so, with the reason.

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 0.665 to 0.735 V, 0.7 V typical |
| temperature | -40 to 85 C |
| reference | 250 to 312.5 MHz, from a 50 ohm source with 40 ps edges |
| divide ratio | 16 |
| output | 4.0 to 5.0 GHz into 20 fF |
| sign-off corners | tt (0.70 V, 25 C), ss (0.665 V, 85 C, R and C +20%), ff (0.735 V, -40 C, R and C -20%) |

## Core pins

`spice/pll_core.sp` joins the analog blocks. The control logic, which is not built yet, drives the codes
and enables.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 0.7 V and ground |
| ref | input | reference clock, into the detector's two-inverter buffer |
| en | input | ring and converter enable, active high |
| pen | input | detector and pump enable, active high; the pump is idle and inwin low while pen is low |
| oen | input | output buffer enable; clk_out is held low while oen is low |
| pd | input | bias power-down, active high; the bias stays on in standby |
| b3..b0 | input | band code; the frequency rises with the code |
| ic4..ic0 | input | pump code, code × 2 uA up and down, codes 1 to 31 |
| rs1, rs0 | input | filter resistor code: 0.83, 1.0, 1.2 or 1.44 × 10 kohm |
| hold | input | isolates C1 in standby |
| pre1, pre0 | input | preset tap: none, window's lower quarter, middle, upper quarter |
| rstn | input | divider reset, active low; release it on a reference edge |
| vctrl | analog | filter node, for test |
| clk_out | output | 4.0 to 5.0 GHz CMOS clock |
| fb | output | divided clock, to the logic's lock counter |
| inwin | output | high when the last comparison's up and dn starting edges were within the window |

The divider's first fb edge comes 15 rising ring edges after rstn rises, at every corner.

## Performance

Every figure in this table comes from the CI sign-off run (`signoff run signoff/pll.toml`) on the schematic.
The reference is 312.5 MHz, so the output is 5.0 GHz, unless the row names 250 MHz.

| parameter | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency of any band, window low end (GHz) | at most 4.0 | 2.75 | 2.16 | 3.76 | vco |
| highest frequency of any band, window high end (GHz) | at least 5.0 | 6.63 | 5.41 | 8.78 | vco |
| least overlap of adjacent bands (band) | at least 0.2 | 0.48 | 0.30 | 0.67 | vco |
| pump up/down mismatch, window ends, codes 1, 17, 31 (%) | at most 10 | 3.34 | 4.91 | 3.00 | pump |
| converter and dividers' top input over the ring's top (x) | at least 1.1 | 4.45 | 3.95 | 4.50 | divider |
| phase error, last ten cycles after a 180 ps step (ps) | at most 50 | 3.0 | 18.1 | aborted | loop |
| same at 250 MHz, 4.0 GHz out (ps) | at most 50 | 8.4 | 3.0 | aborted | loop |
| supply power in lock into 20 fF (mW) | at most 13 at tt | 1.69 | 1.28 | aborted | loop |
| detector window, either direction (ps) | under 50 | 33.5 | 43.7 | 25.7 | window |
| bias start-up from a 100 ns supply ramp (ns) | at most 204 | 77.5 | 81.6 | 74.5 | startup |
| ring start-up from en (ns) | at most 51 | 2.18 | 2.23 | 2.03 | startup |
| preset settling within 2 mV, hold set (ns) | at most 51 | 45.0 | 63.2 | 30.3 | preset |

Not measured yet, and listed in `signoff/pending`: bandwidth and phase margin after trim, random jitter,
relock and cold-start times and the lock flag's truth (all from the model, which is not built), the supply
TIE, the reference spur, the duty cycle over mismatch seeds, and the static phase error over seeds. The
preset settling misses its 51 ns at ss. The power at ss is given for reference, since the specification
binds it at tt only. At ff, ngspice aborts the closed loop with "timestep too small" under both trap and
gear integration at a 2 ps step, so the ff loop figures are missing and the row is listed.

## Loop design

The nominal loop has Kvco of 3 GHz/V, R of 10 kohm, C1 of 12.7 pF and C2 of 0.18 pF plus 0.02 pF of ring
input. The trim takes the resistor code nearest nominal that puts the pump code between 10 and 31, and the pump
code whose exact unity-gain frequency lies nearest 10 MHz. The phase margin includes a sampling delay of
half a reference period and 100 ps of block delay.

The loop bench picks its codes as the trim would: it searches the band at the middle preset, measures the
gain between the quarter presets, and takes the codes from `bench/codes.py`. It then measures the core's own
frequency with the loop open, corrects the preset, and closes the loop with the reference 180 ps ahead of the
divider. The columns fc and phase margin come from the linear model with the chosen codes. The other figures
come from the schematic in the CI sign-off run. At ff both runs abort in ngspice (see `failures.md`). The
run time is the closed loop alone on one core of an 8-core machine that runs eight such benches at once.

| corner, reference | band | Kvco (GHz/V) | R code | pump code | fc (MHz) | phase margin (deg) | lock error (ps) | power (mW) | run time (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 312.5 MHz | 12 | +2.97 | 1 | 17 | 9.90 | 69.7 | 3.0 | 1.69 | 1054 |
| ss, 312.5 MHz | 15 | +2.41 | 1 | 21 | 9.90 | 69.7 | 18.1 | 1.28 | 1097 |
| tt, 250 MHz | 7 | +2.64 | 1 | 19 | 9.83 | 68.4 | 8.4 | 1.70 | 1309 |
| ss, 250 MHz | 11 | +2.08 | 1 | 25 | 10.17 | 68.1 | 3.0 | 1.31 | 1280 |
| ff, 312.5 MHz | 6 | +4.55 | 1 | 11 | 9.80 | 69.8 | aborted | aborted | |
| ff, 250 MHz | 0 | +3.75 | 1 | 14 | 10.28 | 68.0 | aborted | aborted | |

The lock transient at tt is plotted in `plots/lock_transient_tt.png`, from the loop bench's run at tt.

In the behavioural loop (`bench/behav/run.py`, bench models only, 312.5 MHz, Kvco 3 GHz/V, pump code 17), a
150 ps phase step settles under 10 ps in 125 ns with 9% overshoot. The linear model gives 122 ns and
9.5%, a closed-loop -3 dB bandwidth of 14.4 MHz and 0.84 dB of peaking.

## Blocks

| block | devices | what it does | figures (schematic) |
|---|---|---|---|
| bias | 20 MOS, 1 R | threshold-difference reference, 10 uA sunk at icp, ivco and ipre, with start-up and power-down | starts from a 100 ns supply ramp in 77.5 / 81.6 / 74.5 ns and from pd in 0.15 / 0.19 / 0.09 ns at tt / ss / ff (startup bench) |
| pfd | 114 MOS | reference buffer, 9-NAND tri-state detector with a delayed reset, inwin from the starting edges of up and dn | window 33.5 / 43.7 / 25.7 ps, zero-charge point 4.0 / 4.9 / 8.4 ps (window bench) |
| cp | 99 MOS | source-switched pump, code × 2 uA up and down, one switch a weight | mismatch 3.3 / 4.9 / 3.0 % over the window at codes 1, 17 and 31, unit current 1.98 / 1.63 / 2.48 uA (pump bench) |
| lpf | 51 MOS, 7 R | R string with a transmission-gate code tree, C1 with a hold T-switch and follower, preset ladder and T-switch | preset settles within 2 mV in 45 / 63 / 30 ns with hold set and 3.1 / 4.6 / 2.0 us with hold clear (preset bench; the ss hold-clear figure is fitted on the tail) |
| vco | 61 MOS, 26 R | three symmetric-load stages at 560 uA, quarter-scale replica and swing amplifier, slvt V-to-I on vctrl, 4-bit band capacitors | see the tuning table |
| d2s | 15 MOS, 2 R | resistor-loaded 32-fin pair, mirror-loaded 16-fin pair, three inverters | follows, with the dividers, 29.0 / 21.1 / 38.9 GHz (divider bench) |
| div2 | 14 MOS | TSPC toggle with reset | see d2s |
| div8 | 82 MOS | 3-bit synchronous counter of static flip-flops, out is the inverted top bit | see d2s |
| outbuf | 10 MOS | NAND with oen and a tapered inverter chain into 20 fF | |

The ring's tuning at tt is plotted in `plots/vco_tuning_tt.png`, from the vco bench's table.

| ring (vco bench) | tt | ss | ff |
|---|---|---|---|
| lowest frequency at the window's low end (GHz) | 2.75 | 2.16 | 3.76 |
| highest frequency at the window's high end (GHz) | 6.63 | 5.41 | 8.78 |
| least overlap of adjacent bands (band) | 0.48 | 0.30 | 0.67 |
| Kvco over the window, band 0 to band 15 (GHz/V) | +2.14 to +4.00 | +1.39 to +2.65 | +3.86 to +6.99 |

The frequency follows the stage current over the load capacitance. The current scales as 1/res_scale and
the band capacitors as cap_scale, so the passives' spread moves the whole tuning range by about 0.8 at ss
and 1.33 at ff, on top of the transistors.

## Area

Area is not bound by the specification, and no block is drawn. It is not estimated yet.
