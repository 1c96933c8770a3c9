# Written by the model bench (signoff sim of bench model) at ss, ndiv 32, for the datasheet plots
ndiv = 32
coarse = 105
frequency_hz = 3990777187.2463317  # oscillator at the preset coarse code, fine 0 (dco bench runs)
fine_gain_hz = 442021.72818115354  # a fine unit at the preset coarse code
coarse_step_hz = 7905817.468292713  # mean coarse step of codes 64 to 96, taken at the preset code
detector_offset_s = 7.785997990464375e-13  # detector bench
detector_history_s = 3.545787696524211e-14  # detector bench
detector_window_s = 6.693803273911121e-33  # detector bench
detector_noise_s = 1e-13  # estimate, not simulated
oscillator_white = 1.2709006354896404e-18  # kick sensitivity and .noise, s^2/s
oscillator_flicker = 7.996023981128365e-15  # kick sensitivity and .noise, s^2
divider_noise_s = 5e-14  # estimate, not simulated
kp_shift = 5
ki_shift = 11
dwell = 32
lock_window = 32
seed = 1
