# Round figures near the plan for the 4.0 GHz mode, with the 3.1 ps detector history that the first landed loop had
ndiv = 32
coarse = 71
frequency_hz = 3.984e9
fine_gain_hz = 5.0e5
coarse_step_hz = 6.4e6
detector_offset_s = 0.45e-12
detector_history_s = 3.1e-12
detector_window_s = 1e-15
detector_noise_s = 0.1e-12
oscillator_white = 1.25e-18
oscillator_flicker = 6e-14
divider_noise_s = 0.05e-12
