# The quiet 3.0 GHz loop with one coarse weight missing
ndiv = 24
coarse = 64
frequency_hz = 2.988e9
fine_gain_hz = 3.75e5
coarse_step_hz = 4.8e6
detector_offset_s = 0.0
detector_history_s = 0.0
detector_window_s = 0.0
detector_noise_s = 0.0
oscillator_white = 0.0
oscillator_flicker = 0.0
divider_noise_s = 0.0
coarse_weights = [1.0, 2.0, 4.0, 8.0, 16.0, 64.0]
