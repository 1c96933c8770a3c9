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

## Time steps and the numerical floor

Trapezoidal integration lowers an oscillator's simulated frequency by about (ωh)²/12, which is 0.13% at
50 steps a cycle. A fit is therefore only as good as the match between its step pattern and that of the
run that uses it. ngspice lowers trtol from 7 to 1 as soon as a deck holds an XSPICE device. The loop
deck holds the bridges and d_cosim, so its oscillator ran on steps of 2.8 to 4.6 ps (3.4 ps on average)
while every block deck ran at the full 5 ps, and the loop ran 0.06% (2.5 MHz, about 4 fine units) faster
than its fit. The loop deck now sets `xtrtol=7`, which gives it the block decks' truncation control.

| deck at tt, 4G, codes 71/28 held | mean step | steps at 5 ps | CPU time |
|---|---|---|---|
| loop deck, trtol lowered to 1 by XSPICE | 3.42 ps | 0.1% | 26.5 s a reference cycle |
| loop deck with `xtrtol=7` | 4.95 ps | 98% | 19.7 s a reference cycle |
| oscillator deck of the dco bench | 5.00 ps | 100% | |

loop_tt now fits its codes in the loop deck itself with the codes held (the same reference, detector,
dividers, lanes and bridges, with pll_ctrl replaced by fixed code sources), so that the fit shares both
the steps and the loads of the run. The fit also measures the nearest whole fine code, because the fine
bank departs from the straight line between its ends by about −1.1 units in the middle of the bank
(schematic, tt, 4G).

The numerical floor is the oscillator's change of frequency from one reference cycle to the next in the
loop deck with the codes held. It was measured with `python3 -m bluetank.loop_tt --floor` at tt in 4G
(schematic, codes 71/28), over reference cycles from 10 ns to 46 ns. "Quiet" holds every code line
still. "Toggling" swaps two fine units on every reference edge, with the logic's 50 ps edges, so that
the lines and breakpoints move as the modulator's do while the count of units stays the same. A fine
unit moves the phase by 1 ps a reference cycle.

| case | mean step | cycle-to-cycle change, rms | largest change |
|---|---|---|---|
| quiet | 4.95 ps | 0.026 unit | 0.033 unit |
| toggling | 4.87 ps | 0.081 unit | 0.099 unit |

The toggling case includes the units' own switching, so it bounds the numerical part from above. The
floor lies two decades below the settling gear's proportional step (2 units) and a decade below the
narrowing gear's (0.25 unit), but it is as large as the tracking gear's proportional step (1/32 unit) and
far larger than its integral step. Any figure that a transistor run gives for the tracking gear (the
lock flag's cycle, a limit cycle in tracking) rests on this floor of up to 0.1 ps a reference cycle.
