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

Currents read from meter sources under trap integration alternated between 9.2 and 10.8 uA from point to
point at steady state. The benches now average a current over a window before they report it.

## Benches and scripts

The first code pick failed at every gain with a bracketing error in the crossover search at tt. The ideal
pump code was divided by the unit current twice and came out about 10^6 too large. Dividing once gives code
17 at 3 GHz/V (``tests/test_codes.py``).
