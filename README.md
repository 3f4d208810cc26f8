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

RESULTS_TABLE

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
