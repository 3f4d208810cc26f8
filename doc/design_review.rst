Design review
=============

The plan was reviewed before any design work, by readings of the requirements and the plan alone that
worked concrete cases through it. Each finding below gives the case that fails, its severity, the fix
that the plan now carries, and the test or run that covers it. A second reading of the plan added the
cases S1 to S6. A case marked "not yet covered" has no test or run in the project yet, and stands in
``signoff/pending`` with its reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - With symmetric loads on vctrl the ring's gain is 6 to 29 GHz/V, so at tt and 5.0 GHz the
       smallest Icp·R reaches fc of 16 to 56 MHz and a phase margin near 44 degrees.
     - high
     - The replica holds the swing and main current from the bias, and an NMOS V-to-I on vctrl adds up
       to 20% of the stage current (Kvco 2 to 4 GHz/V). The loop is sized from the measured gain.
     - vco bench prints Kvco of every band with its sign at every corner. The loop bench picks its codes
       from the gain it measures at its corner.
   * - R2
     - The loop's sign was inverted. The loop runs to a rail and the trim computes a negative gain.
     - high
     - Frequency rises with vctrl and up drives the pump's source switch. The code pick takes signed
       gains and refuses one that is not positive.
     - ``tests/test_codes.py`` (negative and zero gain raise). The loop bench's transistor run starts with
       fb lagging and must settle, which needs a correction of the right sign. Cocotb case not yet
       covered (the logic is not built).
   * - R3
     - The phase margin omitted the passives' spread of R·C. At ff, lowest R and 250 MHz it is 54.7
       degrees, and at ss, highest R and fc 25% high it is 52.4 degrees.
     - high
     - Zero at fc/8 and pole at 8·fc (C1 12.7 pF, C2 0.20 pF), R span 0.83 to 1.44.
     - ``tests/test_linear.py`` covers the margin at the nominal loop. The model bench at the R-code
       extremes is not yet covered (the model bench is not built).
   * - R4
     - The bandwidth error budget left out the crossover's departure from the asymptote. At ff, lowest R
       and a code rounded up, fc is 13.5 MHz.
     - high
     - Pump code of 10 or more, gain measured between quarter presets, preset step made of the bias
       current through the filter's kind of resistor, pump code from the exact crossover.
     - ``tests/test_codes.py`` checks the pick at 2, 3 and 4 GHz/V. The bandwidth row at every corner is
       not yet covered (the model bench is not built).
   * - R5
     - A lock flag from fb counts alone sees no phase error under one fb period, and the count in lock
       reads W ± 1.
     - high
     - The detector's inwin output, lock after 32 in-window cycles with an exact count, loss of lock on a
       count miss or 4 out-of-window cycles.
     - The window bench measures the detector's window at every corner (see S3). The lock_flag_truth row
       and the cocotb case are not yet covered.
   * - R6
     - C1 held by leaking switches drifts 88 mV per ms per nA, so a long standby turns relock into a
       frequency acquisition.
     - medium
     - T-switches whose middle node a buffer drives to the held voltage, and a refresh every T_refresh.
     - Not yet covered: the standby bench and the relock row wait for the model.
   * - R7
     - When the reference stops in lock, the detector holds dn and the pump rails vctrl in about 28 ns,
       and the lock flag freezes high.
     - high
     - A watchdog in the fb domain turns the detector and pump off, sets hold, clears lock and sets
       ref_lost.
     - Not yet covered (the logic is not built).
   * - R8
     - Bands of 6% span leave a gap near 5.0 GHz at ss.
     - medium
     - Bands span 8 to 15% and overlap by at least 0.35 at tt.
     - vco bench, overlap_min at every corner.
   * - R9
     - The converter's share of the duty budget was 6 ps where the whole allowed 10.
     - medium
     - Converter target 50 ± 1.5% at the worst seed with an input pair of 16 fins or more.
     - Not yet covered (the duty bench with mismatch seeds is not built).
   * - R10
     - The spur budget used 1.5 GHz/V and 312.5 MHz. At 5 GHz/V and 250 MHz only 1.8 mV of ripple is
       allowed.
     - low
     - Ripple budget at the highest gain and 250 MHz.
     - Not yet covered (the pump bench's spur figure is not built).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - The gain count spans 1024 reference cycles, so one ring reads as two gains 25% apart at 250 and
       312.5 MHz, and the logic cannot tell the reference frequency.
     - high
     - The trim must know the reference. A reference-frequency field in CTRL scales the pump code, and its
       quantisation enters the bandwidth budget.
     - Not yet covered (the logic is not built). The loop bench's code pick takes the reference
       frequency as an input.
   * - S2
     - The preset taps have 30 to 40 kohm behind them, so C1 through the filter resistor settles in about
       0.5 us, and the gain step read over the count is 18% small.
     - high
     - With hold set the taps drive only C2, and vctrl settles within 2 mV in 45 ns at tt, 63 ns at ss
       and 30 ns at ff. With hold clear it takes 2.0 to 4.6 us. The logic must set hold during the
       counts and wait for C1 before it releases the preset (listed in ``signoff/pending``).
     - preset bench at every corner, row preset_settle (16 cycles at 312.5 MHz). It misses at ss and is
       listed.
   * - S3
     - A tri-state detector ends up and dn together at any phase error, so an inwin that compares their
       ends is high at 500 ps of error.
     - high
     - inwin compares the starting edges of up and dn: the detector delays the first edge of a comparison
       and samples it when the reset fires. The window is 22 to 44 ps over corners and both directions.
     - window bench at every corner, row inwin_window (under 50 ps).
   * - S4
     - A band chosen at one temperature has about 0.7% of room for drift to the other end of the range.
     - medium
     - None yet. The case holds: band 12 at vwin_mid on tt models moves by 0.96 of its span from -40 to
       25 C at 0.665 V, and by 0.32 at 0.735 V (scratch runs of the ring, not kept as a bench).
     - Not yet covered. Listed in ``signoff/pending`` as band_drift.
   * - S5
     - Start-up of the bias and ring is assumed by the timing rows and never simulated.
     - medium
     - The bias starts from a 100 ns supply ramp in 75 to 82 ns and from pd in under 0.2 ns, and the ring
       gives steady full-swing edges 2.0 to 2.3 ns after en, at every corner.
     - startup bench at every corner, rows bias_start (64 cycles) and ring_start (16 cycles). Their use
       in the model's wake counts is not yet covered.
   * - S6
     - A reference pause during calibration sends the loop down the standby-exit path with the codes half
       computed.
     - medium
     - When the reference returns with cal_done low, calibration restarts from the band search.
     - Not yet covered (the logic is not built).
