# Corner loop bench

The corner loop bench judges the loop at one corner and mode in three parts. An oscillator fit of four runs of the oscillator bench picks the coarse code and the fine gain, and one run of the loop deck with the codes held at the nearest fine code places the preset. The loop deck damps its trapezoidal integration (xmu 0.45), which lowers the simulated frequency by about 0.08%, so the oscillator bench's chord lies up to 7 fine units from the loop deck at the same codes (doc/failures/loop.md) and would leave the transistor run drifting by several picoseconds a cycle. The detector and the logic then run on transistors and the oscillator and dividers on behavioural models fitted at the corner, from a start about 40 ps late in settling gear, until the lock flag has held for 16 cycles (settling). The model runs from the same start on the same reference edges and is compared on the phase step (model agreement). Last, the whole loop runs on transistors for ten reference cycles from the fitted codes, and the bench checks that the oscillator made ndiv cycles in every reference cycle (transistor count) and that the fine code moved against the error in both halves of the window (transistor sign). Both gear windows are read from the register defaults in rtl/regs.sv (32-cycle dwell, 16-cycle lock window).

You run one corner and mode with `python3 -m bluetank.corner loop --corner tt --ndiv 24`, or every one with `make loop-corners`, which fails at the end if any corner and mode failed. The bench prints every figure it found and the CPU time of each part (fit_cpu_s, settling_cpu_s, detector_cpu_s, transistor_cpu_s) and their sum (bench_cpu_s) even when a later part fails, ends with cpu_s, and exits non-zero on a failure. The bench is in the sign-off at tt, ss and ff in both modes.

## Transistor run

The transistor run is one ngspice run that pauses itself. Six short warm-start reference cycles of 2 ns carry the bench top's register writes, and the sequencer releases the divider at reference edge 7 in both modes. The operating point sees every logic output at its reset level, because the lines that reset to one reach the bridges through an OR gate with a 0.5 ns reset pulse, and the tank starts 20 mV a side off balance.

The run stops at the divider's release and again at the first feedback edge after it. There the control block measures the tank's period over six cycles, predicts the next feedback edge, and alters the reference source so that this edge comes 20 ps off its reference edge, on the side opposite to its natural error within half a reference period. The cycles before the window therefore leaned the other way, and the window's first half holds the proportional step that its start asks for. At the fifth feedback edge of the window the run stops once more and moves the reference by twice the error there less the error a cycle before, plus the offset, so that the second half starts 20 ps off on the other side whatever the oscillator's drift from its fitted preset. The first design stepped by a fixed 40 ps, which left the error late at tt in 4G where the oscillator ran about 4 fine units slow (doc/attempts/transistor_sign.md).

## Results

Every figure is schematic, from the corner loop bench of the sign-off run of the CI check on commit
5ead45f, where up to eight simulations shared the machine's eight 2.45 GHz cores. In the check before it,
on commit a50f8c3, the bench stopped at tt in 3G on a held-code run whose operating point failed without
the plain Newton solve (doc/failures/loop.md); such a deck now runs again with the plain solve.

| Corner | Mode | Deck offset | Settling lock cycle | Settling mean error | Model agreement | Transistor start | Second-half step | Count | Sign | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4G | −6.45 units | 95 | −3.47 ps | 6.84% | −18.9 ps | +20.6 ps | 1 | 1 | 509 |
| tt | 3G | −3.19 units | 135 | −3.57 ps | 6.61% | −19.0 ps | +20.5 ps | 1 | 1 | 456 |
| ss | 4G | −9.56 units | 98 | +0.50 ps | 7.12% | −19.1 ps | +20.4 ps | 1 | 1 | 481 |
| ss | 3G | −7.28 units | 112 | +1.38 ps | 6.05% | +18.0 ps | −19.3 ps | 1 | 1 | 449 |
| ff | 4G | −2.48 units | 93 | −6.02 ps | 5.26% | +21.5 ps | −18.4 ps | 1 | 1 | 566 |
| ff | 3G | +0.69 units | 118 | −6.16 ps | 5.93% | −19.6 ps | +20.7 ps | 1 | 1 | 490 |

Since the divider is drawn, the bench simulates its merged extraction (datasheet, section Layout). The
corner loop bench of the sign-off run of the CI check on commit 87861ac, the other blocks schematic and the
divider extracted, with up to eight simulations on the same eight cores:

| Corner | Mode | Deck offset | Settling lock cycle | Settling mean error | Model agreement | Transistor start | Second-half step | Count | Sign | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4G | −6.45 units | 118 | −3.53 ps | 4.65% | −18.5 ps | +20.6 ps | 1 | 1 | 557 |
| tt | 3G | −3.46 units | 126 | −3.60 ps | 5.88% | −19.0 ps | +21.2 ps | 1 | 1 | 465 |
| ss | 4G | −9.56 units | 98 | +1.67 ps | 7.23% | −19.3 ps | +20.4 ps | 1 | 1 | 560 |
| ss | 3G | −7.29 units | 106 | +0.99 ps | 6.04% | −26.9 ps | +20.2 ps | 1 | 1 | 515 |
| ff | 4G | −2.91 units | 118 | −6.32 ps | 4.31% | +20.7 ps | −18.6 ps | 1 | 1 | 651 |
| ff | 3G | +0.37 units | 117 | −6.04 ps | 5.03% | −19.7 ps | +19.9 ps | 1 | 1 | 533 |

With the divider's pairs interdigitated, the corner loop bench of the sign-off run of the CI check on commit
8c78762, under the same conditions, with the flow of the logic running beside it on four threads:

| Corner | Mode | Deck offset | Settling lock cycle | Settling mean error | Model agreement | Transistor start | Second-half step | Count | Sign | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4G | −6.45 units | 113 | −3.44 ps | 4.61% | −18.8 ps | +20.6 ps | 1 | 1 | 465 |
| tt | 3G | −3.46 units | 122 | −3.89 ps | 5.88% | −19.0 ps | +21.3 ps | 1 | 1 | 405 |
| ss | 4G | −9.56 units | 122 | +1.81 ps | 7.18% | −19.1 ps | +20.4 ps | 1 | 1 | 471 |
| ss | 3G | −7.29 units | 98 | +1.54 ps | 6.08% | −19.8 ps | +19.8 ps | 1 | 1 | 389 |
| ff | 4G | −2.91 units | 118 | −6.12 ps | 4.25% | +20.7 ps | −18.6 ps | 1 | 1 | 543 |
| ff | 3G | +0.34 units | 95 | −6.27 ps | 5.30% | −19.6 ps | +19.8 ps | 1 | 1 | 436 |

With the 20u hold pairs, the corner loop bench of the sign-off run of the CI check on commit 3abb056, under
the same conditions on a host that ran about twice as slow (one divider bench run took 67.8 CPU s after the
check against 29.6 CPU s earlier on the same day):

| Corner | Mode | Deck offset | Settling lock cycle | Settling mean error | Model agreement | Transistor start | Second-half step | Count | Sign | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4G | −6.45 units | 113 | −3.58 ps | 4.65% | −18.8 ps | +20.6 ps | 1 | 1 | 838 |
| tt | 3G | −3.46 units | 106 | −3.75 ps | 5.84% | −19.1 ps | +21.3 ps | 1 | 1 | 718 |
| ss | 4G | −9.56 units | 122 | +1.81 ps | 7.19% | −19.0 ps | +20.4 ps | 1 | 1 | 827 |
| ss | 3G | −7.29 units | 106 | +1.04 ps | 6.10% | −19.8 ps | +19.7 ps | 1 | 1 | 688 |
| ff | 4G | −2.91 units | 113 | −6.23 ps | 4.30% | +20.7 ps | −18.6 ps | 1 | 1 | 974 |
| ff | 3G | +0.40 units | 131 | −6.37 ps | 5.14% | −19.5 ps | +19.8 ps | 1 | 1 | 824 |

The settling run's mean error is that of the behavioural oscillator around the transistor detector; the
model's lock error (Loop model in the datasheet) is the row. At ss in 3G the divider keeps dividing
through the tank's dip when the mode write moves the band, because the latches' hold pairs are wider
than their track pairs. At ff the transistor start lies within 2 ps of its aim.

## CPU time

The columns are the runs of the Results table, CPU seconds on the shared cores.

| Part | tt 4G | tt 3G | ss 4G | ss 3G | ff 4G | ff 3G |
|---|---|---|---|---|---|---|
| Oscillator fit and held run | 72 | 86 | 68 | 61 | 94 | 67 |
| Settling run | 77 | 100 | 70 | 86 | 79 | 91 |
| Detector | 25 | 24 | 22 | 22 | 24 | 23 |
| Transistor run | 335 | 245 | 320 | 279 | 368 | 307 |
| Whole bench | 509 | 456 | 481 | 449 | 566 | 490 |

The tt 3G fit includes the held-code run's failed first operating point, about 22 CPU s.
The former bench took 30 to 52 CPU minutes a corner and mode: a fit of five runs, a settling run that held the flag for 32 cycles, a twelve-run detector bisection, and a transistor calibration and main run that each repeated 58 ns of warm start. The transistor run is now about 60% of the bench.
