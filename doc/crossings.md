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

Every figure below is from the schematic, from `signoff sim -j 1 signoff/crossings.toml BENCH --corner C` run one bench at a time on commit 0fb349a, whose blocks are those of the bandgap-referenced bias. The machine's 2.45 GHz cores were shared with other work.

| row | limit | ss_cold 4G | ss_cold 3G | ff_hot 4G | ff_hot 3G |
|---|---|---|---|---|---|
| band_below | ≥ 1.0 % | 14.84 % | 14.07 % | 6.30 % | 5.89 % |
| band_above | ≥ 1.0 % | 7.03 % | 6.93 % | 16.92 % | 16.28 % |
| fine_span | ≥ 2.0 steps | 4.17 | 3.77 | 4.78 | 5.25 |
| duty_cycle | 48 to 52 % | no operating point | no operating point | 50.11 % | no division |
| model rows (lock_time to cold_start) | as specified | detector failed | detector failed | detector failed | detector failed |
| power_down_vdd_hot | ≤ 50 uA | | | 1233 uA | |
| power_down_vcc_hot | ≤ 50 uA | | | 195 uA | |

The band rows are met at both crossings. The other rows fail as follows:

- At ss_cold the divider bench finds no operating point with any solver setting, in either mode. ngspice stops at the bias block's bandgap HBT (xbias.xq1) after its temperature limiting function received NaN.
- At ff_hot in 3G the oscillator settles at the lock code (3.004 GHz at coarse 41) with 0.70 V peak-to-peak of clock, but the divider's outputs swing only 3.7 mV and it does not divide. In 4G it divides, with duty cycles of 50.07 to 50.11 % and a quadrature error of 0.65 degrees.
- The model bench fits the oscillator at both crossings and then stops in the detector's threshold search, because the detector's early output did not hold through the reference cycle (at 24.21 ns at ss_cold and at 8.16 ns at ff_hot).
- The bias bench's power-down run draws 1233 uA from vdd and 195 uA from vcc at ff_hot, and ngspice reports a NaN in its temperature limiting function during that run. At ss_cold the same run stops at xbias.xq1 with a time step too small, so the bench gives no figure there.

The bias itself holds its output currents at the crossings: 91 to 92 uA at ss_cold and 107 to 109 uA at ff_hot on the five outputs, against the 61 uA and 150 uA of the former rppd-referenced bias.

| bench | ss_cold CPU s | ff_hot CPU s |
|---|---|---|
| bias | 18 | 11 |
| qdiv (both modes) | 189 | 62 |
| dco (both modes) | 237 | 227 |
| model (both modes) | 125 | 106 |

The whole configuration took 975 CPU seconds, but most benches stopped early on their failure. A model bench that runs through takes about 2.5 CPU minutes a corner and mode, and a divider bench that settles at ss about 2 minutes, so the whole configuration is expected at about 25 CPU minutes once every bench runs through.

With the former rppd-referenced bias, the same divider bench at ss_cold also found no operating point in either mode (254 CPU seconds, same command on commit 0b4c9f9).

## Passive crossings

This section is written by `make crossings` (bluetank.crossings).
