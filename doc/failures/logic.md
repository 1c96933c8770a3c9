# Logic design failures

## Reset before the first clock edge

The reset testbench first held rst_n low from time zero and found 680 unknown output bits before the first clock edge. The asynchronous reset of every flip-flop acts on the falling edge of rst_n, and a net that starts at 0 has no edge. The testbench now drives rst_n from unknown to 0 at power-up, as a real reset does, and every output is known from then on. Note that a deck which starts rst_n at 0 still gets known outputs, but only from the first rising clock edge.

## Restart seen as already started

The testbench task that restarts the loop waited for div_rst_n to be high and returned at once while the previous run was still going, so the next case fed its signs to the old run. The restart takes effect one edge after the register write. The task now waits until it has seen the divider held in reset and then released.

## Sign pattern lost in Icarus

The period-six pattern was first read from a string localparam. Icarus 13 returns 0 when such a parameter is indexed, so every decision was early = 0 and no gear ever advanced. An unpacked array literal passed to a task with a dynamic array argument crashed vvp instead. The benches now compute the pattern from the cycle number or pass it as a string argument of '+' and '-'.

## Sign change across a restart

A mutation that counted a sign change against the last decision of the previous run went unnoticed, because every case happened to start with the same sign that the previous case ended on. The 7-change hand-on case now starts with the opposite sign, so the first decision of a run must never count as a change.

## Hand-on and lock rules against detector hysteresis

The first rules handed a gear on after at least a quarter of the dwell in sign changes, and declared lock when the sign sum of a tracking window stayed within a quarter of the window. They were run on the logic model in a sampled phase loop (tests/sampled_loop.py: fine gain 1 ps a cycle, 0.45 ps rms of white reference jitter, a sign detector with hysteresis h, two edges of latency), from settling gear with a phase error of 50 ps and 12 targets, both signs of the error. With 32-cycle windows every start locked for h up to 1 ps, but 2 of 24 took longer than 375 cycles (3 us, latest 415). With h = 2 ps only 3 of 24 locked within 3000 cycles, and with h = 3 ps none did. With 16-cycle windows h = 2 ps gave 8 of 24 within 375 cycles and h = 3 ps none within 3000. The hysteresis stretches the limit cycle, so a 32-cycle window in narrowing gear holds fewer than 8 sign changes. In tracking the signs stay lopsided for hundreds of cycles while the integrator absorbs the error that narrowing handed on, although the phase is already within about 1 ps, so the sign-sum rule held the lock flag back.

The hand-on now needs two sign changes in the dwell window, no run of more than 12 equal signs and the integrator motion under half the next gear's Kp, which is unchanged. Lock rises at the end of a tracking window with two sign changes, which show that the phase crossed the detector threshold both ways. On the same grid every start locks within 400 cycles for h up to 1 ps (latest 399 with 16-cycle windows, 319 with 32-cycle windows), and with h = 2 ps every start locks within 700 cycles. With h = 3 ps every start still reaches tracking gear within about 600 cycles, but the tracking limit cycle then has runs of about 100 equal signs, so a window seldom holds two sign changes: 2 of 24 starts raised the lock flag within 3000 cycles with 16-cycle windows and 13 of 24 with 32-cycle windows, none within 3 us. The detector's history must therefore come down to 1 ps or less for the lock time.

## Hand-on in the middle of a transient

With only the two-change rule, settling gear handed on at the end of its first window in 2 of 24 starts, while the phase was still turning from the 50 ps step. The window happened to hold as many early as late signs, so the integrator had not moved, and narrowing took over an error of 1.2 LSB. The longest run of equal signs is now limited to 12 in the window. A slew produces a long run, and the limit cycle with 1 ps of hysteresis does not.

## Recentre that never returned to tracking

Under a fast ramp of the target (1.5e-3 fine units a cycle with the tracking integrator at ki_shift 8) a recentre left the loop in narrowing gear, because the integrator moved more than the narrowing limit in every window. Loss of lock was held off for the whole recentre, so the lock flag stayed up while the phase slipped through whole reference periods. A recentre that has not reached tracking gear in 1024 cycles now drops lock and restarts the band search. Note that the narrowing limit (1/64 LSB in a window) also bounds the ramp that a recentre can follow: 4.9e-4 fine units a cycle with 32-cycle windows and 9.8e-4 with 16-cycle windows.

## Band change on the divider reset edge

The first mode-change sequence set band and sel16 on the same edge that pulled div_rst_n low, so the divider saw its length change while it might still be counting. band and sel16 now change only when the reset was already held at the edge before, and a warm start waits until they match the mode before the divider is released. A warm start from reset still releases the divider on its second edge.

## Edge difference after lock

Loss of lock counts the feedback edges less the reference edges from the cycle that raises lock, from the synchronised divider state. At lock the reference edge falls on a feedback edge, so the count starts at either side of a state boundary and a difference of two needs between one and two feedback periods of phase slip (17 to 32 divider states in 4G, plus the two cycles of the synchroniser). The logic model's tests pin both ends.

## Register address in the cocotb bench

The cocotb bench first set the read address back just after the rising edge that took a write, and compared the read data at once. cocotb applies a write to a signal only after the current time step, so the RTL still showed the data of the write address. The bench now drives the bus address once a cycle and compares against the address that was on the bus.

## Search case that ended before it began

The first cocotb sweep of band searches disabled and re-enabled the logic and then ran until the sequencer left the search. The register write reaches the sequencer one edge later, so the state still read the previous run's loop state and the wait ended at once, and five of ten searches reported the previous target's code. The case now waits for the search state first.

## Late acquisition hand-on

In the loop model with the fitted corners the worst start of the lock grid locked in 3.06 to 4.60 us. From a ±1 ns start the acquisition integrator followed the whole slew at 1/2 LSB a cycle and wound up by 22 to 30 LSB, to the bank's end at ss in 4G, and the loop took about 100 cycles to remove that. The hand-on then waited for a window with an exactly balanced sign sum, because a motion under 1 LSB at Ki 1/2 allows less than two Ki steps, and settling had the same ratio. Acquisition handed on at cycle 160 to 256. The acquisition integrator now holds while a run of equal signs is longer than 12, and the motion limit is inclusive with 32- and 64-cycle dwells. Every corner file then locks within 2.81 us.

## Bandwidth in 3G

At ff in 3G the model gave a tracking bandwidth of 5.44 MHz with the register's tracking Kp of 1/32 LSB, and the 4G files gave 1.7 to 2.0 MHz. The tracking Kp is now halved in 3G, which gives 1.24 to 1.42 MHz at every 3G file. A reset of kp_shift 6 in both modes met the row as well, but it slowed lock with 16-cycle windows and 1 ps of detector history past 400 cycles.

## Late lock in 3G after the tracking Kp was halved

With the halved 3G tracking Kp the model locked in 3.06 us at tt and at ff in 3G. The narrowing limit had been halved with the tracking Kp, so narrowing needed a sign sum within ±2 and took up to four windows. After the hand-on, the 3G tracking Kp of 1/64 LSB moved the phase by only 0.016 ps a cycle, and the Ki of 2^-11 LSB took more than 100 cycles to remove the error that narrowing left. The lock window waited that long for two sign changes. Narrowing now hands on against half the register's Kp in both modes, and the 3G tracking Ki is twice the register's. Every 3G file then locks within 2.81 us.

## Recentre step taken at 1 ps a unit, one step for every carry

The recentre converted the one measured coarse step into fine units as if a fine unit moved the phase exactly 1 ps a reference cycle, and used that step for every carry. The fitted fine gains are 0.88 ps (ss in 4G) to 1.17 ps (tt), and the carries at tt in 4G run from 4.7 to 9.6 MHz, so the fine code landed 2 to 8 units off after a recentre. The cocotb plant had 1 ps a unit and equal carries, so no case saw it.

In a binary bank the step of a carry depends only on the count of ones below the lowest zero of the lower code, so the logic now keeps one step for each of the seven carries. The search counts the last bit of its approximation over 1024 cycles and the neighbours of the kept code over 1024 cycles, which gives the carries up and down from it. It counts the code two away over 512 cycles on the side whose second carry is not carry 0, and the kept code at fine code 0 over 512 cycles, which against its mid-range count gives the fine gain over 32 units. A restoring divider converts the three steps into units of 2^-12 LSB. Carry 0 is always among the three and stands in for the other four. A recentre that returns to tracking gear keeps the integrator's move as the step of the carry that it crossed.

A first version counted only the two carries next to the kept code. From code 62 its second recentre up crossed carry 6 (4.7 MHz) with carry 0's 6.6 MHz, and the largest phase error after that recentre was 23.1 ps at 1.17 ps a unit and 47.4 ps at 0.88 (cocotb case recentre_across_the_msb_carry), against 20 ps. The count of the second carry fixed it.

On the twin with the plant's tt 4G bit weights (`python3 tests/logic_sweeps.py calibration`, 48 targets at each gain) the carries next to the kept code were at most 1.29 units off at 0.88 ps a unit (rms 0.44) and 0.66 units at 1.17 ps (rms 0.30), and the second carries 1.16 and 0.70 units (rms 0.50 and 0.37). The search takes 5720 cycles instead of 4704 (8.1 us more), and the divisions run for 75 cycles after it while the loop starts, which is too soon for any recentre. The cold start of the twin on tests/cases/model_ss_32.toml rose from 39.8 to 47.8 us.

## Model hang at coarse code 0

The twin's first carry lookup took the carry below the present coarse code on every edge, and at code 0 it counted the ones of code −1, which a Python shift never clears. The lookup now masks the code to seven bits, as the RTL's subtraction wraps, so code 0 names carry 7, which has no step.

## Search that ended above the bank

With the neighbour check reduced to d and d + 1, a target above code 127 gave two counts of code 127, and when the second came out smaller by noise the search kept code 128 in the twin (the RTL would have wrapped to 0). The code above d is now limited to 127 in both.

## Logic that missed 125 MHz at the slow corner

A trial of the stock OpenROAD flow on pll_ctrl (review row R52) routed clean but left −4.62 ns of setup slack at the slow corner with the 5% derate. The detector decision is sampled on the falling edge, so every path from it into the loop filter and the lock detector had half a period, and it ran through the two saturating adds, the modulator, the code saturation and the 64-bit thermometer, about 8.5 ns of logic. The filter's full-cycle paths (the boost count through the gains into the integrator, the window sum and mean) needed 10.7 ns after placement, and the band search's counts, magnitudes and differences about 9 ns, because each add waited for the one before it.

The filter and the lock detector now compute the next state of every register that the decision feeds for both decisions from registered state, and the decision selects between the two in a kept select module just before the flip-flops; registering the decision once more would have added a cycle of loop delay. The gains are registered from the next gear, boost, divider length and shifts, with the tracking gains of a register write joining last. Two saturating steps the same way are one step by their sum, so the proportional path takes one add, split at the binary point so that the code's thermometer and the saturation select between outcomes precomputed for each carry; the recentre's step and thermometer are split the same way, with the carry crossed selected from the next coarse code. The window sum takes its three operands in carry-save form. The divider position, change and slip are decoded a cycle ahead from the synchroniser's first stage, and the band search keeps the first count's magnitude and computes each difference and its negation beside the count instead of after it.

The behaviour is unchanged cycle for cycle. The benches, the cocotb cases and the twin's trace comparison pass unchanged. Two checks were run once outside CI, and their scripts are not in the tree: a comparison of all outputs against the previous RTL over 3.06 million random cycles with 10 seeds (searches, tracking, recentres, register writes while running) found no difference, and each rewritten sum, saturation and thermometer was proven equal to the old one over all inputs with Yosys's SAT solver. In a Yosys and OpenSTA estimate before placement (the flow's synthesis and constraints, slow Liberty, 5% derate) the worst setup slack of the register paths went from −4.31 ns to +1.77 ns (+2.41 ns on the half-period paths from the decision), and the cell count from 10,017 to 14,291, most of the growth in the filter's second branch.
