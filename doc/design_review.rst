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
     - ``tests/test_codes.py`` (negative and zero gain raise), and ``tests/test_logic_sequence.py``, in
       which a gain count of the wrong sign ends in cal_fail with no lock. The loop bench's transistor run
       starts with fb lagging and must settle, which needs a correction of the right sign. In the logic
       bench (cocotb, RTL against the edge model) both cold-start cases lock.
   * - R3
     - The phase margin omitted the passives' spread of R·C. At ff, lowest R and 250 MHz it is 54.7
       degrees, and at ss, highest R and fc 25% high it is 52.4 degrees.
     - high
     - Zero at fc/8 and pole at 8·fc (C1 12.7 pF, C2 0.20 pF), R span 0.83 to 1.44.
     - ``tests/test_linear.py`` covers the margin at the nominal loop. The model bench prints the phase
       margin (row phase_margin) at every corner with the logic's codes, which chose resistor code 1 at
       tt, ss and ff. The R-code extremes are not yet run.
   * - R4
     - The bandwidth error budget left out the crossover's departure from the asymptote. At ff, lowest R
       and a code rounded up, fc is 13.5 MHz.
     - high
     - Pump code of 10 or more, gain measured between quarter presets, preset step made of the bias
       current through the filter's kind of resistor, pump code from the exact crossover.
     - ``tests/test_codes.py`` checks the pick at 2, 3 and 4 GHz/V, and ``tests/test_logic_trim.py`` the
       logic's trim against it at every count difference and reference code. The model bench prints the
       bandwidth row at every corner from the logic's trim (``rtl/trim.sv`` in Icarus) on the schematic's
       local ring gain at 4.0 GHz with 250 MHz and 5.0 GHz with 312.5 MHz.
   * - R5
     - A lock flag from fb counts alone sees no phase error under one fb period, and the count in lock
       reads W ± 1.
     - high
     - The detector's inwin output, lock after 32 in-window cycles with an exact count, loss of lock on a
       count miss or 4 out-of-window cycles.
     - The window bench measures the detector's window at every corner (see S3).
       ``tests/test_logic_lock.py`` checks lock at exactly the 32nd good cycle, loss on a count miss and
       on four out-of-window cycles but not three. The lock_flag_truth row is not yet covered.
   * - R6
     - C1 held by leaking switches drifts 88 mV per ms per nA, so a long standby turns relock into a
       frequency acquisition.
     - medium
     - T-switches whose middle node a buffer drives to the held voltage, and a refresh every T_refresh.
     - Standby bench at every corner (row standby_droop) and at the four crossings (``doc/crossings.md``):
       C1's droop over the longest refresh interval with hold set, 0.88, 0.62 and 1.48 mV at tt, ss
       and ff (whole sign-off run of ece1cbb) and 0.49 to 1.71 mV at the crossings. The model bench prints
       relock_us at every corner after the longest refresh interval, with the droop and the release step
       that the standby bench's decks give.
   * - R7
     - When the reference stops in lock, the detector holds dn and the pump rails vctrl in about 28 ns,
       and the lock flag freezes high.
     - high
     - A watchdog in the fb domain turns the detector and pump off, sets hold, clears lock and sets
       ref_lost.
     - Logic bench cases reference_stuck_high and reference_stuck_low, and
       ``tests/test_logic_watchdog.py``. The pump goes off 24.3 ns after the last reference edge (two fb
       cycles to cross, one to compare, then four quiet ones). By then the model's held dn pulse has
       pulled vctrl to the rail (379 mV down) through R onto C2, which hold then keeps. The loop relocks
       on the same codes in about 0.3 us (model, nominal tt tables).
   * - R8
     - Bands of 6% span leave a gap near 5.0 GHz at ss.
     - medium
     - Bands span 8 to 15% and overlap by at least 0.35 at tt.
     - vco bench, overlap_min at every corner.
   * - R9
     - The converter's share of the duty budget was 6 ps where the whole allowed 10.
     - medium
     - Converter target 50 ± 1.5% at the worst seed with an input pair of 16 fins or more.
     - Duty bench (row duty) at every corner: the ring, converter and buffer into 20 fF at 5.0 GHz over
       20 fixed seeds of delvtrand (15 mV/sqrt(nfin)), worst seed 52.7, 46.8 and
       45.5% at tt, ss and ff, every seed running (whole sign-off run of ece1cbb). The ring's swing reference
       and replica were enlarged for it (``doc/failures.md``, vco).
   * - R10
     - The spur budget used 1.5 GHz/V and 312.5 MHz. At 5 GHz/V and 250 MHz only 1.8 mV of ripple is
       allowed.
     - low
     - Ripple budget at the highest gain and 250 MHz.
     - Pump bench (row ref_spur) at every corner: the ripple on vctrl in lock at 250 MHz with the trim's codes,
       times the local gain of the band that serves 4.0 GHz, -63.8, -63.8 and -60.6 dBc at tt, ss
       and ff (whole sign-off run of ece1cbb).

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
     - ``tests/test_logic_trim.py``: the logic's trim matches ``bench/codes.py`` at every count
       difference for all eight codes of CTRL's reference-frequency field, and the logic bench's cold
       starts at 250 and 312.5 MHz pick the same codes as ``bench/codes.py``. The loop bench's code pick
       takes the reference frequency as an input.
   * - S2
     - The preset taps had 30 to 40 kohm behind them, so C1 through the filter resistor settled in about
       0.5 us, and the gain step read over the count was 18% small.
     - high
     - With hold set the taps drive only C2. The ladder runs at twice the ipre current through half the
       resistance, and vctrl settles within 2 mV in 30 ns at tt, 42 ns at ss and 21 ns at ff. The logic
       must set hold during the counts and wait for C1 before it releases the preset (listed in
       ``signoff/pending`` until the logic is built).
     - preset bench at every corner, row preset_settle (16 cycles at 312.5 MHz).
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
     - The ring of plan revision 3 (capacitor load, threshold-free V-to-I) and a tracking range a quarter
       band beyond the window. See R13 and R20.
     - vco bench at -40 and 85 C at each process, rows band_drift and hold_vctrl_low, hold_vctrl_high,
       hold_bw_low and hold_bw_high. band_drift and the hold bandwidth rows still miss and are listed.
   * - S5
     - Start-up of the bias and ring is assumed by the timing rows and never simulated.
     - medium
     - The bias starts from a 100 ns supply ramp in 74 to 82 ns and from pd in under 0.4 ns, and the ring
       gives steady full-swing edges 0.7 to 1.8 ns after en from its operating point, at every corner.
     - startup bench at every corner, rows bias_start (64 cycles) and ring_start (16 cycles). Their use
       in the model's wake counts is not yet covered.
   * - S6
     - A reference pause during calibration sends the loop down the standby-exit path with the codes half
       computed.
     - medium
     - When the reference returns with cal_done low, calibration restarts from the band search.
     - Logic bench cases reference_pause_in_band_search and reference_pause_in_gain_count, and
       ``tests/test_logic_sequence.py``: the band search runs again and the codes equal
       ``bench/codes.py`` after the restart.

Review of the first transistor loop and of plan revision 3
-----------------------------------------------------------

The first loop that landed was read as a design review reads it, from its netlists, its benches and the
logs and waveforms of a whole sign-off run on a clean clone. Revision 3 of the plan carries the fixes, and
one more reading of that revision tried to break it (R18 to R22). R23 comes from the lock waveform at tt and
R24 from a check of the device parameters that the decks pass to the kit. A row named below that has no
figure yet stands in ``signoff/pending`` until its bench prints it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R11
     - Every ring tail mirrors one unfiltered 20 uA line 28 times, and the tuning current joins it through
       a second mirror. At tt .noise gives 3.2e-7 per root hertz of the 563 uA tail, -58 dBc/Hz at 1 MHz
       and about 22 ps rms from 10 kHz to 100 MHz through the trimmed loop.
     - high
     - The tail is split into a fixed part behind an RC filter and a degenerated tuning part. No mirror
       from a noisy device to the tails has a gain above 4.
     - Row jitter (model.rj_ps) at every corner, from .noise of the whole ring with its bias and the
       ring's impulse sensitivity function, with the noise by source printed and plotted. The project row
       tail_noise bounds the tail's relative noise.
   * - R12
     - The lock rows were judged 31 reference cycles after the step, inside the filter's R·C1 tail (127 ns
       at tt, 183 ns at ss). An ideal loop whose pump runs at a third of its current still gives 17.5 ps
       over the judged cycles.
     - high
     - Lock is judged only once the loop has settled (the last ten cycles' mean within 2 ps of the ten
       before), in the specification's two-run form at every corner.
     - Loop bench settling run at tt, ss and ff and at both references: lock_typical, lock_corners and
       lock_corners_low are judged at its end, and the project rows lock_drift and lock_drift_low hold
       loop.drift_ps to 2 ps. The transistor run's step_correction rows and model_agreement check the
       pump's strength on transistors alone.
   * - R13
     - The ring's frequency at a fixed vctrl moved 17 to 20% from -40 to 85 C. At ss, 0.665 V and band
       15 it ran at 5.98 GHz cold and 5.13 GHz hot at 0.35 V, so a loop trimmed hot needed vctrl near
       0.14 V cold, with fc near 19 MHz.
     - high
     - A capacitor load, an input pair in moderate inversion and a threshold-free V-to-I, for a drift of
       at most a quarter band.
     - vco bench at both temperature ends of each process, project row drift_band, and the hold row with
       codes found at the other end.
   * - R14
     - The ring's mirrors were plain, so their drains followed vdd. The estimate was 3.3 GHz/V and about
       21 ps peak to peak for 10 mV at 100 MHz.
     - high
     - Mirrors from vdd are stacked like the bias's, and the tails are long or stacked.
     - supply bench, row supply_tie at every corner.
   * - R15
     - The locked rows asked for three loop runs twice, so CI ran nine whole transistor loops. That took
       42 minutes on 8 cores and would take about two hours on 2, past CI's 120 minutes.
     - medium
     - lock_typical, lock_corners, power and model_agreement share the corner's 312.5 MHz run, and
       lock_corners_low runs at 250 MHz, so six runs serve. The CPU budget is 150 core-minutes.
     - The shared runs are in the locked limits. The two-run form and the closing note with the CI run's
       wall time and summed bench CPU are not yet covered, since they come with the model.
   * - R16
     - The README's two commands set nothing up. On a fresh machine make test failed on import.
     - medium
     - ``make run`` and ``make test`` build ``.venv`` from ``requirements.txt`` through a stamp and put
       ``.venv/bin`` first on PATH. ``.ci/run`` installs missing Debian packages, checks the tools and
       PDK_ROOT, and calls ``make test``. A pytest run that collects nothing fails.
     - make test set-up: ``.ci/run`` with an empty HOME on a clean clone built ``.venv`` and passed the
       unit tests (run up to the unit tests, without the sign-off).
   * - R17
     - The figures in README.md and doc/datasheet.md were typed by hand from different runs, and the
       per-corner fc and phase margin used nominal R, C and unit current (at ss the unit current is
       1.63 uA and R and C are 1.2 times nominal).
     - medium
     - ``bench/tables.py`` (``make tables``) writes both results tables from one named run's values. The
       model is fitted at the corner.
     - ``tests/test_tables.py``: a known table, the worst picked in both orders, a row with no value
       never met, a garbled or missing file failing. The model's fit at the corner is not yet covered.
   * - R18
     - A tail filter near 100 kHz starts from 0 V at enable. Its time constant is 1.6 us at tt and
       2.3 us at ss, so settling to 0.1 mV takes 12.7 to 18.3 us and cold start passes 20 us, or the
       trim counts a rising tail.
     - high
     - A switch shorts the filter's resistor while the ring wakes (the wake port) and opens before the
       band search. The filter keeps its voltage in standby.
     - startup bench, row ring_start at every corner, times the ring from en. Not yet covered: the
       filters' settling from a discharged state. A run at tt with the wake switches closed and every
       filter capacitor at 0 V took about 1.5 us for the fixed tails' line (20 uA into 40 pF) and over
       3 us for the window middle's line, longer than the plan's 64-cycle wake, so the logic's wake count
       must come from a bench of that settling at every corner (listed in ``signoff/pending``).
   * - R19
     - The tail filter's own resistor noise reaches the tail through its gm. At 85 C and a gm/I of 20
       per volt it gives 4.9 ps with 1 pF and 1.6 ps with 10 pF at a 100 kHz corner.
     - high
     - The fixed tails' line is filtered by 1.6 Mohm and 40 pF, a corner near 2.5 kHz rather than the
       plan's 20 kHz, because above the corner the resistor's noise at the line goes as
       sqrt(4kT/R)/(2 pi f C). The swing reference, the window middle and the I0 mirror's gate have
       filters of their own, and the load bias capacitor is 2 pF, small enough that the ring's gain lags
       by under 10 degrees at 10 MHz.
     - Row jitter (model.rj_ps), whose noise by source names the tail filter.
   * - R20
     - The drift allowed (a quarter band) exceeds the window's margin (0.175 band at an overlap of 0.35).
       Calibrated cold and run hot, vctrl needed 30 mV outside the window, where neither the pump nor the
       V-to-I was checked.
     - high
     - The loop tracks at least a quarter band beyond the window on each side (0.20 to 0.50 V), with the
       pump matched there.
     - pump bench, project row pump_tracking at the tracking range's ends, and the vco bench's hold row.
   * - R21
     - An automatic recalibration after a loss of lock runs a band search under the fabric. A 0.2 to
       0.3% frequency step sets lol, and the recalibration takes 12 us with the clock anywhere from 4.09
       to 5.2 GHz.
     - high
     - lol keeps the codes and reacquires by the standby-exit path. Calibration runs only on cal_start,
       with the output held off, and a CTRL bit gates the output while lol is set.
     - Logic bench case loss_of_lock_frequency_step: a 1% step sets lol after 9 cycles, and the loop
       relocks in 0.57 us with the same codes and no band search (RTL against the edge model).
   * - R22
     - A settling run on transistors alone costs 50 to 95 minutes a corner at about 7 s of CPU per
       simulated ns, so six runs need at least 350 core-minutes.
     - high
     - The two-run form at every corner. The settling run has the ring and dividers behavioural, and
       the transistor run lasts thirteen reference cycles with a 100 ps step after the third.
     - Loop bench at every corner and both references. It prints settle_cpu_s, transistor_cpu_s and
       bench_cpu_s, and the whole CI run's CPU is given with each landing.
   * - R23
     - The loop bench started every node at 0 V (uic) apart from the preset and closed the loop 6.4 ns
       later, while the pump's 0.5 pF gate lines were still charging. At tt with a 180 ps step the first
       pulses raised vctrl by 1.4, 6.2 and 15 mV where full current gives 23 to 25 mV.
     - medium
     - The transient starts from the operating point with only the presets set.
     - loop bench from the operating point (the all-transistor step run) and the model_agreement row.
   * - R24
     - No device carried junction areas or perimeters, so the schematics ran with no junction
       capacitance. With a rough per-fin estimate the landed ring fell to 4.37 to 6.10 GHz at tt and to
       3.73 to 5.34 GHz at ss, 85 C, below the 5.0 GHz that range_high needs.
     - high
     - One rule, written once in ``spice/params.sp`` from the kit's fin pitch, fin width and contacted
       gate pitch, gives every device its asej, adej, psej and pdej from its fin count, with the shared
       diffusion split between stacked devices. Every block is re-sized with it.
     - ``tests/test_junctions.py`` finds no MOS line in ``spice/`` or ``bench/`` without the rule, and
       every bench runs with the junctions.

Review of the quiet ring and the logic, and of plan revision 4
---------------------------------------------------------------

The landed quiet ring, logic and fitted model were read as a design review reads them, and revision 4
of the plan was then read by one more reviewer with only the requirements and the plan (R34 to R38). Rows
whose part comes later say so in their covering column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R25
     - Cold start took 4612 reference cycles in the RTL with a 64-cycle wake that did not cover the ring's
       filters, which settle in 1.5 to over 3 us from a discharged state. A wake long enough at 312.5 MHz
       gives 21.9 us at 250 MHz.
     - high
     - C1 charges at the middle preset with hold clear during the wake, and the ring's tails stay off
       until the wake's last 51 ns. The window middle's line runs at four times the current into a quarter
       of the resistor, and the swing reference, since enlarged against mismatch (R9), runs 320 uA into
       930 ohm. Every wait is set in ns (WAKE_NS 6350, C1_NS 4200) from the start-up bench's slowest
       corner with 25% margin and counted in cycles of the reference that CTRL names. The band search keeps
       its counts.
     - Start-up bench wake_us and c1_settle_us at every corner, project rows wake_margin and c1_margin
       (138% and 89% at ss, where the window middle's filtered line is now the slowest at 2.66 us). Model bench coldstart_us at both references (row cold_start, 17.5 to 17.8 us
       at 250 MHz). Logic bench cases cold_start_250 and
       cold_start_312, and tests/test_logic_sequence.py and tests/test_logic_search.py.
   * - R26
     - The lock flag fell about 8 reference cycles after a disturbance, and a band write in manual mode
       left it high with -768 ps of phase error.
     - high
     - The flag falls at the second consecutive out-of-window comparison or a count miss, reading inwin
       on the falling reference edge, and on the edge of any accepted BAND, ICP or RSEL write, one cycle
       before the code changes.
     - Model bench flag_error_ps over cold start at both references, relock and each code write (row
       lock_flag_truth), and flag_latency after a reference glitch and a 300 ps step (project row
       lock_flag_latency). Logic bench cases reference_glitch, reference_phase_step and
       manual_code_writes, and tests/test_logic_lock.py.
   * - R27
     - A reference pause during a calibration started by cal_start in manual mode resumed through the
       standby-exit path, on a half-searched band with the old pump code.
     - medium
     - An interrupted calibration is latched and restarts from the band search in both modes.
     - Logic bench cases reference_pause_in_band_search, reference_pause_in_gain_count and their manual
       versions, and tests/test_logic_sequence.py.
   * - R28
     - A reacquisition that never succeeded left the logic in ACQUIRE with no status.
     - medium
     - After 4096 reference cycles in ACQUIRE, acq_fail (STATUS bit 6) is set. In automatic mode the
       logic calibrates again with the output held off; in manual mode it waits for the host.
     - Logic bench cases acquisition_timeout_automatic and acquisition_timeout_manual, with the ring
       moved 2% beyond its band's reach, and tests/test_logic_sequence.py.
   * - R29
     - The trim took the resistor code nearest nominal, so at 312.5 MHz and a count difference of 110 the
       code step alone erred by 5.1%.
     - low
     - The generated table gives the pair of codes whose bandwidth lies nearest 10 MHz (-3.27% at that
       point, 4.62% worst at 250 MHz and 4.46% at 312.5 MHz, model).
     - tests/test_logic_trim.py, a sweep of every count difference at reference codes 0 and 7 in Icarus
       against a search of every pair. Logic bench case trim_nearest_pair.
   * - R30
     - The jitter estimate adds the input pair's and band switches' noise at an and ap in power, but
       those devices push equal and opposite currents into the two nodes, where the ISF has opposite
       signs. At tt an antiphase kick gives 1.99 times the one-sided ISF.
     - medium
     - The clamp deck takes .noise of one controlled source, Gamma_an·i(an) + Gamma_ap·i(ap), at each
       state of the cycle.
     - Not built yet. An antiphase kick run and a synthetic clamp case with +i and -i into an and ap.
   * - R31
     - The stage tails' white noise enters the estimate at baseband only, although the pair commutates
       it. With R30, rj moves from 2.79 to about 3.09 ps at tt and from 3.39 to about 3.74 ps at ss.
     - medium
     - The tails' white noise is taken in the clamp deck over the cycle; only shared and slow noise
       stays in the frequency deck.
     - Not built yet. Model bench rj_ps at every corner with its per-source table.
   * - R32
     - The ring swings 0.12 to 0.19 V single-ended, so its frequency follows the loads' gm, and dF/dI is
       1.31 to 1.36 times higher at -40 C than at 85 C. Trimmed at one end and run at the other, the
       bandwidth reaches 12.8 to 14.3 MHz and falls to 7.23 MHz at ss.
     - high
     - A PTAT share in the pump's unit current matched to the ring's law, or a ring at the replica's
       full swing.
     - Not built yet. Vco bench hold_bw_low, hold_bw_high and band_drift at every corner (listed in
       ``signoff/pending``).
   * - R33
     - On reference loss the held dn pulse pulled vctrl to the rail within the watchdog's 24 ns, and C1
       took part of it.
     - medium
     - While the lock flag is high, the detector cuts the pump when dn is still high at the falling fb
       edge after the edge that raised it (R35).
     - Stopped-reference bench c1_move_mv at every corner (project row ref_loss_c1): 4.8, 4.8 and 7.5 mV
       at tt, ss and ff, against 20 mV at tt without the cut. Logic bench cases reference_stuck_high and
       reference_stuck_low with the model's C1 (3.7 mV), and tests/test_edge.py.
   * - R34
     - With a PTAT share in the pump and a flat ladder, the gain count cannot see the unit current's
       drift, so the bandwidth at the calibration temperature is off by the unit current's ratio.
     - high
     - The step between the quarter presets is a copy of the pump's unit current through a resistor of
       the filter's kind.
     - Not built yet, as it comes with R32. Bandwidth row at ss and ff and the hold rows.
   * - R35
     - A watchdog that must see fb cycles without a reference edge still acts 3 to 4 fb periods after
       the last edge, because its synchroniser and edge register cannot be dropped.
     - high
     - The cut of R33 is in the detector itself, with no synchroniser, since in lock reference edges sit
       half a period from the falling fb edge. The watchdog keeps hold, lock and ref_lost at 4 fb cycles.
     - Stopped-reference bench at every corner (row ref_loss_c1), and tests/test_logic_watchdog.py.
   * - R36
     - A flag that falls at the first out-of-window comparison would chatter in steady lock.
     - medium
     - The flag falls at the second consecutive bad comparison, and loss of lock still takes 4 or a
       count miss.
     - Logic bench case steady_static_error (22 ps of static error with random error, fixed seed, no
       flag fall in 10,000 cycles), and the model bench's flag_latency.
   * - R37
     - A ten-cycle transistor run cannot start in lock from the codes and vctrl alone. The divider's
       first edge lands anywhere within a ring period (200 to 250 ps) of the reference, and a ring 0.1%
       off the fitted one walks 14 ps in ten cycles, 14% of the step against a 20% limit.
     - medium
     - The transistor run goes three reference cycles first. The edge model is seeded with the phase
       error and the ring's frequency measured at those fb edges, then both take the same 100 ps step
       and are compared over the next ten cycles.
     - Loop bench transistor run at every corner and both references: model_agreement
       (loop.model_error_pct), and the project rows step_count and step_correction.
   * - R38
     - The CPU budget counted the ten-cycle transistor runs but not the six settling runs, which last
       0.3 to 0.9 us and would cost over 350 core-minutes on transistors alone.
     - medium
     - The settling run's oscillator and divider are a phase integrator that emits fb edges
       (``bench/behav/ring_divider.sp``), with no ring waveform.
     - Loop bench settling run: it prints settle_cpu_s_per_ns, which must stay under about 1.5 s of CPU
       per simulated ns. The whole CI run's CPU is given with each landing.

Review of the last transistor rows and the first crossings, and of plan revision 5
-----------------------------------------------------------------------------------

The landed netlists, the crossings and doubled-wire tables and a whole sign-off run were read as a design
review reads them, and revision 5 of the plan was then read at the crossings and the CPU budget (R39 to
R48). Rows of the planned fractional mode (R49 to R53) are covered when that mode is built. The crossing
figures below come from the schematic, in the crossings table (``make crossings``, doc/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R39
     - The converter's first-pair tail takes its gate from en while its loads follow the resistors. At
       ff, 0.735 V, -40 C with the passives at 1.2 it gives no edge after its first, so the divider,
       duty and pump benches stop there.
     - high
     - The bias has a fourth 10 uA output (id2s), which the converter mirrors into both tails, and en only
       switches the mirror. The first pair's loads are 3.2 kohm, so their drop is an I·R product of
       resistors of one kind.
     - Project row cross_converter_passives_high (sustain.edges_per_period at ff with the passives at
       1.2), and the divider, duty and sustain benches at every crossing in the crossings table.
   * - R40
     - At ss, 0.665 V, 85 C with the passives at 0.8, the ring's swing falls to 1 to 4% of its start
       within 12 ns at 0.45 V in bands 8 and 15.
     - high
     - The input pairs are 240 fins (from 160) and the replica's pair 480, which raises the stage gain at
       that point from 2.27 to 2.65.
     - Project row cross_sustain_passives_low (sustain.swing_ratio, at least half the tt swing in bands
       0, 7, 10 and 15 at 0.20 and 0.50 V), and the sustain bench at every crossing.
   * - R41
     - The vco bench read the decay of its start-up kick as 9.1 to 11.1 GHz at ss with the passives at
       0.8.
     - medium
     - Every frequency, period or duty reading of the vco, duty, divider, supply and sustain benches first
       checks that the swing over its window's last three cycles is within 10% of its first three
       (``measure.swing_holds``), or fails and says so.
     - tests/test_measure.py: a steady sine passes, a fast and a slow decay and a growing start fail, and
       too few cycles or a garbled wave fail.
   * - R42
     - The CI run's CPU doubles on a loaded machine, and the pump's fault reran the spur and the
       twenty-seed sweeps at every corner.
     - medium
     - CPU budgeted by bench on an idle machine. The pump's tracking ends run as their own short bench
       (pumptrack), which the pump's fault reruns in about 15 CPU-seconds a corner.
     - ``signoff/pll.toml`` (fault cp_down_copy_half on pump_tracking) and the CPU of each whole CI run
       on an idle machine.
   * - R43
     - The doubled-wire sweep has rows without a doubled figure, and inwin_window at ss fails with
       doubled loads.
     - medium
     - The sweep runs alone, and the detector's window is mended or listed.
     - Not built yet (``signoff/pending``, wire_sweep).
   * - R44
     - The ring's stop follows the resistors alone. At ss, 0.665 V, 85 C, R 0.8 and C 1.2, bands 8 and
       10 die at the middle preset.
     - high
     - Six crossings with R and C apart, and the ring's wider pairs of R40.
     - Project row cross_sustain_resistors_low, and the crossings table at six crossings.
   * - R45
     - At ss, 0.665 V, 85 C and R 0.8, the pump tracks within 9.72% at 0.50 V, and within 11.0% with
       its unit current at 1.44 times nominal.
     - medium
     - The up side's units are 4 fins over 12 (from 2 over 4), with the reference stacks to match and a
       1.5 pF gate-line capacitor. The pumptrack bench gives 5.61% with the resistors at 0.696, which
       stands for 1.44 times the unit current.
     - Project row cross_pump_tracking (pumptrack at slow_passives_low).
   * - R46
     - A 10% decay test over a short window judges the bench's kick and not the ring.
     - medium
     - The 12 ns sustain runs with their floor of half the tt swing judge the ring, and the 10% check
       only guards readings.
     - The sustain rows of R40 and R44, and tests/test_measure.py.
   * - R47
     - The CPU row put the measured time in the wrong benches and had none for the crossing rows.
     - medium
     - The crossing rows run on the short pumptrack, standby and sustain benches, and every bench prints
       the CPU of its simulations (``cpu_s`` or ``bench_cpu_s`` in its log).
     - The CPU of each whole CI run on an idle machine: 278 core-minutes and 44.6 minutes for 8a94fa6,
       still over the budget and listed in ``signoff/pending`` (ci_cpu_budget).
   * - R48
     - C1's hold leaks 382 pA at 0.50 V at fast_hot_low, 9.85 mV over the longest refresh interval.
     - low
     - The standby bench holds C1 from 0.20, 0.35 and 0.50 V and judges the worst, and REFRESH_CYCLES is
       32768 (131 us at 250 MHz), which leaves 4.7 mV at 0.50 V at fast_hot_low.
     - Project rows standby_droop (every corner) and cross_hold_droop (0.50 V at fast_hot_low).
   * - R49
     - At slow_passives_low the supply bench read 11.9 ps against 10, because the replica loop still
       moved the load bias at 100 MHz.
     - high
     - Cbp is 2 pF (from 1 pF).
     - Project row cross_supply_passives_low, and the supply bench at every crossing.
