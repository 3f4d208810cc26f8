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
| supply | bias, vco, d2s (supply ripple) |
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
| ref_spur | pump.spur_dbc | slow_cold | at most -35 dBc | -52.6 dBc | 17.6 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | slow_cold | at most 10 ps | 18.39 ps | -8.394 ps | schematic | missed (stretch) |
| pump_window | pump.mismatch_pct | fast_hot_low | at most 10 % | 2.642 % | 7.358 % | schematic | met |
| ref_spur | pump.spur_dbc | fast_hot_low | at most -35 dBc | -46.26 dBc | 11.26 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | fast_hot_low | at most 10 ps | 12.73 ps | -2.733 ps | schematic | missed (stretch) |
| pump_window | pump.mismatch_pct | fast_passives_high | at most 10 % | 2.463 % | 7.537 % | schematic | met |
| ref_spur | pump.spur_dbc | fast_passives_high | at most -35 dBc | -50.94 dBc | 15.94 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | fast_passives_high | at most 10 ps | 17.84 ps | -7.844 ps | schematic | missed (stretch) |
| pump_window | pump.mismatch_pct | slow_passives_low | at most 10 % | 3.099 % | 6.901 % | schematic | met |
| ref_spur | pump.spur_dbc | slow_passives_low | at most -35 dBc | -46.95 dBc | 11.95 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | slow_passives_low | at most 10 ps | 18.03 ps | -8.027 ps | schematic | missed (stretch) |
| pump_window | pump.mismatch_pct | slow_resistors_low | at most 10 % | 3.102 % | 6.898 % | schematic | met |
| ref_spur | pump.spur_dbc | slow_resistors_low | at most -35 dBc | -46.8 dBc | 11.8 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | slow_resistors_low | at most 10 ps | 14.64 ps | -4.637 ps | schematic | missed (stretch) |
| pump_window | pump.mismatch_pct | fast_resistors_high | at most 10 % | 2.689 % | 7.311 % | schematic | met |
| ref_spur | pump.spur_dbc | fast_resistors_high | at most -35 dBc | -52.22 dBc | 17.22 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | fast_resistors_high | at most 10 ps | 16.92 ps | -6.92 ps | schematic | missed (stretch) |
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
| range_high | vco.f_high_ghz | slow_cold | at least 5 GHz | 5.511 GHz | 0.5114 GHz | schematic | met |
| band_overlap | vco.overlap_min | slow_cold | at least 0.2 band | 0.3338 band | 0.1338 band | schematic | met |
| band_drift | vco.drift_band | slow_cold | at most 0.25 band | 0.6671 band | -0.4171 band | schematic | missed |
| hold_vctrl_low | vco.hold_vctrl_min_v | slow_cold | at least 0.2 V | 0.2915 V | 0.0915 V | schematic | met |
| hold_vctrl_high | vco.hold_vctrl_max_v | slow_cold | at most 0.5 V | 0.4598 V | 0.0402 V | schematic | met |
| hold_bw_low | vco.hold_bw_min_mhz | slow_cold | at least 7.5 MHz | 7.536 MHz | 0.036 MHz | model and schematic | met |
| hold_bw_high | vco.hold_bw_max_mhz | slow_cold | at most 12.5 MHz | 12.33 MHz | 0.169 MHz | model and schematic | met |
| range_low | vco.f_low_ghz | fast_hot_low | at most 4 GHz | 3.431 GHz | 0.5692 GHz | schematic | met |
| range_high | vco.f_high_ghz | fast_hot_low | at least 5 GHz | 9.889 GHz | 4.889 GHz | schematic | met |
| band_overlap | vco.overlap_min | fast_hot_low | at least 0.2 band | 0.3643 band | 0.1643 band | schematic | met |
| band_drift | vco.drift_band | fast_hot_low | at most 0.25 band | 0.8615 band | -0.6115 band | schematic | missed |
| hold_vctrl_low | vco.hold_vctrl_min_v | fast_hot_low | at least 0.2 V | 0.3456 V | 0.1456 V | schematic | met |
| hold_vctrl_high | vco.hold_vctrl_max_v | fast_hot_low | at most 0.5 V | 0.3977 V | 0.1023 V | schematic | met |
| hold_bw_low | vco.hold_bw_min_mhz | fast_hot_low | at least 7.5 MHz | 7.353 MHz | -0.147 MHz | model and schematic | missed |
| hold_bw_high | vco.hold_bw_max_mhz | fast_hot_low | at most 12.5 MHz | 14.75 MHz | -2.249 MHz | model and schematic | missed |
| range_low | vco.f_low_ghz | fast_passives_high | at most 4 GHz | none | none | schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.103 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.298 GHz/V: rs 0: pump code 205 (204.92); rs 1: pump code 171 (17 |
| range_high | vco.f_high_ghz | fast_passives_high | at least 5 GHz | none | none | schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.103 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.298 GHz/V: rs 0: pump code 205 (204.92); rs 1: pump code 171 (17 |
| band_overlap | vco.overlap_min | fast_passives_high | at least 0.2 band | none | none | schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.103 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.298 GHz/V: rs 0: pump code 205 (204.92); rs 1: pump code 171 (17 |
| band_drift | vco.drift_band | fast_passives_high | at most 0.25 band | none | none | schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.103 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.298 GHz/V: rs 0: pump code 205 (204.92); rs 1: pump code 171 (17 |
| hold_vctrl_low | vco.hold_vctrl_min_v | fast_passives_high | at least 0.2 V | none | none | schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.103 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.298 GHz/V: rs 0: pump code 205 (204.92); rs 1: pump code 171 (17 |
| hold_vctrl_high | vco.hold_vctrl_max_v | fast_passives_high | at most 0.5 V | none | none | schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.103 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.298 GHz/V: rs 0: pump code 205 (204.92); rs 1: pump code 171 (17 |
| hold_bw_low | vco.hold_bw_min_mhz | fast_passives_high | at least 7.5 MHz | none | none | model and schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.103 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.298 GHz/V: rs 0: pump code 205 (204.92); rs 1: pump code 171 (17 |
| hold_bw_high | vco.hold_bw_max_mhz | fast_passives_high | at most 12.5 MHz | none | none | model and schematic | failed: the hold figure could not be taken: band 11 at 85 C falls with vctrl near 0.150 V (-0.103 GHz/V), so the loop cannot lock; no codes at 85 C for band 10: no resistor code puts the pump code in 10..31 at 0.298 GHz/V: rs 0: pump code 205 (204.92); rs 1: pump code 171 (17 |
| range_low | vco.f_low_ghz | slow_passives_low | at most 4 GHz | 3.627 GHz | 0.3726 GHz | schematic | met |
| range_high | vco.f_high_ghz | slow_passives_low | at least 5 GHz | 9.749 GHz | 4.749 GHz | schematic | met |
| band_overlap | vco.overlap_min | slow_passives_low | at least 0.2 band | 0.3566 band | 0.1566 band | schematic | met |
| band_drift | vco.drift_band | slow_passives_low | at most 0.25 band | 1.323 band | -1.073 band | schematic | missed |
| hold_vctrl_low | vco.hold_vctrl_min_v | slow_passives_low | at least 0.2 V | 0.2702 V | 0.0702 V | schematic | met |
| hold_vctrl_high | vco.hold_vctrl_max_v | slow_passives_low | at most 0.5 V | 0.55 V | -0.05 V | schematic | missed |
| hold_bw_low | vco.hold_bw_min_mhz | slow_passives_low | at least 7.5 MHz | 5.576 MHz | -1.924 MHz | model and schematic | missed |
| hold_bw_high | vco.hold_bw_max_mhz | slow_passives_low | at most 12.5 MHz | 13.03 MHz | -0.533 MHz | model and schematic | missed |
| range_low | vco.f_low_ghz | slow_resistors_low | at most 4 GHz | 2.489 GHz | 1.511 GHz | schematic | met |
| range_high | vco.f_high_ghz | slow_resistors_low | at least 5 GHz | 7.713 GHz | 2.713 GHz | schematic | met |
| band_overlap | vco.overlap_min | slow_resistors_low | at least 0.2 band | 0.3066 band | 0.1066 band | schematic | met |
| band_drift | vco.drift_band | slow_resistors_low | at most 0.25 band | 1.204 band | -0.9536 band | schematic | missed |
| hold_vctrl_low | vco.hold_vctrl_min_v | slow_resistors_low | at least 0.2 V | 0.2055 V | 0.0055 V | schematic | met |
| hold_vctrl_high | vco.hold_vctrl_max_v | slow_resistors_low | at most 0.5 V | 0.4472 V | 0.0528 V | schematic | met |
| hold_bw_low | vco.hold_bw_min_mhz | slow_resistors_low | at least 7.5 MHz | 6.988 MHz | -0.512 MHz | model and schematic | missed |
| hold_bw_high | vco.hold_bw_max_mhz | slow_resistors_low | at most 12.5 MHz | 11.85 MHz | 0.652 MHz | model and schematic | met |
| range_low | vco.f_low_ghz | fast_resistors_high | at most 4 GHz | none | none | schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.030 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.319 GHz/V: rs 0: pump code 192 (191.70); rs 1: pump code 160 (160. |
| range_high | vco.f_high_ghz | fast_resistors_high | at least 5 GHz | none | none | schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.030 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.319 GHz/V: rs 0: pump code 192 (191.70); rs 1: pump code 160 (160. |
| band_overlap | vco.overlap_min | fast_resistors_high | at least 0.2 band | none | none | schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.030 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.319 GHz/V: rs 0: pump code 192 (191.70); rs 1: pump code 160 (160. |
| band_drift | vco.drift_band | fast_resistors_high | at most 0.25 band | none | none | schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.030 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.319 GHz/V: rs 0: pump code 192 (191.70); rs 1: pump code 160 (160. |
| hold_vctrl_low | vco.hold_vctrl_min_v | fast_resistors_high | at least 0.2 V | none | none | schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.030 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.319 GHz/V: rs 0: pump code 192 (191.70); rs 1: pump code 160 (160. |
| hold_vctrl_high | vco.hold_vctrl_max_v | fast_resistors_high | at most 0.5 V | none | none | schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.030 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.319 GHz/V: rs 0: pump code 192 (191.70); rs 1: pump code 160 (160. |
| hold_bw_low | vco.hold_bw_min_mhz | fast_resistors_high | at least 7.5 MHz | none | none | model and schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.030 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.319 GHz/V: rs 0: pump code 192 (191.70); rs 1: pump code 160 (160. |
| hold_bw_high | vco.hold_bw_max_mhz | fast_resistors_high | at most 12.5 MHz | none | none | model and schematic | failed: the hold figure could not be taken: band 7 at 85 C falls with vctrl near 0.150 V (-0.030 GHz/V), so the loop cannot lock; no codes at 85 C for band 5: no resistor code puts the pump code in 10..31 at 0.319 GHz/V: rs 0: pump code 192 (191.70); rs 1: pump code 160 (160. |
| tail_noise | tail.rel_noise_1mhz | slow_cold | at most 3e-08 /rtHz | 2.602e-08 /rtHz | 3.979e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | fast_hot_low | at most 3e-08 /rtHz | 2.437e-08 /rtHz | 5.628e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | fast_passives_high | at most 3e-08 /rtHz | 2.699e-08 /rtHz | 3.009e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | slow_passives_low | at most 3e-08 /rtHz | 2.256e-08 /rtHz | 7.443e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | slow_resistors_low | at most 3e-08 /rtHz | 2.195e-08 /rtHz | 8.049e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | fast_resistors_high | at most 3e-08 /rtHz | 2.787e-08 /rtHz | 2.131e-09 /rtHz | schematic | met |
| cross_sustain_resistors_low | sustain.swing_ratio | slow_cold | at least 0.5 | 0.9944 | 0.4944 | schematic | met |
| cross_sustain_passives_low | sustain.swing_ratio | slow_cold | at least 0.5 | 0.9944 | 0.4944 | schematic | met |
| cross_converter_passives_high | sustain.edges_per_period | slow_cold | at least 1 | 1 | 0 | schematic | met |
| cross_sustain_resistors_low | sustain.swing_ratio | fast_hot_low | at least 0.5 | 0.8545 | 0.3545 | schematic | met |
| cross_sustain_passives_low | sustain.swing_ratio | fast_hot_low | at least 0.5 | 0.8545 | 0.3545 | schematic | met |
| cross_converter_passives_high | sustain.edges_per_period | fast_hot_low | at least 1 | 1 | 0 | schematic | met |
| cross_sustain_resistors_low | sustain.swing_ratio | fast_passives_high | at least 0.5 | 1.049 | 0.5493 | schematic | met |
| cross_sustain_passives_low | sustain.swing_ratio | fast_passives_high | at least 0.5 | 1.049 | 0.5493 | schematic | met |
| cross_converter_passives_high | sustain.edges_per_period | fast_passives_high | at least 1 | 1 | 0 | schematic | met |
| cross_sustain_resistors_low | sustain.swing_ratio | slow_passives_low | at least 0.5 | 0.6403 | 0.1403 | schematic | met |
| cross_sustain_passives_low | sustain.swing_ratio | slow_passives_low | at least 0.5 | 0.6403 | 0.1403 | schematic | met |
| cross_converter_passives_high | sustain.edges_per_period | slow_passives_low | at least 1 | 1 | 0 | schematic | met |
| cross_sustain_resistors_low | sustain.swing_ratio | slow_resistors_low | at least 0.5 | 0.5709 | 0.0709 | schematic | met |
| cross_sustain_passives_low | sustain.swing_ratio | slow_resistors_low | at least 0.5 | 0.5709 | 0.0709 | schematic | met |
| cross_converter_passives_high | sustain.edges_per_period | slow_resistors_low | at least 1 | 1 | 0 | schematic | met |
| cross_sustain_resistors_low | sustain.swing_ratio | fast_resistors_high | at least 0.5 | 1.062 | 0.562 | schematic | met |
| cross_sustain_passives_low | sustain.swing_ratio | fast_resistors_high | at least 0.5 | 1.062 | 0.562 | schematic | met |
| cross_converter_passives_high | sustain.edges_per_period | fast_resistors_high | at least 1 | 1 | 0 | schematic | met |
| supply_tie | supply.tie_pp_ps | slow_cold | at most 10 ps | 6.878 ps | 3.122 ps | schematic | met |
| cross_supply_passives_low | supply.tie_pp_ps | slow_cold | at most 10 ps | 6.878 ps | 3.122 ps | schematic | met |
| supply_tie | supply.tie_pp_ps | fast_hot_low | at most 10 ps | 6.841 ps | 3.159 ps | schematic | met |
| cross_supply_passives_low | supply.tie_pp_ps | fast_hot_low | at most 10 ps | 6.841 ps | 3.159 ps | schematic | met |
| supply_tie | supply.tie_pp_ps | fast_passives_high | at most 10 ps | 7.844 ps | 2.156 ps | schematic | met |
| cross_supply_passives_low | supply.tie_pp_ps | fast_passives_high | at most 10 ps | 7.844 ps | 2.156 ps | schematic | met |
| supply_tie | supply.tie_pp_ps | slow_passives_low | at most 10 ps | 8.558 ps | 1.442 ps | schematic | met |
| cross_supply_passives_low | supply.tie_pp_ps | slow_passives_low | at most 10 ps | 8.558 ps | 1.442 ps | schematic | met |
| supply_tie | supply.tie_pp_ps | slow_resistors_low | at most 10 ps | 3.424 ps | 6.576 ps | schematic | met |
| cross_supply_passives_low | supply.tie_pp_ps | slow_resistors_low | at most 10 ps | 3.424 ps | 6.576 ps | schematic | met |
| supply_tie | supply.tie_pp_ps | fast_resistors_high | at most 10 ps | 9.887 ps | 0.113 ps | schematic | met |
| cross_supply_passives_low | supply.tie_pp_ps | fast_resistors_high | at most 10 ps | 9.887 ps | 0.113 ps | schematic | met |
| divider_margin | divider.fmax_ratio | slow_cold | at least 1.1 x | 2.203 x | 1.103 x | schematic | met |
| divider_margin | divider.fmax_ratio | fast_hot_low | at least 1.1 x | 1.82 x | 0.7203 x | schematic | met |
| divider_margin | divider.fmax_ratio | fast_passives_high | at least 1.1 x | 3.953 x | 2.853 x | schematic | met |
| divider_margin | divider.fmax_ratio | slow_passives_low | at least 1.1 x | 1.273 x | 0.1734 x | schematic | met |
| divider_margin | divider.fmax_ratio | slow_resistors_low | at least 1.1 x | 1.602 x | 0.5016 x | schematic | met |
| divider_margin | divider.fmax_ratio | fast_resistors_high | at least 1.1 x | 3.023 x | 1.923 x | schematic | met |
| duty | duty.duty_pct | slow_cold | 45 to 55 % | 53.32 % | 1.676 % | schematic | met |
| duty | duty.duty_pct | fast_hot_low | 45 to 55 % | 47.5 % | 2.499 % | schematic | met |
| duty | duty.duty_pct | fast_passives_high | 45 to 55 % | 45.82 % | 0.824 % | schematic | met |
| duty | duty.duty_pct | slow_passives_low | 45 to 55 % | 53.38 % | 1.615 % | schematic | met |
| duty | duty.duty_pct | slow_resistors_low | 45 to 55 % | 54.13 % | 0.871 % | schematic | met |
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
| preset | 9 s | 9 s | 9 s | 9 s | 9 s | 9 s | 54 s |
| window | 41 s | 41 s | 39 s | 64 s | 64 s | 39 s | 287 s |
| pump | 196 s | 173 s | 187 s | 174 s | 174 s | 191 s | 1095 s |
| pumptrack | 27 s | 24 s | 24 s | 24 s | 26 s | 25 s | 151 s |
| vco | 300 s | 237 s | 298 s | 238 s | 251 s | 259 s | 1583 s |
| tail | 3 s | 2 s | 3 s | 3 s | 3 s | 3 s | 16 s |
| sustain | 83 s | 101 s | 105 s | 86 s | 82 s | 111 s | 567 s |
| supply | 206 s | 206 s | 234 s | 199 s | 196 s | 233 s | 1273 s |
| divider | 49 s | 44 s | 46 s | 47 s | 47 s | 46 s | 279 s |
| duty | 107 s | 109 s | 115 s | 105 s | 106 s | 119 s | 662 s |
| standby | 43 s | 41 s | 41 s | 41 s | 40 s | 41 s | 247 s |

The whole set of runs took 103.6 core-minutes.
