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
