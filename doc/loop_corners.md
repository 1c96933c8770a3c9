# Corner loop bench

The corner loop bench judges the loop at one corner and mode in three parts. The detector and the logic run on transistors and the oscillator and dividers on behavioural models fitted at the corner, from a start about 40 ps late, until the lock flag has held for 32 cycles (settling). The model runs from the same start on the same reference edges and is compared on the phase step (model agreement). Then the whole loop runs on transistors for ten reference cycles from the fitted codes, started 20 ps late and stepped to about 20 ps early after five cycles, and the bench checks that the oscillator made ndiv cycles in every reference cycle (transistor count) and that the fine code moved against the error in both halves (transistor sign).

You run one corner and mode with `python3 -m bluetank.loop_bench --corner tt --ndiv 24`, or every one with `make loop-corners`. The bench runs outside CI because one corner and mode takes 16 to 19 CPU minutes.

## Results

Every figure is schematic. The runs used the loop deck of the working tree with `.options method=trap xmu=0.45`, which was not yet committed. Commands are given with their run folder under build/loop_corners.

| Corner | Mode | Settled | Lock cycle | Transistor count | Transistor sign | Model agreement | CPU minutes | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 4G | 1 | 176 | 1 | 1 | 5.25% | 17.9 | ab4b64b, `python3 -m bluetank.loop_bench --corner tt --ndiv 32` (tt_32) |
| tt | 3G | 1 | 176 | 1 | 1 | 5.53% | 16.4 | a0501df, `python3 -m bluetank.corner loop --corner tt --ndiv 24` (tt_24) |
| tt | 3G | 1 | 176 | 1 | 0 | 5.50% | 18.4 | 227d30b, `python3 -m bluetank.corner loop --corner tt --ndiv 24` (tt_24_xmu) |
| ff | 3G | 1 | 176 | failed | failed | 4.80% | not printed | ab4b64b, `python3 -m bluetank.corner loop --corner ff --ndiv 24` (ff_24) |
| ss | 4G | 1 | 208 | failed | failed | not reached | not printed | a0501df, `python3 -m bluetank.corner loop --corner ss --ndiv 32` (ss_32) |
| ff | 4G | not run | | | | | | |
| ss | 3G | not run | | | | | | |

The tt 4G run was started at ab4b64b. The tt 3G run at 227d30b started its transistor run at -8.0 ps where +20.3 ps was aimed, so the fine code had no reason to move in the first half (doc/failures/loop.md). At a0501df the shift is a reference step at the releasing edge, and the same corner started at +20.9 ps and moved the fine code +4 and then -4.

## Failures

At ff in 3G the calibration run stopped at 51.6 ps on "timestep too small" in the core's HBT (xdco.xcore.xq1), in the first steps of the warm start, so xmu does not reach it. The model comparison, which now runs ahead of the transistor runs, gave 4.80% (crossing after 15.86 cycles against 16.66, slew -2.295 against -2.277 ps a cycle).

At ss in 4G the divider does not divide on the reset codes in the loop deck, because the warm start collapses the tank and its swing regrows to only 0.2 V. It starts about 10 ns after the release, when the preset codes reach the tank, so the calibration finds no clock edges ahead of the first feedback edge. The run listed used a 40 ns later start, which did not help and was dropped. The corner loop command prints no figure after a failure, so its settling figures are read from its log.

## CPU time

At tt the oscillator fit and the detector's bisection take about 3 CPU minutes, the settling run 1.5, the nine-cycle calibration 4.4 and the transistor run 8 to 9.5. The calibration was cut from ten cycles to nine. Fitting the bench into 5 CPU minutes needs the transistor run's 62 ns of warm start before the release to go, which the logic's register writes set.
