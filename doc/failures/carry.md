# Carry bench failures

## Slow switch turn-on in the coarse bank

On the coarse bank of commit 8e456fd each switch node charged through its rhigh bias resistor alone (10 to 118 kohm). A switch that turned on waited for its node to fall below threshold, while a switch that turned off acted at once, so a carry ran fast until the slow nodes caught up. The carry bench at tt in 4G (lock code 73, 14 fine units a recentre, hold of 24 output periods so that the transient fits) read −657.8 ps on the step from 64 to 63 with the frequency up to 11.5% high for about 11 ns, −45.9 ps on 63 to 64, and −31 to −41 ps across the carry at 71. With the sign-off hold of 8 periods the bench stops on that bank, because the frequency is still moving in the window after the step.

The bank of commit ef33c8c puts a pull-down on each switch node, gated by a fast-rising, slow-falling driver, and the same MSB step from rest reads −8.8 ps at tt in 4G (bench of commit 41d9c49).

## Steps close together

A first form of the bench ran both steps of a carry in one transient. There the step back across the MSB carry, 6.5 ns after the step up, read +25 ps at tt in 4G, against −9 ps for the same step from rest. The bank's gate low level (vmid) takes about 13 ns to recover from the gate charge of an MSB carry, so the second step met switches that were not yet fully off. A recentre never follows another within a few reference cycles, so the bench runs every step from its own operating point.

## Divider start at ss

Started from the operating point, the quadrature divider at ss hopped between its two states until about 4 ns and moved the output edges by up to 20 ps, inside the window before the step. The fit window's residual check stopped the bench on the carry at 103. The deck now starts the divider's latches in one state, and at ss its edges settle within 0.1 ps by 2 ns.
