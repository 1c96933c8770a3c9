# Carry phase hit attempts

The row holds the recentre's phase hit at the outputs to 20 ps at every corner and in both modes. The carry bench (`python3 -m bluetank.carry --corner ss --ndiv 32`) takes the lock code from the loop's oscillator fit and steps the oscillator across each carry within two codes of it and across the MSB carry (63 to 64), each way. Every step starts from its own operating point, and the fine code moves on the same edge by the whole number of units nearest the fit's mean coarse step. The hit is the largest shift of an I output edge from an instant frequency step at the code edge. Every figure below is from the schematic.

## Cause

A recentre moves several coarse bits at once. Any bit that switches slower than the others leaves the tank with the wrong capacitance until it catches up, and the phase that the tank gains or loses meanwhile stays. The MSB carry moves every bit, so it sets the row at every corner.

## Attempt 1: coarse bank on rhigh bias alone

Coarse bank of commit 8e456fd, bench of commit 41d9c49, tt in 4G, lock code 73, 14 fine units a recentre, with a hold of 24 output periods so that the slow transient ends inside the run.

| step | hit | settled |
|---|---|---|
| 63 to 64 | −45.9 ps | 9.9 ns |
| 64 to 63 | −657.8 ps | 11.3 ns |
| 71 to 72 | −31.2 ps | 4.0 ns |
| 72 to 71 | −40.7 ps | 3.9 ns |
| 73 to 74 | −2.6 ps | 1.2 ns |
| 74 to 73 | −9.9 ps | 3.0 ns |

The step from 64 to 63 ran up to 11.5% fast and still failed the tail check (7.7 ps) after 12 ns. With the sign-off hold of 8 periods the bench stops on this bank at its first step, because an edge in the window after the step leaves the fitted line by 14.9 ps. The run took 178 CPU seconds with a hold of 24 periods.

## Attempt 2: pull-downs on the switch nodes

Coarse bank of commit ef33c8c, which discharges a switch node within about 1 ns through a pull-down gated by a fast-rising, slow-falling driver. Bench of commit 41d9c49 with the sign-off hold of 8 output periods, one corner and mode at a time. CPU seconds were measured on 2.45 GHz cores shared with five to six other simulations.

| corner, mode | lock code | units | worst step | hit | MSB up, down | near-lock worst | CPU s (fit) |
|---|---|---|---|---|---|---|---|
| tt 4G | 74 | 15 | 63 to 64 | 10.9 ps | +10.9, −8.8 ps | 1.3 ps | 160 (39) |
| tt 3G | 74 | 15 | 63 to 64 | 14.9 ps | +14.9, −6.6 ps | 1.0 ps | 130 (29) |
| ss 4G | 105 | 20 | 64 to 63 | 24.3 ps | −8.9, −24.3 ps | 3.9 ps | 154 (40) |
| ss 3G | 102 | 18 | 64 to 63 | 25.0 ps | +9.5, −25.0 ps | 3.4 ps | 126 (26) |
| ff 4G | 38 | 13 | 63 to 64 | 12.2 ps | +12.2, −2.3 ps | 0.8 ps | 166 (44) |
| ff 3G | 40 | 13 | 63 to 64 | 11.2 ps | +11.2, +5.7 ps | 1.3 ps | 164 (35) |

The six runs took 900 CPU seconds in all, 213 of them in the oscillator fit. A step takes 16 to 21 CPU seconds.

The row is met at tt and ff and missed at ss in both modes, on the step from 64 to 63. There the frequency runs up to 5.2% high for about 0.8 ns, the edges fall 24 ps early by 1 ns, and about 10 ps of it comes back over the next 1 to 2 ns. The frequency runs high, so the six bits that turn off at that step still act sooner than the MSB turns on.

The tail check read at most 0.9 ps at every corner and mode, but it misses a slow creep that follows the fast part. With a hold of 24 output periods (`--hold 24`, same commits) the worst step reads 12.96 ps at tt in 4G against 10.94 ps with the sign-off hold, and 23.88 ps at ss in 4G against 24.31 ps. At tt the step from 64 to 63 creeps from −3.8 ps at 4 ns to −0.2 ps at 12 ns. The 8-period hold can therefore read a hit about 2 ps low. tt in 3G (14.9 ps) was not rerun with the long hold. The two runs took 189 and 190 CPU seconds.
