# Corner loop bench

The corner loop bench judges the loop at one corner and mode in three parts. The detector and the logic run on transistors and the oscillator and dividers on behavioural models fitted at the corner, from a start about 40 ps late, until the lock flag has held for 32 cycles (settling). The model runs from the same start on the same reference edges and is compared on the phase step (model agreement). Then the whole loop runs on transistors for ten reference cycles from the fitted codes, started 20 ps late and stepped to about 20 ps early after five cycles, and the bench checks that the oscillator made ndiv cycles in every reference cycle (transistor count) and that the fine code moved against the error in both halves (transistor sign).

You run one corner and mode with `python3 -m bluetank.corner loop --corner tt --ndiv 24`, or every one with `make loop-corners`, which fails at the end if any corner and mode failed. The bench prints every figure it found and the CPU time of each part (fit_cpu_s, settling_cpu_s, detector_cpu_s, calibration_cpu_s, transistor_cpu_s) even when a later part fails, ends with cpu_s, and exits non-zero on a failure. It runs outside CI because one corner and mode takes 30 to 52 CPU minutes (tt 3G took 43.8, ff 4G 51.7).

## Transistor runs

Each transistor run starts warm. The bench top writes the presets over seven reference cycles, and the divider is released about 58 ns after the first reference edge. The operating point of these runs sees every logic output at its reset level (4G, coarse 64, fine 32), because the lines that reset to one reach the bridges through an OR gate with a 0.5 ns reset pulse. The tank starts 20 mV a side off balance, as in the oscillator's own bench. The calibration run checks that no code line moves when the logic takes its first step.

The calibration run gives the phase error of the first feedback edge after the release. The main run repeats it exactly up to that edge, where the reference steps onto a start 20 ps late, and five cycles later it steps by 40 ps. The transistor runs use ngspice's trtol of 1, which it sets with XSPICE devices present.

## Results

Every figure is schematic. The runs were made in the working tree on top of commit efd5435, in the run folders under build/loop_corners_h named in the last column, with the command `python3 -m bluetank.corner loop --corner C --ndiv N --workdir build/loop_corners_h/FOLDER`. The bench changed between runs, so the column State names the bench that made each row.

| State | Bench |
|---|---|
| final | reset levels in the operating point, 20 mV tank start, start placed by one reference step at the first feedback edge, trtol 1 |
| shift | as final, but the reference was also shifted at the releasing edge to keep the release clear of the divider clock |
| trtol 7 | as shift, with trtol 7 in the transistor runs |
| trtol 7, step | as final, with trtol 7 in the transistor runs |

| Corner | Mode | State | Settled | Lock cycle | Transistor count | Transistor sign | Model agreement | CPU minutes | Run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4G | trtol 7, step | 1 | 208 | 1 | 0 | 5.71% | 30.6 | tt_32 |
| tt | 3G | final | 1 | 256 | 1 | 1 | 5.69% | 43.8 | tt_24 (commit 8fc7eef, run folder build/loop_corners/tt_24) |
| ss | 4G | shift | 1 | 160 | 1 | 0 | 7.75% | 33.1 | ss_32_shift |
| ss | 4G | final | 1 | 160 | 1 | 1 | 7.75% | 33.4 | ss_32 |
| ss | 3G | final | 1 | 176 | failed | failed | 6.95% | 17.2 to the failure | ss_24 (commit 8fc7eef, run folder build/loop_corners/ss_24) |
| ss | 3G | final, 11-cycle calibration in 3G | 1 | 176 | 1 | 1 | 6.95% | 34.8 | ss_24b (commit d947a01, run folder build/loop_corners/ss_24b) |
| ff | 4G | final | 1 | 192 | stopped | stopped | 7.8% | not printed | ff_32 |
| ff | 3G | shift | 1 | 160 | stopped | stopped | 7.04% | not printed | ff_24_trtol1 |
| ff | 3G | trtol 7 | 1 | 160 | failed | failed | 7.04% | 20.5 | ff_24_trtol7 |
| ff | 4G | final | 1 | 192 | 1 | 1 | 7.78% | 51.7 | ff_32c (commit 01118ca, run folder build/loop_corners/ff_32c) |
| ff | 3G | final, 11-cycle calibration in 3G | 1 | 160 | 1 | 1 | 7.04% | 49.2 | ff_24c (commit 01118ca, run folder build/loop_corners/ff_24c) |

The ff runs of commit 01118ca ran to the end: in 4G the start came at +19.9 ps, the fine code moved +5 and then -4 after the step to -39.0 ps; in 3G at +20.0 ps, +5 and then -5 after the step to -48.3 ps; the oscillator made ndiv cycles in every feedback period in both. The earlier ff runs at trtol 1 were stopped by hand after their calibration had passed (829 s in 3G, 973 s in 4G), because their main runs would not have finished in the time left, so they printed no figures. Their figures are read from their logs, and the ff 4G model agreement is worked out from the logged crossing (14.30 against 15.27 cycles) and slew (-2.612 against -2.424 ps a cycle). The ff 3G settling and model figures equal those of the trtol 7 run. Rows marked not run were not run with this bench.

## Failures

At ss in 4G with the reference shifted at the releasing edge, the transistor run started at +526.1 ps where +20 ps was aimed, and the fine code therefore moved the same way in both halves (sign 0). The miss is one divider-clock period (500 ps at 4 GHz), so the shifted release was counted from a different clock edge than the calibration predicted. The final bench places the start by a single reference step at the first feedback edge, so the run and its calibration share every step up to that edge. With it the same corner started at +19.9 ps, the fine code moved +5 and then -4, and the error ended at -2.1 ps.

At tt in 4G (trtol 7, step) the run started at +20.1 ps as aimed and the oscillator made 32 cycles in every feedback period. The fine code rose by 4 in the first half, but the error still grew by 4 to 8 ps a cycle, to +47.1 ps. The 40 ps step then left it at +10.5 ps, still late, and the fine code did not move in the second half (sign 0). The oscillator ran about 5 ps a cycle (0.06%, about 4 fine units) slower than its fitted preset, and the first fine code read after the start was 34 against a preset of 36.5. The step of twice the start reaches an early error only if the first half ends near its start, so the sign check needs a preset within about a fine unit, or a second step that is sized from the error at the end of the first half.

At ff in 3G with trtol 7 the main run stopped at 62.38 ns on "timestep too small" at the fine bank's coupling capacitor (xdco.xfine.xccn), just after the presets reached the tank. Its calibration at trtol 7 had run through the same instant. The transistor runs keep trtol at 1.

The causes and fixes of the earlier failures (the ff 3G stop at 51.6 ps and the collapse of the tank at ss in 4G) are in doc/failures/loop.md, under the warm start's operating point.

At ss in 3G (commit 8fc7eef) the settling run locked at cycle 176 and the model agreed within 6.95%, but the nine-cycle transistor calibration ended on "the calibration run shows no feedback edge after the divider's release". The first feedback edge after the release did not come within the nine cycles, so the calibration needs more cycles in 3G at ss. In 3G the mode write moves band and sel16 at cycle 7 and releases the divider a cycle later (62.2 ns), and the first feedback edge after it rose only past the ninth cycle. From commit d947a01 the bench calibrates over eleven cycles in 3G and nine in 4G; the rerun at ss in 3G started at +20.0 ps, the fine code moved +4 and then -4 after the step to -32.1 ps, and the oscillator made 24 cycles in every feedback period, so count and sign are met there.

## CPU time

Times are CPU seconds of one ngspice thread, read from the runs above while other simulations shared the machine.

| Part | ss 4G (final) | ss 4G (shift) | tt 4G (trtol 7, step) | ff 3G (shift) |
|---|---|---|---|---|
| Oscillator fit | 126 | 137 | 126 | 132 |
| Settling run | 228 | 217 | 247 | 231 |
| Detector bisection | 218 | 222 | 216 | 219 |
| Transistor calibration | 450 | 442 | 459 | 829 |
| Transistor main run | 1005 | 980 | 806 | not finished |
| Whole bench | 2003 | 1985 | 1838 | |

The fixed parts (oscillator fit, settling run and detector bisection) take 9 to 10 CPU minutes at every corner and mode, which is already more than the target of about 8 CPU minutes. The two transistor runs add about 24 minutes in 4G and more than 40 in 3G, so the target is not met. trtol 7 shortened the 3G calibration from 829 s to 369 s, but in 4G it was no faster (30.7 ms a step against 24.7 ms at trtol 1), and it stopped the ff 3G main run. The 58 ns of warm start in each transistor run remains. Removing one of them needs a single transistor run that ngspice pauses before the first feedback edge, with the reference altered for the rest of the run, and that was not tried.

## Earlier runs

These runs used the loop deck of earlier commits, whose operating point saw every logic output at zero. Their commands ran in build/loop_corners.

| Corner | Mode | Settled | Lock cycle | Transistor count | Transistor sign | Model agreement | CPU minutes | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 4G | 1 | 176 | 1 | 1 | 5.25% | 17.9 | ab4b64b, `python3 -m bluetank.loop_bench --corner tt --ndiv 32` (tt_32) |
| tt | 3G | 1 | 176 | 1 | 1 | 5.53% | 16.4 | a0501df, `python3 -m bluetank.corner loop --corner tt --ndiv 24` (tt_24) |
| tt | 3G | 1 | 176 | 1 | 0 | 5.50% | 18.4 | 227d30b, `python3 -m bluetank.corner loop --corner tt --ndiv 24` (tt_24_xmu) |
| ff | 3G | 1 | 176 | failed | failed | 4.80% | not printed | ab4b64b, `python3 -m bluetank.corner loop --corner ff --ndiv 24` (ff_24) |
| ss | 4G | 1 | 208 | failed | failed | not reached | not printed | a0501df, `python3 -m bluetank.corner loop --corner ss --ndiv 32` (ss_32) |
| ff | 4G | not run | | | | | | |
| ss | 3G | not run | | | | | | |
