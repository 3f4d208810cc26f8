<!-- Written by bench/crossings.py (make crossings); do not edit by hand -->

# Corner crossings

The sign-off corners move process, supply, temperature and passives together. The crossings below move them
apart within the specification's ranges (0.7 V +-5%, -40 to 85 C, resistors and capacitors +-20%), and each
block's shortest bench is run once at each of them, outside CI. Every figure comes from the block's schematic
at that crossing, and a row whose source names the model takes the schematic's figures into the linear loop
model. The vco bench simulates -40 C and 85 C itself at every point, so a crossing moves only its process,
supply and passives. To repeat every run and rewrite this page, run `make crossings`.

| Crossing | Corner | Conditions |
|---|---|---|
| slow_cold | ss | ss devices, 0.665 V, -40 C, resistors and capacitors 1.2 |
| fast_hot_low | ff | ff devices, 0.665 V, 85 C, resistors and capacitors 0.8 |
| fast_passives_high | ff | ff devices, 0.735 V, -40 C, resistors and capacitors 1.2 |
| slow_passives_low | ss | ss devices, 0.665 V, 85 C, resistors and capacitors 0.8 |
| slow_resistors_low | ss | ss devices, 0.665 V, 85 C, resistors 0.8, capacitors 1.2 |
| fast_resistors_high | ff | ff devices, 0.735 V, -40 C, resistors 1.2, capacitors 0.8 |

| Bench | Blocks |
|---|---|
| preset | bias, lpf |
| window | pfd |
| pump | cp |
| pumptrack | cp (tracking ends) |
| vco | vco |
| tail | vco |
| sustain | vco, d2s (sustain) |
| divider | d2s, div2, div8 |
| duty | outbuf |
| standby | lpf (C1 held) |

## Results

The margin is the distance inside the nearer limit, in the row's unit, and is negative for a miss. A run that
failed, or a figure that its bench did not print, is shown as failed with the reason, and has no value.

| Row | Figure | Crossing | Limit | Value | Margin | Source | Status |
|---|---|---|---|---|---|---|---|
| preset_settle | preset.settle_hold_ns | slow_cold | at most 51 ns | 41.3 ns | 9.7 ns | schematic | met |
| preset_settle | preset.settle_hold_ns | fast_hot_low | at most 51 ns | 24 ns | 27 ns | schematic | met |
| preset_settle | preset.settle_hold_ns | fast_passives_high | at most 51 ns | 38.4 ns | 12.6 ns | schematic | met |
| preset_settle | preset.settle_hold_ns | slow_passives_low | at most 51 ns | 27.2 ns | 23.8 ns | schematic | met |
| preset_settle | preset.settle_hold_ns | slow_resistors_low | at most 51 ns | 33.8 ns | 17.2 ns | schematic | met |
| preset_settle | preset.settle_hold_ns | fast_resistors_high | at most 51 ns | 30.5 ns | 20.5 ns | schematic | met |
| inwin_window | window.inwin_ps | slow_cold | at most 50 ps | 41.58 ps | 8.42 ps | schematic | met |
| inwin_window | window.inwin_ps | fast_hot_low | at most 50 ps | 31.62 ps | 18.38 ps | schematic | met |
| inwin_window | window.inwin_ps | fast_passives_high | at most 50 ps | 25.92 ps | 24.08 ps | schematic | met |
| inwin_window | window.inwin_ps | slow_passives_low | at most 50 ps | 44.53 ps | 5.47 ps | schematic | met |
| inwin_window | window.inwin_ps | slow_resistors_low | at most 50 ps | 44.53 ps | 5.47 ps | schematic | met |
| inwin_window | window.inwin_ps | fast_resistors_high | at most 50 ps | 25.92 ps | 24.08 ps | schematic | met |
| pump_window | pump.mismatch_pct | slow_cold | at most 10 % | 2.264 % | 7.736 % | schematic | met |
| ref_spur | pump.spur_dbc | slow_cold | at most -35 dBc | -52.62 dBc | 17.62 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | slow_cold | at most 10 ps | 18.36 ps | -8.357 ps | schematic | missed (stretch) |
| pump_window | pump.mismatch_pct | fast_hot_low | at most 10 % | 2.642 % | 7.358 % | schematic | met |
| ref_spur | pump.spur_dbc | fast_hot_low | at most -35 dBc | -46.17 dBc | 11.17 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | fast_hot_low | at most 10 ps | 12.73 ps | -2.734 ps | schematic | missed (stretch) |
| pump_window | pump.mismatch_pct | fast_passives_high | at most 10 % | 2.463 % | 7.537 % | schematic | met |
| ref_spur | pump.spur_dbc | fast_passives_high | at most -35 dBc | -50.98 dBc | 15.98 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | fast_passives_high | at most 10 ps | 46.86 ps | -36.86 ps | schematic | missed (stretch) |
| pump_window | pump.mismatch_pct | slow_passives_low | at most 10 % | 3.099 % | 6.901 % | schematic | met |
| ref_spur | pump.spur_dbc | slow_passives_low | at most -35 dBc | -46.98 dBc | 11.98 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | slow_passives_low | at most 10 ps | 18.02 ps | -8.025 ps | schematic | missed (stretch) |
| pump_window | pump.mismatch_pct | slow_resistors_low | at most 10 % | 3.102 % | 6.898 % | schematic | met |
| ref_spur | pump.spur_dbc | slow_resistors_low | at most -35 dBc | -46.78 dBc | 11.78 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | slow_resistors_low | at most 10 ps | 14.63 ps | -4.632 ps | schematic | missed (stretch) |
| pump_window | pump.mismatch_pct | fast_resistors_high | at most 10 % | 2.689 % | 7.311 % | schematic | met |
| ref_spur | pump.spur_dbc | fast_resistors_high | at most -35 dBc | -51.55 dBc | 16.55 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | fast_resistors_high | at most 10 ps | 46.85 ps | -36.85 ps | schematic | missed (stretch) |
| pump_tracking | pumptrack.mismatch_track_pct | slow_cold | at most 10 % | 3.592 % | 6.408 % | schematic | met |
| cross_pump_tracking | pumptrack.mismatch_track_pct | slow_cold | at most 10 % | 3.592 % | 6.408 % | schematic | met |
| pump_tracking | pumptrack.mismatch_track_pct | fast_hot_low | at most 10 % | 4.709 % | 5.291 % | schematic | met |
| cross_pump_tracking | pumptrack.mismatch_track_pct | fast_hot_low | at most 10 % | 4.709 % | 5.291 % | schematic | met |
| pump_tracking | pumptrack.mismatch_track_pct | fast_passives_high | at most 10 % | 3.22 % | 6.78 % | schematic | met |
| cross_pump_tracking | pumptrack.mismatch_track_pct | fast_passives_high | at most 10 % | 3.22 % | 6.78 % | schematic | met |
| pump_tracking | pumptrack.mismatch_track_pct | slow_passives_low | at most 10 % | 5.187 % | 4.813 % | schematic | met |
| cross_pump_tracking | pumptrack.mismatch_track_pct | slow_passives_low | at most 10 % | 5.187 % | 4.813 % | schematic | met |
| pump_tracking | pumptrack.mismatch_track_pct | slow_resistors_low | at most 10 % | 5.191 % | 4.809 % | schematic | met |
| cross_pump_tracking | pumptrack.mismatch_track_pct | slow_resistors_low | at most 10 % | 5.191 % | 4.809 % | schematic | met |
| pump_tracking | pumptrack.mismatch_track_pct | fast_resistors_high | at most 10 % | 3.228 % | 6.772 % | schematic | met |
| cross_pump_tracking | pumptrack.mismatch_track_pct | fast_resistors_high | at most 10 % | 3.228 % | 6.772 % | schematic | met |
| range_low | vco.f_low_ghz | slow_cold | at most 4 GHz | 1.566 GHz | 2.434 GHz | schematic | met |
| range_high | vco.f_high_ghz | slow_cold | at least 5 GHz | 5.512 GHz | 0.5118 GHz | schematic | met |
| band_overlap | vco.overlap_min | slow_cold | at least 0.2 band | 0.3337 band | 0.1337 band | schematic | met |
| band_drift | vco.drift_band | slow_cold | at most 0.25 band | 0.6668 band | -0.4168 band | schematic | missed |
| hold_vctrl_low | vco.hold_vctrl_min_v | slow_cold | at least 0.2 V | 0.2914 V | 0.0914 V | schematic | met |
| hold_vctrl_high | vco.hold_vctrl_max_v | slow_cold | at most 0.5 V | 0.4595 V | 0.0405 V | schematic | met |
| hold_bw_low | vco.hold_bw_min_mhz | slow_cold | at least 7.5 MHz | 7.51 MHz | 0.01 MHz | model and schematic | met |
| hold_bw_high | vco.hold_bw_max_mhz | slow_cold | at most 12.5 MHz | 12.32 MHz | 0.177 MHz | model and schematic | met |
| range_low | vco.f_low_ghz | fast_hot_low | at most 4 GHz | 3.431 GHz | 0.5693 GHz | schematic | met |
| range_high | vco.f_high_ghz | fast_hot_low | at least 5 GHz | 9.889 GHz | 4.889 GHz | schematic | met |
| band_overlap | vco.overlap_min | fast_hot_low | at least 0.2 band | 0.3643 band | 0.1643 band | schematic | met |
| band_drift | vco.drift_band | fast_hot_low | at most 0.25 band | 0.8606 band | -0.6106 band | schematic | missed |
| hold_vctrl_low | vco.hold_vctrl_min_v | fast_hot_low | at least 0.2 V | 0.3456 V | 0.1456 V | schematic | met |
| hold_vctrl_high | vco.hold_vctrl_max_v | fast_hot_low | at most 0.5 V | 0.3977 V | 0.1023 V | schematic | met |
| hold_bw_low | vco.hold_bw_min_mhz | fast_hot_low | at least 7.5 MHz | 7.348 MHz | -0.152 MHz | model and schematic | missed |
| hold_bw_high | vco.hold_bw_max_mhz | fast_hot_low | at most 12.5 MHz | 14.78 MHz | -2.28 MHz | model and schematic | missed |
| range_low | vco.f_low_ghz | fast_passives_high | at most 4 GHz | none | none | schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.110 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.297 GHz/V: rs 0: pump code 206 (206.06); rs 1: pump code 172 (17 |
| range_high | vco.f_high_ghz | fast_passives_high | at least 5 GHz | none | none | schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.110 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.297 GHz/V: rs 0: pump code 206 (206.06); rs 1: pump code 172 (17 |
| band_overlap | vco.overlap_min | fast_passives_high | at least 0.2 band | none | none | schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.110 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.297 GHz/V: rs 0: pump code 206 (206.06); rs 1: pump code 172 (17 |
| band_drift | vco.drift_band | fast_passives_high | at most 0.25 band | none | none | schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.110 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.297 GHz/V: rs 0: pump code 206 (206.06); rs 1: pump code 172 (17 |
| hold_vctrl_low | vco.hold_vctrl_min_v | fast_passives_high | at least 0.2 V | none | none | schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.110 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.297 GHz/V: rs 0: pump code 206 (206.06); rs 1: pump code 172 (17 |
| hold_vctrl_high | vco.hold_vctrl_max_v | fast_passives_high | at most 0.5 V | none | none | schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.110 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.297 GHz/V: rs 0: pump code 206 (206.06); rs 1: pump code 172 (17 |
| hold_bw_low | vco.hold_bw_min_mhz | fast_passives_high | at least 7.5 MHz | none | none | model and schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.110 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.297 GHz/V: rs 0: pump code 206 (206.06); rs 1: pump code 172 (17 |
| hold_bw_high | vco.hold_bw_max_mhz | fast_passives_high | at most 12.5 MHz | none | none | model and schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.110 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.297 GHz/V: rs 0: pump code 206 (206.06); rs 1: pump code 172 (17 |
| range_low | vco.f_low_ghz | slow_passives_low | at most 4 GHz | 3.627 GHz | 0.3728 GHz | schematic | met |
| range_high | vco.f_high_ghz | slow_passives_low | at least 5 GHz | 9.749 GHz | 4.749 GHz | schematic | met |
| band_overlap | vco.overlap_min | slow_passives_low | at least 0.2 band | 0.3562 band | 0.1562 band | schematic | met |
| band_drift | vco.drift_band | slow_passives_low | at most 0.25 band | 1.327 band | -1.077 band | schematic | missed |
| hold_vctrl_low | vco.hold_vctrl_min_v | slow_passives_low | at least 0.2 V | 0.2703 V | 0.0703 V | schematic | met |
| hold_vctrl_high | vco.hold_vctrl_max_v | slow_passives_low | at most 0.5 V | 0.55 V | -0.05 V | schematic | missed |
| hold_bw_low | vco.hold_bw_min_mhz | slow_passives_low | at least 7.5 MHz | 5.568 MHz | -1.932 MHz | model and schematic | missed |
| hold_bw_high | vco.hold_bw_max_mhz | slow_passives_low | at most 12.5 MHz | 13.02 MHz | -0.516 MHz | model and schematic | missed |
| range_low | vco.f_low_ghz | slow_resistors_low | at most 4 GHz | 2.489 GHz | 1.511 GHz | schematic | met |
| range_high | vco.f_high_ghz | slow_resistors_low | at least 5 GHz | 7.713 GHz | 2.713 GHz | schematic | met |
| band_overlap | vco.overlap_min | slow_resistors_low | at least 0.2 band | 0.3065 band | 0.1065 band | schematic | met |
| band_drift | vco.drift_band | slow_resistors_low | at most 0.25 band | 1.203 band | -0.9526 band | schematic | missed |
| hold_vctrl_low | vco.hold_vctrl_min_v | slow_resistors_low | at least 0.2 V | 0.2055 V | 0.0055 V | schematic | met |
| hold_vctrl_high | vco.hold_vctrl_max_v | slow_resistors_low | at most 0.5 V | 0.4471 V | 0.0529 V | schematic | met |
| hold_bw_low | vco.hold_bw_min_mhz | slow_resistors_low | at least 7.5 MHz | 6.989 MHz | -0.511 MHz | model and schematic | missed |
| hold_bw_high | vco.hold_bw_max_mhz | slow_resistors_low | at most 12.5 MHz | 11.86 MHz | 0.643 MHz | model and schematic | met |
| range_low | vco.f_low_ghz | fast_resistors_high | at most 4 GHz | none | none | schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.034 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.315 GHz/V: rs 0: pump code 194 (193.93); rs 1: pump code 162 (161. |
| range_high | vco.f_high_ghz | fast_resistors_high | at least 5 GHz | none | none | schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.034 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.315 GHz/V: rs 0: pump code 194 (193.93); rs 1: pump code 162 (161. |
| band_overlap | vco.overlap_min | fast_resistors_high | at least 0.2 band | none | none | schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.034 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.315 GHz/V: rs 0: pump code 194 (193.93); rs 1: pump code 162 (161. |
| band_drift | vco.drift_band | fast_resistors_high | at most 0.25 band | none | none | schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.034 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.315 GHz/V: rs 0: pump code 194 (193.93); rs 1: pump code 162 (161. |
| hold_vctrl_low | vco.hold_vctrl_min_v | fast_resistors_high | at least 0.2 V | none | none | schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.034 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.315 GHz/V: rs 0: pump code 194 (193.93); rs 1: pump code 162 (161. |
| hold_vctrl_high | vco.hold_vctrl_max_v | fast_resistors_high | at most 0.5 V | none | none | schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.034 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.315 GHz/V: rs 0: pump code 194 (193.93); rs 1: pump code 162 (161. |
| hold_bw_low | vco.hold_bw_min_mhz | fast_resistors_high | at least 7.5 MHz | none | none | model and schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.034 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.315 GHz/V: rs 0: pump code 194 (193.93); rs 1: pump code 162 (161. |
| hold_bw_high | vco.hold_bw_max_mhz | fast_resistors_high | at most 12.5 MHz | none | none | model and schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.034 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.315 GHz/V: rs 0: pump code 194 (193.93); rs 1: pump code 162 (161. |
| tail_noise | tail.rel_noise_1mhz | slow_cold | at most 3e-08 /rtHz | 2.602e-08 /rtHz | 3.979e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | fast_hot_low | at most 3e-08 /rtHz | 2.437e-08 /rtHz | 5.628e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | fast_passives_high | at most 3e-08 /rtHz | 2.699e-08 /rtHz | 3.009e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | slow_passives_low | at most 3e-08 /rtHz | 2.256e-08 /rtHz | 7.443e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | slow_resistors_low | at most 3e-08 /rtHz | 2.195e-08 /rtHz | 8.049e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | fast_resistors_high | at most 3e-08 /rtHz | 2.787e-08 /rtHz | 2.131e-09 /rtHz | schematic | met |
| cross_sustain_resistors_low | sustain.swing_ratio | slow_cold | at least 0.5 | 0.9945 | 0.4945 | schematic | met |
| cross_sustain_passives_low | sustain.swing_ratio | slow_cold | at least 0.5 | 0.9945 | 0.4945 | schematic | met |
| cross_converter_passives_high | sustain.edges_per_period | slow_cold | at least 1 | 1 | 0 | schematic | met |
| cross_sustain_resistors_low | sustain.swing_ratio | fast_hot_low | at least 0.5 | 0.8545 | 0.3545 | schematic | met |
| cross_sustain_passives_low | sustain.swing_ratio | fast_hot_low | at least 0.5 | 0.8545 | 0.3545 | schematic | met |
| cross_converter_passives_high | sustain.edges_per_period | fast_hot_low | at least 1 | 1 | 0 | schematic | met |
| cross_sustain_resistors_low | sustain.swing_ratio | fast_passives_high | at least 0.5 | 1.049 | 0.5491 | schematic | met |
| cross_sustain_passives_low | sustain.swing_ratio | fast_passives_high | at least 0.5 | 1.049 | 0.5491 | schematic | met |
| cross_converter_passives_high | sustain.edges_per_period | fast_passives_high | at least 1 | 1 | 0 | schematic | met |
| cross_sustain_resistors_low | sustain.swing_ratio | slow_passives_low | at least 0.5 | 0.6402 | 0.1402 | schematic | met |
| cross_sustain_passives_low | sustain.swing_ratio | slow_passives_low | at least 0.5 | 0.6402 | 0.1402 | schematic | met |
| cross_converter_passives_high | sustain.edges_per_period | slow_passives_low | at least 1 | 1 | 0 | schematic | met |
| cross_sustain_resistors_low | sustain.swing_ratio | slow_resistors_low | at least 0.5 | 0.5709 | 0.0709 | schematic | met |
| cross_sustain_passives_low | sustain.swing_ratio | slow_resistors_low | at least 0.5 | 0.5709 | 0.0709 | schematic | met |
| cross_converter_passives_high | sustain.edges_per_period | slow_resistors_low | at least 1 | 1 | 0 | schematic | met |
| cross_sustain_resistors_low | sustain.swing_ratio | fast_resistors_high | at least 0.5 | 1.062 | 0.5619 | schematic | met |
| cross_sustain_passives_low | sustain.swing_ratio | fast_resistors_high | at least 0.5 | 1.062 | 0.5619 | schematic | met |
| cross_converter_passives_high | sustain.edges_per_period | fast_resistors_high | at least 1 | 1 | 0 | schematic | met |
| divider_margin | divider.fmax_ratio | slow_cold | at least 1.1 x | 2.203 x | 1.103 x | schematic | met |
| divider_margin | divider.fmax_ratio | fast_hot_low | at least 1.1 x | 1.82 x | 0.7203 x | schematic | met |
| divider_margin | divider.fmax_ratio | fast_passives_high | at least 1.1 x | 3.953 x | 2.853 x | schematic | met |
| divider_margin | divider.fmax_ratio | slow_passives_low | at least 1.1 x | 1.273 x | 0.1734 x | schematic | met |
| divider_margin | divider.fmax_ratio | slow_resistors_low | at least 1.1 x | 1.602 x | 0.5016 x | schematic | met |
| divider_margin | divider.fmax_ratio | fast_resistors_high | at least 1.1 x | 3.023 x | 1.923 x | schematic | met |
| duty | duty.duty_pct | slow_cold | 45 to 55 % | 53.33 % | 1.674 % | schematic | met |
| duty | duty.duty_pct | fast_hot_low | 45 to 55 % | 47.5 % | 2.499 % | schematic | met |
| duty | duty.duty_pct | fast_passives_high | 45 to 55 % | 45.83 % | 0.825 % | schematic | met |
| duty | duty.duty_pct | slow_passives_low | 45 to 55 % | 53.38 % | 1.615 % | schematic | met |
| duty | duty.duty_pct | slow_resistors_low | 45 to 55 % | 54.13 % | 0.872 % | schematic | met |
| duty | duty.duty_pct | fast_resistors_high | 45 to 55 % | 46.02 % | 1.024 % | schematic | met |
| standby_droop | standby.droop_mv | slow_cold | at most 10 mV | 1.049 mV | 8.951 mV | schematic | met |
| cross_hold_droop | standby.droop_hi_mv | slow_cold | at most 10 mV | 1.049 mV | 8.951 mV | schematic | met |
| standby_droop | standby.droop_mv | fast_hot_low | at most 10 mV | 4.738 mV | 5.262 mV | schematic | met |
| cross_hold_droop | standby.droop_hi_mv | fast_hot_low | at most 10 mV | 4.738 mV | 5.262 mV | schematic | met |
| standby_droop | standby.droop_mv | fast_passives_high | at most 10 mV | 2.056 mV | 7.944 mV | schematic | met |
| cross_hold_droop | standby.droop_hi_mv | fast_passives_high | at most 10 mV | 2.056 mV | 7.944 mV | schematic | met |
| standby_droop | standby.droop_mv | slow_passives_low | at most 10 mV | 2.609 mV | 7.391 mV | schematic | met |
| cross_hold_droop | standby.droop_hi_mv | slow_passives_low | at most 10 mV | 2.609 mV | 7.391 mV | schematic | met |
| standby_droop | standby.droop_mv | slow_resistors_low | at most 10 mV | 1.752 mV | 8.248 mV | schematic | met |
| cross_hold_droop | standby.droop_hi_mv | slow_resistors_low | at most 10 mV | 1.752 mV | 8.248 mV | schematic | met |
| standby_droop | standby.droop_mv | fast_resistors_high | at most 10 mV | 3.072 mV | 6.928 mV | schematic | met |
| cross_hold_droop | standby.droop_hi_mv | fast_resistors_high | at most 10 mV | 3.072 mV | 6.928 mV | schematic | met |

## CPU

| Bench | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low | slow_resistors_low | fast_resistors_high | Total |
|---|---|---|---|---|---|---|---|
| preset | 27 s | 26 s | 27 s | 27 s | 27 s | 26 s | 160 s |
| window | 154 s | 144 s | 136 s | 231 s | 234 s | 136 s | 1035 s |
| pump | 843 s | 783 s | 746 s | 762 s | 803 s | 739 s | 4676 s |
| pumptrack | 80 s | 72 s | 70 s | 70 s | 70 s | 70 s | 432 s |
| vco | 914 s | 797 s | 736 s | 591 s | 608 s | 625 s | 4271 s |
| tail | 5 s | 5 s | 6 s | 5 s | 5 s | 6 s | 32 s |
| sustain | 178 s | 182 s | 234 s | 174 s | 168 s | 225 s | 1160 s |
| divider | 143 s | 110 s | 124 s | 165 s | 184 s | 165 s | 891 s |
| duty | 235 s | 453 s | 566 s | 373 s | 380 s | 330 s | 2337 s |
| standby | 212 s | 210 s | 209 s | 202 s | 199 s | 192 s | 1222 s |

The whole set of runs took 270.3 core-minutes.
