# Bandwidth attempts

The bandwidth is the −3 dB frequency of the loop model's jitter transfer in tracking gear. The specification's limit is 3.0 MHz. The figures below are model figures from `python3 -m bluetank.model` on the parameter files that the model bench wrote at each corner and mode.

## Cause

The bang-bang gain is the inverse of the rms jitter at the detector's input, which differs between corners and modes while the tracking Kp (2^−kp_shift LSB, register reset 5) is the same. In 3G the files give 1.83 to 5.44 MHz (ff 5.44, ss 1.83, tt 1.88), and the 4G files give 1.72 to 2.00 MHz. A tracking Kp of 1/64 LSB in 3G brings every 3G file to 1.24 to 1.42 MHz.

## Attempt 1: register reset of kp_shift 6 in both modes

With kp_shift 6 everywhere every file met the row (1.14 to 1.42 MHz), every other model row held and the worst lock time was 2.81 us. The sampled loop from settling gear with 16-cycle windows and 1 ps of detector history then locked in up to 431 cycles (the test's limit is 400), and the cocotb case hysteresis_lock_time failed. The 4G files have margin at kp_shift 5, so the change was narrowed to 3G.

## Attempt 2: tracking Kp halved in 3G

In 3G (sel16 low) the tracking Kp is 2^−(kp_shift+1) LSB, and the register and its reset (5) are unchanged. The model takes the tracking Kp from the parameter file's kp_shift and does not know the mode, so the 3G rows below were run on copies of the 3G files with kp_shift 6, which give the same filter.

| parameter file | bandwidth_mhz before | bandwidth_mhz after | tracking Kp after |
|---|---|---|---|
| tt 4G | 1.997 | 1.997 | 1/32 |
| ss 4G | 1.716 | 1.716 | 1/32 |
| ff 4G | 1.719 | 1.719 | 1/32 |
| tt 3G | 1.882 | 1.420 | 1/64 |
| ss 3G | 1.832 | 1.243 | 1/64 |
| ff 3G | 5.445 | 1.292 | 1/64 |
