# Lock flag in the whole-transistor run

The whole-transistor run at tt in 4G must show the logic's lock flag up and held for 32 cycles within
its cycle count, which CI's time sets. These are the recorded attempts, all on the schematic.

| attempt | start | result | run |
|---|---|---|---|
| 1 | acquisition gear, +50 ps, integrator 1.5 units short of the fit, trtol 7 | acquisition handed on at cycle 47 and the error stayed within ±7 ps, then the transient stopped at cycle 70 on a time step too small at the fine bank's coupling capacitor | loop_tt before the CI check on commit cdc1d24 |
| 2 | as attempt 1, trtol 1, 80 cycles allowed | the model gave no lock flag within 160 cycles for this start; the run was stopped by hand in the CI check | CI check on commit cdc1d24 |
| 3 | narrowing gear, fb aimed 2.9 ps early, integrator at the fit, xmu 0.45, trtol 7, 80 cycles allowed | the first edge came 0.5 ps late and the error stayed within 10 ps of −1.0 ps for all 111 cycles; narrowing handed on at cycle 95 where the model gave the flag at 47, and the run ended by count at cycle 111 before the first tracking window closed | CI check on commit 574b20d, 48.0 CPU minutes |

In attempt 3 the decisions in narrowing leaned early by a few a window, so the integrator moved more than
the hand-on allows (a sixty-fourth of a unit over 16 cycles) for about 80 cycles. The model's oscillator
is quiet, where the loop deck's oscillator moves by about 0.1 fine unit rms from cycle to cycle while the
code toggles (the numerical floor in doc/bring-up.md), which the model does not carry. A run allowed
112 cycles after the release would reach the end of the first tracking window, at about 60 CPU minutes
in all, against the 45 that CI's time allows. The row stays open.
