# Attempts on transistor_sign

The row asks that over ten reference cycles on transistors alone the fine code moves to reduce a small phase error, once for a late start and once, after a step of the reference, for an early one.

## Attempt 1: a second step sized from the run

Before this attempt the corner loop bench stepped the reference by a fixed 40 ps at the sixth of the ten cycles. At tt in 4G the oscillator ran about 4 fine units from its preset, so the error drifted late by about 5 ps a cycle, the fixed step left the second half still late, and the row was missed.

The bench now makes one transistor run and pauses it twice. At the first feedback edge after the divider's release it reads the tank's period over six cycles and moves the reference so that the next feedback edge comes 20 ps late. At the fifth feedback edge of the window it reads the last two errors of the first half, extrapolates the next one, and moves the reference by that error plus 20 ps. The second half then starts 20 ps early whatever the oscillator's offset from its preset.

The run was `python3 -m bluetank.corner loop --corner tt --ndiv 32` on the schematic, at commit bd814bc. Its errors at the detector and fine codes (read half a cycle after each reference edge) were:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Error (ps) | +21.7 | +19.6 | +17.3 | +14.4 | +11.5 | -20.4 | -23.7 | -22.5 | -22.6 | -17.4 |
| Fine code | 38 | 38 | 39 | 38 | 39 | 39 | 34 | 35 | 34 | 35 |

The second step was +28.4 ps, from errors of +14.4 and +11.4 ps. The first half moved the fine code by +1, which is exactly the least motion that the judgement accepts, and the second by -4, so sign_ok reads 1 and count_ok reads 1 (32 tank cycles in each of the nine feedback periods). Note that the first half passes with no margin in code motion, although its error falls by 10 ps over the five cycles.

The same bench at the same commit met the row at ss in 3G and at ff in 4G:

| Corner and mode | Start (ps) | Code motion | Second step (ps) | Stepped start (ps) | Code motion | sign_ok | count_ok |
|---|---|---|---|---|---|---|---|
| tt, 4G | +21.7 | +1 | +28.4 | -20.4 | -4 | 1 | 1 |
| ss, 3G | +14.1 | +5 | +16.6 | -19.3 | -4 | 1 | 1 |
| ff, 4G | +52.1 | +4 | +53.3 | -19.6 | -5 | 1 | 1 |

At ff in 4G the first aim came 32 ps late of its 20 ps. The likely cause is that the preset moves the coarse code from 64 to 36 at the release, so the tank's period read over the six cycles before the first feedback edge had not yet settled; this was not checked. The sized second step still brought the second half to 20 ps early. If the first aim must be closer, aim at the second feedback edge after the release, which costs one reference cycle of the run.
