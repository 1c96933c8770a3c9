# Round 4.0 GHz figures with a heavy bit 2 and a 3 ns carry time constant
ndiv = 32
coarse = 71
frequency_hz = 3.984e9
fine_gain_hz = 5.0e5
coarse_step_hz = 6.4e6
detector_offset_s = 0.45e-12
detector_history_s = 0.0
detector_window_s = 1e-15
detector_noise_s = 0.1e-12
oscillator_white = 1.25e-18
oscillator_flicker = 6e-14
divider_noise_s = 0.05e-12
coarse_weights = [0.95, 1.9, 4.3, 7.9, 15.8, 31.6, 64.55]
carry_time_constant_s = 3e-9
