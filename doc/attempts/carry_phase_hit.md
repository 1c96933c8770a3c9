# Carry phase hit attempts

The row holds the recentre's phase hit at the outputs to 20 ps at every corner and in both modes. The carry bench (`python3 -m bluetank.carry --corner ss --ndiv 32`) takes the lock code from the loop's oscillator fit and steps the oscillator across each carry within two codes of it and across the MSB carry (63 to 64), each way. Every step starts from its own operating point, and the fine code moves on the same edge by the whole number of units nearest the fit's mean coarse step. The hit is the largest shift of an I output edge from an instant frequency step at the code edge. Every figure below is from the schematic, and CPU seconds were measured on 2.45 GHz cores shared with two to six other simulations.

## Cause

A recentre moves several coarse bits at once. Any bit that switches slower than the others leaves the tank with the wrong capacitance until it catches up, and the phase that the tank gains or loses meanwhile stays. The MSB carry moves every bit, so it sets the row at every corner.

## Attempt 1: coarse bank on rhigh bias alone

Coarse bank of commit 8e456fd, bench of commit 41d9c49, tt in 4G, lock code 73, 14 fine units a recentre, with a hold of 24 output periods (`--hold 24`) so that the slow transient ends inside the run.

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

Coarse bank of commit ef33c8c, which discharges a switch node within about 1 ns through a pull-down gated by a fast-rising, slow-falling driver. Bench of commit 41d9c49 with the sign-off hold of 8 output periods and the fit of that commit (four oscillator runs).

| corner, mode | lock code | units | worst step | hit | MSB up, down | near-lock worst | CPU s (fit) |
|---|---|---|---|---|---|---|---|
| tt 4G | 74 | 15 | 63 to 64 | 10.9 ps | +10.9, −8.8 ps | 1.3 ps | 160 (39) |
| tt 3G | 74 | 15 | 63 to 64 | 14.9 ps | +14.9, −6.6 ps | 1.0 ps | 130 (29) |
| ss 4G | 105 | 20 | 64 to 63 | 24.3 ps | −8.9, −24.3 ps | 3.9 ps | 154 (40) |
| ss 3G | 102 | 18 | 64 to 63 | 25.0 ps | +9.5, −25.0 ps | 3.4 ps | 126 (26) |
| ff 4G | 38 | 13 | 63 to 64 | 12.2 ps | +12.2, −2.3 ps | 0.8 ps | 166 (44) |
| ff 3G | 40 | 13 | 63 to 64 | 11.2 ps | +11.2, +5.7 ps | 1.3 ps | 164 (35) |

The row is met at tt and ff and missed at ss in both modes, on the step from 64 to 63. There the frequency runs up to 5.2% high for about 0.8 ns, the edges fall 24 ps early by 1 ns, and about 10 ps of it comes back over the next 1 to 2 ns. The frequency runs high, so the six bits that turn off at that step still act sooner than the MSB turns on. The fine move does not explain it: the MSB steps at ss in 4G rerun with 8 units in place of 20 read −8.5 and −24.6 ps.

## Attempt 3: MSB code buffer and pull-down driver resized

Coarse bank of commit 6d5d8d5, which doubles the MSB code buffer's pull-up (721d768) and resizes the MSB's pull-down gate driver and code buffer. Bench of commit 78b670e with the sign-off hold and the fit of that commit (each bit alone and two runs at the lock code, nine or ten oscillator runs).

| corner, mode | lock code | units | worst step | hit | MSB up, down | near-lock worst | CPU s (fit) |
|---|---|---|---|---|---|---|---|
| tt 4G | 74 | 16 | 64 to 63 | 9.9 ps | +3.5, −9.9 ps | 1.3 ps | 179 (74) |
| tt 3G | 73 | 15 | 63 to 64 | 9.0 ps | +9.0, −6.9 ps | 1.4 ps | 166 (61) |
| ss 4G | 106 | 20 | 64 to 63 | 23.2 ps | −13.2, −23.2 ps | 2.9 ps | 198 (98) |
| ss 3G | 102 | 18 | 64 to 63 | 25.6 ps | −13.4, −25.6 ps | 3.4 ps | 174 (63) |
| ff 4G | 38 | 13 | 63 to 64 | 8.8 ps | +8.8, +2.2 ps | 0.8 ps | 235 (90) |
| ff 3G | 40 | 13 | 63 to 64 | 6.1 ps | +6.1, +5.0 ps | 1.3 ps | 219 (72) |

The worst step at tt and ff came down by 1 to 6 ps, and ss still misses on the step from 64 to 63 in both modes, with the same shape as in attempt 2: up to 5.1% fast, 23 ps early at 1.06 ns, and back to −14 ps by 2.2 ns in 4G. The six runs took 1171 CPU seconds, 458 of them in the fit.

## Attempt 4: every pull-down gate driver falls over about 1 ns

Coarse bank of commit d4a8406, bench of commit 78b670e, run at ss only, where attempt 3 missed.

| corner, mode | lock code | units | worst step | hit | MSB up, down | near-lock worst | CPU s (fit) |
|---|---|---|---|---|---|---|---|
| ss 4G | 106 | 20 | 64 to 63 | 23.5 ps | −13.3, −23.5 ps | 2.9 ps | 217 (95) |
| ss 3G | 102 | 18 | 64 to 63 | 25.9 ps | −13.6, −25.9 ps | 3.4 ps | 193 (72) |

The node voltages of the step from 64 to 63 at ss in 4G show the order of events. The nodes of bits 0 to 5 start to rise within 0.2 ns of the code edge, when their gates have fallen and the switches are off. The MSB's node falls to half its swing only at about 0.45 ns and reaches vss at 0.8 ns. Its code line is also the slower one (0.50 V averaged over the first 0.25 ns, where bit 0's line is at 0.96 V), and its nodes carry the most charge. For about 0.5 ns the tank sees neither the small bits nor the MSB, and runs up to 5.1% fast. The hit would shrink if the MSB turned on no later than the small bits turn off at that carry (make before break), either in the bank's drivers or by the logic stepping the MSB first.

## Attempt 5: a switch turning off waits for the ones turning on

Coarse bank of commit 9c84068. The gate drivers' NMOS, which pulls a gate down to vmid when its bit turns off, is 0.3 um on bit 0 and half the PMOS on bits 1 to 5 (0.5 to 4 um), where it was as wide as the PMOS. On the MSB it is 12 um against the PMOS's 16 um. A gate that turns on rises as fast as before, and a switch that turns off lets go only after the bits turning on at the same carry have discharged their nodes.

The sizes came from the two MSB steps alone, run through the carry bench's deck with the units of attempt 4 (15 CPU s a step). Each cell gives 63 to 64, then 64 to 63.

| Bank | ss 4G (ps) | ss 3G (ps) | ff 3G (ps) |
|---|---|---|---|
| commit d4a8406 | −13.3, −23.5 | −13.6, −25.9 (attempt 4) | not run |
| NMOS halved on bits 1 to 5, with the code buffers' first-stage NMOS halved as well | −12.3, −9.0 | −12.0, −11.0 | +6.8, +10.0 |
| NMOS halved on bits 1 to 5, buffers as before | −12.7, −9.7 | not run | +6.6, +9.0 |
| the same with 8 um on the MSB | −5.0, not run | not run | +13.4, not run |
| the same with 12 um on the MSB (kept) | −10.9, −8.7 | not run | +9.0, not run |

Halving the buffers' first stage changed little, so that change was left out. A weaker MSB NMOS trades the step from 63 to 64 at ss against the same step at ff, and 12 um puts the two near the same size.

The carry bench on the kept bank, commit 9c84068, with the sign-off hold and the fit of each run:

| corner, mode | lock code | units | worst step | hit | MSB up, down | near-lock worst | CPU s (fit) |
|---|---|---|---|---|---|---|---|
| tt 4G | 74 | 16 | 63 to 64 | 6.3 ps | +6.3, +4.2 ps | 1.0 ps | 153 (60) |
| tt 3G | 73 | 15 | 63 to 64 | 10.0 ps | +10.0, +3.6 ps | 0.6 ps | 154 (51) |
| ss 4G | 106 | 20 | 63 to 64 | 10.9 ps | −10.9, −8.7 ps | 2.2 ps | 160 (72) |
| ss 3G | 102 | 18 | 64 to 63 | 11.9 ps | −8.4, −11.9 ps | 1.6 ps | 140 (50) |
| ff 4G | 38 | 13 | 63 to 64 | 11.6 ps | +11.6, +7.9 ps | 0.8 ps | 219 (83) |
| ff 3G | 40 | 13 | 64 to 63 | 9.9 ps | +9.0, +9.9 ps | 1.1 ps | 175 (58) |

The row is met at every corner and in both modes, and the ss misses of attempt 4 (23.5 and 25.9 ps) are down to 10.9 and 11.9 ps. Against the bank figures of commit d4a8406 in the oscillator failure notes, the hit rose at tt in 3G (9.0 to 10.0 ps) and at ff (8.7 to 11.6 ps in 4G, 6.0 to 9.9 ps in 3G), where the bits now let go slightly after the ones turning on have closed, so the tank runs slow for a moment instead of fast. The six runs took 1001 CPU seconds, 374 of them in the fit. In the step from 64 to 63 at ss in 4G the gates of bits 2 to 5 cross 0.72 V 0.84 to 1.08 ns after the code edge, against 0.29 to 0.43 ns before. The nodes of bits 3 to 5 are lifted through half their swing at 0.40 to 0.44 ns, close to the 0.45 ns at which the MSB's node has fallen to half, and the peak frequency error falls from +5.1% to +2.2%.

On the same commit the oscillator bench reads band_above 4.85% and a fine span of 2.90 steps at ss in 4G (4.89% and 2.90 on d4a8406), and an oxide figure of 1.552 V at ff in 3G (1.554 V). That figure now includes the node pull-downs. The power-down bench reads 3.94 uA from vdd at tt and 27.49 uA at ff_hot, the same as on d4a8406.

## What the bench leaves out

The tail check read at most 0.9 ps in every run above, but it misses a slow creep after the fast part of an MSB step. With a hold of 24 periods on the bank of attempt 2 the worst step read 12.96 ps at tt in 4G against 10.94 ps with the sign-off hold, and 23.88 ps at ss in 4G against 24.31 ps (189 and 190 CPU seconds). At the MSB steps of attempt 3 at tt in 4G the frequencies read either side of the two steps differ by up to 1 MHz at the outputs (about five fine units) from what the codes give, while at the carries near the lock code they agree within 0.1 MHz. The frequency after an MSB step is therefore still moving when the window after it is read, and the sign-off hold can read such a hit about 2 ps low. Part of the creep may come from the start, because the fine bank's coupling nodes are still settling from the operating point (12 mV over 8 ns at ss). The two were not separated.
