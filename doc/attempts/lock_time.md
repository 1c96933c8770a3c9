# Lock time attempts

The lock time is the worst start of the loop model's grid (phase errors of ±0.1 and ±1 ns, frequency errors of ±0.5 coarse step, acquisition gear) up to the rising lock flag. The specification's limit is 3.0 us. Every attempt was run with `python3 -m bluetank.model` on the parameter files that the model bench wrote at tt, ss and ff in both modes, with the logic model changed in a copy of the package. The figures are model figures.

## Cause

From a ±1 ns start the acquisition gear slews at Kp 16 LSB for 45 to 60 cycles. The integrator follows at Ki 1/2 LSB a cycle through the whole slew and winds up by 22 to 30 LSB, which at ss in 4G is the full distance to the bank's lower end. The loop then spends about 100 cycles taking that error back before it settles into its limit cycle. After that the hand-on waits for a window whose integrator motion is under half the settling Kp (1 LSB). At Ki 1/2 that is a motion of less than two Ki steps, so the 32 signs of the window must balance exactly, and the limit cycle of period 10 to 12 meets that only in some windows. Settling has the same ratio (limit 1/8 LSB against Ki 1/16). Acquisition handed on at cycle 160 to 256 from the ±1 ns starts, and each of the two later gears took two to four windows.

| parameter file | lock_us before |
|---|---|
| tt 4G | 3.064 |
| ss 4G | 4.600 |
| ff 4G | 4.344 |
| tt 3G | 3.064 |
| ss 3G | 3.576 |
| ff 3G | 4.600 |

## Attempt 1: smaller Ki in acquisition and settling

Ki was lowered to 1/4 LSB in acquisition and 1/32 LSB in settling, so that each hand-on limit spans four Ki steps, as in narrowing. The worst lock time rose to between 4.09 and 4.60 us at every file. The integrator pulls the frequency error in more slowly and the windup is not removed. The change was dropped.

## Attempt 2: inclusive motion limit

The hand-on limit was made inclusive (motion at most half the next gear's Kp), so a window with a sign sum of ±2 hands on. The worst lock time fell to 2.55 to 3.06 us (tt 4G 3.064, ss 4G 2.808, ff 4G 2.808, tt 3G 2.808, ss 3G 2.808, ff 3G 2.552). A 16-cycle acquisition dwell on top of it was tried and was worse (up to 4.22 us at ss in 4G), because a 16-cycle window balances less often.

## Attempt 3: inclusive limit and an acquisition integrator that holds through a slew

In acquisition gear the integrator now holds while the current run of equal signs is longer than 12 (the hand-on's run limit), so a slew moves it by at most 12 Ki steps (6 LSB). Holding it after 6 or 8 equal signs, or only after 16, gave worse worst cases. Holding it in settling gear as well also made it worse (3.06 us at ss in 4G). The hold alone, with the strict limit, was worse than before (up to 6.14 us), because the loop then reaches its limit cycle sooner but still waits for an exactly balanced window.

With the inclusive limit and the hold, on the tracking Kp that each mode now uses (see the bandwidth attempts), every file locks within 2.81 us.

| parameter file | lock_us before | lock_us after |
|---|---|---|
| tt 4G | 3.064 | 2.552 |
| ss 4G | 4.600 | 2.808 |
| ff 4G | 4.344 | 2.552 |
| tt 3G | 3.064 | 2.808 |
| ss 3G | 3.576 | 2.552 |
| ff 3G | 4.600 | 2.808 |

The worst start at ss in 4G (−1 ns, half a step low) now hands on at cycles 128, 224 and 320 and locks at cycle 351. The 3G rows were run on copies of the 3G files with kp_shift 6, which give the 3G tracking Kp. lock_error, dj_pp, false_unlocks (10^6 cycles) and cold_start moved little at every file, and the attempt changed none of them from met to missed.

The margin at ss in 4G and in 3G is 0.19 us, one 32-cycle window. The lock window and the three gear windows are each a whole number of 32-cycle windows, so the lock time moves in steps of 0.256 us, and a start that misses one window takes the next.

The inclusive limit applies to 32- and 64-cycle dwells only. With a 16-cycle dwell the same motion is twice the frequency error, and in the sampled loop (settling-gear starts, 1 ps of detector history) the inclusive limit took lock to 511 cycles against 399 with the strict one. The 16-cycle dwell therefore keeps the strict limit.

## Attempt 4: narrowing limit from the register and a faster 3G tracking integrator

The parameter files that the model bench wrote through sign-off give 2.30 to 2.81 us in 4G, but 3.06 us at tt and at ff in 3G. The model now builds the loop with the mode, so the 3G runs use the halved tracking Kp without copied files. Two starts set the 3G worst case, and both lose time at the end of the sequence.

At tt in 3G (+1 ns, half a step low) narrowing took four windows, from cycle 192 to 320. Its motion limit was half the tracking Kp, which in 3G is 32 integrator units, or two narrowing Ki steps. A window therefore needed a sign sum within ±2, where 4G allows ±4. The lock window then needed a second window as well.

At ff in 3G (+1 ns, half a step low) narrowing handed on at cycle 192, after which the detector saw 160 equal late signs while the phase error stayed 0.3 to 2 ps above the threshold, and lock rose at cycle 383. In that file a fine unit moves the phase by 1.04 ps a cycle, so the 3G tracking Kp of 1/64 LSB moves it by only 0.016 ps a cycle. The error that narrowing leaves in the integrator is of the same size as that Kp, and a Ki of 2^-11 LSB took more than 100 cycles to remove it. The lock window waits until then for its two sign changes.

Two changes were made, in the RTL and in the logic model alike:

1. Narrowing hands on against half the register's Kp (2^-(kp_shift+1) LSB) in both modes, so 3G keeps the 4G limit.
2. In 3G the tracking Ki is 2^-(ki_shift-1) LSB, twice the register's value, to match the halved Kp.

Each change alone was not enough. With the limit alone ff in 3G stayed at 3.58 us, and with the doubled Ki alone tt in 3G stayed at 3.06 us. Three other trials were worse at some 3G file and were dropped: halving the narrowing Kp in 3G (4.34 us at tt), halving the settling and narrowing Kp in 3G (7.42 us at ss), and adding the window's mean proportional offset to the integrator at the hand-on to tracking (3.58 us at ff). In 4G both rules give exactly the values they gave before, so the 4G figures do not change.

The figures below come from `python3 -m bluetank.model` on copies of the sign-off parameter files (build/tune2/signoff_model_{tt,ss,ff}_{32,24}.toml). They are model figures. The before runs used the logic model of the previous commit. Every 4G figure is the same before and after.

| parameter file | lock_us before | lock_us after | bandwidth_mhz before | bandwidth_mhz after | dj_pp_ps after | lock_error_ps after |
|---|---|---|---|---|---|---|
| tt 4G | 2.552 | 2.552 | 1.997 | 1.997 | 1.197 | −0.87 |
| ss 4G | 2.808 | 2.808 | 1.716 | 1.716 | 0.926 | +0.80 |
| ff 4G | 2.296 | 2.296 | 1.632 | 1.632 | 1.217 | −0.61 |
| tt 3G | 3.064 | 2.552 | 1.298 | 1.496 | 1.050 | −0.82 |
| ss 3G | 2.552 | 2.552 | 1.243 | 1.495 | 1.036 | +0.81 |
| ff 3G | 3.064 | 2.808 | 1.509 | 1.736 | 1.642 | −0.60 |

false_unlocks is 0 in the 10^6-cycle hold run and cold_start_ok is 1 at every file. The doubled Ki raises the 3G bandwidth by about 0.2 MHz and peaks the jitter transfer at +4.9 dB near 1 MHz at ff in 3G, which leaves 1.26 MHz of margin to the row. The worst starts now lock at cycle 351 (2.81 us) at ss in 4G and at ff in 3G, one 32-cycle window inside the limit.

## A lock sequence that needs fewer cycles

The whole-loop run and the corner loop bench need the lock flag within a few hundred reference cycles, so the sequence was redesigned for a lock flag within 100 cycles at the median and 200 at the worst from a start 25 ps off in settling gear at the fitted preset (16 reference-jitter seeds), and a lock time of at most 2 us over the grid. Attempts 5 to 7 were run on a scratch copy of the logic model, which was not kept, against five oscillators typed in around the ss 4G parameter file (fine gains of 442, 568 and 585 kHz in 4G and 300 and 450 kHz in 3G, detector offsets of −0.78, 0 and +0.78 ps). "Settling start" below gives the worst median and the worst single run over the five, with presets 0.1 unit low, exact and high, both start signs and 16 seeds; "grid" gives the worst lock_us over the five with each file's own seeds. All are model figures.

The design of attempt 4 gave a settling start median of 191 cycles and a worst of 255, and a grid of 3.06 us.

## Attempt 5: wider hand-on limits, a settling hold and a boosted tracking entry

The hand-on limits were raised to 1/4 LSB out of settling and 1/8 LSB out of narrowing, the narrowing Ki to 1/128 LSB, the narrowing dwell halved to 16 cycles and the lock window to 16, the settling integrator held through runs of 5 to 12 equal signs, and the tracking Ki raised four times for the first 64 tracking cycles. The settling start gave a median of 95 and a worst of 175, and the grid 2.30 us. With 8 seeds a start of the grid took up to 399 cycles (3.19 us). Tracing the windows showed why. The settling limit of 1/8 LSB out of narrowing was wide enough to pass a window with any sign sum, so narrowing handed on after 16 cycles whatever its frequency error, and some tracking starts drifted 11 ps off and never locked within 400 cycles once the tracking boost was shortened to 32 cycles.

## Attempt 6: smaller time constants, sliding windows and a Kp boost in a slew

In each gear the integrator converges with the time constant Kp/Ki, 32 cycles in acquisition and settling, and a window's integrator motion is under the hand-on limit only after two to three of them, so each gear needed two or three windows whatever the limits. Lowering the time constant (acquisition Ki 1 LSB, settling Ki 1/8) raised the limit cycle's integrator wander above the next gear's capture and the windows failed more often (grid 3.3 to 4.6 us). Windows of 16 cycles tested over the last 32, windows restarted at the end of a slew, a Kp doubled through a slew, and a hand-on test on the window's mean integrator each moved the grid's median start by less than 10 cycles; the best gave 2.14 us with a settling start median of 107.

## Attempt 7: the window's mean code as the next gear's integrator

The mean of the proportional path over a window in which the phase stays near the reference is the code that holds the phase, within the phase change over the window divided by the window's length: about 1.5 LSB in acquisition and 0.2 LSB in settling with 32-cycle windows. Loading it into the integrator on leaving acquisition and settling starts the next gear inside its capture range, so each gear needs one window. The motion limits were dropped, since the mean replaces what they estimated, and a run of more than 8 equal signs restarts the window so that the mean never spans a slew. Loading the mean at the hand-on to tracking as well was worse (starts that never locked), because the narrowing window is too short for a mean finer than the tracking Kp. The tracking entry pulls in what narrowing leaves with both tracking gains four times the register's for 64 cycles; a Ki boost alone left the phase 3 to 5 ps off for 150 cycles at 442 kHz a unit.

With a restart after 8 equal signs in every gear, the five oscillators gave a settling start median of 75 to 89 cycles and a worst of 99 to 140, a grid of 1.42 to 1.76 us, and a mean error after lock of at most 0.89 ps. A 3G oscillator of 560 kHz a unit then took 399 cycles on two seeds: its settling Kp slews the 25 ps start in 8 cycles, which did not restart the window, the window's mean carried 0.5 LSB of the slew into narrowing, and the phase ran 25 ps off. Settling now restarts after 5 equal signs, which bounds that bias at 5 Kp over 32 cycles, 0.31 LSB. Over the five oscillators and three more (700 kHz in 4G, 560 and 650 kHz in 3G) the settling start median is at most 88 cycles and the worst 133, and the grid's worst start over 8 seeds is 235 cycles.

This is the design in pll_ctrl and the logic model. The sign-off figures at every corner and mode are those of the model bench.
