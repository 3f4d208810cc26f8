# saker-clock

saker-clock is an integer-N charge-pump PLL that multiplies a 250 to 312.5 MHz reference by 16 into a 4.0
to 5.0 GHz CMOS clock, the fabric clock of a network switch ASIC. It is a pre-layout design on the ASAP7
predictive FinFET models at 0.7 V (0.665 to 0.735 V) from -40 to 85 C. Its loop bandwidth is held at
10 MHz by a trim: once the band is found, the ring's gain is measured, and the pump current and the filter
resistor are programmed together from it, so the bandwidth does not follow the ring's gain across corners
and bands. A standby state keeps the codes and the filter voltage so that the loop relocks quickly.

```
 ref (50 ohm) -> [pfd] --up/dn--> [cp] --vctrl-- [lpf]        [bias] --icp--> [cp], --ipre--> [lpf]
                   | inwin          ^ ic[4:0]      ^ rs[1:0] hold pre[1:0]
                   fb               |              |           [bias] --ivco--> [vco]
                   |              vctrl --> [vco  3 stages, replica bias, band b[3:0]] --op/on--> [d2s]
                 [div8] <-- [div2] <--------------------------------- ck 4-5 GHz --------------+--> [outbuf] --> clk_out (20 fF)
```

## Results

The figures below come from the sign-off run of CI (`signoff run signoff/pll.toml`) at the corners
named. The reference is 312.5 MHz (5.0 GHz out) unless a figure names 250 MHz (4.0 GHz out).

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| output range, lowest frequency (GHz) | at most 4.0 | 2.75 | 2.16 | 3.76 | schematic, vco bench | met |
| output range, highest frequency (GHz) | at least 5.0 | 6.63 | 5.41 | 8.78 | schematic, vco bench | met |
| least band overlap (band) | at least 0.2 | 0.48 | 0.30 | 0.67 | schematic, vco bench | met |
| pump up/down mismatch over the window (%) | at most 10 | 3.3 | 4.9 | 3.0 | schematic, pump bench | met |
| converter and divider speed over the ring's top (x) | at least 1.1 | 4.45 | 3.95 | 4.50 | schematic, divider bench | met |
| lock error over the last ten cycles, 312.5 MHz (ps) | at most 50 | 3.0 | 18.1 | aborted | schematic, loop bench | met at tt and ss, ff listed |
| lock error over the last ten cycles, 250 MHz (ps) | at most 50 | 8.4 | 3.0 | aborted | schematic, loop bench | met at tt and ss, ff listed |
| power in lock at 5.0 GHz into 20 fF (mW) | at most 13, tt | 1.69 | | | schematic, loop bench | met |
| detector window, either way (ps) | under 50 | 33.5 | 43.7 | 25.7 | schematic, window bench | met |
| bias start from a supply ramp (ns) | at most 204 | 77.5 | 81.6 | 74.5 | schematic, startup bench | met |
| ring start from en (ns) | at most 51 | 2.18 | 2.23 | 2.03 | schematic, startup bench | met |
| preset settling with hold set (ns) | at most 51 | 45.0 | 63.2 | 30.3 | schematic, preset bench | missed at ss |
| bandwidth, phase margin, jitter, relock, cold start, lock flag | | | | | model | not built |
| supply TIE, reference spur, duty cycle | | | | | schematic | not built |
| model against transistors, logic bench, reset test, flow slack and routing | | | | | | not built |

The rows for the detector window, the start-up times and the preset settling are the project's own,
added by the design review (`doc/design_review.rst`). The stretch rows (jitter of 3.5 ps, static phase
error of 10 ps) are not measured yet. Every row that is not met or not built stands in `signoff/pending`
with its reason, so the sign-off run ends SIGNOFF OPEN. At ff, ngspice aborts the closed loop with
"timestep too small" under both trap and gear integration at a 2 ps step (see `doc/failures.md`), so the
ff lock figures are missing and the row is listed.

Figures marked "schematic" come from transistor simulations of the hand-written netlists in `spice/`, with
estimated wire loads of 0.15 fF on every local net. Figures marked "model" come from the Python loop
model in `model/`. Nothing is drawn, so no figure comes from an extracted layout.

## Using it

You need ngspice 45 with OSDI, the ASAP7 models under `$PDK_ROOT/asap7`, Python 3.11 and the sign-off
command `signoff`, which the project does not contain. `signoff` is the project's sign-off: it runs every
bench at the typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/pll.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failures that are all listed, with their reasons, in `signoff/pending`.

The two commands are:

| command | what it does |
|---|---|
| `make run` | runs the oscillator bench and the closed loop at the typical corner and prints the table of figures |
| `make test` | runs the unit tests and then `signoff run signoff/pll.toml` whole, which is what CI runs |

`.ci/run` installs the Python packages into `.venv` and calls `make test`. Other targets are `make wires`
(the sign-off run with doubled wire loads, which stands in for a layout) and `make plots` (the PNGs in
`doc/plots/` from the last `make run`).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, `pll_core.sp` that joins them, `params.sp` with the shared constants, and the wire-load includes |
| `bench/` | the bench scripts that `signoff` runs, the measurement library, and the behavioural loop in `bench/behav/` |
| `model/` | the linear phase-domain loop model |
| `tests/` | pytest cases for every measurement and the model, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the failure notes and the plots |

## Documents

- `doc/datasheet.md` gives every figure with its source and corner.
- `doc/design_review.rst` lists the faults found in the plan and what covers each.
- `doc/failures.md` keeps each design failure with its cause and fix.
