# Corner loop bench

The corner loop bench judges the loop at one corner and mode in three parts. An oscillator fit of four runs of the oscillator bench picks the coarse code and the fine gain, and one run of the loop deck with the codes held at the nearest fine code places the preset. The loop deck damps its trapezoidal integration (xmu 0.45), which lowers the simulated frequency by about 0.08%, so the oscillator bench's chord lies up to 7 fine units from the loop deck at the same codes (doc/failures/loop.md) and would leave the transistor run drifting by several picoseconds a cycle. The detector and the logic then run on transistors and the oscillator and dividers on behavioural models fitted at the corner, from a start about 40 ps late in settling gear, until the lock flag has held for 16 cycles (settling). The model runs from the same start on the same reference edges and is compared on the phase step (model agreement). Last, the whole loop runs on transistors for ten reference cycles from the fitted codes, and the bench checks that the oscillator made ndiv cycles in every reference cycle (transistor count) and that the fine code moved against the error in both halves of the window (transistor sign). Both gear windows are read from the register defaults in rtl/regs.sv (32-cycle dwell, 16-cycle lock window).

You run one corner and mode with `python3 -m bluetank.corner loop --corner tt --ndiv 24`, or every one with `make loop-corners`, which fails at the end if any corner and mode failed. The bench prints every figure it found and the CPU time of each part (fit_cpu_s, settling_cpu_s, detector_cpu_s, transistor_cpu_s) and their sum (bench_cpu_s) even when a later part fails, ends with cpu_s, and exits non-zero on a failure. The bench is in the sign-off at tt, ss and ff in both modes.

## Transistor run

The transistor run is one ngspice run that pauses itself. Six short warm-start reference cycles of 2 ns carry the bench top's register writes, and the sequencer releases the divider at reference edge 7 in both modes. The operating point sees every logic output at its reset level, because the lines that reset to one reach the bridges through an OR gate with a 0.5 ns reset pulse, and the tank starts 20 mV a side off balance.

The run stops at the divider's release and again at the first feedback edge after it. There the control block measures the tank's period over six cycles, predicts the next feedback edge, and alters the reference source so that this edge comes 20 ps off its reference edge, on the side opposite to its natural error within half a reference period. The cycles before the window therefore leaned the other way, and the window's first half holds the proportional step that its start asks for. At the fifth feedback edge of the window the run stops once more and moves the reference by twice the error there less the error a cycle before, plus the offset, so that the second half starts 20 ps off on the other side whatever the oscillator's drift from its fitted preset. The first design stepped by a fixed 40 ps, which left the error late at tt in 4G where the oscillator ran about 4 fine units slow (doc/attempts/transistor_sign.md).

## Results

Every figure is schematic, from runs of `python3 -m bluetank.corner loop --corner C --ndiv N`, one process a corner and mode with up to seven simulations sharing the machine's eight 2.45 GHz cores. The bench's code is that of commit 98ce3aa (tt in both modes and ss in 4G with commit 36f9db8, which lacks only `.options noopiter`). The blocks are those of commit 896fd62, except ss in 3G, which ran on the divider and clock buffer with the wider hold pairs and the smaller clock attenuator that came after it. The sign-off figures of the CI run are in the datasheet.

| Corner | Mode | Deck offset | Settling lock cycle | Settling mean error | Model agreement | Transistor start | Fine code, first / second half | Count | Sign | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4G | −6.79 units | 102 | −4.26 ps | 5.29% | +21.1 ps | +4 / −5 | 1 | 1 | 477 |
| tt | 3G | −3.96 units | 103 | −4.66 ps | 5.43% | −19.4 ps | −4 / +4 | 1 | 1 | 408 |
| ss | 4G | −6.73 units | 113 | +6.24 ps | 3.93% | −22.2 ps | −5 / +3 | 1 | 1 | 467 |
| ss | 3G | −7.27 units | 118 | +6.30 ps | 7.77% | −21.0 ps | −4 / +4 | 1 | 1 | 503 |
| ff | 4G | −3.65 units | 129 | −7.94 ps | 5.31% | +77.7 ps | +4 / −4 | 1 | 1 | 491 |
| ff | 3G | +0.15 units | 107 | −8.50 ps | 4.58% | +74.0 ps | +3 / −5 | 1 | 1 | 420 |

At ss in 3G on the blocks of commit 896fd62 the divider stopped dividing 1.4 ns after the mode write moved the band at cycle 6: the tank's swing dipped to 0.13 V while it settled on the new band, the clock swing with it, and the latches fell to their balance point, where a netlist without noise can sit for tens of nanoseconds. The divider then gave no feedback edge in the 115 ns after its release. The hold pairs as wide as the track pairs keep the latches' state through that dip.

At ff the start came 54 to 58 ps further from the reference than aimed. At the first feedback edge the coarse code has just moved from its reset value 64 to the fitted code, and the tank's period measured over the six cycles before the pause is likely not yet the settled one; this was not checked. The sign row holds there because the start and its step keep their sides.

## CPU time

| Part | tt 4G | tt 3G | ss 4G | ss 3G | ff 4G | ff 3G |
|---|---|---|---|---|---|---|
| Oscillator fit and held run | 73 | 57 | 79 | 72 | 78 | 65 |
| Settling run | 73 | 79 | 79 | 104 | 79 | 66 |
| Detector | 26 | 18 | 22 | 22 | 19 | 18 |
| Transistor run | 305 | 253 | 286 | 306 | 315 | 270 |
| Whole bench | 477 | 408 | 467 | 503 | 491 | 420 |

The former bench took 30 to 52 CPU minutes a corner and mode: a fit of five runs, a settling run that held the flag for 32 cycles, a twelve-run detector bisection, and a transistor calibration and main run that each repeated 58 ns of warm start. The transistor run is now about 60% of the bench; a step of the loop deck costs about 13 ms on these shared cores.
