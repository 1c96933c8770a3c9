# Crossing corners

Each block's shortest bench was run once at the crossing corners below, outside CI, by `make crossings` (bluetank.crossings). The figures are from the schematic.

| corner | process | temperature | vdd | vcc | passives and HBT |
|---|---|---|---|---|---|
| ss_cold | ss | -40 °C | 1.14 V | 1.425 V | wcs |
| ff_hot_low | ff | 125 °C | 1.14 V | 1.425 V | bcs |
| ss_fast_passives | ss | 125 °C | 1.14 V | 1.425 V | bcs |
| ff_slow_passives | ff | -40 °C | 1.26 V | 1.575 V | wcs |

| block | corner | result | figures | CPU s |
|---|---|---|---|---|
| bias | ss_cold | ran | t_start = 1.979e-05, t_restart = 3.539e-05, i_dco = 6.147e-05, i_buf = 6.065e-05, i_div = 6.147e-05, i_obuf = 6.065e-05, i_pd = 6.085e-05, node_dco = 0.4236, node_buf = 0.5847, node_pd = 0.5488, power_mw = 0.3953, core_power_mw = 0.04749, off_ua = 0.004968, start_us = 19.79, restart_ns = 377.9 | 2 |
| bias | ff_hot_low | ran | t_start = 1.989e-05, t_restart = 3.53e-05, i_dco = 0.0001516, i_buf = 0.0001487, i_div = 0.0001516, i_obuf = 0.0001487, i_pd = 0.0001495, node_dco = 0.3205, node_buf = 0.658, node_pd = 0.5874, power_mw = 0.9661, core_power_mw = 0.1111, off_ua = 0.04543, start_us = 19.89, restart_ns = 293.2 | 1 |
| bias | ss_fast_passives | ran | t_start = 1.991e-05, t_restart = 3.534e-05, i_dco = 0.0001268, i_buf = 0.000124, i_div = 0.0001268, i_obuf = 0.000124, i_pd = 0.0001248, node_dco = 0.3986, node_buf = 0.7209, node_pd = 0.6526, power_mw = 0.8062, core_power_mw = 0.09215, off_ua = 0.01164, start_us = 19.91, restart_ns = 326.7 | 2 |
| bias | ff_slow_passives | ran | t_start = 1.97e-05, t_restart = 3.53e-05, i_dco = 7.181e-05, i_buf = 7.11e-05, i_div = 7.181e-05, i_obuf = 7.11e-05, i_pd = 7.127e-05, node_dco = 0.3381, node_buf = 0.5029, node_pd = 0.4674, power_mw = 0.5118, core_power_mw = 0.06185, off_ua = 0.001365, start_us = 19.7, restart_ns = 291.8 | 2 |
| oscillator 4G | ss_cold | ran | below_target_pct = 14.88, above_target_pct = 7.087, fine_span_steps = 4.129, swing_min_v = 0.2841, oxide_stress_v = 1.271 | 311 |
| oscillator 4G | ff_hot_low | ran | below_target_pct = 6.488, above_target_pct = 16.55, fine_span_steps = 4.195, swing_min_v = 0.6616, oxide_stress_v = 1.389 | 273 |
| oscillator 4G | ss_fast_passives | ran | below_target_pct = 6.799, above_target_pct = 16.29, fine_span_steps = 3.792, swing_min_v = 0.4769, oxide_stress_v = 1.279 | 262 |
| oscillator 4G | ff_slow_passives | ran | below_target_pct = 14.6, above_target_pct = 7.592, fine_span_steps = 4.668, swing_min_v = 0.4237, oxide_stress_v = 1.403 | 308 |
| oscillator 3G | ss_cold | ran | below_target_pct = 14.12, above_target_pct = 6.879, fine_span_steps = 4.016, swing_min_v = 0.37, oxide_stress_v = 1.17 | 221 |
| oscillator 3G | ff_hot_low | ran | below_target_pct = 5.774, above_target_pct = 16.37, fine_span_steps = 5.26, swing_min_v = 0.63, oxide_stress_v = 1.288 | 226 |
| oscillator 3G | ss_fast_passives | ran | below_target_pct = 5.772, above_target_pct = 16.23, fine_span_steps = 4.634, swing_min_v = 0.5189, oxide_stress_v = 1.241 | 215 |
| oscillator 3G | ff_slow_passives | ran | below_target_pct = 14.19, above_target_pct = 7.001, fine_span_steps = 4.568, swing_min_v = 0.4624, oxide_stress_v = 1.326 | 207 |
| tank | ss_cold | ran | l_ratio_error_pct = 0.1464, q_error_pct = 0.3442, q_on = 8.037 | 1 |
| tank | ff_hot_low | ran | l_ratio_error_pct = 0.1418, q_error_pct = 0.2769, q_on = 5.811 | 1 |
| tank | ss_fast_passives | ran | l_ratio_error_pct = 0.1436, q_error_pct = 0.3023, q_on = 5.194 | 1 |
| tank | ff_slow_passives | ran | l_ratio_error_pct = 0.1459, q_error_pct = 0.3162, q_on = 9.585 | 1 |
| divider 4G | ss_cold | failed: qdiv bench failed: the operating point failed with every setting: default, itl1=1000, gmin=1e-11, gminsteps=0, itl1=1000 gmin=1e-11 |  | 128 |
| divider 4G | ff_hot_low | ran | divides = 1, freq_ghz = 1.999, swing_i_vpp = 0.8232, swing_q_vpp = 0.8235, duty_i_pct = 50, duty_q_pct = 50, duty_ib_pct = 50, duty_qb_pct = 50, duty_pct = 50, quad_rise_deg = 0.006647, quad_fall_deg = -0.008933, quad_error_deg = -0.008933, tank_freq_hz = 3.997e+09, tank_swing_v = 0.776, clock_swing_vpp = 0.9509, clock_peak_v = 0.2385, clock_cm_v = 0.8487, buf_vce_max_v = 1.063, buf_vbc_max_v = 0.4861, buf_vbc_min_v = -0.6296, idd_ma = 8.159, icc_ma = 2.856, lock_coarse = 43, lock_runs = 2, tank_error_pct = -0.07437, cpu_s = 28.05 | 29 |
| divider 4G | ss_fast_passives | ran | divides = 1, freq_ghz = 2, swing_i_vpp = 0.5317, swing_q_vpp = 0.5317, duty_i_pct = 50.02, duty_q_pct = 50.01, duty_ib_pct = 50.01, duty_qb_pct = 50, duty_pct = 50.02, quad_rise_deg = 0.2597, quad_fall_deg = -0.04768, quad_error_deg = 0.2597, tank_freq_hz = 4.001e+09, tank_swing_v = 0.5615, clock_swing_vpp = 0.7918, clock_peak_v = 0.1985, clock_cm_v = 0.8521, buf_vce_max_v = 1.061, buf_vbc_max_v = 0.3335, buf_vbc_min_v = -0.5364, idd_ma = 6.272, icc_ma = 2.382, lock_coarse = 46, lock_runs = 2, tank_error_pct = 0.03485, cpu_s = 91.83 | 92 |
| divider 4G | ff_slow_passives | ran | divides = 1, freq_ghz = 2, swing_i_vpp = 0.5701, swing_q_vpp = 0.5695, duty_i_pct = 50.01, duty_q_pct = 50, duty_ib_pct = 50, duty_qb_pct = 50, duty_pct = 50.01, quad_rise_deg = -0.01823, quad_fall_deg = -0.02528, quad_error_deg = -0.02528, tank_freq_hz = 4.001e+09, tank_swing_v = 0.6137, clock_swing_vpp = 0.6083, clock_peak_v = 0.155, clock_cm_v = 0.9464, buf_vce_max_v = 1.274, buf_vbc_max_v = 0.2108, buf_vbc_min_v = -0.5657, idd_ma = 5.008, icc_ma = 1.423, lock_coarse = 94, lock_runs = 3, tank_error_pct = 0.01369, cpu_s = 65.33 | 66 |
| divider 3G | ss_cold | failed: qdiv bench failed: the operating point failed with every setting: default, itl1=1000, gmin=1e-11, gminsteps=0, itl1=1000 gmin=1e-11 |  | 133 |
| divider 3G | ff_hot_low | ran | divides = 1, freq_ghz = 1.5, swing_i_vpp = 0.8642, swing_q_vpp = 0.8636, duty_i_pct = 50, duty_q_pct = 50, duty_ib_pct = 50, duty_qb_pct = 50, duty_pct = 50, quad_rise_deg = -0.008649, quad_fall_deg = 0.01522, quad_error_deg = 0.01522, tank_freq_hz = 3e+09, tank_swing_v = 0.7078, clock_swing_vpp = 0.9513, clock_peak_v = 0.239, clock_cm_v = 0.8508, buf_vce_max_v = 1.111, buf_vbc_max_v = 0.4812, buf_vbc_min_v = -0.556, idd_ma = 8.067, icc_ma = 2.822, lock_coarse = 40, lock_runs = 3, tank_error_pct = 0.000364, cpu_s = 137.5 | 138 |
| divider 3G | ss_fast_passives | ran | divides = 1, freq_ghz = 1.499, swing_i_vpp = 0.5661, swing_q_vpp = 0.5662, duty_i_pct = 50, duty_q_pct = 50.01, duty_ib_pct = 50, duty_qb_pct = 50, duty_pct = 50.01, quad_rise_deg = -0.01616, quad_fall_deg = -0.01923, quad_error_deg = -0.01923, tank_freq_hz = 2.999e+09, tank_swing_v = 0.5861, clock_swing_vpp = 0.8034, clock_peak_v = 0.2014, clock_cm_v = 0.8524, buf_vce_max_v = 1.089, buf_vbc_max_v = 0.3603, buf_vbc_min_v = -0.5087, idd_ma = 6.221, icc_ma = 2.38, lock_coarse = 40, lock_runs = 3, tank_error_pct = -0.04362, cpu_s = 140.9 | 141 |
| divider 3G | ff_slow_passives | ran | divides = 1, freq_ghz = 1.501, swing_i_vpp = 0.5973, swing_q_vpp = 0.5982, duty_i_pct = 50, duty_q_pct = 50.01, duty_ib_pct = 50, duty_qb_pct = 49.99, duty_pct = 50.01, quad_rise_deg = -0.02779, quad_fall_deg = 0.02059, quad_error_deg = -0.02779, tank_freq_hz = 3.002e+09, tank_swing_v = 0.6278, clock_swing_vpp = 0.6092, clock_peak_v = 0.154, clock_cm_v = 0.9472, buf_vce_max_v = 1.283, buf_vbc_max_v = 0.2116, buf_vbc_min_v = -0.5638, idd_ma = 4.879, icc_ma = 1.42, lock_coarse = 95, lock_runs = 3, tank_error_pct = 0.05022, cpu_s = 69.22 | 70 |
| feedback divider | ss_cold | failed: Error: incomplete or empty netlist |  | 5 |
| feedback divider | ff_hot_low | ran | div16_fb_period_ns = 8, div16_fb_duty_pct = 50.15, div16_edges_min = 16, div16_edges_max = 16, div16_clk_to_fb_rise_ps = 270, div16_clk_to_fb_fall_ps = 281.9, div16_release_edges = 16, div16_release_to_fb_ns = 8.062, div16_first_clk_to_fb_ps = 270, div16_current_ma = 0.4951, div12_fb_period_ns = 8, div12_fb_duty_pct = 50.5, div12_edges_min = 12, div12_edges_max = 12, div12_clk_to_fb_rise_ps = 269.8, div12_clk_to_fb_fall_ps = 309.8, div12_release_edges = 12, div12_release_to_fb_ns = 7.978, div12_first_clk_to_fb_ps = 269.9, div12_current_ma = 0.3742 | 35 |
| feedback divider | ss_fast_passives | ran | div16_fb_period_ns = 8, div16_fb_duty_pct = 50.24, div16_edges_min = 16, div16_edges_max = 16, div16_clk_to_fb_rise_ps = 407, div16_clk_to_fb_fall_ps = 425.8, div16_release_edges = 16, div16_release_to_fb_ns = 8.224, div16_first_clk_to_fb_ps = 407, div16_current_ma = 0.4518, div12_fb_period_ns = 8, div12_fb_duty_pct = 50.78, div12_edges_min = 12, div12_edges_max = 12, div12_clk_to_fb_rise_ps = 409.3, div12_clk_to_fb_fall_ps = 471.9, div12_release_edges = 12, div12_release_to_fb_ns = 8.143, div12_first_clk_to_fb_ps = 409.3, div12_current_ma = 0.3468 | 36 |
| feedback divider | ff_slow_passives | ran | div16_fb_period_ns = 8, div16_fb_duty_pct = 50.12, div16_edges_min = 16, div16_edges_max = 16, div16_clk_to_fb_rise_ps = 219.4, div16_clk_to_fb_fall_ps = 228.6, div16_release_edges = 16, div16_release_to_fb_ns = 8, div16_first_clk_to_fb_ps = 219.4, div16_current_ma = 0.5565, div12_fb_period_ns = 8, div12_fb_duty_pct = 50.41, div12_edges_min = 12, div12_edges_max = 12, div12_clk_to_fb_rise_ps = 219.2, div12_clk_to_fb_fall_ps = 252.1, div12_release_edges = 12, div12_release_to_fb_ns = 7.916, div12_first_clk_to_fb_ps = 219.2, div12_current_ma = 0.4193 | 39 |
| detector | ss_cold | failed: bbpd: early misses a 0.5 ns lead or lag in /work/main/build/crossings/detector.ss_cold/run01 |  | 9 |
| detector | ff_hot_low | ran | offset_ps = -7.829, history_ps = 0.2116, clock_to_early_ps = 543.5, power_mw = 1.026 | 115 |
| detector | ss_fast_passives | ran | offset_ps = 6.301, history_ps = 0.015, clock_to_early_ps = 1167, power_mw = 0.7925 | 118 |
| detector | ff_slow_passives | ran | offset_ps = -1.276, history_ps = -0.05968, clock_to_early_ps = 699.7, power_mw = 0.6292 | 116 |
