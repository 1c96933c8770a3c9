# Loop bring-up

The loop was first closed on behavioural stand-ins in ngspice, with pll_ctrl running in Icarus through
d_cosim, and the stand-ins were then replaced by transistor blocks one at a time. The stand-ins are in
models/behavioural/dco_models.sp: dco_div_beh is the oscillator and both dividers as one phase integrator
that gives fb directly, and dco_beh is the oscillator alone with tank-level outputs. The behavioural
detector is an XSPICE flip-flop on the bridged edges. Every run below is at tt in 4G (ndiv 32), started
in settling gear with 16-cycle windows. Unless the line says otherwise, the reference carries 0.45 ps rms
of seeded white edge jitter (see the datasheet's section on the whole loop). "Phase lock" is the
judgement of the whole-loop bench: the detector-input error pulled in from its start and stayed within
10 ps of its final mean for 32 cycles or more, with one feedback edge in every reference cycle.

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
