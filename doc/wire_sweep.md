<!-- Written by bench/wires.py (make wires); do not edit -->

# Doubled wire loads

Every local net of the schematics carries a wire load of 0.15 fF; this sweep doubles it to 0.30 fF
(spice/wire_double.sp) and runs the whole sign-off again. Single loads: the whole sign-off run of .ci/run on a
clean clone of ece1cbb. Double loads: signoff run signoff/pll.toml -D wire=double --only spec on a clean clone
of 87b1230 (the same circuits and benches; ece1cbb changes only the model bench's time limit, the crossings
script and documents), run beside two other whole runs on the same 8 cores, in which the model bench at every
corner, the flow bench and the loop bench at ss and ff at 250 MHz ran past their time limits, so those rows
have no value here; the flow's rows do not depend on the wire loads. Each value is the worst at that corner.
The margin is the distance inside the nearer limit in the row's unit, negative outside, and the share is the
part of the single-load margin that the doubled loads take (negative when the margin grows). A row that has no
value in the doubled run is shown as a failed run.

## Largest moves

| row | corner | single | double | share of margin taken |
|---|---|---|---|---|
| hold_bw_low | ff | 7.505 | 7.639 | -2680.0 % |
| hold_bw_high | tt | 12.78 | 13.79 | +367.0 % |
| hold_bw_low | tt | 7.839 | 6.697 | +336.9 % |
| hold_bw_low | ss | 7.415 | 7.609 | -228.2 % |
| inwin_window | ss | 44.53 | 56.78 | +223.9 % |
| hold_bw_high | ss | 12.7 | 13.07 | +193.4 % |
| hold_vctrl_high | tt | 0.4242 | 0.3206 | -136.7 % |
| lock_drift | tt | 0.6633 | 1.616 | +71.3 % |

## Every row

| row | corner | limit | single | double | move | margin single | margin double | with double loads |
|---|---|---|---|---|---|---|---|---|
| range_low (GHz) | tt | at most 4 | 2.254 | 2.253 | -0.001 | 1.746 | 1.747 | met |
| range_low (GHz) | ss | at most 4 | 1.529 | 1.528 | -0.0007 | 2.471 | 2.471 | met |
| range_low (GHz) | ff | at most 4 | 3.441 | 3.436 | -0.0047 | 0.5592 | 0.5639 | met |
| range_high (GHz) | tt | at least 5 | 7.464 | 7.259 | -0.2049 | 2.464 | 2.259 | met |
| range_high (GHz) | ss | at least 5 | 5.581 | 5.437 | -0.1438 | 0.5806 | 0.4368 | met |
| range_high (GHz) | ff | at least 5 | 10.33 | 10.03 | -0.2958 | 5.326 | 5.03 | met |
| band_overlap (band) | tt | at least 0.2 | 0.3064 | 0.326 | +0.0196 | 0.1064 | 0.126 | met |
| band_overlap (band) | ss | at least 0.2 | 0.2998 | 0.3083 | +0.0085 | 0.0998 | 0.1083 | met |
| band_overlap (band) | ff | at least 0.2 | 0.3234 | 0.336 | +0.0126 | 0.1234 | 0.136 | met |
| pump_window (%) | tt | at most 10 | 2.43 | 2.29 | -0.14 | 7.57 | 7.71 | met |
| pump_window (%) | ss | at most 10 | 3.427 | 3.304 | -0.123 | 6.573 | 6.696 | met |
| pump_window (%) | ff | at most 10 | 2.809 | 2.794 | -0.015 | 7.191 | 7.206 | met |
| divider_margin (x) | tt | at least 1.1 | 2.148 | 1.82 | -0.3281 | 1.048 | 0.7203 | met |
| divider_margin (x) | ss | at least 1.1 | 2.148 | 1.766 | -0.3828 | 1.048 | 0.6656 | met |
| divider_margin (x) | ff | at least 1.1 | 1.984 | 1.711 | -0.2735 | 0.8844 | 0.6109 | met |
| bandwidth (MHz) | tt | 7.5 to 12.5 | 9.55 | no value |  | 2.05 |  | failed run |
| bandwidth (MHz) | ss | 7.5 to 12.5 | 10.13 | no value |  | 2.365 |  | failed run |
| bandwidth (MHz) | ff | 7.5 to 12.5 | 9.936 | no value |  | 2.436 |  | failed run |
| phase_margin (deg) | tt | at least 55 | 68.19 | no value |  | 13.19 |  | failed run |
| phase_margin (deg) | ss | at least 55 | 66.04 | no value |  | 11.04 |  | failed run |
| phase_margin (deg) | ff | at least 55 | 66.73 | no value |  | 11.73 |  | failed run |
| jitter (ps) | tt | at most 5 | 2.52 | no value |  | 2.48 |  | failed run |
| jitter (ps) | ss | at most 5 | 3.236 | no value |  | 1.764 |  | failed run |
| jitter (ps) | ff | at most 5 | 2.726 | no value |  | 2.274 |  | failed run |
| jitter_stretch (ps) | tt | at most 3.5 | 2.52 | no value |  | 0.9804 |  | failed run |
| jitter_stretch (ps) | ss | at most 3.5 | 3.236 | no value |  | 0.2641 |  | failed run |
| jitter_stretch (ps) | ff | at most 3.5 | 2.726 | no value |  | 0.7736 |  | failed run |
| supply_tie (ps) | tt | at most 10 | 5.001 | 5.513 | +0.512 | 4.999 | 4.487 | met |
| supply_tie (ps) | ss | at most 10 | 6.678 | 6.668 | -0.01 | 3.322 | 3.332 | met |
| supply_tie (ps) | ff | at most 10 | 6.94 | 6.74 | -0.2 | 3.06 | 3.26 | met |
| ref_spur (dBc) | tt | at most -35 | -63.83 | -62.62 | +1.21 | 28.83 | 27.62 | met |
| ref_spur (dBc) | ss | at most -35 | -63.82 | -59.14 | +4.68 | 28.82 | 24.14 | met |
| ref_spur (dBc) | ff | at most -35 | -60.64 | -59.93 | +0.71 | 25.64 | 24.93 | met |
| duty (%) | tt | 45 to 55 | 52.69 | 52.7 | +0.007 | 2.306 | 2.299 | met |
| duty (%) | ss | 45 to 55 | 46.77 | 46.87 | +0.099 | 1.766 | 1.865 | met |
| duty (%) | ff | 45 to 55 | 45.52 | 45.52 | -0.001 | 0.518 | 0.517 | met |
| static_phase_stretch (ps) | tt | at most 10 | 15.69 | 17.6 | +1.918 | -5.686 | -7.604 | missed (missed with single loads too) (stretch) |
| static_phase_stretch (ps) | ss | at most 10 | 20.99 | 25.55 | +4.561 | -10.99 | -15.55 | missed (missed with single loads too) (stretch) |
| static_phase_stretch (ps) | ff | at most 10 | 14.05 | 15.66 | +1.608 | -4.048 | -5.656 | missed (missed with single loads too) (stretch) |
| relock (us) | tt | at most 1 | 0.532 | no value |  | 0.468 |  | failed run |
| relock (us) | ss | at most 1 | 0.712 | no value |  | 0.288 |  | failed run |
| relock (us) | ff | at most 1 | 0.48 | no value |  | 0.52 |  | failed run |
| lock_flag_truth (ps) | tt | at most 50 | 11.5 | no value |  | 38.5 |  | failed run |
| lock_flag_truth (ps) | ss | at most 50 | 14.61 | no value |  | 35.39 |  | failed run |
| lock_flag_truth (ps) | ff | at most 50 | 7.391 | no value |  | 42.61 |  | failed run |
| cold_start (us) | tt | at most 20 | 17.56 | no value |  | 2.44 |  | failed run |
| cold_start (us) | ss | at most 20 | 17.78 | no value |  | 2.22 |  | failed run |
| cold_start (us) | ff | at most 20 | 17.48 | no value |  | 2.524 |  | failed run |
| power (mW) | tt | at most 13 | 3.244 | 3.31 | +0.06596 | 9.756 | 9.69 | met |
| lock_typical (ps) | tt | at most 50 | 1.833 | 3.386 | +1.553 | 48.17 | 46.61 | met |
| lock_corners (ps) | tt | at most 50 | 1.833 | 3.386 | +1.553 | 48.17 | 46.61 | met |
| lock_corners (ps) | ss | at most 50 | 5.423 | 9.162 | +3.739 | 44.58 | 40.84 | met |
| lock_corners (ps) | ff | at most 50 | 1.309 | 4 | +2.692 | 48.69 | 46 | met |
| lock_corners_low (ps) | tt | at most 50 | 4 | no value |  | 46 |  | failed run |
| lock_corners_low (ps) | ss | at most 50 | 4.113 | no value |  | 45.89 |  | failed run |
| lock_corners_low (ps) | ff | at most 50 | 2.024 | no value |  | 47.98 |  | failed run |
| model_agreement (%) | tt | at most 20 | 3.932 | 6.543 | +2.61 | 16.07 | 13.46 | met |
| model_agreement (%) | ss | at most 20 | 9.568 | 12.93 | +3.36 | 10.43 | 7.073 | met |
| model_agreement (%) | ff | at most 20 | 2.345 | 1.675 | -0.6706 | 17.65 | 18.33 | met |
| logic_bench (cases) | tt | at most 0 | 0 | 0 | +0 | 0 | 0 | met |
| logic_cases (cases) | tt | at least 7 | 22 | 22 | +0 | 15 | 15 | met |
| reset_unknowns (bits) | tt | at most 0 | 0 | 0 | +0 | 0 | 0 | met |
| flow_setup (ns) | tt | at least 0 | 0.09694 | no value |  | 0.09694 |  | failed run |
| flow_hold (ns) | tt | at least 0 | 0.0207 | no value |  | 0.0207 |  | failed run |
| flow_violations (violations) | tt | at most 0 | 0 | no value |  | 0 |  | failed run |
| inwin_window (ps) | tt | at most 50 | 34.42 | 42.92 | +8.5 | 15.58 | 7.08 | met |
| inwin_window (ps) | ss | at most 50 | 44.53 | 56.78 | +12.25 | 5.47 | -6.78 | missed |
| inwin_window (ps) | ff | at most 50 | 25.92 | 31.84 | +5.92 | 24.08 | 18.16 | met |
| pump_tracking (%) | tt | at most 10 | 4.094 | 3.989 | -0.105 | 5.906 | 6.011 | met |
| pump_tracking (%) | ss | at most 10 | 7.296 | 7.294 | -0.002 | 2.704 | 2.706 | met |
| pump_tracking (%) | ff | at most 10 | 3.527 | 3.509 | -0.018 | 6.473 | 6.491 | met |
| bias_start (ns) | tt | at most 204 | 77.3 | 77.3 | +0 | 126.7 | 126.7 | met |
| bias_start (ns) | ss | at most 204 | 81.4 | 81.3 | -0.1 | 122.6 | 122.7 | met |
| bias_start (ns) | ff | at most 204 | 74.4 | 74.5 | +0.1 | 129.6 | 129.5 | met |
| ring_start (ns) | tt | at most 51 | 0.81 | 0.823 | +0.013 | 50.19 | 50.18 | met |
| ring_start (ns) | ss | at most 51 | 1.731 | 1.754 | +0.023 | 49.27 | 49.25 | met |
| ring_start (ns) | ff | at most 51 | 0.678 | 0.69 | +0.012 | 50.32 | 50.31 | met |
| preset_settle (ns) | tt | at most 51 | 29.7 | 29.9 | +0.2 | 21.3 | 21.1 | met |
| preset_settle (ns) | ss | at most 51 | 41.8 | 42.3 | +0.5 | 9.2 | 8.7 | met |
| preset_settle (ns) | ff | at most 51 | 21 | 21.2 | +0.2 | 30 | 29.8 | met |
| band_drift (band) | tt | at most 0.25 | 0.5905 | 0.5868 | -0.0037 | -0.3405 | -0.3368 | missed (missed with single loads too) |
| band_drift (band) | ss | at most 0.25 | 0.5951 | 0.6025 | +0.0074 | -0.3451 | -0.3525 | missed (missed with single loads too) |
| band_drift (band) | ff | at most 0.25 | 0.7518 | 0.7036 | -0.0482 | -0.5018 | -0.4536 | missed (missed with single loads too) |
| hold_vctrl_low (V) | tt | at least 0.2 | 0.2795 | 0.3014 | +0.0219 | 0.0795 | 0.1014 | met |
| hold_vctrl_low (V) | ss | at least 0.2 | 0.2994 | 0.3221 | +0.0227 | 0.0994 | 0.1221 | met |
| hold_vctrl_low (V) | ff | at least 0.2 | 0.3533 | 0.3624 | +0.0091 | 0.1533 | 0.1624 | met |
| hold_vctrl_high (V) | tt | at most 0.5 | 0.4242 | 0.3206 | -0.1036 | 0.0758 | 0.1794 | met |
| hold_vctrl_high (V) | ss | at most 0.5 | 0.3569 | 0.4007 | +0.0438 | 0.1431 | 0.0993 | met |
| hold_vctrl_high (V) | ff | at most 0.5 | 0.3844 | 0.3938 | +0.0094 | 0.1156 | 0.1062 | met |
| hold_bw_low (MHz) | tt | at least 7.5 | 7.839 | 6.697 | -1.142 | 0.339 | -0.803 | missed |
| hold_bw_low (MHz) | ss | at least 7.5 | 7.415 | 7.609 | +0.194 | -0.085 | 0.109 | met (missed with single loads too) |
| hold_bw_low (MHz) | ff | at least 7.5 | 7.505 | 7.639 | +0.134 | 0.005 | 0.139 | met |
| hold_bw_high (MHz) | tt | at most 12.5 | 12.78 | 13.79 | +1.013 | -0.276 | -1.289 | missed (missed with single loads too) |
| hold_bw_high (MHz) | ss | at most 12.5 | 12.7 | 13.07 | +0.379 | -0.196 | -0.575 | missed (missed with single loads too) |
| hold_bw_high (MHz) | ff | at most 12.5 | 14.2 | 14.06 | -0.138 | -1.696 | -1.558 | missed (missed with single loads too) |
| lock_drift (ps) | tt | at most 2 | 0.6633 | 1.616 | +0.953 | 1.337 | 0.3837 | met |
| lock_drift (ps) | ss | at most 2 | 0.6359 | 0.7204 | +0.0845 | 1.364 | 1.28 | met |
| lock_drift (ps) | ff | at most 2 | 0.2234 | 0.3442 | +0.1209 | 1.777 | 1.656 | met |
| lock_drift_low (ps) | tt | at most 2 | 1.657 | no value |  | 0.3433 |  | failed run |
| lock_drift_low (ps) | ss | at most 2 | 1.273 | no value |  | 0.7273 |  | failed run |
| lock_drift_low (ps) | ff | at most 2 | 0.5019 | no value |  | 1.498 |  | failed run |
| step_count (edges) | tt | at most 0 | 0 | 0 | +0 | 0 | 0 | met |
| step_count (edges) | ss | at most 0 | 0 | 0 | +0 | 0 | 0 | met |
| step_count (edges) | ff | at most 0 | 0 | 0 | +0 | 0 | 0 | met |
| step_count_low (edges) | tt | at most 0 | 0 | no value |  | 0 |  | failed run |
| step_count_low (edges) | ss | at most 0 | 0 | no value |  | 0 |  | failed run |
| step_count_low (edges) | ff | at most 0 | 0 | no value |  | 0 |  | failed run |
| step_correction (%) | tt | at least 50 | 89.98 | 90.5 | +0.5279 | 39.98 | 40.5 | met |
| step_correction (%) | ss | at least 50 | 89.26 | 87.3 | -1.96 | 39.26 | 37.3 | met |
| step_correction (%) | ff | at least 50 | 96.36 | 97.24 | +0.8801 | 46.36 | 47.24 | met |
| step_correction_low (%) | tt | at least 50 | 101.6 | no value |  | 51.62 |  | failed run |
| step_correction_low (%) | ss | at least 50 | 92.76 | no value |  | 42.76 |  | failed run |
| step_correction_low (%) | ff | at least 50 | 107.2 | no value |  | 57.21 |  | failed run |
| tail_noise (/rtHz) | tt | at most 3e-08 | 2.527e-08 | 2.527e-08 | +0 | 4.727e-09 | 4.727e-09 | met |
| tail_noise (/rtHz) | ss | at most 3e-08 | 2.78e-08 | 2.78e-08 | +0 | 2.197e-09 | 2.197e-09 | met |
| tail_noise (/rtHz) | ff | at most 3e-08 | 2.305e-08 | 2.305e-08 | +0 | 6.955e-09 | 6.955e-09 | met |
| standby_droop (mV) | tt | at most 10 | 0.8833 | 0.8833 | -1.2e-05 | 9.117 | 9.117 | met |
| standby_droop (mV) | ss | at most 10 | 0.6181 | 0.618 | -2.1e-05 | 9.382 | 9.382 | met |
| standby_droop (mV) | ff | at most 10 | 1.478 | 1.478 | -3e-05 | 8.522 | 8.522 | met |
| lock_flag_latency (comparisons) | tt | at most 3 | 2 | no value |  | 1 |  | failed run |
| lock_flag_latency (comparisons) | ss | at most 3 | 2 | no value |  | 1 |  | failed run |
| lock_flag_latency (comparisons) | ff | at most 3 | 2 | no value |  | 1 |  | failed run |
| ref_loss_c1 (mV) | tt | at most 20 | 4.759 | 4.763 | +0.004 | 15.24 | 15.24 | met |
| ref_loss_c1 (mV) | ss | at most 20 | 4.771 | 4.784 | +0.013 | 15.23 | 15.22 | met |
| ref_loss_c1 (mV) | ff | at most 20 | 7.539 | 7.548 | +0.009 | 12.46 | 12.45 | met |
| wake_margin (%) | tt | at least 0 | 258.2 | 258.2 | +0 | 258.2 | 258.2 | met |
| wake_margin (%) | ss | at least 0 | 138.4 | 138.4 | +0 | 138.4 | 138.4 | met |
| wake_margin (%) | ff | at least 0 | 475.7 | 475.7 | +0 | 475.7 | 475.7 | met |
| c1_margin (%) | tt | at least 0 | 178.2 | 178.1 | -0.1 | 178.2 | 178.1 | met |
| c1_margin (%) | ss | at least 0 | 89.3 | 89.3 | +0 | 89.3 | 89.3 | met |
| c1_margin (%) | ff | at least 0 | 342 | 341.9 | -0.1 | 342 | 341.9 | met |
