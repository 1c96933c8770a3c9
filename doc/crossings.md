# Crossing corners

The three signed-off corners pair slow devices with 125 °C and fast devices with −40 °C. The crossings pair them the other way round, and the passive crossings pair each device corner with the opposite corner of the resistors, capacitors and HBT. A bias current or a threshold that tracks temperature against process is only exposed at these corners.

| corner | process | temperature | vdd | vcc | passives and HBT | runs in |
|---|---|---|---|---|---|---|
| ss_cold | ss | −40 °C | 1.14 V | 1.425 V | wcs | CI, signoff/crossings.toml |
| ff_hot | ff | 125 °C | 1.14 V | 1.425 V | bcs | CI, signoff/crossings.toml |
| ss_fast_passives | ss | 125 °C | 1.14 V | 1.425 V | bcs | `make crossings` only |
| ff_slow_passives | ff | −40 °C | 1.26 V | 1.575 V | wcs | `make crossings` only |

## Crossings in CI

signoff/crossings.toml includes the locked crossing specification and runs four benches at ss_cold and ff_hot: the oscillator (dco) for the band rows, the loop model (model) for the model rows, the divider on the oscillator (qdiv) for the duty cycle, and the bias bench (bias) for the power-down current at ff_hot, which must stay at or below 50 uA on each supply. CI runs it whole with `signoff run signoff/crossings.toml` after signoff/pll.toml. While you design, run one bench at one corner on one core:

    signoff sim -j 1 signoff/crossings.toml qdiv --corner ss_cold

Every bench script takes its corner from the environment that signoff gives it (SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RES, SIGNOFF_CAP and SIGNOFF_HBT, and one variable for each parameter, such as SIGNOFF_VCC). Run by hand with `--corner`, it reads the corner of that name from the sign-off limit files, or from benches/crossings.toml for the passive crossings, and stops with an error on any other name.

## Results at ss_cold and ff_hot

Every figure below is from the crossing configuration of the CI check on commit 8c78762, which ended
SIGNOFF PASS in 224 s of wall time. The divider is its merged extraction with the pairs interdigitated, and
every other block is a schematic.

| row | limit | ss_cold 4G | ss_cold 3G | ff_hot 4G | ff_hot 3G |
|---|---|---|---|---|---|
| band_below | ≥ 1.0 % | 15.03 % | 14.27 % | 6.43 % | 6.14 % |
| band_above | ≥ 1.0 % | 6.16 % | 6.16 % | 16.12 % | 15.33 % |
| fine_span | ≥ 2.0 steps | 3.21 | 3.35 | 4.19 | 4.61 |
| duty_cycle | 48 to 52 % | 50.072 % | 50.081 % | 50.031 % | 50.046 % |
| lock_time | ≤ 3.0 us | 1.784 us | 1.872 us | 1.568 us | 1.704 us |
| lock_error | ±5 ps | +1.22 ps | +1.14 ps | −0.57 ps | −0.52 ps |
| limit_cycle | ≤ 4.0 ps pp | 0.92 ps | 0.85 ps | 0.94 ps | 0.93 ps |
| bandwidth | ≤ 3.0 MHz | 1.38 MHz | 1.50 MHz | 1.66 MHz | 1.44 MHz |
| lock_hold | 0 | 0 | 0 | 0 | 0 |
| cold_start | 1 | 1 | 1 | 1 | 1 |
| power_down_vdd_hot | ≤ 50 uA | | | 27.98 uA | |
| power_down_vcc_hot | ≤ 50 uA | | | 15.61 uA | |

The divider divides in both modes at both crossings, the detector holds its decision at ss_cold, and the
model's recentre case holds lock at both (4.8 to 10.4 ps of excursion). The clock buffer's HBTs reach at
most 0.27 V base to collector. The bias bench gives 109 uA on ib_dco at ff_hot. The configuration took
24.1 CPU minutes in all: dco 7.2, model 13.7, qdiv 3.1 and bias 0.1. The CI check on commit 5ead45f, on the
divider's schematic, gave the same band and fine span figures, 27.49 uA of vdd power-down current, duty
cycles of 50.005 to 50.058 % and lock times of 1.472 to 1.888 us.

Earlier runs at the crossings found the divider without an operating point at ss_cold, the divider not
dividing in 3G at ff_hot, the detector's decision not holding at ss_cold and 216 uA of vdd power-down
current at ff_hot. Their fixes are R40, R42 and R36 of the design review.

## Outside CI

`make crossings` runs the shortest bench of every block at ss_fast_passives and ff_slow_passives, one after another, writes the section below and fails if any bench failed. The section below comes from `python3 -m bluetank.crossings` on commit aaa1bd5, which has the quasi-static fine bank, and took 510 CPU seconds. At ss_fast_passives the divider does not divide in either mode on a clock of 0.67 to 0.69 V peak-to-peak. The detector reads +8.6 ps at ss_fast_passives and −5.8 ps at ff_slow_passives, and the power-down currents are 508 and 1063 uA from vdd and 184 and 115 uA from vcc. The run before it, on commit 127e620, stopped the oscillator bench at ss_fast_passives on a singular-matrix warning at the bandgap's parallel HBTs, which did not recur here.

## Passive crossings

This section is written by `make crossings` (bluetank.crossings), which ran each block's shortest bench once at the corners below, outside CI. The figures are from the schematic.

| corner | process | temperature | vdd | vcc | passives and HBT |
|---|---|---|---|---|---|
| ss_fast_passives | ss | 125 °C | 1.14 V | 1.425 V | bcs |
| ff_slow_passives | ff | -40 °C | 1.26 V | 1.575 V | wcs |

| block | corner | result | figures | CPU s |
|---|---|---|---|---|
| bias | ss_fast_passives | ran | i_dco_ua = 108.1, i_buf_ua = 106, i_div_ua = 108.1, i_obuf_ua = 106, i_pd_ua = 106.6, start_us = 19.29, restart_us = 0.6255, idd_off_ua = 508.2, icc_off_ua = 183.9 | 5 |
| bias | ff_slow_passives | ran | i_dco_ua = 92.36, i_buf_ua = 91.37, i_div_ua = 92.36, i_obuf_ua = 91.37, i_pd_ua = 91.61, start_us = 17.8, restart_us = 0.1324, idd_off_ua = 1063, icc_off_ua = 114.9 | 11 |
| oscillator 4G | ss_fast_passives | ran | below_target_pct = 6.969, above_target_pct = 15.8, fine_span_steps = 3.436, swing_min_v = 0.4049, oxide_stress_v = 1.275 | 78 |
| oscillator 4G | ff_slow_passives | ran | below_target_pct = 14.73, above_target_pct = 7.089, fine_span_steps = 4.074, swing_min_v = 0.551, oxide_stress_v = 1.428 | 75 |
| oscillator 3G | ss_fast_passives | ran | below_target_pct = 6.036, above_target_pct = 15.63, fine_span_steps = 3.967, swing_min_v = 0.4393, oxide_stress_v = 1.187 | 59 |
| oscillator 3G | ff_slow_passives | ran | below_target_pct = 14.31, above_target_pct = 6.622, fine_span_steps = 3.911, swing_min_v = 0.5948, oxide_stress_v = 1.423 | 67 |
| tank | ss_fast_passives | ran | l_ratio_error_pct = 0.1436, q_error_pct = 0.3023, q_on = 5.194 | 1 |
| tank | ff_slow_passives | ran | l_ratio_error_pct = 0.1459, q_error_pct = 0.3162, q_on = 9.585 | 1 |
| divider 4G | ss_fast_passives | failed: no division: the last 0 cycles swing past 0.175 V at the divided period, fewer than two | divides = 0, swing_i_vpp = 0.2631, clock_swing_vpp = 0.6744, clock_peak_v = 0.1692, clock_cm_v = 0.8529, buf_vce_max_v = 1.055, buf_vbc_max_v = 0.24, buf_vbc_min_v = -0.4967, idd_ma = 5.589, icc_ma = 2.074, lock_coarse = 48, lock_runs = 2, cpu_s = 20.42 | 21 |
| divider 4G | ff_slow_passives | ran | divides = 1, freq_ghz = 1.998, swing_i_vpp = 0.7447, swing_q_vpp = 0.7433, duty_i_pct = 50, duty_q_pct = 50, duty_ib_pct = 50, duty_qb_pct = 50, duty_pct = 50, quad_rise_deg = -0.01184, quad_fall_deg = -0.02404, quad_error_deg = -0.02404, tank_freq_hz = 3.996e+09, tank_swing_v = 0.7921, clock_swing_vpp = 0.7889, clock_peak_v = 0.2001, clock_cm_v = 0.9446, buf_vce_max_v = 1.29, buf_vbc_max_v = 0.3617, buf_vbc_min_v = -0.6408, idd_ma = 6.106, icc_ma = 1.808, lock_coarse = 95, lock_runs = 3, tank_error_pct = -0.1036, cpu_s = 33.93 | 34 |
| divider 3G | ss_fast_passives | failed: no division: the last 0 cycles swing past 0.175 V at the divided period, fewer than two | divides = 0, swing_i_vpp = 0.1402, clock_swing_vpp = 0.6859, clock_peak_v = 0.1721, clock_cm_v = 0.8528, buf_vce_max_v = 1.077, buf_vbc_max_v = 0.2638, buf_vbc_min_v = -0.4788, idd_ma = 5.468, icc_ma = 2.072, lock_coarse = 44, lock_runs = 2, cpu_s = 15.45 | 16 |
| divider 3G | ff_slow_passives | ran | divides = 1, freq_ghz = 1.499, swing_i_vpp = 0.7759, swing_q_vpp = 0.7773, duty_i_pct = 50, duty_q_pct = 50.01, duty_ib_pct = 50, duty_qb_pct = 49.99, duty_pct = 50.01, quad_rise_deg = -0.04396, quad_fall_deg = -0.008557, quad_error_deg = -0.04396, tank_freq_hz = 2.997e+09, tank_swing_v = 0.8027, clock_swing_vpp = 0.7916, clock_peak_v = 0.1998, clock_cm_v = 0.9462, buf_vce_max_v = 1.308, buf_vbc_max_v = 0.3709, buf_vbc_min_v = -0.6333, idd_ma = 5.984, icc_ma = 1.798, lock_coarse = 96, lock_runs = 3, tank_error_pct = -0.09969, cpu_s = 30.72 | 31 |
| feedback divider | ss_fast_passives | ran | div16_fb_period_ns = 8, div16_fb_duty_pct = 50.24, div16_edges_min = 16, div16_edges_max = 16, div16_clk_to_fb_rise_ps = 407, div16_clk_to_fb_fall_ps = 425.8, div16_release_edges = 16, div16_release_to_fb_ns = 8.224, div16_first_clk_to_fb_ps = 407, div16_current_ma = 0.4518, div12_fb_period_ns = 8, div12_fb_duty_pct = 50.78, div12_edges_min = 12, div12_edges_max = 12, div12_clk_to_fb_rise_ps = 409.3, div12_clk_to_fb_fall_ps = 471.9, div12_release_edges = 12, div12_release_to_fb_ns = 8.143, div12_first_clk_to_fb_ps = 409.3, div12_current_ma = 0.3468 | 39 |
| feedback divider | ff_slow_passives | ran | div16_fb_period_ns = 8, div16_fb_duty_pct = 50.12, div16_edges_min = 16, div16_edges_max = 16, div16_clk_to_fb_rise_ps = 219.4, div16_clk_to_fb_fall_ps = 228.6, div16_release_edges = 16, div16_release_to_fb_ns = 8, div16_first_clk_to_fb_ps = 219.4, div16_current_ma = 0.5565, div12_fb_period_ns = 8, div12_fb_duty_pct = 50.41, div12_edges_min = 12, div12_edges_max = 12, div12_clk_to_fb_rise_ps = 219.2, div12_clk_to_fb_fall_ps = 252.1, div12_release_edges = 12, div12_release_to_fb_ns = 7.916, div12_first_clk_to_fb_ps = 219.2, div12_current_ma = 0.4193 | 37 |
| detector | ss_fast_passives | ran | offset_ps = 8.619, history_ps = -0.07004, clock_to_early_ps = 1075, power_mw = 0.6974 | 17 |
| detector | ff_slow_passives | ran | offset_ps = -5.806, history_ps = -0.00683, clock_to_early_ps = 635.4, power_mw = 0.7679 | 18 |
