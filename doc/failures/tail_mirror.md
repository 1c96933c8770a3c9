# Oscillator tail mirror failures

## Tail mirror gate settled over 100 ns after the start

In the loop deck with the codes held (tt, 4G, coarse 72, fine 30, schematic, 400 ns with KLU and trtol 7)
the core's bias line ib_dco fell by 0.8 mV and the base bias vbb rose by 0.4 mV over about 100 ns. Both
follow the tail mirror gate (ntail in dco_core). The gate climbs by 4 to 7 mV within 2 ns while the
oscillation builds up, from 0.632 V at the operating point, and then relaxes to 0.6314 V with a time
constant of 26 ns. It returns to 0.16 mV above ib_dco, so the running oscillator leaves no lasting
offset on the gate. The time constant is that of the gate's filter: xcnt (cap_cmim 20u by 20u) and the
gates of xtail (160u/1u) and xtail4 (80u/1u, through xpass4), charged from the diode through the enable
pass device xenp (2u/0.13u with about 0.57 V of gate drive). ntail4 and ib_dco settle with the same 26 ns,
vbb and the bases follow it with 30 to 45 ns, and the switch gate rail swlow settles by 0.8 mV with 15 ns
on its own.

| node | change after 8 ns | time constant |
|---|---|---|
| ntail | −4.2 mV | 26 ns |
| ntail4 | −5.3 mV | 26 ns |
| ib_dco | −0.8 mV | 27 ns |
| vbb | +0.7 mV | 31 ns |
| swlow | +0.8 mV | 14 ns |

Starting the deck from the settled levels (.ic on ntail, ntail4, ib_dco, vbb, swlow and swg) does not
help. The gate reached 0.6367 V within 2 ns from the settled start as well, and relaxed as before. A start
with the tank 2 mV instead of 50 mV off balance gave the same climb.

The fit read the oscillator over 4 to 12 ns, while the gate was still 3 to 4 mV high. At the nearest
whole fine code the oscillator read 0.011 unit (6 kHz) faster over 48 to 72 ns than over 4 to 12 ns.
This is far less than the 0.15 unit between the held-code fit and the loop's own target in the
whole-loop runs, and less than the deck's own wander of about ±10 kHz in 8 ns windows over 400 ns. The
slow gate does not explain the loop's own target.

The fit now reads the nearest code once the gate has settled, in a 72 ns held run from 48 ns on. The run
fails if the gate still moves by more than 1 mV across that reading. The chord runs keep the 4 to 12 ns
window, so the chord departure is read there as well.

The gate's filter could also be made faster in the block, for example with a wider xenp, which has not
been tried.
