# Detector threshold bench

The detector bench finds the threshold after a late and after an early decision in one transient of 45 reference cycles after a flush edge. The loop's reference driver drives ref, and a copy of the divider's output stage drives fb, on one vdd with the detector and with its bias from the bias block. A first ref edge with fb held low comes before them and only sets both latches from the operating point, which can leave a latch balanced, and the script drops that flush cycle. The first cycle after it runs at zero source lag and measures the drivers' skew at the pins, and every later cycle has its source lag moved to cancel it. Then eleven searches follow, each of four cycles: fb lags by 0.1 ns, fb tests the threshold after that late decision, fb leads by 0.1 ns, and fb tests the threshold after that early decision. After each test the deck moves that test's lag towards the threshold, by 20 ps after the first search and by 0.51 of the previous step after each later one. Each search therefore reaches 41 ps either side of zero lag at the pins, and the last two tests of a prior lie 46 fs apart.

You run it with `python3 -m bluetank.bbpd --corner C`. The script reads the lag and the decision of every test at the pins and brackets each threshold between the latest early and the earliest late decision. The regeneration fit gives early's rises and falls a base each, with one time constant, and the window is taken from the slower base. It fails when a search never crosses its threshold, when a bracket is wider than 0.1 ps, when a set cycle decides against its lag or has the wrong sign of lag, and when early glitches within a cycle. A transient that stops with "Timestep too small" is rerun once with its longest step 10% shorter, and runs then reads 2. The figures and their printed names are those of the bisection that the bench replaced.

## Time step

The threshold depends on ngspice's step through the edges. At tt an unpaced version of the search gave −0.15 ps with steps up to 100 ps, −0.93 ps with 10 ps, −0.82 ps with 5 ps and −0.83 ps with 2 ps. The deck therefore paces the step with a sine and a cosine on two idle capacitors in the calibration and test cycles, near 3.6 ps from 80 ps before each ref edge to 360 ps after it and near 7 ps on to 600 ps. The later window matters at ss, where the decision forms later. With pacing only to 360 ps the threshold read +3.90 ps, to 450 ps +0.90 ps, to 500 ps +0.83 ps and to 600 ps +0.79 ps, against +0.78 ps with 5 ps steps throughout. Outside the paced windows the deck runs with trtol 20 and steps up to 400 ps.

## Agreement with the bisection

Every figure comes from the schematic. The bisection is the twelve-run bench of commit 1660e71, run with `python3 -m bluetank.bbpd` at each corner before the change (run folders build/bbpd_a/old and build/bbpd_a/old_ss). The search at tt is the run of `signoff sim signoff/pll.toml bbpd --corner tt` at commit bc5df22, and the search at ss the run of `python3 -m bluetank.bbpd --corner ss` at commit 29a4832 (run folder build/bbpd_a/ss5), which differs from bc5df22 only in the rerun of a stalled transient. CPU seconds were measured on 2.45 GHz cores that other simulations kept busy.

| Figure | Bisection tt | Search tt | Bisection ss | Search ss |
|---|---|---|---|---|
| offset_ps | −0.776 | −0.827 | +0.813 | +0.844 |
| history_ps | −0.004 | −0.005 | +0.036 | +0.006 |
| threshold_after_late_ps | −0.774 | −0.825 | +0.795 | +0.841 |
| threshold_after_early_ps | −0.778 | −0.830 | +0.831 | +0.846 |
| tau_ps | 56.9 | 61.8 | 60.6 | 77.4 |
| window_ps | 4.1e−22 | 1.9e−20 | 4.1e−18 | 3.3e−14 |
| clock_to_early_ps | 783.0 | 787.9 | 1197.8 | 1150.7 |
| power_mw | 0.770 | 0.755 | 0.709 | 0.700 |
| runs | 12 | 1 | 12 | 1 |
| cpu_s | 112.8 | 15.6 | 105.4 | 16.5 |

Offset and history agree within 0.1 ps, tau within 30% and clock_to_early within 4%. The regeneration fit takes the few tests that fall between 0.3 and 13 ps from the threshold, which differ between the two benches, so tau and the window follow from different points. Both windows lie far below the loop's 0.28 ps step. clock_to_early is the slowest delay 15 ps or more from the threshold among the lags that each bench visits. The power is now the mean over 44 cycles, where the bisection took one cycle.

With the reference buffer drawn without its dummy gates (the planted fault, applied to a copy of the tree) the search at commit 29a4832 reads an offset of −12.28 ps at tt, with 0.00 ps of history, in 15.5 CPU seconds. The 30 mismatch samples of the sign-off run at commit bc5df22 took 15.2 to 18.3 CPU seconds each and 490 seconds together, and their offsets spread from −8.2 to +11.9 ps (5.6 ps at 1 sigma), all inside the search's reach.

With the bandgap bias block (commit 6913583) and the flush cycle, the bench reads −0.21 ps at tt, +4.82 ps at ss and −2.27 ps at ff, and the planted fault reads −11.77 ps at tt in 16.2 CPU seconds. The 30 samples at tt took 521 CPU seconds and spread from −14.65 to +8.27 ps, 5.86 ps at 1 sigma about a mean of −1.63 ps. In a sample whose fit holds only one rise and one fall, tau_ps is that of the pooled pair and means little (285 ps in sample 8).

The detector with matched ref and fb paths (Detector offset over the corners) reads +0.15 ps at tt in 28.9 CPU s on the working tree at commit 896fd62. Its planted fault draws the fb inverters without their copy of the clock buffer and reads +19.68 ps at tt in 21.2 CPU s. The model bench on a patched copy of the tree then reads a lock error of +19.87 ps at tt with ndiv 32 (176.8 CPU s), outside the ±5 ps of the lock_error row.
