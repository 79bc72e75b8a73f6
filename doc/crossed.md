# Crossed corners

Written by benches/crossed.py (`make crossed`); do not edit. Every figure is from one run
of each bench at each crossing, nominal mismatch, with the drawn MDAC cells extracted and
the other blocks from their schematics, as in signoff/nowtel.toml. Each section names the
commit its runs were made on; a section whose bench was not named in a rerun is read back
from this file as it stood.

Every row of signoff/nowtel.toml and of its locked limits that reads a bench is applied at
every crossing, also where the sign-off holds the row to fewer corners (por_current and
pd_current at fast_hot alone). A figure outside a row's bounds carries a miss beside it, and
a run that stops or finds its own check broken is a failure. No row reads one_conversion: its
run fails unless por has fallen by the pd release, lrst falls in time and the conversion is
flagged valid, so a completed run is its verdict.

| Bench | Blocks |
|---|---|
| loop | ota, cmfb, caparray, bias |
| startup | bias with its loads |
| comparator | comparators, ladder |
| settling | MDAC with switch drivers and comparators |
| por | nowtel_por |
| one_conversion | macro without nowtel_retention: header with its power-on reset and power-good detector, phase generator, switch drivers, sequencer RTL through d_cosim |
| powerdown | whole macro in power-down, sequencer's gate netlist behind the header, nowtel_retention holding a pattern |
| retention | nowtel_retention with the header, power-on reset and the sequencer's gate netlist: a pattern and its inverse through two power-downs, supply ramps of 20 ns, 10 us and 1 ms, pd steps across a commit edge, three release states on one word |

## loop

Run on commit dfe8122, before the figures were judged against the rows; every figure meets them.

| Crossing | Figures | Run |
|---|---|---|
| ss_cold_typical_passives | booster_nn_fc_mhz 38.33, booster_nn_pm_deg 84.13, booster_np_fc_mhz 36.18, booster_np_pm_deg 84.59, booster_pn_fc_mhz 30.54, booster_pn_pm_deg 65.84, booster_pp_fc_mhz 29.76, booster_pp_pm_deg 65.84, cm_dc 32.32, cm_dc_gain_db 32.32, cm_fc 2.322e+07, cm_fc_mhz 23.22, cm_ph -109.6, cm_pm_deg 70.43, dm_dc 56.79, dm_dc_gain_db 56.79, dm_fc 3.976e+07, dm_fc_mhz 39.76, dm_ph -95.11, dm_pm_deg 84.89, nn_fc 3.833e+07, nn_ph -95.87, np_fc 3.618e+07, np_ph -95.41, op_error_mv 0.9811, pn_fc 3.054e+07, pn_ph -114.2, pp_fc 2.976e+07, pp_ph -114.2, vocm_op_v 0.5393, vocm_tran_v 0.5383, vod_op_mv -7.175e-09 | completed |
| ff_hot_low_supply | booster_nn_fc_mhz 31.92, booster_nn_pm_deg 90.78, booster_np_fc_mhz 30.62, booster_np_pm_deg 90.9, booster_pn_fc_mhz 39, booster_pn_pm_deg 67.09, booster_pp_fc_mhz 37.97, booster_pp_pm_deg 67.2, cm_dc 26.62, cm_dc_gain_db 26.62, cm_fc 3.016e+07, cm_fc_mhz 30.16, cm_ph -90.04, cm_pm_deg 89.96, dm_dc 47.01, dm_dc_gain_db 47.01, dm_fc 4.23e+07, dm_fc_mhz 42.3, dm_ph -97.95, dm_pm_deg 82.05, nn_fc 3.192e+07, nn_ph -89.22, np_fc 3.062e+07, np_ph -89.1, op_error_mv 0.2167, pn_fc 3.9e+07, pn_ph -112.9, pp_fc 3.797e+07, pp_ph -112.8, vocm_op_v 0.5475, vocm_tran_v 0.5473, vod_op_mv -4.045e-07 | completed |
| sf_typical | booster_nn_fc_mhz 38.92, booster_nn_pm_deg 84.29, booster_np_fc_mhz 37.02, booster_np_pm_deg 84.62, booster_pn_fc_mhz 36.33, booster_pn_pm_deg 66.1, booster_pp_fc_mhz 35.4, booster_pp_pm_deg 66.18, cm_dc 31.24, cm_dc_gain_db 31.24, cm_fc 3.09e+07, cm_fc_mhz 30.9, cm_ph -96, cm_pm_deg 84, dm_dc 52.68, dm_dc_gain_db 52.68, dm_fc 4.202e+07, dm_fc_mhz 42.02, dm_ph -97.24, dm_pm_deg 82.76, nn_fc 3.892e+07, nn_ph -95.71, np_fc 3.702e+07, np_ph -95.38, op_error_mv 0.2383, pn_fc 3.633e+07, pn_ph -113.9, pp_fc 3.54e+07, pp_ph -113.8, vocm_op_v 0.5468, vocm_tran_v 0.5465, vod_op_mv 1.517e-09 | completed |
| fs_typical | booster_nn_fc_mhz 39.55, booster_nn_pm_deg 81.6, booster_np_fc_mhz 37.66, booster_np_pm_deg 81.91, booster_pn_fc_mhz 38.82, booster_pn_pm_deg 65.61, booster_pp_fc_mhz 37.83, booster_pp_pm_deg 65.7, cm_dc 31.21, cm_dc_gain_db 31.21, cm_fc 3.131e+07, cm_fc_mhz 31.31, cm_ph -95.66, cm_pm_deg 84.34, dm_dc 55.97, dm_dc_gain_db 55.97, dm_fc 4.21e+07, dm_fc_mhz 42.1, dm_ph -97.42, dm_pm_deg 82.58, nn_fc 3.955e+07, nn_ph -98.4, np_fc 3.766e+07, np_ph -98.09, op_error_mv 0.0972, pn_fc 3.882e+07, pn_ph -114.4, pp_fc 3.783e+07, pp_ph -114.3, vocm_op_v 0.5481, vocm_tran_v 0.548, vod_op_mv -7.752e-10 | completed |
| ff_hot_slow_passives | booster_nn_fc_mhz 32.37, booster_nn_pm_deg 88.2, booster_np_fc_mhz 31.01, booster_np_pm_deg 88.39, booster_pn_fc_mhz 37.29, booster_pn_pm_deg 67.31, booster_pp_fc_mhz 36.4, booster_pp_pm_deg 67.4, cm_dc 32.45, cm_dc_gain_db 32.45, cm_fc 3.29e+07, cm_fc_mhz 32.9, cm_ph -90.19, cm_pm_deg 89.81, dm_dc 49.06, dm_dc_gain_db 49.06, dm_fc 4.019e+07, dm_fc_mhz 40.19, dm_ph -97.93, dm_pm_deg 82.07, nn_fc 3.237e+07, nn_ph -91.8, np_fc 3.101e+07, np_ph -91.61, op_error_mv 0.3424, pn_fc 3.729e+07, pn_ph -112.7, pp_fc 3.639e+07, pp_ph -112.6, vocm_op_v 0.5539, vocm_tran_v 0.5543, vod_op_mv -4.247e-07 | completed |
| ss_hot_fast_passives | booster_nn_fc_mhz 31.93, booster_nn_pm_deg 87.16, booster_np_fc_mhz 30.52, booster_np_pm_deg 87.28, booster_pn_fc_mhz 32.3, booster_pn_pm_deg 66.7, booster_pp_fc_mhz 31.45, booster_pp_pm_deg 66.78, cm_dc 22.85, cm_dc_gain_db 22.85, cm_fc 2.61e+07, cm_fc_mhz 26.1, cm_ph -95.54, cm_pm_deg 84.46, dm_dc 49.65, dm_dc_gain_db 49.65, dm_fc 3.815e+07, dm_fc_mhz 38.15, dm_ph -97.2, dm_pm_deg 82.8, nn_fc 3.193e+07, nn_ph -92.84, np_fc 3.052e+07, np_ph -92.72, op_error_mv 1.048, pn_fc 3.23e+07, pn_ph -113.3, pp_fc 3.145e+07, pp_ph -113.2, vocm_op_v 0.5395, vocm_tran_v 0.5385, vod_op_mv -4.11e-07 | completed |

## startup

Run on commit dfe8122, before the figures were judged against the rows; every figure meets them.

| Crossing | Figures | Run |
|---|---|---|
| ss_cold_typical_passives | pd_release_us 0.2705, ramp_us 0.2489, startup_us 0.2705, tn_a 3.489e-07, tn_b 1.97e-06, tp_a 3.268e-07, tp_b 1.949e-06, tv_b 1.94e-06, vbn_copy_ua 7.526, vbp_copy_ua 7.2, vcmi_2mv_us 0.2396, vcmi_final_v 0.1452 | completed |
| ff_hot_low_supply | pd_release_us 0.2381, ramp_us 0.1638, startup_us 0.2381, tn_a 2.638e-07, tn_b 1.938e-06, tp_a 2.414e-07, tp_b 1.918e-06, tv_b 1.921e-06, vbn_copy_ua 14.62, vbp_copy_ua 13.94, vcmi_2mv_us 0.2207, vcmi_final_v 0.2442 | completed |
| sf_typical | pd_release_us 0.243, ramp_us 0.2078, startup_us 0.243, tn_a 3.078e-07, tn_b 1.943e-06, tp_a 2.864e-07, tp_b 1.921e-06, tv_b 1.926e-06, vbn_copy_ua 10.57, vbp_copy_ua 9.929, vcmi_2mv_us 0.2256, vcmi_final_v 0.1967 | completed |
| fs_typical | pd_release_us 0.2406, ramp_us 0.2041, startup_us 0.2406, tn_a 3.041e-07, tn_b 1.941e-06, tp_a 2.826e-07, tp_b 1.92e-06, tv_b 1.924e-06, vbn_copy_ua 10.85, vbp_copy_ua 10.01, vcmi_2mv_us 0.2238, vcmi_final_v 0.1991 | completed |
| ff_hot_slow_passives | pd_release_us 0.2357, ramp_us 0.1687, startup_us 0.2357, tn_a 2.687e-07, tn_b 1.936e-06, tp_a 2.442e-07, tp_b 1.911e-06, tv_b 1.93e-06, vbn_copy_ua 14.09, vbp_copy_ua 12.96, vcmi_2mv_us 0.2296, vcmi_final_v 0.28 | completed |
| ss_hot_fast_passives | pd_release_us 0.269, ramp_us 0.2371, startup_us 0.269, tn_a 3.371e-07, tn_b 1.969e-06, tp_a 3.134e-07, tp_b 1.948e-06, tv_b 1.944e-06, vbn_copy_ua 12.34, vbp_copy_ua 12.05, vcmi_2mv_us 0.244, vcmi_final_v 0.2151 | completed |

## comparator

Run on commit dfe8122, before the figures were judged against the rows; every figure meets them.

| Crossing | Figures | Run |
|---|---|---|
| ss_cold_typical_passives | decision_ns 0.9524, high_out -9.485e-06, idle -3.423e-08, idle_ua 0.0342, ladder -1.197e-05, ladder_ua 11.97, low_out 2.909e-06, supply_ua 3.767, trip_error_mv 2.533, trip_hi_mv 122.5, trip_lo_mv -122.5 | completed |
| ff_hot_low_supply | decision_ns 0.4659, high_out 1.768e-05, idle -1.875e-07, idle_ua 0.1875, ladder -1.301e-05, ladder_ua 13.01, low_out 1.121e-05, supply_ua 5.503, trip_error_mv 0.214, trip_hi_mv 125.2, trip_lo_mv -125.2 | completed |
| sf_typical | decision_ns 0.5227, high_out -1.384e-05, idle -4.238e-08, idle_ua 0.0424, ladder -1.192e-05, ladder_ua 11.92, low_out 1.2, supply_ua 4.666, trip_error_mv 0.885, trip_hi_mv 125.9, trip_lo_mv -125.8 | completed |
| fs_typical | decision_ns 0.4955, high_out 2.238e-05, idle -4.139e-08, idle_ua 0.0414, ladder -1.19e-05, ladder_ua 11.9, low_out 1.787e-05, supply_ua 4.973, trip_error_mv 0.214, trip_hi_mv 125.2, trip_lo_mv -125.2 | completed |
| ff_hot_slow_passives | decision_ns 0.356, high_out 9.028e-06, idle -2.107e-07, idle_ua 0.2107, ladder -1.068e-05, ladder_ua 10.68, low_out 1.32, supply_ua 6.273, trip_error_mv 1.74, trip_hi_mv 126.7, trip_lo_mv -126.7 | completed |
| ss_hot_fast_passives | decision_ns 0.7853, high_out -1.415e-05, idle -5.339e-08, idle_ua 0.0534, ladder -1.299e-05, ladder_ua 12.98, low_out 1.08, supply_ua 4.406, trip_error_mv 1.617, trip_hi_mv 123.4, trip_lo_mv -123.4 | completed |

## settling

Run on commit dfe8122, before the figures were judged against the rows; every figure meets them.

| Crossing | Figures | Run |
|---|---|---|
| ss_cold_typical_passives | final_dzero_error_pct 0.033, final_error_pct 0.225, final_full_scale_error_pct 0.026, final_midrail_error_pct 0.046, final_opposite_error_pct 0.225, settle_dzero_ns 28.93, settle_full_scale_ns 30.44, settle_midrail_ns 29.27, settle_ns 30.44, settle_opposite_ns 26.36 | completed |
| ff_hot_low_supply | final_dzero_error_pct 0.389, final_error_pct 0.888, final_full_scale_error_pct 0.435, final_midrail_error_pct 0.162, final_opposite_error_pct 0.888, settle_dzero_ns 23.78, settle_full_scale_ns 19.23, settle_midrail_ns 22.33, settle_ns 23.78, settle_opposite_ns 17.84 | completed |
| sf_typical | final_dzero_error_pct 0.142, final_error_pct 0.374, final_full_scale_error_pct 0.133, final_midrail_error_pct 0.015, final_opposite_error_pct 0.374, settle_dzero_ns 23.84, settle_full_scale_ns 24.71, settle_midrail_ns 25.87, settle_ns 25.87, settle_opposite_ns 21.81 | completed |
| fs_typical | final_dzero_error_pct 0.082, final_error_pct 0.309, final_full_scale_error_pct 0.064, final_midrail_error_pct 0.076, final_opposite_error_pct 0.309, settle_dzero_ns 23.84, settle_full_scale_ns 24.09, settle_midrail_ns 25.81, settle_ns 25.81, settle_opposite_ns 21.22 | completed |
| ff_hot_slow_passives | final_dzero_error_pct 0.292, final_error_pct 0.653, final_full_scale_error_pct 0.296, final_midrail_error_pct 0.085, final_opposite_error_pct 0.653, settle_dzero_ns 18.56, settle_full_scale_ns 19.64, settle_midrail_ns 19.71, settle_ns 19.71, settle_opposite_ns 17.75 | completed |
| ss_hot_fast_passives | final_dzero_error_pct 0.229, final_error_pct 0.582, final_full_scale_error_pct 0.245, final_midrail_error_pct 0.078, final_opposite_error_pct 0.582, settle_dzero_ns 24.96, settle_full_scale_ns 22.51, settle_midrail_ns 23.99, settle_ns 24.96, settle_opposite_ns 20.66 | completed |

## por

Run on commit fb3e337.

| Crossing | Figures | Run |
|---|---|---|
| ss_cold_typical_passives | fallback_runs 0, por_current_ua 0.0392, por_duration_10us_ns 265.2, por_duration_1ms_ns 268.3, por_duration_20ns_ns 273.6, por_duration_max_ns 273.6, por_duration_min_ns 265.2, por_falling_v 0.7677, por_hysteresis_mv 93.5, por_threshold_v 0.8613 | completed, meets por_threshold, por_hysteresis, por_duration_min, por_duration_max, por_current |
| ff_hot_low_supply | none | failed: por ff_hot_low_supply: the command of bench por exited with 1: por: 'Timestep too small' in /work/crossed/build/signoff/crossed_ff_hot_low_supply.sim.por/spec/por/ff_hot_low_supply/por/falling_damped.log; see build/signoff/crossed_ff_hot_low_supply.sim.por/spec/por/ff_hot_low_supply/command.log / Not a sign-off. Schematic of nowtel_por; runs in build/signoff/crossed_ff_hot_low_supply.sim.por/spec |
| sf_typical | fallback_runs 0, por_current_ua 0.0522, por_duration_10us_ns 411.5, por_duration_1ms_ns 271, por_duration_20ns_ns 269.7, por_duration_max_ns 411.5, por_duration_min_ns 269.7, por_falling_v 0.7815, por_hysteresis_mv 92.1, por_threshold_v 0.8735 | completed, meets por_threshold, por_hysteresis, por_duration_min, por_duration_max, por_current |
| fs_typical | fallback_runs 0, por_current_ua 0.052, por_duration_10us_ns 351.9, por_duration_1ms_ns 214.6, por_duration_20ns_ns 233.7, por_duration_max_ns 351.9, por_duration_min_ns 214.6, por_falling_v 0.7719, por_hysteresis_mv 95.2, por_threshold_v 0.867 | completed, meets por_threshold, por_hysteresis, por_duration_min, por_duration_max, por_current |
| ff_hot_slow_passives | fallback_runs 0, por_current_ua 0.0929, por_duration_10us_ns 725.6, por_duration_1ms_ns 262.1, por_duration_20ns_ns 298.1, por_duration_max_ns 725.6 (miss: por_duration_max, max 500 ns), por_duration_min_ns 262.1, por_falling_v 0.7155, por_hysteresis_mv 76.1, por_threshold_v 0.7916 (miss: por_threshold, 0.8 to 0.95 V) | completed, misses por_duration_max, por_threshold |
| ss_hot_fast_passives | none | failed: por ss_hot_fast_passives: the command of bench por exited with 1: por: 'Timestep too small' in /work/crossed/build/signoff/crossed_ss_hot_fast_passives.sim.por/spec/por/ss_hot_fast_passives/por/slow_damped.log; see build/signoff/crossed_ss_hot_fast_passives.sim.por/spec/por/ss_hot_fast_passives/command.log / Not a sign-off. Schematic of nowtel_por; runs in build/signoff/crossed_ss_hot_fast_passives.sim.por/spec |

## one_conversion

Run on commit fb3e337.

| Crossing | Figures | Run |
|---|---|---|
| ss_cold_typical_passives | code 266, fallback_runs 0, ideal_code 266.2, lrst_fall_ns 667.5, por_fall_ns 288, raw_code 4259, s0_ns 1000, stop_ns 2006, vin_mv 260 | completed |
| ff_hot_low_supply | code 266, fallback_runs 0, ideal_code 266.2, lrst_fall_ns 667.2, por_fall_ns 220.6, raw_code 4258, s0_ns 1000, stop_ns 2006, vin_mv 260 | completed |
| sf_typical | code 266, fallback_runs 0, ideal_code 266.2, lrst_fall_ns 667.2, por_fall_ns 283.1, raw_code 4259, s0_ns 1000, stop_ns 2006, vin_mv 260 | completed |
| fs_typical | code 266, fallback_runs 0, ideal_code 266.2, lrst_fall_ns 667.2, por_fall_ns 247.7, raw_code 4260, s0_ns 1000, stop_ns 2006, vin_mv 260 | completed |
| ff_hot_slow_passives | code 266, fallback_runs 0, ideal_code 266.2, lrst_fall_ns 667, por_fall_ns 308.8, raw_code 4258, s0_ns 1000, stop_ns 2006, vin_mv 260 | completed |
| ss_hot_fast_passives | code 266, fallback_runs 0, ideal_code 266.2, lrst_fall_ns 667.4, por_fall_ns 241.4, raw_code 4258, s0_ns 1000, stop_ns 2006, vin_mv 260 | completed |

## powerdown

Run on commit fb3e337.

| Crossing | Figures | Run |
|---|---|---|
| ss_cold_typical_passives | none | failed: powerdown ss_cold_typical_passives: the command of bench powerdown exited with 1: powerdown: 'Timestep too small' in /work/crossed/build/signoff/crossed_ss_cold_typical_passives.sim.powerdown/spec/powerdown/ss_cold_typical_passives/powerdown/powerdown_damped.log; see build/signoff/crossed_ss_cold_typical_passives.sim.powerdown/spec/powerdown/ss_cold_typical_passives/command.log / Not a sign-off. Schematic of nowtel_comparator, nowtel_ladder, nowtel_phasegen, nowtel_switch_drivers, nowtel_bias and 2 more; runs in build/signoff/crossed_ss_cold_typical_passives.sim.powerdown/spec |
| ff_hot_low_supply | fallback_runs 0, idd_analog_ua 0.6053, idd_bias_ua 0.0583, idd_blocks_error_ua 0, idd_change_pct -0.05, idd_comparators_ua 0.1396, idd_header_ua 0.794, idd_isolation_ua 0.3831, idd_mdac_ua 0.4075, idd_por_ua 0.1273, idd_retention_ua 0.6029, idd_ua 2.513, irefp_ladder_ua 0.0008, por_fall_ns 278.2, table_errors 0, vddl_v 7.4e-05, wen_rise_ns 667.4 | completed, meets pd_current |
| sf_typical | fallback_runs 0, idd_analog_ua 0.0216, idd_bias_ua 0.0045, idd_blocks_error_ua 0, idd_change_pct -0.11, idd_comparators_ua 0.0036, idd_header_ua 0.4076, idd_isolation_ua 0.0078, idd_mdac_ua 0.0135, idd_por_ua 0.0493, idd_retention_ua 0.2046, idd_ua 0.691, irefp_ladder_ua -0, por_fall_ns 344.6, table_errors 0, vddl_v 1.3e-05, wen_rise_ns 667.4 | completed, meets pd_current |
| fs_typical | fallback_runs 0, idd_analog_ua 0.0408, idd_bias_ua 0.0056, idd_blocks_error_ua 0, idd_change_pct 0.44, idd_comparators_ua 0.0046, idd_header_ua 0.394, idd_isolation_ua 0.0034, idd_mdac_ua 0.0307, idd_por_ua 0.051, idd_retention_ua 0.199, idd_ua 0.6882, irefp_ladder_ua -0, por_fall_ns 308.9, table_errors 0, vddl_v 1.7e-05, wen_rise_ns 667.4 | completed, meets pd_current |
| ff_hot_slow_passives | none | failed: powerdown ff_hot_slow_passives: the command of bench powerdown exited with 1: powerdown: 'Timestep too small' in /work/crossed/build/signoff/crossed_ff_hot_slow_passives.sim.powerdown/spec/powerdown/ff_hot_slow_passives/powerdown/powerdown_damped.log; see build/signoff/crossed_ff_hot_slow_passives.sim.powerdown/spec/powerdown/ff_hot_slow_passives/command.log / Not a sign-off. Schematic of nowtel_comparator, nowtel_ladder, nowtel_phasegen, nowtel_switch_drivers, nowtel_bias and 2 more; runs in build/signoff/crossed_ff_hot_slow_passives.sim.powerdown/spec |
| ss_hot_fast_passives | fallback_runs 0, idd_analog_ua 0.1133, idd_bias_ua 0.0066, idd_blocks_error_ua 0, idd_change_pct 0.09, idd_comparators_ua 0.0133, idd_header_ua 0.3691, idd_isolation_ua 0.0143, idd_mdac_ua 0.0934, idd_por_ua 0.1013, idd_retention_ua 0.1842, idd_ua 0.7821, irefp_ladder_ua 0.0004, por_fall_ns 306.6, table_errors 0, vddl_v 3.2e-05, wen_rise_ns 667.8 | completed, meets pd_current |

## retention

Run on commit ddd6211.

| Crossing | Figures | Run |
|---|---|---|
| ss_cold_typical_passives | none | failed: retention ss_cold_typical_passives: the command of bench retention exited with 1: retention: 'Timestep too small' in /work/ret2/build/signoff/crossed_ss_cold_typical_passives.sim.retention/spec/retention/ss_cold_typical_passives/start_random/start_random_fine.log; see build/signoff/crossed_ss_cold_typical_passives.sim.retention/spec/retention/ss_cold_typical_passives/command.log / Not a sign-off. Schematic of nowtel_phasegen, nowtel_header, nowtel_por, nowtel_retention; runs in build/signoff/crossed_ss_cold_typical_passives.sim.retention/spec |
| ff_hot_low_supply | bit_errors 0, cycle_bit_errors 0, fallback_runs 0, ramp_10us_errors 0, ramp_10us_por_fall_ns 8064, ramp_10us_vddl_at_iso_fall 1, ramp_1ms_errors 0, ramp_1ms_por_fall_ns 7.603e+05, ramp_20ns_errors 0, ramp_20ns_por_fall_ns 221.4, ramp_20ns_vddl_at_iso_fall 1, start_one_bit_errors 0, start_random_bit_errors 0, start_zero_bit_errors 0, torn_bits 0, vddl_power_down_mv 1.803 | completed, meets retention |
| sf_typical | bit_errors 0, cycle_bit_errors 0, fallback_runs 0, ramp_10us_errors 0, ramp_10us_por_fall_ns 7691, ramp_10us_vddl_at_iso_fall 1, ramp_1ms_errors 0, ramp_1ms_por_fall_ns 7.281e+05, ramp_20ns_errors 0, ramp_20ns_por_fall_ns 283.8, ramp_20ns_vddl_at_iso_fall 1, start_one_bit_errors 0, start_random_bit_errors 0, start_zero_bit_errors 0, torn_bits 0, vddl_power_down_mv 1.546 | completed, meets retention |
| fs_typical | none | failed: retention fs_typical: the command of bench retention exited with 1: retention: the run does not start from its initial conditions; see build/signoff/crossed_fs_typical.sim.retention/spec/retention/fs_typical/command.log / Not a sign-off. Schematic of nowtel_phasegen, nowtel_header, nowtel_por, nowtel_retention; runs in build/signoff/crossed_fs_typical.sim.retention/spec |
| ff_hot_slow_passives | bit_errors 0, cycle_bit_errors 0, fallback_runs 0, ramp_10us_errors 0, ramp_10us_por_fall_ns 6722, ramp_10us_vddl_at_iso_fall 1, ramp_1ms_errors 0, ramp_1ms_por_fall_ns 5.999e+05, ramp_20ns_errors 0, ramp_20ns_por_fall_ns 309.9, ramp_20ns_vddl_at_iso_fall 1, start_one_bit_errors 0, start_random_bit_errors 0, start_zero_bit_errors 0, torn_bits 0, vddl_power_down_mv 1.334 | completed, meets retention |
| ss_hot_fast_passives | none | failed: retention ss_hot_fast_passives: the command of bench retention exited with 1: retention: 'Timestep too small' in /work/ret2/build/signoff/crossed_ss_hot_fast_passives.sim.retention/spec/retention/ss_hot_fast_passives/steps/steps_fine.log; see build/signoff/crossed_ss_hot_fast_passives.sim.retention/spec/retention/ss_hot_fast_passives/command.log / Not a sign-off. Schematic of nowtel_phasegen, nowtel_header, nowtel_por, nowtel_retention; runs in build/signoff/crossed_ss_hot_fast_passives.sim.retention/spec |
