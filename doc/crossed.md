# Crossed corners

Written by benches/crossed.py (`make crossed`); do not edit. Every figure is from one run
of each bench at each crossing, nominal mismatch, with the drawn MDAC cells extracted and
the other blocks from their schematics, as in signoff/nowtel.toml.

## loop

| Crossing | Figures | Run |
|---|---|---|
| ss_cold_typical_passives | booster_nn_fc_mhz 20.02, booster_nn_pm_deg 75.99, booster_np_fc_mhz 19.17, booster_np_pm_deg 75.87, booster_pn_fc_mhz 30.11, booster_pn_pm_deg 66.56, booster_pp_fc_mhz 30.07, booster_pp_pm_deg 66.18, cm_dc 33.51, cm_dc_gain_db 33.51, cm_fc 2.043e+07, cm_fc_mhz 20.43, cm_ph -106, cm_pm_deg 74.04, dm_dc 57.64, dm_dc_gain_db 57.64, dm_fc 3.265e+07, dm_fc_mhz 32.65, dm_ph -93.66, dm_pm_deg 86.34, nn_fc 2.002e+07, nn_ph -104, np_fc 1.917e+07, np_ph -104.1, op_error_mv 0.9276, pn_fc 3.011e+07, pn_ph -113.4, pp_fc 3.007e+07, pp_ph -113.8, vocm_op_v 0.5396, vocm_tran_v 0.5387, vod_op_mv 5.294e-09 | completed |
| ff_hot_low_supply | booster_nn_fc_mhz 17.48, booster_nn_pm_deg 84.54, booster_np_fc_mhz 16.86, booster_np_pm_deg 84.59, booster_pn_fc_mhz 38.49, booster_pn_pm_deg 67.6, booster_pp_fc_mhz 38.45, booster_pp_pm_deg 67.26, cm_dc 28.66, cm_dc_gain_db 28.66, cm_fc 2.706e+07, cm_fc_mhz 27.06, cm_ph -82.47, cm_pm_deg 97.53, dm_dc 47.58, dm_dc_gain_db 47.58, dm_fc 3.442e+07, dm_fc_mhz 34.42, dm_ph -94.46, dm_pm_deg 85.54, nn_fc 1.748e+07, nn_ph -95.46, np_fc 1.686e+07, np_ph -95.41, op_error_mv 0.1479, pn_fc 3.849e+07, pn_ph -112.4, pp_fc 3.845e+07, pp_ph -112.7, vocm_op_v 0.5481, vocm_tran_v 0.5479, vod_op_mv -2.05e-08 | completed |
| sf_typical | booster_nn_fc_mhz 20.79, booster_nn_pm_deg 78.33, booster_np_fc_mhz 19.93, booster_np_pm_deg 78.42, booster_pn_fc_mhz 35.81, booster_pn_pm_deg 66.67, booster_pp_fc_mhz 35.75, booster_pp_pm_deg 66.35, cm_dc 32.3, cm_dc_gain_db 32.3, cm_fc 2.733e+07, cm_fc_mhz 27.33, cm_ph -89.2, cm_pm_deg 90.8, dm_dc 53.19, dm_dc_gain_db 53.19, dm_fc 3.442e+07, dm_fc_mhz 34.42, dm_ph -95.27, dm_pm_deg 84.73, nn_fc 2.079e+07, nn_ph -101.7, np_fc 1.993e+07, np_ph -101.6, op_error_mv 0.2156, pn_fc 3.581e+07, pn_ph -113.3, pp_fc 3.575e+07, pp_ph -113.7, vocm_op_v 0.5469, vocm_tran_v 0.5467, vod_op_mv -4.309e-09 | completed |
| fs_typical | booster_nn_fc_mhz 21.27, booster_nn_pm_deg 76.14, booster_np_fc_mhz 20.4, booster_np_pm_deg 76.23, booster_pn_fc_mhz 38.3, booster_pn_pm_deg 66.17, booster_pp_fc_mhz 38.24, booster_pp_pm_deg 65.84, cm_dc 32.35, cm_dc_gain_db 32.35, cm_fc 2.769e+07, cm_fc_mhz 27.69, cm_ph -88.45, cm_pm_deg 91.55, dm_dc 56.83, dm_dc_gain_db 56.83, dm_fc 3.447e+07, dm_fc_mhz 34.47, dm_ph -95.31, dm_pm_deg 84.69, nn_fc 2.127e+07, nn_ph -103.9, np_fc 2.04e+07, np_ph -103.8, op_error_mv 0.0585, pn_fc 3.83e+07, pn_ph -113.8, pp_fc 3.824e+07, pp_ph -114.2, vocm_op_v 0.5484, vocm_tran_v 0.5484, vod_op_mv -6.015e-09 | completed |
| ff_hot_slow_passives | booster_nn_fc_mhz 17.56, booster_nn_pm_deg 83.08, booster_np_fc_mhz 16.92, booster_np_pm_deg 83.11, booster_pn_fc_mhz 36.82, booster_pn_pm_deg 67.78, booster_pp_fc_mhz 36.77, booster_pp_pm_deg 67.45, cm_dc 33.74, cm_dc_gain_db 33.74, cm_fc 3.114e+07, cm_fc_mhz 31.14, cm_ph -82.17, cm_pm_deg 97.83, dm_dc 49.65, dm_dc_gain_db 49.65, dm_fc 3.268e+07, dm_fc_mhz 32.68, dm_ph -94.93, dm_pm_deg 85.07, nn_fc 1.756e+07, nn_ph -96.92, np_fc 1.692e+07, np_ph -96.89, op_error_mv 0.3661, pn_fc 3.682e+07, pn_ph -112.2, pp_fc 3.677e+07, pp_ph -112.6, vocm_op_v 0.5542, vocm_tran_v 0.5545, vod_op_mv -1.584e-08 | completed |
| ss_hot_fast_passives | booster_nn_fc_mhz 17.47, booster_nn_pm_deg 80.37, booster_np_fc_mhz 16.78, booster_np_pm_deg 80.45, booster_pn_fc_mhz 31.85, booster_pn_pm_deg 67.33, booster_pp_fc_mhz 31.82, booster_pp_pm_deg 66.98, cm_dc 25.44, cm_dc_gain_db 25.44, cm_fc 2.304e+07, cm_fc_mhz 23.04, cm_ph -89.34, cm_pm_deg 90.66, dm_dc 50.43, dm_dc_gain_db 50.43, dm_fc 3.111e+07, dm_fc_mhz 31.11, dm_ph -94.35, dm_pm_deg 85.65, nn_fc 1.747e+07, nn_ph -99.63, np_fc 1.678e+07, np_ph -99.55, op_error_mv 0.9105, pn_fc 3.185e+07, pn_ph -112.7, pp_fc 3.182e+07, pp_ph -113, vocm_op_v 0.5408, vocm_tran_v 0.5399, vod_op_mv -5.597e-09 | completed |

## startup

| Crossing | Figures | Run |
|---|---|---|
| ss_cold_typical_passives | pd_release_us 0.2291, ramp_us 0.2062, startup_us 0.2291, tn_a 3.062e-07, tn_b 1.929e-06, tp_a 2.817e-07, tp_b 1.905e-06, tv_b 1.901e-06, vbn_copy_ua 7.526, vbp_copy_ua 7.2, vcmi_2mv_us 0.2014, vcmi_final_v 0.1452 | completed |
| ff_hot_low_supply | pd_release_us 0.1946, ramp_us 0.1246, startup_us 0.1946, tn_a 2.246e-07, tn_b 1.895e-06, tp_a 2.031e-07, tp_b 1.875e-06, tv_b 1.886e-06, vbn_copy_ua 14.62, vbp_copy_ua 13.94, vcmi_2mv_us 0.1857, vcmi_final_v 0.2442 | completed |
| sf_typical | pd_release_us 0.2062, ramp_us 0.1714, startup_us 0.2062, tn_a 2.714e-07, tn_b 1.906e-06, tp_a 2.476e-07, tp_b 1.883e-06, tv_b 1.884e-06, vbn_copy_ua 10.57, vbp_copy_ua 9.929, vcmi_2mv_us 0.1843, vcmi_final_v 0.1967 | completed |
| fs_typical | pd_release_us 0.2035, ramp_us 0.1677, startup_us 0.2035, tn_a 2.677e-07, tn_b 1.904e-06, tp_a 2.438e-07, tp_b 1.877e-06, tv_b 1.883e-06, vbn_copy_ua 10.85, vbp_copy_ua 10.01, vcmi_2mv_us 0.1831, vcmi_final_v 0.1991 | completed |
| ff_hot_slow_passives | pd_release_us 0.2017, ramp_us 0.1369, startup_us 0.2017, tn_a 2.369e-07, tn_b 1.902e-06, tp_a 2.101e-07, tp_b 1.874e-06, tv_b 1.887e-06, vbn_copy_ua 14.09, vbp_copy_ua 12.97, vcmi_2mv_us 0.1869, vcmi_final_v 0.28 | completed |
| ss_hot_fast_passives | pd_release_us 0.22, ramp_us 0.1936, startup_us 0.22, tn_a 2.936e-07, tn_b 1.92e-06, tp_a 2.67e-07, tp_b 1.89e-06, tv_b 1.901e-06, vbn_copy_ua 12.34, vbp_copy_ua 12.05, vcmi_2mv_us 0.2012, vcmi_final_v 0.2151 | completed |

## comparator

| Crossing | Figures | Run |
|---|---|---|
| ss_cold_typical_passives | decision_ns 0.9524, high_out -9.485e-06, idle -3.423e-08, idle_ua 0.0342, ladder -1.197e-05, ladder_ua 11.97, low_out 2.909e-06, supply_ua 3.767, trip_error_mv 2.533, trip_hi_mv 122.5, trip_lo_mv -122.5 | completed |
| ff_hot_low_supply | decision_ns 0.4659, high_out 1.768e-05, idle -1.875e-07, idle_ua 0.1875, ladder -1.301e-05, ladder_ua 13.01, low_out 1.121e-05, supply_ua 5.503, trip_error_mv 0.214, trip_hi_mv 125.2, trip_lo_mv -125.2 | completed |
| sf_typical | decision_ns 0.5227, high_out -1.384e-05, idle -4.238e-08, idle_ua 0.0424, ladder -1.192e-05, ladder_ua 11.92, low_out 1.2, supply_ua 4.666, trip_error_mv 0.885, trip_hi_mv 125.9, trip_lo_mv -125.8 | completed |
| fs_typical | decision_ns 0.4955, high_out 2.238e-05, idle -4.139e-08, idle_ua 0.0414, ladder -1.19e-05, ladder_ua 11.9, low_out 1.787e-05, supply_ua 4.973, trip_error_mv 0.214, trip_hi_mv 125.2, trip_lo_mv -125.2 | completed |
| ff_hot_slow_passives | decision_ns 0.356, high_out 9.028e-06, idle -2.107e-07, idle_ua 0.2107, ladder -1.068e-05, ladder_ua 10.68, low_out 1.32, supply_ua 6.273, trip_error_mv 1.74, trip_hi_mv 126.7, trip_lo_mv -126.7 | completed |
| ss_hot_fast_passives | decision_ns 0.7853, high_out -1.415e-05, idle -5.339e-08, idle_ua 0.0534, ladder -1.299e-05, ladder_ua 12.98, low_out 1.08, supply_ua 4.406, trip_error_mv 1.617, trip_hi_mv 123.4, trip_lo_mv -123.4 | completed |

## settling

| Crossing | Figures | Run |
|---|---|---|
| ss_cold_typical_passives | final_dzero_error_pct 0.019, final_error_pct 0.204, final_full_scale_error_pct 0.011, final_midrail_error_pct 0.061, final_opposite_error_pct 0.204, settle_dzero_ns 28.41, settle_full_scale_ns 30.45, settle_midrail_ns 29.27, settle_ns 30.45, settle_opposite_ns 25.86 | completed |
| ff_hot_low_supply | final_dzero_error_pct 0.365, final_error_pct 0.834, final_full_scale_error_pct 0.414, final_midrail_error_pct 0.138, final_opposite_error_pct 0.834, settle_dzero_ns 25.28, settle_full_scale_ns 30.23, settle_midrail_ns 24.83, settle_ns 34.84, settle_opposite_ns 34.84 | completed |
| sf_typical | final_dzero_error_pct 0.129, final_error_pct 0.341, final_full_scale_error_pct 0.12, final_midrail_error_pct 0.026, final_opposite_error_pct 0.341, settle_dzero_ns 23.84, settle_full_scale_ns 25.21, settle_midrail_ns 24.87, settle_ns 26.31, settle_opposite_ns 26.31 | completed |
| fs_typical | final_dzero_error_pct 0.067, final_error_pct 0.274, final_full_scale_error_pct 0.048, final_midrail_error_pct 0.09, final_opposite_error_pct 0.274, settle_dzero_ns 23.84, settle_full_scale_ns 25.09, settle_midrail_ns 24.31, settle_ns 27.71, settle_opposite_ns 27.71 | completed |
| ff_hot_slow_passives | final_dzero_error_pct 0.269, final_error_pct 0.593, final_full_scale_error_pct 0.271, final_midrail_error_pct 0.065, final_opposite_error_pct 0.593, settle_dzero_ns 34.07, settle_full_scale_ns 26.64, settle_midrail_ns 32.21, settle_ns 34.25, settle_opposite_ns 34.25 | completed |
| ss_hot_fast_passives | final_dzero_error_pct 0.206, final_error_pct 0.532, final_full_scale_error_pct 0.218, final_midrail_error_pct 0.049, final_opposite_error_pct 0.532, settle_dzero_ns 27.94, settle_full_scale_ns 34.01, settle_midrail_ns 27.5, settle_ns 36.66, settle_opposite_ns 36.66 | completed |
