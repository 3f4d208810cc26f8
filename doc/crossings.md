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

| Bench | Blocks |
|---|---|
| preset | bias, lpf |
| window | pfd |
| pump | cp |
| vco | vco |
| tail | vco |
| divider | d2s, div2, div8 |
| duty | outbuf |
| standby | lpf (C1 held) |

## Results

The margin is the distance inside the nearer limit, in the row's unit, and is negative for a miss. A run that
failed, or a figure that its bench did not print, is shown as failed with the reason, and has no value.

| Row | Figure | Crossing | Limit | Value | Margin | Source | Status |
|---|---|---|---|---|---|---|---|
| preset_settle | preset.settle_hold_ns | slow_cold | at most 51 ns | 40.2 ns | 10.8 ns | schematic | met |
| preset_settle | preset.settle_hold_ns | fast_hot_low | at most 51 ns | 22.7 ns | 28.3 ns | schematic | met |
| preset_settle | preset.settle_hold_ns | fast_passives_high | at most 51 ns | 37.4 ns | 13.6 ns | schematic | met |
| preset_settle | preset.settle_hold_ns | slow_passives_low | at most 51 ns | 24.4 ns | 26.6 ns | schematic | met |
| inwin_window | window.inwin_ps | slow_cold | at most 50 ps | 41.58 ps | 8.42 ps | schematic | met |
| inwin_window | window.inwin_ps | fast_hot_low | at most 50 ps | 31.62 ps | 18.38 ps | schematic | met |
| inwin_window | window.inwin_ps | fast_passives_high | at most 50 ps | 25.92 ps | 24.08 ps | schematic | met |
| inwin_window | window.inwin_ps | slow_passives_low | at most 50 ps | 44.53 ps | 5.47 ps | schematic | met |
| pump_window | pump.mismatch_pct | slow_cold | at most 10 % | none | none | schematic | failed: pump_ring_b10_v350: ngspice exited with 1 |
| ref_spur | pump.spur_dbc | slow_cold | at most -35 dBc | none | none | schematic | failed: pump_ring_b10_v350: ngspice exited with 1 |
| static_phase_stretch | pump.spe_ps | slow_cold | at most 10 ps | none | none | schematic | failed: pump_ring_b10_v350: ngspice exited with 1 |
| pump_tracking | pump.mismatch_track_pct | slow_cold | at most 10 % | none | none | schematic | failed: pump_ring_b10_v350: ngspice exited with 1 |
| pump_window | pump.mismatch_pct | fast_hot_low | at most 10 % | 3.689 % | 6.311 % | schematic | met |
| ref_spur | pump.spur_dbc | fast_hot_low | at most -35 dBc | -53.33 dBc | 18.33 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | fast_hot_low | at most 10 ps | 19.3 ps | -9.301 ps | schematic | missed (stretch) |
| pump_tracking | pump.mismatch_track_pct | fast_hot_low | at most 10 % | 7.078 % | 2.922 % | schematic | met |
| pump_window | pump.mismatch_pct | fast_passives_high | at most 10 % | none | none | schematic | failed: band 8 at 0.35 V does not oscillate: only 0 rising edges after 0.4 ns |
| ref_spur | pump.spur_dbc | fast_passives_high | at most -35 dBc | none | none | schematic | failed: band 8 at 0.35 V does not oscillate: only 0 rising edges after 0.4 ns |
| static_phase_stretch | pump.spe_ps | fast_passives_high | at most 10 ps | none | none | schematic | failed: band 8 at 0.35 V does not oscillate: only 0 rising edges after 0.4 ns |
| pump_tracking | pump.mismatch_track_pct | fast_passives_high | at most 10 % | none | none | schematic | failed: band 8 at 0.35 V does not oscillate: only 0 rising edges after 0.4 ns |
| pump_window | pump.mismatch_pct | slow_passives_low | at most 10 % | 3.73 % | 6.27 % | schematic | met |
| ref_spur | pump.spur_dbc | slow_passives_low | at most -35 dBc | -56.6 dBc | 21.6 dBc | schematic | met |
| static_phase_stretch | pump.spe_ps | slow_passives_low | at most 10 ps | 18.58 ps | -8.582 ps | schematic | missed (stretch) |
| pump_tracking | pump.mismatch_track_pct | slow_passives_low | at most 10 % | 9.718 % | 0.282 % | schematic | met |
| range_low | vco.f_low_ghz | slow_cold | at most 4 GHz | 1.527 GHz | 2.473 GHz | schematic | met |
| range_high | vco.f_high_ghz | slow_cold | at least 5 GHz | 5.578 GHz | 0.5781 GHz | schematic | met |
| band_overlap | vco.overlap_min | slow_cold | at least 0.2 band | 0.3082 band | 0.1082 band | schematic | met |
| band_drift | vco.drift_band | slow_cold | at most 0.25 band | 0.5266 band | -0.2766 band | schematic | missed |
| hold_vctrl_low | vco.hold_vctrl_min_v | slow_cold | at least 0.2 V | 0.3085 V | 0.1085 V | schematic | met |
| hold_vctrl_high | vco.hold_vctrl_max_v | slow_cold | at most 0.5 V | 0.358 V | 0.142 V | schematic | met |
| hold_bw_low | vco.hold_bw_min_mhz | slow_cold | at least 7.5 MHz | 7.443 MHz | -0.057 MHz | model and schematic | missed |
| hold_bw_high | vco.hold_bw_max_mhz | slow_cold | at most 12.5 MHz | 12.85 MHz | -0.353 MHz | model and schematic | missed |
| range_low | vco.f_low_ghz | fast_hot_low | at most 4 GHz | none | none | schematic | failed: vco_reference_cold: ngspice exited with 1 |
| range_high | vco.f_high_ghz | fast_hot_low | at least 5 GHz | none | none | schematic | failed: vco_reference_cold: ngspice exited with 1 |
| band_overlap | vco.overlap_min | fast_hot_low | at least 0.2 band | none | none | schematic | failed: vco_reference_cold: ngspice exited with 1 |
| band_drift | vco.drift_band | fast_hot_low | at most 0.25 band | none | none | schematic | failed: vco_reference_cold: ngspice exited with 1 |
| hold_vctrl_low | vco.hold_vctrl_min_v | fast_hot_low | at least 0.2 V | none | none | schematic | failed: vco_reference_cold: ngspice exited with 1 |
| hold_vctrl_high | vco.hold_vctrl_max_v | fast_hot_low | at most 0.5 V | none | none | schematic | failed: vco_reference_cold: ngspice exited with 1 |
| hold_bw_low | vco.hold_bw_min_mhz | fast_hot_low | at least 7.5 MHz | none | none | model and schematic | failed: vco_reference_cold: ngspice exited with 1 |
| hold_bw_high | vco.hold_bw_max_mhz | fast_hot_low | at most 12.5 MHz | none | none | model and schematic | failed: vco_reference_cold: ngspice exited with 1 |
| range_low | vco.f_low_ghz | fast_passives_high | at most 4 GHz | none | none | schematic | failed: band 4 at -40 C and 0.45 V does not oscillate: only 1 rising edges after 0.4 ns |
| range_high | vco.f_high_ghz | fast_passives_high | at least 5 GHz | none | none | schematic | failed: band 4 at -40 C and 0.45 V does not oscillate: only 1 rising edges after 0.4 ns |
| band_overlap | vco.overlap_min | fast_passives_high | at least 0.2 band | none | none | schematic | failed: band 4 at -40 C and 0.45 V does not oscillate: only 1 rising edges after 0.4 ns |
| band_drift | vco.drift_band | fast_passives_high | at most 0.25 band | none | none | schematic | failed: band 4 at -40 C and 0.45 V does not oscillate: only 1 rising edges after 0.4 ns |
| hold_vctrl_low | vco.hold_vctrl_min_v | fast_passives_high | at least 0.2 V | none | none | schematic | failed: band 4 at -40 C and 0.45 V does not oscillate: only 1 rising edges after 0.4 ns |
| hold_vctrl_high | vco.hold_vctrl_max_v | fast_passives_high | at most 0.5 V | none | none | schematic | failed: band 4 at -40 C and 0.45 V does not oscillate: only 1 rising edges after 0.4 ns |
| hold_bw_low | vco.hold_bw_min_mhz | fast_passives_high | at least 7.5 MHz | none | none | model and schematic | failed: band 4 at -40 C and 0.45 V does not oscillate: only 1 rising edges after 0.4 ns |
| hold_bw_high | vco.hold_bw_max_mhz | fast_passives_high | at most 12.5 MHz | none | none | model and schematic | failed: band 4 at -40 C and 0.45 V does not oscillate: only 1 rising edges after 0.4 ns |
| range_low | vco.f_low_ghz | slow_passives_low | at most 4 GHz | 3.527 GHz | 0.473 GHz | schematic | met |
| range_high | vco.f_high_ghz | slow_passives_low | at least 5 GHz | 9.857 GHz | 4.857 GHz | schematic | met |
| band_overlap | vco.overlap_min | slow_passives_low | at least 0.2 band | 0.1517 band | -0.0483 band | schematic | missed |
| band_drift | vco.drift_band | slow_passives_low | at most 0.25 band | 2.037 band | -1.787 band | schematic | missed |
| hold_vctrl_low | vco.hold_vctrl_min_v | slow_passives_low | at least 0.2 V | 0.1841 V | -0.0159 V | schematic | missed |
| hold_vctrl_high | vco.hold_vctrl_max_v | slow_passives_low | at most 0.5 V | 0.4524 V | 0.0476 V | schematic | met |
| hold_bw_low | vco.hold_bw_min_mhz | slow_passives_low | at least 7.5 MHz | 4.864 MHz | -2.636 MHz | model and schematic | missed |
| hold_bw_high | vco.hold_bw_max_mhz | slow_passives_low | at most 12.5 MHz | 13.07 MHz | -0.574 MHz | model and schematic | missed |
| tail_noise | tail.rel_noise_1mhz | slow_cold | at most 3e-08 /rtHz | 2.605e-08 /rtHz | 3.948e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | fast_hot_low | at most 3e-08 /rtHz | 2.445e-08 /rtHz | 5.55e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | fast_passives_high | at most 3e-08 /rtHz | 2.699e-08 /rtHz | 3.014e-09 /rtHz | schematic | met |
| tail_noise | tail.rel_noise_1mhz | slow_passives_low | at most 3e-08 /rtHz | 2.284e-08 /rtHz | 7.164e-09 /rtHz | schematic | met |
| divider_margin | divider.fmax_ratio | slow_cold | at least 1.1 x | 2.258 x | 1.158 x | schematic | met |
| divider_margin | divider.fmax_ratio | fast_hot_low | at least 1.1 x | 1.766 x | 0.6656 x | schematic | met |
| divider_margin | divider.fmax_ratio | fast_passives_high | at least 1.1 x | none | none | schematic | failed: ring at band 15 does not oscillate: only 0 rising edges after the first 0 |
| divider_margin | divider.fmax_ratio | slow_passives_low | at least 1.1 x | none | none | schematic | failed: ring at band 15 does not oscillate: only 0 rising edges after the first 0 |
| duty | duty.duty_pct | slow_cold | 45 to 55 % | 53.54 % | 1.461 % | schematic | met |
| duty | duty.duty_pct | fast_hot_low | 45 to 55 % | 46.68 % | 1.683 % | schematic | met |
| duty | duty.duty_pct | fast_passives_high | 45 to 55 % | none | none | schematic | failed: duty_tune_b8_v350: ngspice exited with 1 |
| duty | duty.duty_pct | slow_passives_low | 45 to 55 % | 36.72 % | -8.278 % | schematic | missed |
| standby_droop | standby.droop_mv | slow_cold | at most 10 mV | 0.4908 mV | 9.509 mV | schematic | met |
| standby_droop | standby.droop_mv | fast_hot_low | at most 10 mV | 1.706 mV | 8.294 mV | schematic | met |
| standby_droop | standby.droop_mv | fast_passives_high | at most 10 mV | 0.9895 mV | 9.01 mV | schematic | met |
| standby_droop | standby.droop_mv | slow_passives_low | at most 10 mV | 0.9179 mV | 9.082 mV | schematic | met |

## CPU

| Bench | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low | Total |
|---|---|---|---|---|---|
| preset | 20 s | 22 s | 18 s | 19 s | 80 s |
| window | 76 s | 130 s | 87 s | 200 s | 493 s |
| pump | 130 s | 638 s | 83 s | 721 s | 1571 s |
| vco | 362 s | 23 s | 104 s | 400 s | 889 s |
| tail | 4 s | 4 s | 4 s | 6 s | 19 s |
| divider | 105 s | 104 s | 32 s | 18 s | 260 s |
| duty | 218 s | 197 s | 12 s | 217 s | 643 s |
| standby | 92 s | 96 s | 120 s | 97 s | 405 s |

The whole set of runs took 72.7 core-minutes.
