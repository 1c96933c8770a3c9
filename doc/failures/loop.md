# Whole-loop failures

## Fine code reached the oscillator in the wrong order

The first closed loop on behavioural blocks did not respond to its fine code. d_cosim hands a port wider than 32 bits over word by word, low word first and most significant bit first within each word, so fine[63:0] arrived as bits 31 to 0 followed by 63 to 32. The loop bench top now splits the code into two 32-bit ports.

## Quadrature divider stayed at its balance point

In the first whole-transistor runs the tank oscillated, but ip and in both sat at 1.016 V and div2 never toggled. The first time the deck had no initial condition on the divider. The second time the divider divided until the band switched to 4G at the reset code 0, where the tank's swing, and with it the clock at the divider, fell to 0.17 V a side. With that clock the balanced state attracted, so the divider settled there and a noiseless simulation never left it. The buffer was sized for 0.5 V a side, while the tank gives 0.17 to 0.44 V. dco_buf is now a limiting pair, with which the balance point is unstable and the divider starts on its own (doc/failures/qdiv.md). The reset values now also follow the default mode, so a warm start in 4G changes no band. The loop deck still starts the master latch unbalanced, as the divider's own bench does, which saves a few clock cycles.

## Start phase could not reach 50 ps

With fb taken from the first Johnson stage, fb rose on the first clock edge after the divider's reset was released, 0.35 to 0.85 ns after the reference edge that released it. No shift of the reference could then start the settling gear near 50 ps, and a start of 0.5 ns needs well over 100 cycles at 2 ps a cycle. fb is now the complement of the last active stage, so its first rising edge comes one feedback period after the release, and a shift of the reference within one divider-clock period places the start between about −50 and +250 ps.

## Lock flag is slow on silent devices

Without noise the tracking gear walked slowly and deterministically, and the sign-sum rule of the lock detector rarely accepted a window. With 0.45 ps rms of reference jitter the behavioural loop raised the lock flag between cycle 72 and cycle 250, and in two of twelve starts not within 300 cycles. The cause is in the hand-on rule from narrowing to tracking: a window whose signs balance can still hide a frequency error of up to about Kp times the allowed sign imbalance (about 0.05 LSB), which is more than the tracking gear's proportional step of 1/32 LSB a cycle can hold. The phase then walks until the tracking integrator (1/2048 LSB a cycle) has absorbed the error. At 30 s of CPU time a reference cycle the whole-transistor run cannot wait for the flag, so it judges phase lock from the detector-input error (see the datasheet), and the hand-on rule stays open on signoff/pending.

## First whole-transistor run did not pull in
The loop started 54 ps late and the detector asked for a higher frequency on every cycle, but the error grew to 138 ps before it turned, and then ran on through zero to −120 ps. With the codes held fixed the oscillator ran at a steady 3.9992 GHz for 150 ns, so the loop was not at fault. The presets step the coarse code from its reset value 64 to 72 about 8 ns before the divider's release, and both banks settled such a step over about 80 ns (doc/failures/dco.md). The settling gear's integrator cannot follow a frequency that moves by several MHz over tens of cycles. The banks' bias resistors were cut to about 6 kohm.

## Loop deck ran on finer steps than its fit
The fitted presets of the first whole-transistor run landed about 3 fine units fast. ngspice lowers trtol from 7 to 1 as soon as a deck holds an XSPICE device, and the loop deck holds the bridges and d_cosim. Its truncation control then cut the oscillator's steps to 2.8 to 4.6 ps (3.4 ps on average, against the 5 ps maximum), while the fit deck, which has no XSPICE device, ran every step at 5 ps. Trapezoidal integration lowers an oscillator's frequency by about (ωh)²/12, so the loop's oscillator ran 0.06% (2.5 MHz) faster than the fit said. The fit now runs in the loop deck itself with the codes held, so it shares the run's step control and loads. Setting `xtrtol=7` before the transient brings back the block decks' uniform 5 ps steps and cuts the CPU time by a quarter, but with it the 3G warm start stopped 4.3 ns after the band switch and the 4G loop_tt run stopped at 622 ns (see below). The loop decks therefore keep trtol at 1 by default, and `--truncation 7` of loop_tt gives the uniform steps where a run allows them.

## Unknown flip-flop state held two fine lines at mid-supply
A first held-code deck swapped two fine units with an XSPICE toggle flip-flop. Its output never left the unknown state, because its data input was its own inverted output, so the bridge drove both lines at vdd/2 and the oscillator ran 12 fine units fast from the first cycle. The swap is now made with two antiphase pulse sources with the logic's 50 ps edges.

## Stop on the lock flag reads as an iteration limit
The whole-loop runs end a fixed count of cycles after the lock flag rises, through ngspice's `stop when` and `resume`. When the stop fires on the bridged lock line, ngspice 45 reports "Too many iterations without convergence" and "tran simulation interrupted", and then resumes cleanly to the closing stop. The loop's runner accepts that report only directly after a met stop condition and when the run later meets its closing time condition. Any other analysis fault still fails the run.

## Transients stop with "timestep too small"
Two whole-transistor runs with trtol held at 7 stopped on a time step that ngspice could not converge. The loop_tt run at tt in 4G stopped at 622 ns (cycle 70 after the release, settled in settling gear) at the fine bank's coupling capacitor (xdco.xfine.xccp). The ten-cycle calibration of the loop bench at tt in 3G stopped at 62.3 ns in the core's HBT (xdco.xcore.xq1), 4.3 ns after the logic switched the band from its reset value (4G) to 3G in the warm start. The 3G failure repeats at the same instant with `.options itl4=100`. The same deck with ngspice's trtol of 1 ran past 75 ns, so the loop decks keep trtol at 1. At ss in 4G the ten-cycle run did not fail, but its quadrature divider gave only 14 clock edges in the first 82 ns, so the start phase could not be calibrated (see the next two sections).

## Loop bench at ss could not calibrate its start
The ten-cycle calibration of the corner loop bench at ss in 4G ended on "the calibration run has too few divider-clock edges". In the transistor loop deck the tank collapses in the first 5 ns of the warm start (from 0.5 V to 3 mV differential at ss in 4G) and regrows to only 0.2 V by 30 ns, and the quadrature divider's latches lose their state with it. At ss that clock is too small to move the divider off its balance point. A probe run of the deck gave no div2 edge from 2.1 ns to 36 ns, and an 8 fC kick of the master latch at 24 ns had decayed within 1 ns. In the failed run the divider began to divide at 76 ns, 14 ns after the release at 62 ns, so the calibration found fewer than 16 clock edges ahead of the first feedback edge. A bench run with the reference started 40 ns later showed no div2 edge up to 114 ns, 12 ns past the later release, so the divider waits for the preset codes, which reach the tank only at the release, and not for time. That late start was therefore dropped again. The bench now compares the model with the settling run before its transistor runs, so a transistor failure no longer hides the model agreement. The cause of the collapse was the warm start's operating point (next section), and with that mended the tank keeps its swing.

## Warm start began from an operating point with every code at zero
d_cosim holds each of its outputs at zero until its first time step, so the operating point of the loop deck saw the band and sel16 in 3G, coarse 0 and fine 0. The logic's reset values (4G, coarse 64, fine 32) then reached 35 lines together within the first 51 ps of the transient, on top of the tank's start kick. The banks and the band switch were pulled through a full code change at once, and the tank went from that step into a collapse. At ff in 3G the calibration run stopped on "timestep too small" in the core's HBT (xdco.xcore.xq1) at 51.6 ps, which is the end of that 50 ps ramp. At ss in 4G the tank collapsed to a few millivolts and the divider stayed at its balance point until the presets arrived. A probe of the deck at ss in 4G with the reset levels in the operating point kept 0.71 V of differential swing from the first nanosecond to 40 ns, with div2 toggling throughout. The ff stop could not be repeated on the present blocks with other preset codes, so its cause is taken from its timing.

The corner loop bench now passes the lines that reset to one through an OR gate with a digital reset pulse that stays high for 0.5 ns, so the operating point sees every logic output at its reset level and nothing moves when the logic takes its first step. The calibration run checks that band, sel16, the coarse lines and the fine code are at the same level at 0 and at 0.6 ns, and fails if not. With the reset levels in place, the tank's start of 50 mV a side found the operating point at ss only through a singular matrix at the core's base bias (xdco.xcore.vbb), because it drove about 25 mA through the coil. The bench therefore starts the tank at 20 mV a side, as the oscillator's own bench does. Both changes are options of the loop deck, so the whole-loop deck is unchanged.

## Loop bench started the 3G sign check on the wrong side
With trtol at 1 and xmu at 0.45 the transistor runs at tt in 3G no longer stop on a time step, and the oscillator made 24 cycles in every feedback period. The sign check still failed, because the run started at -8.0 ps where the calibration aimed at +20.3 ps, and the fine code then had no reason to move. The calibration and the run differed by 28 ps at the first feedback edge. The reference shift was applied from the first edge, which moved every breakpoint of the run and with it the step pattern and the phase of the free-running tank. The shift is now a reference step at the edge that releases the divider, so the run repeats the calibration's steps up to the release.

## Shifted release missed the sign check's start by one clock period
At ss in 4G the corner loop bench shifted the reference at the releasing edge, by a shift chosen to keep the release clear of the divider clock, and stepped it again at the first feedback edge by the error that the calibration predicted. The run started at +526.1 ps where +20 ps was aimed, one divider-clock period (500 ps) off, so the shifted release was counted from another clock edge than the prediction assumed, and the sign check failed. The bench now leaves the release where the calibration had it and steps the reference only at the first feedback edge, by the error measured there, so the run repeats the calibration up to that edge. The same corner then started at +19.9 ps and passed.

## trtol 7 stopped the ff 3G transistor run
With trtol 7 the main transistor run at ff in 3G stopped at 62.38 ns on "timestep too small" at the fine bank's coupling capacitor (xdco.xfine.xccn), just after the presets reached the tank, although its calibration had run through the same instant. The transistor runs of the corner loop bench keep ngspice's trtol of 1.

## Sign check missed at tt in 4G
At tt in 4G with trtol 7 the transistor run started at +20.1 ps, but the oscillator ran about 5 ps a cycle slower than its fitted preset, so the error grew to +47.1 ps in the first half. The 40 ps step left it at +10.5 ps, still late, and the fine code did not move in the second half. This is not mended. The sign check needs a preset within about a fine unit of the run's oscillator, or a second step sized from the error at the end of the first half. The corner was not rerun at trtol 1.

## Calibration at ss in 3G ended before the first feedback edge
The corner loop bench at ss in 3G ran its settling run and model comparison, but its nine-cycle transistor calibration saw no feedback edge after the divider's release, and the bench stopped there. The calibration length was set from the 4G case, where the first edge comes 8.4 ns after the release. In 3G the mode write moves band and sel16 at cycle 7 and releases the divider a cycle later, so the first rising feedback edge came after the ninth cycle. Mended in commit d947a01: the calibration runs eleven cycles in 3G and nine in 4G, and the rerun at ss in 3G met count and sign (doc/loop_corners.md).

## Fine units stayed depleted under the kit's non-quasi-static model
In the whole-transistor run at tt in 4G of attempt 9 (lock flag in the whole-transistor run) the decisions ran early for 25 to 50 cycles at a time while the phase stayed 3 to 6 ps early. The cause was in the fine bank. Its MOS capacitors used rfmode=1, which switches on the kit's non-quasi-static channel charge (swnqs 5). At cycle 37 after the release the code stepped from 33 to 29, but the two units of that step on the p side (f30 and f32) kept the capacitance of a depleted channel although their gates were back at vdd. From then to the end of the run the oscillator ran about 1.6 units fast at code 29, and a step of f28 moved it by 125 kHz instead of 568 kHz. The loop's integrator followed the fast oscillator down by 2.4 units, and that walk was what read as a drift.

These runs found it, all at tt in 4G on the schematic:

| run | CPU seconds | result |
|---|---|---|
| attempt 9's waveforms, its early decisions replayed through the logic model | none | the gears matched on every cycle, and the frequency read from the feedback edges matched the fit within 0.12 unit for 32 cycles, then ran 1.4 to 2.4 units above the fit's frequency for the applied code to the end |
| loop deck with the codes held at coarse 72, fine 31 for 96 ns, then 29 and 33 on alternate reference cycles for 200 ns | 602 | toggling ran 0.025 to 0.059 unit faster than the held mean code, and each half-cycle moved by 1.90 to 1.95 units from it, so toggling by itself does not bias the frequency |
| attempt 9's main deck again to 460 ns, with fine lines f24 to f35 and the channel nodes saved | 968 | the same errors as attempt 9 to 0.01 ps, every fine line at the replayed code, and at cycle 37 the jump described above; the p side's channel node kept the swing ratio of code 33 (0.923 of the tank swing) where the n side fell to code 29's (0.919) |
| held and toggling deck as above, units at rfmode=0 and 0.45u wide | 278 | 16.7 MHz faster, and a unit about 0.45 of the rfmode=1 unit |
| held and toggling deck as above, units at rfmode=0 and 1u wide | 240 | 12.6 MHz slower than the rfmode=1 bank, a unit about 0.83 of the rfmode=1 unit, and toggling 0.046 unit faster than the held mean |

The detector's threshold and the slow nodes outside the oscillator were not measured separately, because the oscillator's own frequency read from the tank already shows the offset.

The units now use rfmode=0, which keeps the channel charge quasi-static, and are 1u wide instead of 0.45u, so the fine unit stays near its former size. At a few picoseconds the channel's transit time is short against the 250 ps oscillator period. rfmode=0 also leaves out the kit's gate and substrate resistances of the RF device, so the unit's loss in the model comes from its driver and channel alone. The oscillator bench `signoff sim signoff/pll.toml dco --corner tt` on the new bank (153 CPU seconds) met band_below (10.43%), band_above (10.88%), fine_span (3.85 steps) and oxide_stress (1.34 V), with a fine unit of 337 to 591 kHz in 4G. The same bench run as `python3 -m bluetank.dco --corner tt --ndiv 32` and `--ndiv 24` on commit f47a65c, which also carries the later bias block, gave the same figures (156 CPU seconds). A held-code deck of the new bank also costs about 8% less CPU a nanosecond.

## Model comparison at ss read no zero crossing

In the CI check on commit 7dd24bf the corner loop bench stopped at ss in both modes after its settling
run with "the error never crosses zero". With the bandgap bias the detector's threshold sits at +4.8 ps
at ss, so the settling run came in from +46.4 ps and settled at +5.9 ps without ever crossing zero, and
the step response was read about zero. Both the run's and the model's responses are now read about the
detector's threshold, where the loop settles. The rerun at ss (`python3 -m bluetank.corner loop --corner
ss --ndiv N`, schematic) gave a crossing after 21.44 cycles against the model's 20.34 in 4G and 21.53
against 20.64 in 3G.

## Oscillator bench and loop deck ran several fine units apart

After the fine bank moved to the quasi-static model, the corner loop bench missed its sign check at tt in 4G. Its transistor run started at −18.9 ps and the error grew by about 9.6 ps every reference cycle whatever the fine code did, so it ended the first half late. Read from the tank in that run, the oscillator ran 3.4 MHz (about 6.8 fine units) below the frequency that the oscillator bench's chord gives at the applied codes. A held-code run of the loop deck at coarse 73 and fine 36 gave the same offset (3.99686 GHz against 4.00023 GHz), and it read the same frequency from 4 ns and from 48 ns to within 0.07 unit, so the offset lies between the two decks and not in a slow settling. The cause is the loop deck's integration setting. The same held-code deck with `.options method=trap` alone, in place of `method=trap xmu=0.45`, read 4.00009 GHz, within 0.3 unit of the oscillator bench, and it read the same with trtol 7 and with trtol 1. The damping that xmu adds to the trapezoidal rule lowers the simulated frequency by 0.082% at 50 steps a cycle, so the loop deck's oscillator runs slow of the oscillator bench's by about that much at every corner. The loop deck keeps xmu, which its long runs need (design review R24), and every loop bench places its preset in that deck, so the offset moves the preset and not the loop's behaviour. Fine codes read from a loop run therefore sit up to about 7 units above those that the oscillator bench gives for the same frequency.

The bench now keeps the oscillator bench's chord for the coarse code and the fine gain, and places the preset from one 12 ns run of the loop deck with the codes held at the nearest fine code (`fit_bench_offset_units` prints the offset). At tt in 4G the loop deck ran −6.79 units from the chord, and the bench then met count and sign (start +21.1 ps, fine code +4 then −5 across the step) in 477 CPU s (`python3 -m bluetank.corner loop --corner tt --ndiv 32`, schematic, working tree of commit 36f9db8).

## Operating point at ff ran for most of an hour

In the CI check on commit 7dd24bf the corner loop bench at ff ran into its 60-minute time-out in both modes, where it had taken 450 to 809 CPU s before. The loop deck's plain Newton solve took the HBT thermal nodes to NaN ("The temperature limiting function received NaN"), gmin stepping and source stepping then failed, and ngspice fell back to its transient operating point, which ran for tens of minutes before the transient began. The loop deck now starts the thermal nodes of the core and the clock buffer at zero and skips the plain solve (`.options noopiter`), as the power-down bench does. With the codes held only the nodeset was not enough, because dynamic gmin stepping still failed there. With both, the operating point at ff converges by dynamic gmin stepping within seconds, in the transistor run and in the held-code run.

## Operating point at tt in 3G on the pulled-down coarse bank

In the CI check on commit a50f8c3 the corner loop bench stopped at tt in 3G in its held-code run: gmin
stepping, source stepping and the transient operating point all failed, at the bias block's npn13G2, so
no row of that corner and mode was measured. The same deck run with the plain Newton solve first (no
`.options noopiter`) found the operating point by dynamic gmin stepping in 5.4 CPU s. The coarse bank's
pull-downs and code buffers had added about 40 nodes since the runs that chose the option. The loop deck
keeps skipping the plain solve, which the ff runs need, and a run whose operating point fails without it
runs once more with it (bluetank/loop.py, run_paused), keeping the first log as loop_stepping_only.log.
