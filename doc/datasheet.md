# saker-clock datasheet

saker-clock multiplies a 250 to 312.5 MHz reference by 16 into a 4.0 to 5.0 GHz CMOS clock for the fabric
of a network switch ASIC. It is an integer-N charge-pump PLL with a three-stage differential ring, designed
on the ASAP7 FinFET models at 0.7 V ± 5% from -40 to 85 C. Its loop bandwidth is trimmed to 10 MHz. After
the band search the ring's gain is measured, and the pump current and the filter resistor are programmed
together from it, so the bandwidth does not follow the ring's gain across corners and bands. A standby
state keeps every code and the filter voltage, so the loop relocks quickly when the fabric wakes.

This is a pre-layout design. Nothing analog is drawn, so every figure comes either from the schematic
(transistor simulation of the netlists in `spice/` with junction areas and 0.15 fF of wire load on every
local net) or from the model in `model/`, and the results table says which.

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 0.665 to 0.735 V, 0.7 V typical |
| temperature | -40 to 85 C |
| reference | 250 to 312.5 MHz, from a 50 ohm source with 40 ps edges |
| divide ratio | 16 |
| output | 4.0 to 5.0 GHz into 20 fF |
| sign-off corners | tt (0.70 V, 25 C), ss (0.665 V, 85 C, R and C +20%), ff (0.735 V, -40 C, R and C -20%) |

## Pins

The analog blocks are joined in `spice/pll_core.sp`. In the product the control logic (`rtl/pll_ctrl.sv`)
drives every input below except ref, and reads fb and inwin. The transistor testbenches still drive these
pins directly, with codes from `bench/codes.py`, because no bench yet closes the logic around the core.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 0.7 V and ground |
| ref | input | reference clock, into the detector's input buffer |
| en | input | ring and converter enable, active high |
| wake | input | shorts the resistors of the ring's filtered lines while the ring wakes, active high |
| pen | input | detector and pump enable, active high. The pump is idle and inwin low while pen is low. |
| oen | input | output enable, active high. clk_out is held low while oen is low. |
| pd | input | bias power-down, active high. The bias stays on in standby. |
| c15..c1 | input | band thermometer from the 4-bit band code (rtl/band_decode.sv): c<k> is high while the code is below k and keeps unit k of the capacitor load in, so the frequency rises with the code |
| ic4..ic0 | input | pump code, code × 2 uA up and down, codes 1 to 31 |
| rs1, rs0 | input | filter resistor code: 0.83, 1.0, 1.2 or 1.44 × 10 kohm |
| hold | input | isolates C1 in standby |
| pre1, pre0 | input | preset tap: none, the window's lower quarter, its middle or its upper quarter |
| rstn | input | divider reset, active low, released on a reference edge |
| vctrl | analog | filter node, for test |
| clk_out | output | 4.0 to 5.0 GHz CMOS clock |
| fb | output | divided clock, to the logic's counters |
| inwin | output | high when the starting edges of up and dn in the last comparison fell within the detector's window |
| lock | input | the logic's lock flag. While it is high, the detector cuts the pump's dn when dn is still high at the falling fb edge after the fb edge that raised it, until lock falls. |

## Registers

You write through reg_wr, reg_addr[3:0] and reg_wdata[7:0] and read reg_rdata[7:0], all in the reference
domain. rst_n is asserted asynchronously and released on the second reference edge.

| register | address | bits |
|---|---|---|
| CTRL | 0 | 0 enable, 1 standby, 2 cal_start (a pulse, reads 0), 3 manual, 4 gate the output while lol is set, 7:5 reference frequency code (250 + 62.5·code/7 MHz) |
| BAND | 1 | 3:0 band code, reset 8 |
| ICP | 2 | 4:0 pump code, reset 16 |
| RSEL | 3 | 1:0 resistor code, reset 1 |
| STATUS | 4 | 0 lock, 1 lol, 2 cal_done, 3 cal_fail, 4 ref_lost, 5 wr_refused, 6 acq_fail (ref_lost, wr_refused and acq_fail are sticky, write 1 to clear) |

An accepted write of BAND, ICP or RSEL drops the lock flag on the write's edge and changes the code one
reference cycle later. A write that conflicts with the running state changes nothing and sets wr_refused. Such writes are a code
write in automatic mode or during calibration, cal_start with standby set or being written or with enable
written 0, and a CTRL write during calibration that sets standby or changes manual or the reference code.

## Programming sequence

1. Apply the reference and write its frequency into CTRL. The trim needs it because the gain count runs
   over a fixed number of reference cycles.
2. Set enable in CTRL. The sequencer wakes the bias with the ring's filtered lines shorted and charges C1
   at the middle preset with hold clear, for 6.35 us. The ring's tails turn on for the wake's last 51 ns.
   Every wait is held in ns and counted in cycles of the reference that CTRL names. The logic then searches
   the band at the middle preset, keeping each count it makes, and counts fb for 1024 reference cycles at
   the lower and upper quarter presets to measure the ring's gain.
3. The logic then picks the pair of resistor and pump codes (pump code 10 to 31) whose bandwidth lies
   nearest 10 MHz, waits for the preset to settle (C1 settled within the wake), releases the preset and
   restarts the divider on a reference edge.
4. Wait for lock in STATUS. Lock is declared after 32 consecutive in-window cycles with an exact fb count.
   If no band fits, cal_fail is set, the nearest band is kept and lock is never flagged. A reference pause
   during calibration restarts it from the band search.

To stop the clock without losing the calibration, set standby. The codes are kept, hold isolates C1, and
the ring, pump, converter and dividers are off while the bias stays on. When you clear standby, the logic
wakes the ring, clears hold and restarts the divider on a reference edge. During a long standby the logic
relocks the loop every 32768 reference cycles (105 to 131 us) with the output held off, so that the droop of
C1 stays small.

In manual mode you write BAND, ICP and RSEL yourself. A new calibration runs only when you set cal_start,
and the output is held off while it runs.

## Using the clock

Take clk_out once lock is set. The output drives 20 fF, and oen low holds it low. The lock flag falls at
the second consecutive out-of-window comparison or at a count miss, so a single comparison outside the
window in steady lock does not drop it. If the loop loses lock in operation (a count miss of one, or 4
consecutive out-of-window cycles), lol is set, every code is kept and the loop reacquires through the
standby-exit path, so the clock never runs through a band search on its own. The output stays on during
that time unless you have set the CTRL bit that gates it while lol is set. A reacquisition that has not
locked after 4096 reference cycles sets acq_fail. In automatic mode the logic then calibrates again with the
output held off, and in manual mode it waits for you.

If the reference stops in lock, the detector cuts the pump at the falling fb edge after the fb edge that
raised dn, so dn lasts about half an fb period and C1 moves by a few millivolts (ref_loss_c1 in the results
table, schematic, stopped-reference bench at 250 MHz). A watchdog in the fb domain then turns the detector and
pump off once 4 fb cycles pass with no reference edge, sets hold, clears lock and sets ref_lost. When the
reference returns, the loop takes the standby-exit path, unless a calibration was running.

## Results

The table below is written by `make tables` from one run's values, and the line above it names the run.
"schematic" marks a transistor simulation of `spice/`, "model" a figure of the loop model fitted at the
corner, and "RTL" and "routed logic" the control logic's testbench and flow. Each corner column gives the
worst figure at that corner, over every condition that the row names (such as both references). The
reference is 312.5 MHz (5.0 GHz out) unless the row names 250 MHz (4.0 GHz out). Random jitter is an
estimate from .noise and the ring's impulse sensitivity function, because ngspice has no periodic noise
analysis and its devices are silent in transient.

<!-- results table: generated by bench/tables.py, do not edit -->

Run: signoff run signoff/pll.toml, the whole sign-off run of .ci/run on a clean clone of commit 2097256 with
an empty HOME (8 cores). The values are read from that run's `spec/values.csv` by `bench/tables.py`. Each
corner shows the worst figure at that corner, and a blank is a corner that the row does not hold. A row is met
only when every corner that holds it is measured and within the limit.

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 4 | 2.283 | 1.566 | 3.461 | schematic | met |
| range_high (GHz) | at least 5 | 7.292 | 5.511 | 9.991 | schematic | met |
| band_overlap (band) | at least 0.2 | 0.3407 | 0.3338 | 0.355 | schematic | met |
| pump_window (%) | at most 10 | 2.015 | 2.689 | 1.958 | schematic | met |
| divider_margin (x) | at least 1.1 | 2.203 | 2.148 | 2.039 | schematic | met |
| bandwidth (MHz) | 7.5 to 12.5 | 9.634 | 10.3 | 10.1 | model | met |
| phase_margin (deg) | at least 55 | 68.51 | 65.76 | 68.01 | model | met |
| jitter (ps) | at most 5 | 2.465 | 2.918 | 2.68 | model | met |
| jitter_stretch (ps) | at most 3.5 | 2.465 | 2.918 | 2.68 | model | met (stretch) |
| supply_tie (ps) | at most 10 | 4.617 | 6.109 | 6.924 | schematic | met |
| ref_spur (dBc) | at most -35 | -49.48 | -46.06 | -53 | schematic | met |
| duty (%) | 45 to 55 | 47.43 | 52.99 | 47.09 | schematic | met |
| static_phase_stretch (ps) | at most 10 | 11.53 | 15.12 | 13.63 | schematic | missed at tt, ss, ff (stretch) |
| relock (us) | at most 1 | 0.528 | 0.72 | 0.556 | model | met |
| lock_flag_truth (ps) | at most 50 | 8.802 | 23.08 | 7.732 | model | met |
| cold_start (us) | at most 20 | 17.56 | 17.74 | 17.56 | model | met |
| power (mW) | at most 13 | 3.354 |  |  | schematic (transistor run) | met |
| lock_typical (ps) | at most 50 | 0.9869 |  |  | schematic, ring and dividers behavioural (settling run) | met |
| lock_corners (ps) | at most 50 | 0.9869 | 0.6338 | 0.8634 | schematic, ring and dividers behavioural (settling run) | met |
| lock_corners_low (ps) | at most 50 | 1.274 | 1.642 | 1.017 | schematic, ring and dividers behavioural (settling run) | met |
| model_agreement (%) | at most 20 | 11.46 | 11.66 | 12.03 | model and schematic (transistor run) | met |
| logic_bench (cases) | at most 0 | 0 |  |  | RTL | met |
| logic_cases (cases) | at least 7 | 22 |  |  | RTL | met |
| reset_unknowns (bits) | at most 0 | 0 |  |  | RTL | met |
| flow_setup (ns) | at least 0 | 0.1936 |  |  | routed logic | met |
| flow_hold (ns) | at least 0 | 0.02025 |  |  | routed logic | met |
| flow_violations (violations) | at most 0 | 0 |  |  | routed logic | met |
| inwin_window (ps) | at most 50 | 34.42 | 44.53 | 25.92 | schematic | met |
| pump_tracking (%) | at most 10 | 3.524 | 4.498 | 3.266 | schematic | met |
| bias_start (ns) | at most 204 | 77.3 | 81.3 | 74.4 | schematic | met |
| ring_start (ns) | at most 51 | 0.803 | 1.404 | 0.527 | schematic | met |
| preset_settle (ns) | at most 51 | 30.6 | 44.2 | 21.7 | schematic | met |
| band_drift (band) | at most 0.25 | 0.7001 | 0.6671 | 0.8024 | schematic | missed at tt, ss, ff |
| hold_vctrl_low (V) | at least 0.2 | 0.279 | 0.2915 | 0.3476 | schematic | met |
| hold_vctrl_high (V) | at most 0.5 | 0.4328 | 0.4598 | 0.3864 | schematic | met |
| hold_bw_low (MHz) | at least 7.5 | 7.598 | 7.536 | 7.068 | model and schematic | missed at ff |
| hold_bw_high (MHz) | at most 12.5 | 12.74 | 12.33 | 14.64 | model and schematic | missed at tt, ff |
| lock_drift (ps) | at most 2 | 1.137 | 0.5891 | 0.5138 | schematic, ring and dividers behavioural (settling run) | met |
| lock_drift_low (ps) | at most 2 | 1.436 | 1.013 | 1.266 | schematic, ring and dividers behavioural (settling run) | met |
| step_count (edges) | at most 0 | 0 | 0 | 0 | schematic (transistor run) | met |
| step_count_low (edges) | at most 0 | 0 | 0 | 0 | schematic (transistor run) | met |
| step_correction (%) | at least 50 | 97.92 | 99.9 | 110 | schematic (transistor run) | met |
| step_correction_low (%) | at least 50 | 112 | 106.6 | 120.2 | schematic (transistor run) | met |
| tail_noise (/rtHz) | at most 3e-08 | 2.529e-08 | 2.787e-08 | 2.305e-08 | schematic | met |
| standby_droop (mV) | at most 10 | 1.811 | 1.81 | 3.071 | schematic | met |
| lock_flag_latency (comparisons) | at most 3 | 2 | 2 | 2 | model | met |
| ref_loss_c1 (mV) | at most 20 | 4.731 | 4.73 | 7.52 | schematic | met |
| wake_margin (%) | at least 0 | 258.2 | 138.4 | 475.7 | schematic | met |
| c1_margin (%) | at least 0 | 178.1 | 89.2 | 342 | schematic | met |
| cross_sustain_resistors_low | at least 0.5 |  | 0.5709 |  | schematic | met |
| cross_sustain_passives_low | at least 0.5 |  | 0.6403 |  | schematic | met |
| cross_supply_passives_low (ps) | at most 10 |  | 8.558 |  | schematic | met |
| cross_converter_passives_high | at least 1 |  |  | 1 | schematic | met |
| cross_pump_tracking (%) | at most 10 |  | 5.187 |  | schematic | met |
| cross_hold_droop (mV) | at most 10 |  |  | 4.738 | schematic | met |

<!-- end of results table -->

In that run every row is met except band_drift, hold_bw_low and hold_bw_high, which `signoff/pending` lists,
and the static phase error's stretch row. The ring's gain is about 40% higher at -40 C than at 85 C, so a loop
trimmed at one temperature end runs outside 7.5 to 12.5 MHz at the other. The jitter figures are estimates
from .noise and the ring's impulse sensitivity function, not transient noise. The bandwidth and phase margin
come from the linear model on the schematic's local ring gain, with the codes that the logic's own trim
(`rtl/trim.sv` in Icarus) gives for the count it would read. That phase margin leaves out the ring's own lag
in following vctrl through its replica bias, about 6 degrees at tt and 10 degrees at ss at 10 MHz. The logic
rows come from the logic bench, in which the RTL runs against the edge-by-edge model with nominal tt tables.

The pump bench finds the band that serves 4.0 GHz and its local gain, takes the pump and resistor codes that
the trim gives for the gain it would count, and runs the bias, detector, pump and filter in lock at 250 MHz
with fb at the offset where the pump's net charge a cycle is zero. The reference spur is the gain times the
ripple on vctrl at the reference frequency, over twice the reference frequency. The same bench gives the
static phase error at the worst of 20 fixed mismatch seeds, each a threshold offset of 15 mV/sqrt(nfin) on
every device of the detector and pump. The duty row is the worst of 20 seeds of mismatch on the ring,
converter and buffer at 5.0 GHz into 20 fF, with no trim.

Cold start, relock and the lock flag come from the model bench, which runs the same RTL against the model
fitted at the corner from its own transistor runs (ring, pump, passives and taps) and from the standby bench's
decks (C1's droop and the step at hold release). The logic waits 6.35 us for the wake and 4.2 us for C1 from
a discharged state, counted as 1588 wake cycles at 250 MHz and 1985 at 312.5 MHz, and wake_margin and
c1_margin give the margin of each wait over the start-up bench's slowest line and C1. C1 settles within the
wake, so only the preset's 13 to 16 cycles follow the trim. lock_flag_truth is the largest phase error while
the flag is high, and lock_flag_latency counts the comparisons to the flag's fall after a reference edge a
quarter period early and after a 300 ps reference step. Relock is timed after the longest refresh interval
with the measured release step.

The lock rows come from the loop bench's settling run, 0.3 to 0.9 us from a 200 ps phase error, and
lock_drift shows that the error of its last ten cycles is a settled one. The transistor run, with every block
as transistors, counts the fb edges over the ten reference cycles after a 100 ps step (step_count) and the
share of the step that it takes out (step_correction). The edge model seeded from its first three fb edges
follows it within model_agreement of the step, and the power row is the analog blocks' supply power in the
same run, in lock at 5.0 GHz.

Each of the four planted faults is caught in that run: the pump's halved down copy by pump_tracking, the
tail filter's capacitor on the wrong node by tail_noise, a band search that keeps the wrong half by
logic_bench, and the clock crossings' constraints dropped from the logic's SDC by flow_setup, where the
patched flow completes with -136 ps of setup slack at the slow corner.

The status column shows what is met, missed or not measured yet, and `signoff/pending` gives the reason for
every row that is not met. Only a `signoff run` whose last line is SIGNOFF PASS signs the design off. The
row names are those of `signoff/pll.limits.toml` and `signoff/pll.toml`, where the about text of each row
says exactly what is measured.

## Loop design

These are design values, which the benches and the model take from `spice/params.sp` and `bench/codes.py`.

| parameter | value |
|---|---|
| filter | R in series with C1, and C2 in parallel, both returning to vss |
| R | 0.83, 1.0, 1.2 or 1.44 × 10 kohm by the resistor code |
| C1 | 12.7 pF |
| C2 | 0.18 pF, plus about 0.02 pF of the ring's input |
| pump | code × 2 uA, codes 1 to 31, the trim keeps it at 10 or more |
| control window | 0.25 to 0.45 V above vss, used by the presets and the band search |
| tracking range in lock | 0.20 to 0.50 V, where up and down currents stay matched |
| trim target | 10 MHz open-loop unity-gain frequency |
| delay in the phase margin | half a reference period for the sampling, plus 100 ps of block delay |

Bandwidth here means the open-loop unity-gain frequency. R and C spread by 20% over corners, while the bias
holds Icp·R, so the trim holds the crossover and the zero and pole move with R·C.

### Lock in two runs

A settling run on transistors alone would cost about 7 s of CPU per simulated ns, so the loop bench checks
lock in two runs at every corner and at both references. Both take the codes that the RTL locks on in
cocotb against the edge model fitted at the corner.

| run | circuit | what it gives |
|---|---|---|
| settling | bias, detector, pump and filter as transistors; the ring and dividers as a phase integrator fitted to the corner's tuning curve, driving a copy of div8's output stage (`bench/behav/ring_divider.sp`) | lock error and drift over the last twenty cycles after a 200 ps phase error, 0.3 to 0.9 us |
| transistor | every block as transistors, from the settling run's vctrl and C1 | three cycles, a 100 ps reference step and ten more cycles: the count of fb edges, the share of the step corrected, power, and the model's agreement |

The tuning curve of the settling run is scaled to the ring's frequency in a run of the ring, converter and
dividers that starts as the transistor run does, because the 2 ns ring runs of the fit read the ring 0.3 to
1.2% fast. The edge model is seeded with the phase error and the ring's frequency at the transistor run's
third reference edge, with the detector's and divider's delays measured in the two runs, and takes the
same step. The largest difference between the two responses over the ten cycles, as a share of the step,
is model_agreement.

## Blocks

| block | what it does |
|---|---|
| bias | self-biased current reference with a start-up circuit, sinking 10 uA at icp, ivco and ipre, on in standby |
| pfd | NAND tri-state detector with a delay in its reset path against the dead zone, and inwin from the starting edges of up and dn |
| cp | source-switched pump, code × 2 uA up and down |
| lpf | switched resistor, C1 with a hold T-switch, C2, and a preset ladder fed by the bias current |
| vco | three symmetric-load stages with replica bias, a filtered fixed tail and a tuning part from vctrl, 15 thermometer band capacitors |
| d2s | converts the ring's small swing to a rail-to-rail clock |
| div2 | TSPC divide-by-2 |
| div8 | static CMOS divide-by-8 |
| outbuf | tapered inverter chain into 20 fF, held low by oen |

## Area

The specification does not bind the area, and nothing analog is drawn, so the analog figures below are an
estimate from the schematics (`python bench/area.py doc/datasheet.md` writes the table). Each transistor
takes its fins plus one fin pitch on each side across and its gate plus one contacted diffusion along, and
that footprint is doubled for wells, taps and wiring. Each capacitor is taken as a finger capacitor in the
lower metals at 2 fF/um2, so the capacitors set the area. Moving the large filter capacitors of the ring's
lines (vmid, vmf, nfix, vrf, p0f) to MOS capacitors would take the area down by several times. Resistors
are ideal and are not counted.

<!-- area table: generated by bench/area.py, do not edit -->

| block | transistors | fins | transistor area (um2) | capacitance (pF) | capacitor area (um2) | total (um2) |
|---|---|---|---|---|---|---|
| bias | 20 | 245 | 1.5 | 0.00 | 0 | 1 |
| pfd | 152 | 288 | 2.4 | 0.00 | 0 | 2 |
| cp | 99 | 611 | 3.8 | 1.00 | 500 | 504 |
| lpf | 51 | 1251 | 5.5 | 12.88 | 6440 | 6445 |
| vco | 121 | 15043 | 76.8 | 114.23 | 57115 | 57192 |
| d2s | 15 | 186 | 0.9 | 0.00 | 0 | 1 |
| div2 | 14 | 34 | 0.2 | 0.00 | 0 | 0 |
| div8 | 82 | 120 | 1.1 | 0.00 | 0 | 1 |
| outbuf | 10 | 119 | 0.6 | 0.00 | 0 | 1 |
| analog total | 564 | 17897 | 92.7 | 128.11 | 64055 | 64148 |

<!-- end of area table -->

The control logic is placed and routed (see Layout). It holds 3147 cells with 409 um2 of
standard-cell area in a core of 1586 um2 (routed layout, flow bench of the run named above the
results table).

## Layout

Nothing analog is drawn on ASAP7, so no figure comes from an extracted layout. In place of one, the whole
set of rows is run again with every wire load doubled (0.30 fF on every local net instead of 0.15 fF), and
`doc/wire_sweep.md` gives each row's margin with single and double loads and how far it moved
(`make wires`, written by `bench/wires.py`). With doubled loads the detector's window at ss grows from 44.5
to 56.8 ps, past its 50 ps limit, and hold_bw_low at tt falls from 7.84 to 6.70 MHz, most likely because the
slower ring makes calibration at one temperature end pick another band, as a 0.5% slower ring did while the
ring was redesigned (`doc/failures.md`). Neither cause was checked by a run of its own. Both are misses that a drawn layout could bring, and the detector's
window is the one to size against first. The other rows met with single loads stay met. In that run the model
bench, the flow bench and two 250 MHz loop runs ran past their time limits on a loaded machine, so their rows
have no doubled-load figure yet.

The control logic (`rtl/`, top module pll_ctrl) goes through the kit's stock OpenROAD flow by one script,
`flow/run.sh`, which the flow bench runs. ref_clk is constrained at 312.5 MHz, and the fb domain (the fb
counter and the watchdog) at 1.5 ns, a little above the fastest ring of the range rows divided by 16. The
Gray-coded and synchronised crossings between the two clocks get a maximum delay of one fb period and no
hold check. The routed and extracted layout is timed at the kit's slow (0.63 V, 100 C) and fast (0.77 V,
0 C) libraries with a 5% derate. The results table gives the worst setup slack at the slow corner
(flow_setup), the worst hold slack at the fast corner (flow_hold) and the violations left after detailed
routing (flow_violations).


## Plots

Each plot's title says whether it comes from the schematic or the model. `make plots` draws the first two
from the typical-corner run of `make run`. The committed ones come from the tt runs of the sign-off run
named above the results table (`python bench/plots.py build/signoff/pll doc/plots`), and the phase noise
plot from the model bench's tt run of the same sign-off run
(`python bench/model.py --plot build/signoff/pll/spec/model/tt/phase_noise.csv doc/plots/phase_noise_tt.png`).

- `plots/vco_tuning_tt.png`: frequency against vctrl for every band (schematic, vco bench, tt).
- `plots/lock_transient_tt.png`: the phase error of the loop bench's two runs at tt and 312.5 MHz. The top
  panel is the settling run from a 200 ps phase error (bias, detector, pump and filter as transistors, ring
  and dividers behavioural). The bottom panel is the transistor run's reference step, with the edge model
  seeded from the run's first three fb edges drawn over it (schematic and model).
- `plots/phase_noise_tt.png`: phase noise by source at 5.0 GHz (model estimate from .noise and the ring's
  impulse sensitivity function, tt).
- `plots/logic_layout.png`: the routed control logic, metal layers M1 to M7 (the flow routes up to M5), drawn
  by `flow/layout.py` from the flow bench's GDS (routed layout, not a schematic or the model). It was drawn from
  the flow bench's run in the whole sign-off run of commit 8a94fa6.

## Not yet measured

The bandwidth over temperature is open. The ring's gain falls from -40 to 85 C, so hold_bw_low, hold_bw_high
and band_drift are missed, and the static phase error misses its stretch row. At ff, 0.735 V and 85 C with the
resistors 20% high the ring tunes only about 1.5% a band, so the bands do not cover 4.0 to 5.0 GHz and the
loop cannot lock at most output frequencies (`signoff/pending`, crossings, and `doc/crossings.md`). The loop
model is fitted at each corner only in part, and the CI run's CPU is over its budget. `signoff/pending` gives
each of these with its figures. Nothing analog is drawn on ASAP7, so no figure comes from an extracted layout,
and the sweep with doubled wire loads stands in for one.
