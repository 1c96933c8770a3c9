# Written by the model bench (python3 -m bluetank.corner model) at ss, ndiv 32, for the datasheet plots
ndiv = 32
coarse = 103
frequency_hz = 3986247000.142461  # oscillator at the preset coarse code, fine 0 (dco bench runs)
fine_gain_hz = 525875.0726538599  # a fine unit at the preset coarse code
coarse_step_hz = 7790229.927881718  # mean coarse step of codes 64 to 96, taken at the preset code
detector_offset_s = 4.203836552700178e-12  # detector bench
detector_history_s = 4.7856971158447654e-14  # detector bench
detector_window_s = 1.1821886243299556e-26  # detector bench
detector_noise_s = 1e-13  # estimate, not simulated
oscillator_white = 3.1081879017753644e-18  # kick sensitivity and .noise, s^2/s
oscillator_flicker = 2.8653773228673805e-15  # kick sensitivity and .noise, s^2
divider_noise_s = 5e-14  # estimate, not simulated
kp_shift = 5
ki_shift = 11
dwell = 32
lock_window = 32
seed = 1
