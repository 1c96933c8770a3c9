# Corner loop bench

The corner loop bench judges the loop at one corner and mode in three parts. An oscillator fit of four runs places the target inside the fine bank. The detector and the logic then run on transistors and the oscillator and dividers on behavioural models fitted at the corner, from a start about 40 ps late in settling gear, until the lock flag has held for 16 cycles (settling). The model runs from the same start on the same reference edges and is compared on the phase step (model agreement). Last, the whole loop runs on transistors for ten reference cycles from the fitted codes, and the bench checks that the oscillator made ndiv cycles in every reference cycle (transistor count) and that the fine code moved against the error in both halves of the window (transistor sign). Both gear windows are read from the register defaults in rtl/regs.sv (32-cycle dwell, 16-cycle lock window).

You run one corner and mode with `python3 -m bluetank.corner loop --corner tt --ndiv 24`, or every one with `make loop-corners`, which fails at the end if any corner and mode failed. The bench prints every figure it found and the CPU time of each part (fit_cpu_s, settling_cpu_s, detector_cpu_s, transistor_cpu_s) and their sum (bench_cpu_s) even when a later part fails, ends with cpu_s, and exits non-zero on a failure. The bench is in the sign-off at tt, ss and ff in both modes.

## Transistor run

The transistor run is one ngspice run that pauses itself. Six short warm-start reference cycles of 2 ns carry the bench top's register writes, and the sequencer releases the divider at reference edge 7 in both modes. The operating point sees every logic output at its reset level, because the lines that reset to one reach the bridges through an OR gate with a 0.5 ns reset pulse, and the tank starts 20 mV a side off balance.

The run stops at the divider's release and again at the first feedback edge after it. There the control block measures the tank's period over six cycles, predicts the next feedback edge, and alters the reference source so that this edge comes 20 ps off its reference edge, on the side opposite to its natural error within half a reference period. The cycles before the window therefore leaned the other way, and the window's first half holds the proportional step that its start asks for. At the fifth feedback edge of the window the run stops once more and moves the reference by twice the error there less the error a cycle before, plus the offset, so that the second half starts 20 ps off on the other side whatever the oscillator's drift from its fitted preset. The first design stepped by a fixed 40 ps, which left the error late at tt in 4G where the oscillator ran about 4 fine units slow (doc/attempts/transistor_sign.md).

## Results

Every figure is schematic, from runs of `python3 -m bluetank.corner loop --corner C --ndiv N --workdir build/lead/loop_C_N` in the working tree of commit 82bd456 (ss in 3G at commit 4876e0c, which wraps the natural error into half a period), with up to seven simulations sharing the machine's eight 2.45 GHz cores. The sign-off figures of the CI run are in the datasheet.

| Corner | Mode | Settling lock cycle | Settling mean error | Model agreement | Transistor start | Fine code, first / second half | Count | Sign | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4G | 95 | −4.71 ps | 7.34% | −18.3 ps | −4 / +4 | 1 | 1 | 698 |
| tt | 3G | 93 | −4.53 ps | 5.04% | +21.0 ps | +4 / −5 | 1 | 1 | 556 |
| ss | 4G | 121 | +1.67 ps | 6.11% | −21.6 ps | −4 / +5 | 1 | 1 | 514 |
| ss | 3G | 112 | +0.76 ps | 5.97% | +14.1 ps | +5 / −4 | 1 | 1 | 450 |
| ff | 4G | 100 | −6.31 ps | 4.22% | +52.1 ps | +4 / −5 | 1 | 1 | 809 |
| ff | 3G | 96 | −6.33 ps | 7.34% | +90.5 ps | +4 / −5 | 1 | 1 | 688 |

At ff the start came 32 ps (4G) and 70 ps (3G) further from the reference than aimed. At the first feedback edge the coarse code has just moved from its reset value 64 to the fitted code, and the tank's period measured over the six cycles before the pause is likely not yet the settled one; this was not checked. The sign row holds there because the start and its step keep their sides.

## CPU time

| Part | tt 4G | tt 3G | ss 4G | ss 3G | ff 4G | ff 3G |
|---|---|---|---|---|---|---|
| Oscillator fit | 40 | 31 | 43 | 28 | 50 | 40 |
| Settling run | 54 | 53 | 66 | 58 | 58 | 56 |
| Detector | 17 | 16 | 16 | 15 | 17 | 17 |
| Transistor run | 588 | 455 | 389 | 348 | 684 | 575 |
| Whole bench | 698 | 556 | 514 | 450 | 809 | 688 |

The former bench took 30 to 52 CPU minutes a corner and mode: a fit of five runs, a settling run that held the flag for 32 cycles, a twelve-run detector bisection, and a transistor calibration and main run that each repeated 58 ns of warm start. The transistor run is now 70 to 85% of the bench; a step of the loop deck costs 11 to 13.5 ms on these shared cores.
