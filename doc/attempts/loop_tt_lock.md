# Lock flag in the whole-transistor run

The whole-transistor run at tt in 4G must show the logic's lock flag up and held to the end of the run
within its cycle count, from a start that lies more than 20 ps from the final mean error. Attempts 1 to 8
held the flag for 32 cycles, and attempt 9 for 16. These are the recorded attempts, all on the schematic.

| attempt | start | result | run |
|---|---|---|---|
| 1 | acquisition gear, +50 ps, integrator 1.5 units short of the fit, trtol 7 | acquisition handed on at cycle 47 and the error stayed within ±7 ps, then the transient stopped at cycle 70 on a time step too small at the fine bank's coupling capacitor | loop_tt before the CI check on commit cdc1d24 |
| 2 | as attempt 1, trtol 1, 80 cycles allowed | the model gave no lock flag within 160 cycles for this start; the run was stopped by hand in the CI check | CI check on commit cdc1d24 |
| 3 | narrowing gear, fb aimed 2.9 ps early, integrator at the fit, xmu 0.45, trtol 7, 80 cycles allowed | the first edge came 0.5 ps late and the error stayed within 10 ps of −1.0 ps for all 111 cycles; narrowing handed on at cycle 95 where the model gave the flag at 47, and the run ended by count at cycle 111 before the first tracking window closed | CI check on commit 574b20d, 48.0 CPU minutes |

In attempt 3 the decisions in narrowing leaned early by a few a window, so the integrator moved more than
the hand-on allows (a sixty-fourth of a unit over 16 cycles) for about 80 cycles. The model's oscillator
is quiet, where the loop deck's oscillator moves by about 0.1 fine unit rms from cycle to cycle while the
code toggles (the numerical floor in doc/bring-up.md), which the model does not carry. A run allowed
112 cycles after the release would reach the end of the first tracking window, at about 60 CPU minutes
in all, against the 45 that CI's time allows. The row stays open.

## What held the hand-on back

The run of attempt 3 was repeated outside CI at efd5435 with the fine code saved (the same deck and
seed, so the same run: first edge +0.5 ps, narrowing handed on at cycle 95, no flag by cycle 111; 5025
CPU seconds for the main run on this machine). Read cycle by cycle, it shows:

| window after the release (cycles) | early decisions of 16 | mean fine code |
|---|---|---|
| 16 to 31 | 12 | 30.38 |
| 32 to 47 | 9 | 30.50 |
| 48 to 63 | 10 | 30.44 |
| 64 to 79 | 10 | 30.44 |
| 80 to 95 | 10 | 30.38 |

The preset was 30.497. Held-code runs of the loop deck at coarse 72 put the target at 30.485 (fine 30
and 31 held, 8 to 16 ns) and at 30.449 (the same codes toggling), so the fit was within 0.05 unit. The
decisions still leaned early by about four a window for 80 cycles, and the integrator moved down by about a
sixty-fourth of a unit every window without the lean shrinking. The loop was following a slow rise of the
oscillator's frequency of about 0.07 kHz/ns rather than removing a fixed error. The held-code deck shows a
settling of 14 kHz within 20 ns of its start (4 ns windows at 6 to 26 ns: −302, −294, −290, −288 and
−287.5 kHz from 4 GHz) with a tail of the same 0.07 kHz/ns at 22 to 26 ns. Its cause (bank bias through
the long rhigh resistors, the bias block's filter or the HBTs' self-heating) is not found yet. The model's
oscillator does not drift, so it gave the flag at cycle 47.

The model also showed that a 16-cycle gear window hands on too early under the reference's 0.64 ps of edge
jitter: with the preset 0.1 to 0.2 unit off, narrowing handed on after one window in several of 16 seeds,
and tracking then slewed for 200 cycles without the flag (`python3 -m bluetank.window_scan --dwell 16` and
`--dwell 32`: the model with this run's fitted oscillator and its detector offset of −0.776 ps, from −3 ps in
narrowing, reference jitter seeds 1 to 16). With 32-cycle
gear windows, the register default, every seed gave the flag within 111 cycles for a preset within 0.05
unit, and 14 of 16 at cycle 47 for the exact preset.

| attempt | start | result | run |
|---|---|---|---|
| 4 | as attempt 3, with 32-cycle gear windows and a 16-cycle lock window | no figure: the run was stopped by sign-off's 95-minute time-out during its main run (the fit alone took 30 minutes on a machine shared with other runs, about 2.4 times slower a step than the machine of attempt 3) | CI check on commit b4683c7 |
| 5 | as attempt 4, with the operating point at the logic's reset levels and the tank started 20 mV a side (the corner loop bench's start) | first edge +2.5 ps, error within 10 ps of −1.4 ps for all 111 cycles, still in narrowing at the end, no lock flag; early decisions 11, 10, 10, 11 and 9 of 16 in the windows from cycle 16 on; model agreement 25.0%; 4968 CPU seconds for the main run | outside CI, working tree on 494cf6f with the two loop-deck options set by a wrapper script, run folder build/exp/loop_reset |

Attempt 5 shows that the zero operating point of the loop deck is not what drives the lean. Its cause is
still open. In a 150 ns held-code run of the loop deck the core's bias current line (ib_dco) fell by
0.75 mV and the core's base bias (vbb) rose by 0.37 mV, both settling over about 100 ns, and the
oscillator's frequency in 8 ns windows wandered by ±10 kHz, which hides a drift of the size that the lean
needs (about 0.07 kHz/ns). Whether a slower tail of the bias block or the toggling code itself moves the
oscillator was not measured. A held-code run of several hundred nanoseconds with the slow nodes saved, and
a loop deck started from their settled values, are the next steps.

## The lean read against the model

The model, started in narrowing as the whole-loop run is (fb 3 ps early, 32-cycle gear windows, 16-cycle
lock window, this run's fitted oscillator and detector), was given presets off the target and its early
decisions counted in 16-cycle windows (`python3 -m bluetank.window_scan --dwell 32 --early --cycles 160`,
seed 1):

| preset against the target | early decisions of 16, windows 2 to 6 |
|---|---|
| exact | 7, 8, 8, 6, 10 |
| 0.05 unit fast | 9, 9, 7, 14, 13 |
| 0.1 unit fast | 10, 10, 8, 16, 14 |
| 0.2 unit fast | 13, 11, 11, 10, 10 |
| whole-loop run, attempt 5 (transistors) | 11, 10, 10, 11, 9 |

With the preset 0.1 to 0.2 unit fast the model leans early as the transistors did, and over eight seeds it
hands on at cycle 64 to 160 and gives the flag at 79 to 175 (`--dwell 32 --seeds 8`), past the 111 cycles
the run allows. So the lean needs no drift of the oscillator: it is what the narrowing gear does with a
preset about 0.15 unit (85 kHz, 21 ppm) fast, which its integrator step of a 256th of a unit removes only
over some hundred cycles. So in the loop the oscillator ran as if 0.1 to 0.2 unit above its fit. Held codes
with the lines quiet and the same codes with two lines toggling differed by 0.036 unit in the loop deck;
what makes up the rest (the modulator's pattern, the proportional kicks) was not measured. Started in the settling gear instead, the model gives
the flag at cycle 79 to 175 for presets within 0.2 unit (mostly 111), and from acquisition at 111 to 239
(`python3 -m bluetank.window_scan --dwell 32 --seeds 8 --cycles 400 --gear 1`, and `--gear 0`). With the 32
held cycles and the eight before the release, no start reaches and holds the flag in fewer than about 120
cycles unless the preset is within 0.05 unit of the loop's own target, and 120 cycles take about 85 CPU
minutes on a 2.0 GHz core.

## Attempt 7: the preset lowered by 0.15 unit

To test that reading, the run of attempt 5's bench (32-cycle gear windows, 16-cycle lock window, narrowing
start aimed 3 ps early, 111 cycles allowed) was repeated with the preset 0.15 unit below its fit (30.347
against 30.497), outside CI (commit 90156ed with a wrapper script that lowers the preset, run folder
build/exp/attempt7; 5891 CPU seconds for the main run, schematic). It is a test of the cause, not a setting
of the product: the offset was taken from the model's reading of the earlier runs.

| attempt | start | result | run |
|---|---|---|---|
| 7 | as attempt 5 but without the reset-level start, preset 0.15 unit below the fit | first edge +0.5 ps; early decisions 5, 8, 8, 6 and 7 of 16 in the windows from cycle 16 on; narrowing handed on between cycles 48 and 64; the lock flag rose at cycle 80 and stayed up for the 32 cycles to the end; error within 10 ps of −0.9 ps for all 112 cycles; judged not locked (below) | outside CI, build/exp/attempt7 |

With the preset where the model put the loop's own target the decisions balanced and the logic's lock flag
rose and held on transistors, 16 cycles after the model's 64 for that start. So the lean of attempts 3 to 5
was the preset, and the fit misses the loop's own target by about 0.15 unit; 0.03 of that is the
modulator's dither (doc/bring-up.md), and the rest is not found.

The run still reads locked 0, and no start of this kind can read 1: the judgement counts a lock only when
the start lay more than twice the 10 ps band from the final mean, so that the loop and not the start
brought the error in, and the narrowing start aims 3 ps early. The start of design review R26 and the
judgement contradict each other. A start 25 ps off meets the judgement, but the model then gives the flag
at cycle 79 to 239 from the settling gear and 207 to 271 from narrowing, for presets within 0.2 unit
(`python3 -m bluetank.window_scan --dwell 32 --seeds 8 --cycles 400 --gear 1 --start-ps -25`, and `--gear
2`, and `+25`), up to some 240 cycles and 170 CPU minutes on a 2.0 GHz core. That start, and a fit that
finds the loop's own target, are the next steps; neither was run.

## Attempt 8: the committed run with 200 cycles allowed

The committed whole-loop run (commit 3dddb96, `python3 -m bluetank.loop_tt --workdir build/exp/main200`,
outside CI, schematic), from its own fit (preset 30.497) with 200 cycles allowed:

| attempt | start | result | run |
|---|---|---|---|
| 8 | as attempt 4 (narrowing, fb aimed 3 ps early, integrator at the fit), 200 cycles allowed | first edge +0.5 ps; early decisions 10, 11, 10, 10, 8, 8, 10, 11 and 10 of 16 in the windows from cycle 16 on; narrowing handed on between cycles 112 and 128; the lock flag rose at cycle 144 and stayed up for the 32 cycles to the end; error within 10 ps of −1.6 ps for all 176 cycles; judged not locked, as attempt 7 was, because the start lay inside the pull-in band | outside CI, build/exp/main200; 8351 CPU seconds for the main run, 8669 in all |

So the logic's lock flag rises and holds on transistors from the committed start too, at cycle 144, inside
the model's 79 to 175 for a preset 0.1 to 0.2 unit fast. The run reads locked 0 only through the start of
design review R30.

## Attempt 9: settling start 25 ps late under the new gear schedule

The start now lies outside the judgement's pull-in band. The run starts in the settling gear with the first
feedback edge aimed 25 ps late and the integrator at the fit. The gear and lock windows are the register's
reset values, read from the register file (32 and 16 cycles under the gear schedule of commit efd04ba).
The run allows 160 cycles for the lock flag, ends 16 cycles after the flag rises and judges 16 held
cycles. It solves with KLU. The fit reads the nearest fine code after the oscillator's tail mirror gate
has settled (doc/failures/tail_mirror.md), which moved the preset by 0.011 unit, to 30.486.

The run was `python3 -m bluetank.loop_tt --plot doc/plots/lock_tt.png` at commit 426bc21, run from an
export of that commit so that no later edit of the logic could reach it (schematic, run folder
build/loop_tt_c/final). Its start error was +25.1 ps, and the model gave the flag at cycle 84 for the
same start and reference edges.

| part | CPU seconds |
|---|---|
| fit, six held-code runs | 252 |
| start calibration, 10 cycles (9.70 ms a step) | 161 |
| detector threshold | 15 |
| main run, 176 cycles to the count | 2979 |
| whole bench | 3360 |

| attempt | start | result | run |
|---|---|---|---|
| 9 | settling gear, fb aimed 25 ps late, integrator at the fit (30.486), 32-cycle gear windows, 16-cycle lock window, 160 cycles allowed | start error +28.1 ps at the first edge; error within 10 ps of −0.2 ps from cycle 11 to the end (165 cycles), mean error −0.164 ps over the last 16 cycles; settling handed on to narrowing at cycle 95 after the release and narrowing to tracking at cycle 164, so the lock flag never rose before the count ended; judged not locked, so no power figure; model agreement 14.49% on the phase step (crossing after 13.53 cycles against the model's 12.08) | build/loop_tt_c/final, schematic, 3360 CPU seconds on a 2.45 GHz core |

The start now passes the judgement's pull-in test, and the error came in within 11 cycles, but the gears
handed on later than the model's (settling left at cycle 95 against 59 to 88 in the model scan, and the
model gave the flag at cycle 84). The run used 56 CPU minutes against the 45 allowed, all of it needed to
reach the count. The preset's distance from the loop's own target, which the tail mirror gate explains
only by 0.011 unit, is the likeliest cause of the late hand-on and is still open.

## Attempt 10: quasi-static fine bank

Attempt 9's late hand-on came from the fine bank, not from the preset. Its MOS capacitors ran on the
kit's non-quasi-static model (rfmode=1), and after a code step at cycle 37 two of its units kept a
depleted channel with their gates at vdd, so the oscillator ran about 1.6 units fast for the rest of the
run and the integrator walked down after it (Whole-loop failures, "Fine units stayed depleted under the
kit's non-quasi-static model"). The units now use rfmode=0 and are 1u wide. The fit moved to coarse 74
with a 492 kHz fine unit (chord) and a preset of 28.318. The run allowed 104 cycles for the flag.

The run was `python3 -m bluetank.loop_tt --plot ... --workdir build/loop_tt_h1/final` from an export of
commit f47a65c (schematic). Its start error was +25.2 ps, and the model gave the flag at cycle 76 for the
same start and reference edges.

| part | CPU seconds |
|---|---|
| fit, six held-code runs | 260 |
| start calibration, 10 cycles (9.38 ms a step) | 155 |
| detector threshold | 40 |
| main run, 128 cycles to the count (13.3 s a cycle) | 1703 |
| whole bench | 2158 |

| attempt | start | result | run |
|---|---|---|---|
| 10 | as attempt 9 (settling gear, fb aimed 25 ps late, integrator at the fit), quasi-static fine bank, 104 cycles allowed | start error +32.1 ps at the first edge; error within 10 ps of −0.69 ps from cycle 14 to the end (106 cycles); settling handed on to narrowing at cycle 70 after the release and narrowing to tracking at cycle 102; the lock flag rose at cycle 119, one cycle before the count ended, so it was up for 1 of the 16 held cycles; judged not locked, so no power figure | build/loop_tt_h1/final, schematic, 2158 CPU seconds on a 2.45 GHz core |

Read through the logic model with the run's own decisions, the oscillator's frequency for the applied
code stayed within −0.02 to +0.08 unit of the fit in every 16-cycle window from cycle 16 on (0.015 unit
over the run), where attempt 9 ran 1.4 to 2.4 units fast. The integrator still settled 0.08 unit below
the preset (28.24), and the early decisions ran 8 to 13 of 16 until tracking, so the hand-ons came 11 to
40 cycles later than the model's.

The bench printed no figures after the main run. The flag rose fewer than 16 cycles before the count, so
the closing stop condition was never met, and the runner took ngspice's report of the pause on the lock
flag as a fault and exited with an error. The runner now also accepts the pause when the transient reached
its own stop time (commit 3e3ec70), and the figures above were read from the run's waveforms with
`--replot` of the same export. No model agreement figure was computed for this run.

The run cost 13.3 CPU seconds a cycle against attempt 9's 17, so the bench now allows 128 cycles for
the flag (about 2480 CPU seconds in all for the 152 cycles). With that count this start would have
raised the flag at cycle 119 and held it for 16 cycles; the bench at 128 cycles has not been run.

## Attempt 11: the quasi-static fine bank in the CI check

The run of attempt 10 with 128 cycles allowed for the flag, on the bandgap bias and the power-down
switches, ran as the loop_tt bench of the CI check on commit 7dd24bf (a clean clone, empty HOME, 8 cores
shared with the other benches).

| attempt | start | result | run |
|---|---|---|---|
| 11 | as attempt 10, 128 cycles allowed | start error +28.0 ps; within 10 ps of −0.8 ps from cycle 12 for 91 cycles; lock flag from cycle 87 held the 16 cycles to the end; locked 1, mean error −0.751 ps, power 22.467 mW, model agreement 12.83% (crossing after 13.25 cycles against the model's 15.04; the model gave the flag at cycle 107) | CI check on commit 7dd24bf, schematic, 2689 CPU seconds (fit 237, calibration 196, threshold 18) |

The row lock_transistors_tt is met in this run, within the budget of 45 CPU minutes.
