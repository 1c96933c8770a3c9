# Loop bring-up

The loop was first closed on behavioural stand-ins in ngspice, with pll_ctrl running in Icarus through
d_cosim, and the stand-ins were then replaced by transistor blocks. The stand-ins are in
models/behavioural/dco_models.sp: dco_div_beh is the oscillator and both dividers as one phase integrator
that gives fb directly, and dco_beh is the oscillator alone with tank-level outputs. The behavioural
detector is an XSPICE flip-flop on the bridged edges. Every run below is at tt in 4G (ndiv 32), started
in settling gear with 16-cycle windows. Unless the line says otherwise, the reference carries 0.45 ps rms
of seeded white edge jitter (see the datasheet's section on the whole-loop run).

| step | what was swapped to transistors | locked | what broke and how it was mended |
|---|---|---|---|
| 1 | nothing (all behavioural), no reference jitter | no, in 200 cycles | The fine lines reached the oscillator in the wrong order. d_cosim orders the 32-bit words of a port wider than 32 bits low word first, so fine[63:0] came out as bits 31 to 0 and then 63 to 32. The bench top now splits the code into two 32-bit ports. |
| 2 | nothing, no reference jitter | yes, at cycle 296 (2 of 4 starts locked within 300 cycles) | Without noise the tracking gear walks slowly and deterministically, and the sign sum rarely falls within a quarter of the window. This is an artefact of silent devices, so the reference jitter was added. |
| 3 | nothing, with reference jitter | 5 of 6 starts, at cycles 136 to 248; one start had not locked after 300 cycles | The run now ends on the lock flag plus 32 held cycles, under a cap on the count of cycles, because the lock cycle varies too much to size the run in advance. |
