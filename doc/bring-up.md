# Loop bring-up

The loop was first closed on behavioural stand-ins in ngspice, with pll_ctrl running in Icarus through
d_cosim, and the stand-ins were then replaced by transistor blocks one at a time. The stand-ins are in
models/behavioural/dco_models.sp: dco_div_beh is the oscillator and both dividers as one phase integrator
that gives fb directly, and dco_beh is the oscillator alone with tank-level outputs. The behavioural
detector is an XSPICE flip-flop on the bridged edges. Every run below is at tt in 4G (ndiv 32), started
in settling gear with 16-cycle windows. Unless the line says otherwise, the reference carries 0.45 ps rms
of seeded white edge jitter (see the datasheet's section on the whole loop). "Phase lock" in steps 1 to 9
was the first judgement of the whole-loop bench: the detector-input error pulled in from its start and
stayed within 10 ps of its final mean for 32 cycles or more, with one feedback edge in every reference
cycle. From step 10 on, a run counts as locked only when, in addition, the logic's own lock flag has
risen and stayed up for at least the last 32 cycles of the run.

| step | on transistors | result | what broke and how it was mended |
|---|---|---|---|
| 1 | nothing, no reference jitter | no response to the fine code | d_cosim orders the 32-bit words of a port wider than 32 bits low word first, so fine[63:0] reached the oscillator as bits 31 to 0 and then 63 to 32. The bench top now splits the code into two 32-bit ports. |
| 2 | nothing, no reference jitter | lock flag at cycle 296 in 2 of 4 starts, not within 300 cycles in the others | Without noise the tracking gear walks slowly and deterministically, and the sign-sum rule rarely accepts a window. The reference jitter was added. |
| 3 | nothing, with reference jitter | lock flag at cycles 136 to 248 in 5 of 6 starts; one start not within 300 cycles | The lock flag is slow even with jitter (design review R12). The whole-loop bench judges phase lock and prints the flag's cycle. |
| 4 | bbpd and bias | phase lock from +59 ps at cycle 21, mean error −4.6 ps over the last 16 cycles | The first detector's decision depended on its previous output over about 20 ps, so the loop sat near −22 ps in a limit cycle of period 9 to 10. Faster input buffers, wider latch pairs and a smaller slave data pair brought the history to about 3 ps (doc/failures/bbpd.md). |
| 5 | bbpd, bias, dco_buf, qdiv, tspc_div | phase lock from +7 ps (the shift aimed at −50 ps), settled from the 8th cycle, mean error +3.7 ps, 14.1 mW in these blocks | The divider first stayed at its balance point in a symmetric netlist, and it now starts from an unbalanced master latch. fb first rose on the first clock edge after the release, and it now rises one feedback period later. The start missed its aim by 57 ps because the oscillator ran at the reset codes (3G, coarse 0) until the register writes, so the reset values now follow the default mode (4G, coarse 64, fine 32). |
| 6 | everything (the whole-loop bench loop_tt) | no feedback edge after the release | When the band switched to 4G at coarse 0 the tank's swing fell, the divider lost its clock and settled at its balance point for good. dco_buf is now a limiting pair sized for the tank's real swing (0.17 to 0.44 V a side), and the reset values avoid the band change at a warm start. |
| 7 | everything | no pull-in: the error ran from +54 ps to +138 ps and on through zero to −120 ps | A coarse step left a 3 MHz tail of 80 ns in the oscillator, because both banks biased their nodes through about 110 kohm. The banks now settle within about 15 ns (doc/failures/dco.md). |
| 8 | everything, with a uniform 6 kohm coarse bias | pulled in from +51 ps by cycle 17, overshot to −26 ps and settled near +4 ps by cycle 68, which a run of 48 settling cycles did not reach | The settling gear's integrator overshoots a 50 ps start, so the run now settles for 80 cycles before its 32 held cycles. The uniform 6 kohm also cost the upper coarse bits their weight, so the coarse bias is now graded by bit. |
| 9 | everything, final | phase lock from +50 ps, settled from cycle 68 after the release and held 44 cycles, mean error +3.49 ps, 20.2 mW | |
| 10 | everything, with the new detector and logic, trtol held at 7, fit in the loop deck, started in acquisition gear 1.5 units short of the fit | pulled in from +53 ps; the acquisition gear's limit cycle of about ±30 ps handed on to settling at cycle 47, and the error then stayed within ±7 ps (mean +0.1 ps over the last 16 cycles, 23.2 mW); the transient stopped at cycle 70 (622 ns) with "timestep too small" at the fine bank's coupling capacitor, before the lock flag rose, so the run is not locked | not mended (doc/failures/loop.md) |

## Time steps and the numerical floor

Trapezoidal integration lowers an oscillator's simulated frequency by about (ωh)²/12, which is 0.13% at
50 steps a cycle. A fit is therefore only as good as the match between its step pattern and that of the
run that uses it. ngspice lowers trtol from 7 to 1 as soon as a deck holds an XSPICE device. The loop
deck holds the bridges and d_cosim, so its oscillator ran on steps of 2.8 to 4.6 ps (3.4 ps on average)
while the block decks ran at the full 5 ps, and the loop ran 0.06% (2.5 MHz, about 4 fine units) faster
than its fit.

loop_tt now fits its codes in the loop deck itself with the codes held (the same reference, detector,
dividers, lanes and bridges, with pll_ctrl replaced by fixed code sources), so that the fit shares both
the step control and the loads of the run. The fit also measures the nearest whole fine code, because the
fine bank departs from the straight line between its ends by about a unit in the middle of the bank
(−1.13 and +1.37 units in two fits at tt in 4G on two versions of the bank, schematic).

| deck at tt, 4G, codes held | mean step | steps at 5 ps | CPU time |
|---|---|---|---|
| loop deck, trtol 1 (the default under XSPICE) | 3.42 ps | 0.1% | 26.5 s a reference cycle |
| loop deck, `xtrtol=7` | 4.95 ps | 98% | 19.7 s a reference cycle |
| oscillator deck of the dco bench | 5.00 ps | 100% | |

With `xtrtol=7` the steps are uniform, but the 3G warm start and the long 4G run of loop_tt stopped on
unconverged steps (doc/failures/loop.md). The loop decks therefore keep trtol at 1, and
`python3 -m bluetank.loop_tt --truncation 7` selects the uniform steps.

The numerical floor is the oscillator's change of frequency from one reference cycle to the next in the
loop deck with the codes held. It was measured with `python3 -m bluetank.loop_tt --floor` at tt in 4G
(schematic, coarse 71, fine 28), over the reference cycles from 10 ns to 46 ns. "Quiet" holds every code
line still. "Toggling" swaps two fine units on every reference edge, with the logic's 50 ps edges, so that
the lines and breakpoints move as the modulator's do while the count of units stays the same. A fine unit
moves the phase by 1 ps a reference cycle.

| trtol | case | mean step | cycle-to-cycle change, rms | largest change |
|---|---|---|---|---|
| 7 | quiet | 4.95 ps | 0.026 unit | 0.033 unit |
| 7 | toggling | 4.87 ps | 0.081 unit | 0.099 unit |
| 1 | quiet | 2.62 ps | 0.006 unit | 0.007 unit |
| 1 | toggling | 2.58 ps | 0.100 unit | 0.107 unit |

The two settings were measured on two versions of the fine bank (coarse 71, fine 28 at trtol 7 and fine
33 at trtol 1). At trtol 1 the held deck's frequency lay within 0.01 unit (quiet) and 0.03 unit
(toggling) of its own fit. With trtol 1 the toggling case alternates by about 0.1 unit from cycle to
cycle, because the steps follow the events.

The toggling case includes the units' own switching, so it bounds the numerical part from above. The
floor lies two decades below the settling gear's proportional step (2 units) and a decade below the
narrowing gear's (0.25 unit), but it is as large as the tracking gear's proportional step (1/32 unit) and
far larger than its integral step. Any figure that a transistor run gives for the tracking gear (the
lock flag's cycle, a limit cycle in tracking) rests on this floor.

One fine unit dithered on and off on alternate reference cycles (mean code 30.5) ran the oscillator 17.5
kHz (0.03 unit) faster than the mean of the two held codes, 30 and 31, over six cycles of the loop deck at
trtol 7 (tt in 4G, coarse 72, schematic; held 30 at −278.9 kHz and held 31 at +306.4 kHz from 4 GHz, dithered
+31.2 kHz; a wrapper of the held-code deck outside the repository, with the same deck text but for the one
line's pulse source). So the modulator's dither moves the loop's target code by about 0.03 unit.

The impulse-sensitivity run of the model bench keeps 200 steps a cycle: at tt in 4G (coarse 71, fine 35) its
flicker term was 2.3e-20 s² at 200 steps and 1.5e-13 s² at 100, while the white term moved by 3%. The
flicker term is the square of the sensitivity's cycle mean, which is near zero for the symmetric tank, so at
100 steps the numerical error sets it (`python3 -m bluetank.noise` with the step count changed outside the
repository).

The kick run now holds 16 kicks 3 cycles apart, one for each bias point, and stops after 61.25 cycles
instead of 93. Its noise terms were compared with a run of the former code (20 kicks 4 cycles apart,
delay from a line through the crossings before each kick), both as the model bench at tt in 4G on the
schematic, coarse 71, fine 35:

| figure | former code | 16 kicks | tolerance |
|---|---|---|---|
| white term | 3.942e-19 s²/s | 3.738e-19 s²/s (−5.2%) | 10% |
| flicker term | 2.3e-20 s² | 7.2e-15 s² | square roots within 1.26e-7 s of each other |
| phase noise at 0.1, 1 and 10 MHz | −95.0, −115.0, −135.0 dBc/Hz | −93.8, −115.1, −135.2 dBc/Hz | 0.5 dB at 1 and 10 MHz |
| rj_ps | 0.3679 | 0.3677 | 2% |
| rj_reference_floor_ps | 0.3869 | 0.3870 | 2% |
| kick run CPU | about 131 s | 78.7 s | |

The flicker term is resolved only to the error of its cancelling mean. On the former run's own waveform
the two ways of taking the delay give terms whose square roots differ by 1.26e-7 s (1.6e-14 s²), and
nearly all of it comes from the first kick, which the former line read through the settling drift. The
tolerance on the flicker term is that resolution. Both terms lie below it, and at tt in 4G the random
jitter moves by 0.5% between 2.3e-20 and 1.6e-14 s² (10^6 tracking cycles on the same parameter file).

## Loop at the corners

The corner loop bench (`python3 -m bluetank.loop_bench --corner C --ndiv N`, the sign-off bench loop)
covers the corners where a whole-transistor lock would take too long. It makes its own runs, one after
another:

1. Fit. The oscillator bench's runs (dco_core with its banks, dco_buf and qdiv on the bias block) give
   the coarse code, the fine gain and the fine code for the target, and one more run measures the
   nearest whole fine code.
2. Settling run. The transistor detector (blocks/bbpd.sp) and the bias block close the loop with
   pll_ctrl in d_cosim around dco_div_beh (models/behavioural/dco_models.sp), fitted at the corner and
   mode. It starts in settling gear from the fitted codes with 16-cycle windows and a phase error near
   +50 ps, and ends 32 cycles after the lock flag rises. settled is 1 when the flag rose within 375
   cycles (3 µs) of the release and stayed up, and the phase settled as in loop_tt.
3. Ten cycles on transistors. The loop_tt deck runs from the fitted codes in settling gear. A
   calibration run finds the start phase, and the reference is then stepped at the first cycle so the
   error starts at +20 ps, and by a further 40 ps at the fifth cycle so it continues at −20 ps.
   count_ok is 1 when every reference edge pairs with one feedback edge and every feedback period holds
   exactly ndiv tank cycles. sign_ok is 1 when the logic's fine code moves up by at least one unit over
   the first five cycles and down over the last five.
4. Model. The loop model runs from the settling run's start with the fitted oscillator, the detector
   bench's offset and history, no device noise and the run's own reference edges. model_error_pct is the
   larger relative error of the time to the first zero crossing and of the mean slew before it.

The runs below were made with the loop decks' trtol held at 7 (schematic, 0.45 ps rms of reference
jitter, 16-cycle windows). The bench stopped in its ten transistor cycles at tt in 3G and at ss in 4G, so
those cells have a settling figure only, taken from the log.

| corner, mode | settled (lock flag cycle) | count_ok | sign_ok (code motion) | model error | CPU |
|---|---|---|---|---|---|
| tt, 4G | 1 (224) | 1 | 1 (+4 from +25 ps, −4 from −19 ps) | 7.2% | 20.9 min |
| ff, 4G | 1 (208) | 1 | 1 (+5 from +7 ps, −4 from −39 ps) | 5.9% | 19.1 min |
| tt, 3G | 1 (176) | not measured, the transient stopped after the band switch | not measured | not measured | |
| ss, 4G | 1 (176) | not measured, the divider gave too few clock edges to calibrate | not measured | not measured | |
| ss, 3G | 1 (176) | not run, stopped during its calibration | not run | not run | |
| ff, 3G | not run | | | | |

Every feedback period of the ten transistor cycles held exactly 32 tank cycles, and every reference edge
paired with one feedback edge. The settling run's lock cycle comes from a behavioural oscillator, so it is
not a transistor figure.
