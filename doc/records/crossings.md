# Crossings of the operating ranges

Written by scripts/record_runs.py from `signoff sim` runs of commit 8226232 on 2026-12-24. Corners: slow and cold at 2.3 V, fast and hot at 2.1 V, and slow transistors with fast passives and the reverse (long/whetcap_long.toml).

| run | settings | figures | rows | CPU min | exit |
|---|---|---|---|---|---|
| bias_startup at slow_cold_high | corner as locked | iramp = 4.1413e-07, ioff = 1.138e-14, ilate = 4.1413e-07, started = 1, iref_ua = 0.41413, ioff_na = 1.138e-05 | bias_startup: met on the schematic: 1 (at least 1) at slow_cold_high | 0.0 | 0 |
| vctl_load at slow_cold_high | corner as locked | tpg1 = 1.5421e-06, tpgf1 = 6.0092e-06, tpg2 = 7.5677e-06, vmin1 = 0.93344, vmin2 = 0.9334, vctl_max_v = 0.9676, vctl_start_max_v = 0.94881, vctl_restart_max_v = 0.94848, vctl_zero_load_v = 0.95015, vctl_full_load_v = 0.9512, vctl_no_load_v = 0.9512, vmin_step_up = 0.93344, vmax_step_down = 0.9676, vmax_no_load = 0.96288, pg_early_max_v = 0.13891, pg_off_max_v = 0.00016643, ivin_a = 2.6181e-05, iload_a = 1.0925e-05, iload_full_a = 3.3402e-05, ivin_no_load_a = 1.5454e-05, vctl_min_v = 0.9334, iq_ua = 15.256, iq_no_load_ua = 15.454, iload_zero_ua = 10.925, iload_full_ua = 33.402, t_pg_ns = 542.06, t_pg_restart_ns = 567.72, t_pg_off_ns = 9.175 | none | 1.1 | 0 |
| limiter_tran at slow_cold_high | corner as locked | vlim_rest = 1.1359, tsoft = 1.2409e-06, vlim_max_v = 1.3228, vlim_min_v = 0.90809, vmin3 = 0.90809, vpre05 = 1.1612, vmin05 = 1.0571, pre_step = 1.1715, vn = 1.1138..1.1601, iq_a = 1.6552e-05, ivref_a = -1.0313e-09, ivout_a = 2.7844e-06, tup1 = 3.5169e-06, tup2 = 3.521e-06, tdown1 = 4.5127e-06, tdown2 = 4.532e-06, vlim_avg_v = 1.1709, vlim_after_disable_v = 6.6363e-05, t_soft_ns = 740.88, sag3 = 0.22784, sag05 = 0.10413, sag_max_v = 0.22784, train_sag_mv = 57.738, iq_limiter_ua = 16.552, vref_load_na = 1.0313, ivout_zero_ua = 2.7844, slew_up_ua_ns = 494.19, slew_down_ua_ns = 77.652 | none | 1.8 | 0 |
| shunt_tran at slow_cold_high | corner as locked | vout_3ma_v = 0.87396, vout_01ma_v = 0.84601, vout_peak_v = 0.96889, vout_release_v = 0.8534, ioff_ready_a = 4.0643e-11, ioff_disabled_a = 4.0572e-11, ivin_ready_a = 5.9217e-08, ivin_active_a = 1.0905e-05, ion_late_a = 2.6229e-09, vout_hold_min_v = 0.80881, vout_hold_max_v = 0.85417, ioff_vout_na = 0.040643, ioff_vin_na = 59.217, ivin_active_ua = 10.905, ion_late_ua = 0.0026229 | none | 0.2 | 0 |
| comp_trim at slow_cold_high | corner as locked | dsample = 2.584e-09..0.975, tdc = 1.6715e-09..1.8877e-09, ictl = -1.744e-05, offset_mid_mv = -0.65625, trim_range_neg_mv = 59.344, trim_range_pos_mv = -48, trim_step_max_mv = 2.0719, trim_step_min_mv = 1.1344, t_decision_ns = 1.8877, ictl_ua = 17.44 | none | 1.0 | 0 |
| regulate at slow_cold_high | corner as locked | vout_avg_v = 0.8997, ripple_mv = 31.504, eff_pct = 54.514, vstress_max_v = 1.404, ls_hold_ns = 0 | main_tt: met on the schematic: 0.899702 V (at least 0.88, at most 0.92) at slow_cold_high<br>vout_avg: met on the schematic: 0.899702 V (at least 0.88, at most 0.92) at slow_cold_high<br>ripple: met on the schematic: 31.5042 mV (at most 50) at slow_cold_high<br>efficiency: missed on the schematic: 54.5136 % (at least 60) at slow_cold_high<br>stress_regulate: missed on the schematic: 1.404 V (at most 1.3) at slow_cold_high<br>efficiency_stretch: missed on the schematic: 54.5136 % (at least 75) at slow_cold_high | 14.3 | 1 |
| bias_startup at fast_hot_low | corner as locked | iramp = 7.7025e-07, ioff = 1.0553e-11, ilate = 7.7025e-07, started = 1, iref_ua = 0.77025, ioff_na = 0.010553 | bias_startup: met on the schematic: 1 (at least 1) at fast_hot_low | 0.0 | 0 |
| vctl_load at fast_hot_low | corner as locked | tpg1 = 1.2707e-06, tpgf1 = 6.0042e-06, tpg2 = 7.3757e-06, vmin1 = 0.92431, vmin2 = 0.92429, vctl_max_v = 0.97012, vctl_start_max_v = 0.94677, vctl_restart_max_v = 0.94526, vctl_zero_load_v = 0.94768, vctl_full_load_v = 0.94755, vctl_no_load_v = 0.94702, vmin_step_up = 0.92431, vmax_step_down = 0.97012, vmax_no_load = 0.96387, pg_early_max_v = 0.073314, pg_off_max_v = 0.00022429, ivin_a = 3.1748e-05, iload_a = 1.2874e-05, iload_full_a = 3.9045e-05, ivin_no_load_a = 1.8942e-05, vctl_min_v = 0.92429, iq_ua = 18.873, iq_no_load_ua = 18.942, iload_zero_ua = 12.874, iload_full_ua = 39.045, t_pg_ns = 270.72, t_pg_restart_ns = 375.71, t_pg_off_ns = 4.249 | none | 1.1 | 0 |
| limiter_tran at fast_hot_low | corner as locked | vlim_rest = 1.1204, tsoft = 9.0027e-07, vlim_max_v = 1.192, vlim_min_v = 0.81671, vmin3 = 0.81671, vpre05 = 1.1303, vmin05 = 1.0274, pre_step = 1.1306, vn = 1.0696..1.1043, iq_a = 1.6888e-05, ivref_a = -3.6509e-10, ivout_a = -5.2496e-07, tup1 = 3.528e-06, tup2 = 3.5356e-06, tdown1 = 4.5108e-06, tdown2 = 4.5246e-06, vlim_avg_v = 1.1498, vlim_after_disable_v = 0.03495, t_soft_ns = 400.27, sag3 = 0.3037, sag05 = 0.10293, sag_max_v = 0.3037, train_sag_mv = 61.011, iq_limiter_ua = 16.888, vref_load_na = 0.36509, ivout_zero_ua = -0.52496, slew_up_ua_ns = 264.34, slew_down_ua_ns = 108.75 | none | 1.6 | 0 |
| shunt_tran at fast_hot_low | corner as locked | vout_3ma_v = 0.88823, vout_01ma_v = 0.89523, vout_peak_v = 0.95318, vout_release_v = 0.84657, ioff_ready_a = 3.7258e-10, ioff_disabled_a = 3.7231e-10, ivin_ready_a = 3.7375e-08, ivin_active_a = 2.4781e-05, ion_late_a = 2.9217e-09, vout_hold_min_v = 0.84657, vout_hold_max_v = 0.90433, ioff_vout_na = 0.37258, ioff_vin_na = 37.375, ivin_active_ua = 24.781, ion_late_ua = 0.0029217 | none | 0.1 | 0 |
| comp_trim at fast_hot_low | corner as locked | dsample = 1.1985e-05..0.92, tdc = 9.6655e-10..1.0823e-09, ictl = -2.0755e-05, offset_mid_mv = -1.4062, trim_range_neg_mv = 120.09, trim_range_pos_mv = -101.72, trim_step_max_mv = 4.4156, trim_step_min_mv = 3.1031, t_decision_ns = 1.0823, ictl_ua = 20.755 | none | 1.1 | 0 |
| regulate at fast_hot_low | corner as locked | none | none<br>unreadable figure 'tran simulation(s) aborted and 1 more; see build/records/regulate_fast_hot_low/spec/regulate/fast_hot_low/run.log' | 4.5 | 1 |
| bias_startup at slow_fast_passives | corner as locked | iramp = 5.2784e-07, ioff = 1.2604e-14, ilate = 5.2784e-07, started = 1, iref_ua = 0.52784, ioff_na = 1.2604e-05 | bias_startup: met on the schematic: 1 (at least 1) at slow_fast_passives | 0.0 | 0 |
| vctl_load at slow_fast_passives | corner as locked | tpg1 = 1.4282e-06, tpgf1 = 6.0088e-06, tpg2 = 7.4848e-06, vmin1 = 0.93224, vmin2 = 0.9322, vctl_max_v = 0.96815, vctl_start_max_v = 0.95047, vctl_restart_max_v = 0.94924, vctl_zero_load_v = 0.95033, vctl_full_load_v = 0.95087, vctl_no_load_v = 0.95129, vmin_step_up = 0.93224, vmax_step_down = 0.96815, vmax_no_load = 0.96331, pg_early_max_v = 0.13166, pg_off_max_v = 0.00018268, ivin_a = 3.2125e-05, iload_a = 1.3459e-05, iload_full_a = 4.1111e-05, ivin_no_load_a = 1.8913e-05, vctl_min_v = 0.9322, iq_ua = 18.666, iq_no_load_ua = 18.913, iload_zero_ua = 13.459, iload_full_ua = 41.111, t_pg_ns = 428.16, t_pg_restart_ns = 484.75, t_pg_off_ns = 8.829 | none | 1.1 | 0 |
| limiter_tran at slow_fast_passives | corner as locked | vlim_rest = 1.1558, tsoft = 1.8872e-06, vlim_max_v = 1.1998, vlim_min_v = 0.86289, vmin3 = 0.86289, vpre05 = 1.1952, vmin05 = 1.1367, pre_step = 1.1996, vn = 1.1787..1.1808, iq_a = 1.6218e-05, ivref_a = 1.0045e-09, ivout_a = 1.069e-06, tup1 = 3.5197e-06, tup2 = 3.53e-06, tdown1 = 4.524e-06, tdown2 = 4.5622e-06, vlim_avg_v = 1.1694, vlim_after_disable_v = 0.12369, t_soft_ns = 1387.2, sag3 = 0.29293, sag05 = 0.058527, sag_max_v = 0.29293, train_sag_mv = 20.863, iq_limiter_ua = 16.218, vref_load_na = -1.0045, ivout_zero_ua = 1.069, slew_up_ua_ns = 194.63, slew_down_ua_ns = 39.279 | none | 1.5 | 0 |
| shunt_tran at slow_fast_passives | corner as locked | vout_3ma_v = 0.87866, vout_01ma_v = 0.82477, vout_peak_v = 0.96111, vout_release_v = 0.83198, ioff_ready_a = 2.9526e-11, ioff_disabled_a = 2.9458e-11, ivin_ready_a = 3.1197e-08, ivin_active_a = 1.3925e-05, ion_late_a = 2.6188e-09, vout_hold_min_v = 0.78768, vout_hold_max_v = 0.8329, ioff_vout_na = 0.029526, ioff_vin_na = 31.197, ivin_active_ua = 13.925, ion_late_ua = 0.0026188 | none | 0.1 | 0 |
| comp_trim at slow_fast_passives | corner as locked | dsample = 2.4399e-09..0.92, tdc = 1.9114e-09..2.1886e-09, ictl = -1.6559e-05, offset_mid_mv = -0.65625, trim_range_neg_mv = 55.781, trim_range_pos_mv = -46.5, trim_step_max_mv = 1.7906, trim_step_min_mv = 1.5094, t_decision_ns = 2.1886, ictl_ua = 16.558 | none | 0.9 | 0 |
| regulate at slow_fast_passives | corner as locked | none | none<br>unreadable figure 'tran simulation(s) aborted and 1 more; see build/records/regulate_slow_fast_passives/spec/regulate/slow_fast_passives/run.log' | 5.5 | 1 |
| bias_startup at fast_slow_passives | corner as locked | iramp = 6.0815e-07, ioff = 1.1221e-11, ilate = 6.0815e-07, started = 1, iref_ua = 0.60815, ioff_na = 0.011221 | bias_startup: met on the schematic: 1 (at least 1) at fast_slow_passives | 0.0 | 0 |
| vctl_load at fast_slow_passives | corner as locked | tpg1 = 1.362e-06, tpgf1 = 6.0043e-06, tpg2 = 7.4513e-06, vmin1 = 0.92614, vmin2 = 0.92593, vctl_max_v = 0.96994, vctl_start_max_v = 0.95397, vctl_restart_max_v = 0.95507, vctl_zero_load_v = 0.94659, vctl_full_load_v = 0.94842, vctl_no_load_v = 0.94708, vmin_step_up = 0.92614, vmax_step_down = 0.96994, vmax_no_load = 0.96336, pg_early_max_v = 0.07133, pg_off_max_v = 0.00025552, ivin_a = 2.5565e-05, iload_a = 1.0576e-05, iload_full_a = 3.2526e-05, ivin_no_load_a = 1.5153e-05, vctl_min_v = 0.92593, iq_ua = 14.989, iq_no_load_ua = 15.153, iload_zero_ua = 10.576, iload_full_ua = 32.526, t_pg_ns = 362, t_pg_restart_ns = 451.35, t_pg_off_ns = 4.294 | none | 1.1 | 0 |
| limiter_tran at fast_slow_passives | corner as locked | vlim_rest = 1.1289, tsoft = 8.6238e-07, vlim_max_v = 1.3092, vlim_min_v = 0.7629, vmin3 = 0.7629, vpre05 = 1.124, vmin05 = 1.009, pre_step = 1.1294, vn = 1.0696..1.1146, iq_a = 1.3609e-05, ivref_a = -8.5753e-10, ivout_a = -6.1598e-07, tup1 = 3.5282e-06, tup2 = 3.534e-06, tdown1 = 4.5152e-06, tdown2 = 4.5348e-06, vlim_avg_v = 1.1286, vlim_after_disable_v = 0.00047797, t_soft_ns = 362.38, sag3 = 0.36598, sag05 = 0.11508, sag_max_v = 0.36598, train_sag_mv = 59.773, iq_limiter_ua = 13.609, vref_load_na = 0.85753, ivout_zero_ua = -0.61598, slew_up_ua_ns = 342.06, slew_down_ua_ns = 76.185 | none | 1.7 | 0 |
| shunt_tran at fast_slow_passives | corner as locked | vout_3ma_v = 0.88525, vout_01ma_v = 0.83282, vout_peak_v = 0.96195, vout_release_v = 0.84024, ioff_ready_a = 3.8132e-10, ioff_disabled_a = 3.8109e-10, ivin_ready_a = 5.9148e-08, ivin_active_a = 1.6362e-05, ion_late_a = 2.9327e-09, vout_hold_min_v = 0.7956, vout_hold_max_v = 0.84099, ioff_vout_na = 0.38132, ioff_vin_na = 59.148, ivin_active_ua = 16.362, ion_late_ua = 0.0029327 | none | 0.1 | 0 |
| comp_trim at fast_slow_passives | corner as locked | dsample = 1.1411e-05..0.975, tdc = 9.2803e-10..1.043e-09, ictl = -2.194e-05, offset_mid_mv = -1.4062, trim_range_neg_mv = 125.16, trim_range_pos_mv = -104.72, trim_step_max_mv = 4.6969, trim_step_min_mv = 3.15, t_decision_ns = 1.043, ictl_ua = 21.94 | none | 1.1 | 0 |
| regulate at fast_slow_passives | corner as locked | none | none<br>unreadable figure 'tran simulation(s) aborted and 1 more; see build/records/regulate_fast_slow_passives/spec/regulate/fast_slow_passives/run.log' | 9.0 | 1 |
