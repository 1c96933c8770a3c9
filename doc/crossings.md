# Crossing corners

The three signed-off corners pair slow devices with 125 °C and fast devices with −40 °C. The crossings pair them the other way round, and the passive crossings pair each device corner with the opposite corner of the resistors, capacitors and HBT. A bias current or a threshold that tracks temperature against process is only exposed at these corners.

| corner | process | temperature | vdd | vcc | passives and HBT | runs in |
|---|---|---|---|---|---|---|
| ss_cold | ss | −40 °C | 1.14 V | 1.425 V | wcs | CI, signoff/crossings.toml |
| ff_hot | ff | 125 °C | 1.14 V | 1.425 V | bcs | CI, signoff/crossings.toml |
| ss_fast_passives | ss | 125 °C | 1.14 V | 1.425 V | bcs | `make crossings` only |
| ff_slow_passives | ff | −40 °C | 1.26 V | 1.575 V | wcs | `make crossings` only |

## Crossings in CI

signoff/crossings.toml includes the locked crossing specification and runs four benches at ss_cold and ff_hot: the oscillator (dco) for the band rows, the loop model (model) for the model rows, the divider on the oscillator (qdiv) for the duty cycle and its start from balance, and the bias bench (bias) for the power-down current at ff_hot, which must stay at or below 50 uA on each supply. CI runs it whole with `signoff run signoff/crossings.toml` after signoff/pll.toml. While you design, run one bench at one corner on one core:

    signoff sim -j 1 signoff/crossings.toml qdiv --corner ss_cold

Every bench script takes its corner from the environment that signoff gives it (SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RES, SIGNOFF_CAP and SIGNOFF_HBT, and one variable for each parameter, such as SIGNOFF_VCC). Run by hand with `--corner`, it reads the corner of that name from the sign-off limit files, or from benches/crossings.toml for the passive crossings, and stops with an error on any other name.

## Results at ss_cold and ff_hot

Every figure below is from the crossing configuration of the CI check on commit 3abb056, which ended
SIGNOFF PASS in 598 s of wall time on a host that ran about twice as slow as on earlier checks. The divider
is its merged extraction with the 20u hold pairs, started from balance, and every other block is a
schematic.

| row | limit | ss_cold 4G | ss_cold 3G | ff_hot 4G | ff_hot 3G |
|---|---|---|---|---|---|
| band_below | ≥ 1.0 % | 15.03 % | 14.27 % | 6.43 % | 6.14 % |
| band_above | ≥ 1.0 % | 6.16 % | 6.16 % | 16.12 % | 15.33 % |
| fine_span | ≥ 2.0 steps | 3.21 | 3.35 | 4.19 | 4.61 |
| duty_cycle | 48 to 52 % | 49.916 % | 50.056 % | 49.970 % | 50.041 % |
| divider_start (own row) | 1 | 1 | 1 | 1 | 1 |
| lock_time | ≤ 3.0 us | 1.872 us | 1.872 us | 1.472 us | 1.832 us |
| lock_error | ±5 ps | +1.18 ps | +1.09 ps | −0.57 ps | −0.51 ps |
| limit_cycle | ≤ 4.0 ps pp | 0.95 ps | 0.87 ps | 0.95 ps | 0.95 ps |
| bandwidth | ≤ 3.0 MHz | 1.39 MHz | 1.50 MHz | 1.61 MHz | 1.43 MHz |
| lock_hold | 0 | 0 | 0 | 0 | 0 |
| cold_start | 1 | 1 | 1 | 1 | 1 |
| power_down_vdd_hot | ≤ 50 uA | | | 28.01 uA | |
| power_down_vcc_hot | ≤ 50 uA | | | 15.61 uA | |

The divider starts from balance and divides at the lock code and at coarse 64 in both modes at both
crossings, within 0.72 to 2.40 ns of the start, the detector holds its decision at ss_cold, and the model's
recentre case holds lock at both (6.0 to 7.7 ps of excursion). The clock buffer's HBTs reach at most 0.28 V
base to collector. The bias bench gives 109 uA on ib_dco at ff_hot. The configuration took 55.8 CPU
minutes in all: dco 13.1, model 25.9, qdiv 16.7 and bias 0.2.

Earlier runs at the crossings found the divider without an operating point at ss_cold, the divider not
dividing in 3G at ff_hot, first with its latch kicked and then from balance, the detector's decision not holding at ss_cold and 216 uA of vdd power-down
current at ff_hot. Their fixes are R40, R42, L5 and R36 of the design review.

## Outside CI

`make crossings` runs the shortest bench of every block at ss_fast_passives and ff_slow_passives, one after another, writes the section below and fails if any bench failed. The section below comes from `python3 -m bluetank.crossings --jobs 8` on commit c4a5e31 and took 1229 CPU seconds. The divider starts from balance and divides at both passive crossings in both modes, with 0.47 to 0.75 Vpp at I and duty cycles of 49.94 to 50.09%. With the narrower hold pairs of earlier commits it did not divide at ss_fast_passives in either mode, even with its latch kicked. The detector reads −0.03 ps at ss_fast_passives and +0.01 ps at ff_slow_passives, and the power-down currents are 3.3 and 154 uA from vdd and 2.1 and 0.02 uA from vcc.

## Passive crossings

This section is written by `make crossings` (bluetank.crossings), which ran each block's shortest bench once at the corners below, outside CI. The divider is its merged extraction, and every other block a schematic.

| corner | process | temperature | vdd | vcc | passives and HBT |
|---|---|---|---|---|---|
| ss_fast_passives | ss | 125 °C | 1.14 V | 1.425 V | bcs |
| ff_slow_passives | ff | -40 °C | 1.26 V | 1.575 V | wcs |

| block | corner | result | figures | CPU s |
|---|---|---|---|---|
| bias | ss_fast_passives | ran | i_dco_ua = 108.1, i_buf_ua = 106, i_div_ua = 108.1, i_obuf_ua = 106, i_pd_ua = 106.6, start_us = 19.29, restart_us = 0.6255, idd_off_ua = 3.336, icc_off_ua = 2.085 | 12 |
| bias | ff_slow_passives | ran | i_dco_ua = 92.37, i_buf_ua = 91.38, i_div_ua = 92.37, i_obuf_ua = 91.38, i_pd_ua = 91.62, start_us = 17.8, restart_us = 0.1324, idd_off_ua = 154.1, icc_off_ua = 0.0241 | 10 |
| oscillator 4G | ss_fast_passives | ran | below_target_pct = 6.839, above_target_pct = 15.55, fine_span_steps = 3.547, swing_min_v = 0.3995, oxide_stress_v = 1.272 | 148 |
| oscillator 4G | ff_slow_passives | ran | below_target_pct = 14.76, above_target_pct = 6.657, fine_span_steps = 3.848, swing_min_v = 0.5475, oxide_stress_v = 1.415 | 170 |
| oscillator 3G | ss_fast_passives | ran | below_target_pct = 6.11, above_target_pct = 15.19, fine_span_steps = 4.09, swing_min_v = 0.4414, oxide_stress_v = 1.195 | 131 |
| oscillator 3G | ff_slow_passives | ran | below_target_pct = 14.34, above_target_pct = 6.294, fine_span_steps = 3.954, swing_min_v = 0.5972, oxide_stress_v = 1.43 | 136 |
| tank | ss_fast_passives | ran | l_ratio_error_pct = 0.1436, q_error_pct = 0.3024, q_on = 5.19 | 1 |
| tank | ff_slow_passives | ran | l_ratio_error_pct = 0.1459, q_error_pct = 0.3162, q_on = 9.583 | 1 |
| divider 4G | ss_fast_passives | ran | divides = 1, division_start_ns = 1.578, freq_ghz = 2.001, swing_i_vpp = 0.4735, swing_q_vpp = 0.4782, duty_i_pct = 49.97, duty_q_pct = 50.09, duty_ib_pct = 50.03, duty_qb_pct = 49.91, duty_pct = 50.09, quad_rise_deg = -0.5651, quad_fall_deg = -0.1252, quad_error_deg = -0.5651, tank_freq_hz = 4.002e+09, tank_swing_v = 0.4681, clock_swing_vpp = 0.6246, clock_peak_v = 0.1566, clock_cm_v = 0.858, buf_vce_max_v = 1.065, buf_vbc_max_v = 0.1641, buf_vbc_min_v = -0.424, idd_ma = 6.266, icc_ma = 2.05, lock_coarse = 47, lock_runs = 2, tank_error_pct = 0.05181, mid_divides = 1, mid_swing_i_vpp = 0.4693, mid_tank_ghz = 4.109, start_divides = 1, cpu_s = 106.2 | 107 |
| divider 4G | ff_slow_passives | ran | divides = 1, division_start_ns = 1.12, freq_ghz = 1.996, swing_i_vpp = 0.7015, swing_q_vpp = 0.7045, duty_i_pct = 50.03, duty_q_pct = 50.06, duty_ib_pct = 49.97, duty_qb_pct = 49.94, duty_pct = 49.94, quad_rise_deg = -0.6883, quad_fall_deg = -0.5843, quad_error_deg = -0.6883, tank_freq_hz = 3.993e+09, tank_swing_v = 0.771, clock_swing_vpp = 0.7258, clock_peak_v = 0.1853, clock_cm_v = 0.9493, buf_vce_max_v = 1.296, buf_vbc_max_v = 0.2175, buf_vbc_min_v = -0.5748, idd_ma = 7.039, icc_ma = 1.753, lock_coarse = 96, lock_runs = 3, tank_error_pct = -0.1822, mid_divides = 1, mid_swing_i_vpp = 0.7117, mid_tank_ghz = 3.771, start_divides = 1, cpu_s = 167.2 | 168 |
| divider 3G | ss_fast_passives | ran | divides = 1, division_start_ns = 1.712, freq_ghz = 1.499, swing_i_vpp = 0.5262, swing_q_vpp = 0.5289, duty_i_pct = 49.94, duty_q_pct = 50.03, duty_ib_pct = 50.06, duty_qb_pct = 49.97, duty_pct = 49.94, quad_rise_deg = -0.703, quad_fall_deg = -0.3839, quad_error_deg = -0.703, tank_freq_hz = 2.999e+09, tank_swing_v = 0.5046, clock_swing_vpp = 0.6474, clock_peak_v = 0.1622, clock_cm_v = 0.8579, buf_vce_max_v = 1.063, buf_vbc_max_v = 0.1889, buf_vbc_min_v = -0.4306, idd_ma = 6.233, icc_ma = 2.055, lock_coarse = 44, lock_runs = 3, tank_error_pct = -0.04278, mid_divides = 1, mid_swing_i_vpp = 0.5273, mid_tank_ghz = 3.088, start_divides = 1, cpu_s = 111.7 | 112 |
| divider 3G | ff_slow_passives | ran | divides = 1, division_start_ns = 1.093, freq_ghz = 1.503, swing_i_vpp = 0.7475, swing_q_vpp = 0.7482, duty_i_pct = 49.96, duty_q_pct = 50.04, duty_ib_pct = 50.04, duty_qb_pct = 49.96, duty_pct = 49.96, quad_rise_deg = -0.8154, quad_fall_deg = -0.5171, quad_error_deg = -0.8154, tank_freq_hz = 3.007e+09, tank_swing_v = 0.8384, clock_swing_vpp = 0.7593, clock_peak_v = 0.1916, clock_cm_v = 0.9489, buf_vce_max_v = 1.304, buf_vbc_max_v = 0.2674, buf_vbc_min_v = -0.5788, idd_ma = 6.87, icc_ma = 1.765, lock_coarse = 99, lock_runs = 2, tank_error_pct = 0.217, mid_divides = 1, mid_swing_i_vpp = 0.7552, mid_tank_ghz = 2.831, start_divides = 1, cpu_s = 87.85 | 89 |
| feedback divider | ss_fast_passives | ran | div16_fb_period_ns = 8, div16_fb_duty_pct = 50.24, div16_edges_min = 16, div16_edges_max = 16, div16_clk_to_fb_rise_ps = 407, div16_clk_to_fb_fall_ps = 425.8, div16_release_edges = 16, div16_release_to_fb_ns = 8.224, div16_first_clk_to_fb_ps = 407, div16_current_ma = 0.4518, div12_fb_period_ns = 8, div12_fb_duty_pct = 50.78, div12_edges_min = 12, div12_edges_max = 12, div12_clk_to_fb_rise_ps = 409.3, div12_clk_to_fb_fall_ps = 471.9, div12_release_edges = 12, div12_release_to_fb_ns = 8.143, div12_first_clk_to_fb_ps = 409.3, div12_current_ma = 0.3468 | 49 |
| feedback divider | ff_slow_passives | ran | div16_fb_period_ns = 8, div16_fb_duty_pct = 50.12, div16_edges_min = 16, div16_edges_max = 16, div16_clk_to_fb_rise_ps = 219.4, div16_clk_to_fb_fall_ps = 228.6, div16_release_edges = 16, div16_release_to_fb_ns = 8, div16_first_clk_to_fb_ps = 219.4, div16_current_ma = 0.5565, div12_fb_period_ns = 8, div12_fb_duty_pct = 50.41, div12_edges_min = 12, div12_edges_max = 12, div12_clk_to_fb_rise_ps = 219.2, div12_clk_to_fb_fall_ps = 252.1, div12_release_edges = 12, div12_release_to_fb_ns = 7.916, div12_first_clk_to_fb_ps = 219.2, div12_current_ma = 0.4193 | 48 |
| detector | ss_fast_passives | ran | offset_ps = -0.02658, history_ps = -0.01713, clock_to_early_ps = 1132, power_mw = 1.193 | 23 |
| detector | ff_slow_passives | ran | offset_ps = 0.007798, history_ps = -0.02648, clock_to_early_ps = 852.1, power_mw = 1.282 | 24 |
