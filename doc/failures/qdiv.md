# Quadrature divider and clock buffer failures

## Clock common mode from a DC-coupled follower
An npn13G2 follower on the tank sits one Vbe (0.88 V at 1 mA, simulated at tt) below vcc, which puts the clock at about 0.62 V. The divider's NMOS clock pairs need about 0.6 V of gate-source voltage at half the tail current, so the tail would have had almost no headroom at the clock crossing. The follower output is therefore coupled to the clock lines through 250 fF and biased at 0.6 vcc by an rhigh divider. The follower base is fed through a 60 fF over 20 fF capacitive divider, because by estimate the full 0.5 V tank swing would have pulled the emitter to about 0.1 V, starved the current sink and taken Vce above 1.4 V at ff. With the divider, the simulated peak Vce is 1.27 V at ff.

## Latch that did not regenerate
The first latches had 8u track pairs and 6u hold pairs at 0.55 mA a side with 410 Ohm loads. At 4 GHz the outputs shrank within a few clock cycles and settled at the balanced point, so the divider stopped. The thin-oxide NMOS runs at about 0.3 V of overdrive at that current, and the gain was too low to regenerate in half a clock period. Widening the track, hold and clock pairs to 16u, 12u and 16u and raising the loads to 500 Ohm restored full division at every corner.

## Output buffer short of its swing
With a 2u-finger mirror and a 16u input pair, the output buffers swung 0.33 V a side instead of 0.4 V. The tail sat at 0.29 V, at the edge of saturation, and the pair did not switch fully on the 0.45 V latch swing. Reference diodes and tails now use 4u fingers and the input pair is 24u, which gives 0.71 V peak-to-peak differential at tt.

## Reference diode above its window at ss
The dco_buf reference diode of 2u by 0.5u sat at 0.76 to 0.79 V at ss, above the 0.75 V that the bias interface allows. A 4u diode, with the follower sinks scaled to match, brings it to 0.61 V at ss and 0.50 V at ff.

## Larger div2 inverters with a weak first stage
Enlarging only the second and third tap inverters, to drive div2 fully to the rails at ss, loaded the 1u/2u self-biased first stage and moved the div2 duty cycle to 56.6% at ss. Scaling the first stage with them (1.5u/3u, 1.5u/3u, 3u/6u) gives rail-to-rail levels and 51.1% duty at ss.

## Divider stopped on the oscillator's real swing
The buffer was sized for a tank of 0.5 V peak per side, but the oscillator gives 0.17 to 0.44 V per side over its codes and bands (simulated at tt). The followers passed only about 0.55 of the tank swing to the clock lines, so in the whole-loop run the clock at ckp swung only about 0.17 to 0.23 V on each side, the latches did not regenerate and their outputs settled at the balanced point. The divider bench reproduces this: a 0.15 V tank at 4 GHz gives 0.082 V at ckp at tt and no division. A follower cannot be fixed by removing its attenuator, because its gain stays below one and the divider needs 0.13 to 0.14 V peak per side at ss. dco_buf is now a limiting npn13G2 pair with a 2 mA tail and 300 Ohm loads, its bases at 6/7 vcc behind a 45 fF over 10 fF divider (0.6 of the tank swing, with the same 18 fF tank load as before), and its collectors AC-coupled to the clock lines at 0.6 vcc as before. From 0.15 to 0.45 V of tank the clock is now 0.21 to 0.27 V peak per side at every corner, the divider still divides at 0.10 V of tank at ss, and qdiv itself is unchanged. Started from the balanced point without an initial condition, the divider now leaves it on its own at 0.15 V of tank, growing out of a few microvolts of solver residue within 5 to 14 clock cycles (ff to ss).

## Pair tail without headroom at ss
With the bases at 0.8 vcc behind 20 kOhm, the bases sat at 1.01 V at ss: about 3.5 uA of base current dropped 70 mV in each base resistor, and Vbe is 0.80 V at 125 C in the slow HBT corner. The tail sink was left with 0.21 V, and the buffer drew 1.69 mA from vcc instead of about 2 mA. The bases now sit at 6/7 vcc behind 10 kOhm, which leaves the tail 0.35 V at ss. The bias divider is two rhigh legs of equal length, one six times as wide, so that its ratio holds over the corners. A divider of four segments in series was tried first and stopped the ss run with a singular matrix at an internal resistor node.

## Clock buffer pair in saturation
With the bases at 6/7 vcc, 0.6 of the tank swing at the bases and 300 Ohm loads, the buffer pair's base-collector junction reached 0.52 V forward at tt and 0.56 V at ff in 4G (divider bench clocked by the oscillator), so the buffer's delay followed the tank swing. Lowering the loads alone to 220 Ohm and the attenuator to half the swing took the ss clock in 4G to 0.144 V a side, and the divider stopped there. The bases now sit at 0.76 vcc behind a 40 fF over 13 fF divider (0.55 of the swing, the same 18 fF tank load) and the loads are 220 Ohm. The 3G band at ff is the worst case, because its tank swings 0.83 V differential, and it gives 0.37 V forward. At ss in 4G the clock is 0.19 V a side and the divider divides.
With the bandgap bias the tank swings more at ff and -40 C, and the attenuator now passes 0.45 of the swing (the bias failure notes, section Clock buffer base-collector voltage at ff).

## Divider bench that lost its latch state at start-up
Kicking the oscillator through its bases with .ic started the tank from a few millivolts, and for about 2 ns the clock was too small to hold the latches. The divider fell to its balance point and restarted from solver residue, which gave a quadrature error of -17 degrees at ss in 3G. The tank is now kicked by a 0.24 pC current pulse in the first 80 ps, so the clock is full within 1 ns. A latch kicked at the same instant still lost its state in 3G at ss in 13 of 30 mismatch samples, where the divider then regrew from the balance point about 2.5 ns later and the bench found no steady division. The latch is therefore kicked with 8 fC at 0.5 ns, once the clock runs.

## Operating point of the oscillator-clocked bench
An .ic across p and n drives the coil's DC path in the operating point, and the solve then failed at ss in 4G and took up to 15 s elsewhere. The .ic that set the master latch had the same effect on some mismatch samples at ss, where every solver setting failed. Both are now replaced by current kicks (0.24 pC into the tank at the start, 8 fC into the latch at 0.5 ns), after which the sources are open. With them the operating point converges by gmin stepping in about 4 s. Each run still falls back to gmin=1e-11 and then to no gmin stepping if it fails, and the bench fails only when all three settings do.

## Quadrature error from the clock lines' bias
In the first mismatch run at ss in 4G, eight samples gave quadrature errors from -8.9 to +3.3 degrees and duty errors up to 1.2%, with the rising and falling spacings of one sample 5 degrees apart. Each clock line was biased at 0.6 vcc by its own pair of small rhigh resistors, so their ratio mismatch put a DC offset of several mV between ckp and ckn. That offset moves the clock crossing and with it the I to Q spacing, which is the clock's high time. Both lines now hang from one divider through their own 20 kOhm, and because the gates draw no current the lines sit at the same voltage whatever those resistors' mismatch. The sample that gave -8.9 degrees gives 1.2 degrees with the shared divider.

## Operating points that failed on mismatch samples
With mismatch, some samples at ss failed the operating point at every setting tried (default, itl1=1000, gmin=1e-11, no gmin stepping). Sample 27 in 4G is one: it converged at coarse code 103, needed a fallback at 105 and failed at every setting at 104. The log of every run, good or bad, shows that the first plain Newton solve from zero drives the temperature node of an HBT to NaN. On the failing samples the gmin and source stepping that follow do not recover, and the run stops at the core's HBT (xdco.xcore.xq1). Skipping the plain solve (.options noopiter) starts gmin stepping from a clean state, and sample 27 at code 104 then converges. The plain solve was also the costly part of the operating point, so gmin stepping alone is now the first setting, source stepping alone the second, and the old settings stay behind them as fallbacks.

A start from a ramped core supply (vcc from 0 in 200 ps, with the kicks moved after the ramp) was tried first. Its operating point converged on sample 27, but the core's base bias sits behind an rppd divider and a 0.6 pF bypass capacitor (about 2 ns), so the tank died out after the kick and the divider never ran. That start would need a longer run or a change in the core's bias, and it was dropped.

## Operating point at ss and -40 C
At the ss_cold crossing (ss, -40 C, vdd 1.14 V, vcc 1.425 V, wcs passives and HBT) the divider bench found no operating point in either mode with any of its settings. Every solve ended with NaN on the bias block and the oscillator, and ngspice named the bandgap's first npn13G2. In copies of the 3G deck, nodesets on the bias and core nodes, an .ic on the feedback divider's clock and state nodes, and KLU all failed in the same way. With the feedback divider and the detector taken out, gmin stepping converged at once, so the solve is lost on the feedback divider's dynamic nodes, which have no DC path while its clock sits at the tap's self-biased level. The bench now ends its list of settings with a 1 TOhm shunt from every node to ground (rshunt), with which gmin stepping converges there. The shunt draws 1 pA per volt and stays in the transient. It is tried last, so every corner that solved before solves as before.

## Operating point at ss and -40 C in 4G
With the wider hold pairs the divider bench at ss_cold in 4G again found no operating point with any of its settings, at coarse code 64 as at 97. With the shunt alone, ngspice first tries a plain Newton solve, which takes an HBT's thermal node to NaN, and gmin stepping, source stepping and the transient's own start all fail after it. The same deck with gmin stepping from the start (noopiter) and the shunt converges, so the bench now ends its settings with that pair. It is tried last, so every run that solved before solves as before.

## Latch kicked at a fixed time
The master latch was kicked at 0.5 ns in every run. At ff and 125 C (ff_hot crossing) the bench now kicks it by the run's own clock. Kicked as ckp rose 0.15 V above its resting level (0.55 ns), the 4G divider fell back to its balance point. Kicked where ckp next falls through its resting level (0.63 ns), which is where the master latch starts to hold, it divides with a duty cycle of 50.01% (divider bench, schematic, 4G at ff_hot). The deck therefore waits for 0.15 V of clock swing and then kicks at the next falling crossing. The measurement starts 1.25 ns after the kick and the run ends 2 output cycles after that, so a corner where the clock grows slowly gets a longer run. ngspice reports the first pause of such a run as an iteration limit, and the bench accepts that single line only directly after the met condition and with later pauses in the log.

## Divider that does not hold its state in 3G at ff and 125 C
In 3G at ff_hot the divider does not keep dividing, wherever its latch is kicked. With the clock at 0.175 V a side, kicks at 0.71, 0.81, 0.86 and 1.5 ns gave an I swing of 0.40 to 0.48 V peak-to-peak that decayed to nothing within about 2.5 ns (divider bench, schematic, coarse code 44). In 4G on the same tree the swing holds at 0.54 V. A kick at 1.5 ns looked like division over the first 2 ns only. The latch loses more of its state over the longer 3G hold phase than the tracking phase restores.
The hold pairs of both latches are now as wide as their track pairs (16u in 8 fingers of 2u, against 12u before), which raises the hold pair's transconductance at the same tail current. In 3G at ff_hot the divider then divides with an I swing of 0.62 V peak-to-peak and a duty cycle of 50.05%. The stronger hold does not slow the latch at its fastest corner: in 4G at ss the I swing rose from 0.48 to 0.55 V on the buffer of the time, and it is 0.52 V with the buffer's smaller attenuator below. At ss_fast_passives, where the bench had found no division in either mode, it now divides with 50.01% (4G) and 50.03% (3G). The figures of every corner are in the table at the end of this note.

## No latch kick at ss

At ss the clock line settles only 0.142 V above its resting level, so a kick that waited for 0.15 V never
came, and the bench read no division in both modes, nominal and in most mismatch samples. The deck now
waits for 0.1 V. With it the divider bench divides at ss (kick at 0.38 ns in 4G and 0.48 ns in 3G, duty
50.010% and 50.052%), at tt in 3G, at ff in 3G and at ff_hot in 4G (`python3 -m bluetank.qdiv`, nominal,
schematic, about 20 CPU s each).

## Divider and clock buffer at every corner
The table gives the divider bench (`python3 -m bluetank.qdiv --corner C --ndiv N`, schematic, no mismatch) with the 16u hold pairs and the 0.45 attenuator of the clock buffer, run on the other blocks of commit 896fd62. The duty cycle is the worst of I, Q, Ib and Qb, and the base-collector voltage is the highest of the buffer's pair, which must stay under 0.4 V.

| corner | mode | duty cycle | I swing | clock, peak a side | buffer base-collector |
|---|---|---|---|---|---|
| tt | 4G | 50.004% | 0.70 Vpp | 0.176 V | 0.217 V |
| tt | 3G | 50.005% | 0.72 Vpp | 0.177 V | 0.230 V |
| ss | 4G | 50.007% | 0.52 Vpp | 0.135 V | 0.029 V |
| ss | 3G | 50.014% | 0.56 Vpp | 0.145 V | 0.062 V |
| ff | 4G | 50.002% | 0.77 Vpp | 0.194 V | 0.365 V |
| ff | 3G | 49.994% | 0.78 Vpp | 0.193 V | 0.367 V |
| ss_cold | 4G | 50.011% | 0.66 Vpp | 0.172 V | 0.221 V |
| ss_cold | 3G | 50.017% | 0.69 Vpp | 0.178 V | 0.270 V |
| ff_hot | 4G | 50.006% | 0.60 Vpp | 0.167 V | 0.221 V |
| ff_hot | 3G | 50.051% | 0.62 Vpp | 0.164 V | 0.212 V |
| ss_fast_passives | 4G | 50.007% | 0.48 Vpp | 0.157 V | 0.178 V |
| ss_fast_passives | 3G | 50.029% | 0.50 Vpp | 0.160 V | 0.197 V |

On the other blocks of commit a62fb53, whose oscillator banks open their dividers with en, the same runs at ff in 4G, ff_hot in 3G, ss in 4G and ss_cold in 4G repeat the figures above to within 0.001 V and 0.001%, and ff_slow_passives gives 50.004% (4G) and 50.009% (3G) with 0.260 V and 0.267 V base to collector. Before the change the bench read 0.484 V (4G) and 0.485 V (3G) base to collector at ff and 0.372 V at ss_cold in 3G, and found no division at ff_hot in 3G and at ss_fast_passives in both modes.

## Quadrature spacing spread under mismatch
At ss with 30 mismatch samples the spacing error of I and Q reached 6.9 degrees at 3 sigma in 4G and 6.1 in 3G against 1.5. Drawing one group of devices at a time shows no dominant source: the output buffer pairs, the latch track and hold pairs, the load resistors, the latch clock pairs and dco_buf each give 0.5 to 0.9 degrees at 1 sigma, and the kit's gate length spread of 2 nm on every instance makes up a third to a half of each MOS pair's share whatever its width. The buffer pairs are now 0.26u long and the latch tails 1.4 mA, which takes the figure to 5.7 and 5.0 degrees. The row stays open, because sizing cannot give the factor of 13 in variance that it needs (Quadrature spacing at 3 sigma of mismatch, attempt 5 and the section Where this leaves the row).

## Drawn divider that stopped at ss in 4G
The first floorplan put the latch tails between the clock pairs and the pairs that the latch nodes drive, and drew every track of a net that crossed the axis out to the cell's far edge on both sides. Extracted, each latch node carried about 55 fF of wire (81 fF on mp after the tracks were matched the first way), the master and slave nodes differed by up to 8 fF, and mn coupled 15 fF into ib_buf on the neighbouring track. In the loop configuration's divider bench at tt the quadrature error without mismatch was −3.16° in 4G and −3.20° in 3G, and in the drawn bench at ss in 4G the divider no longer divided (1.83 GHz in the first window, 3.26 GHz garbage after 40 clock cycles). The pairs that the latch nodes drive now sit next to the clock pairs, the tails go to the outside, matched nets take one track length mirrored about the axis, and each bias line keeps a free track between itself and the latch nodes. The latch nodes carry about 40 fF each, master and slave within 2 fF, and the drawn bench gives −0.04 to −0.32° at every corner and mode.

## Drawn bench that needed the bias block drawn
A drawn block's row is judged with drawn blocks alone, and signoff refused the drawn row while the bench instantiated the bias block, which is not drawn. The drawn bench now feeds ib_div and ib_obuf each through an rppd from its own vdd source, with a length by corner that gives the bias block's current there (100.1, 89.5 and 111.4 uA measured at tt, ss and ff against 100.0, 89.9 and 111.7 uA). Because the feed is rppd, the current follows the sheet corner as the bias block's does.

## Extracted divider short of its swing at ss in 4G
With the extracted divider in the loop configuration, the divider bench at ss in 4G, clocked by the oscillator through dco_buf at 0.128 V a side, divided at 2 GHz but its I output swung only 0.31 Vpp differential, against 0.50 Vpp on the schematic with its 2 fF estimated wire loads. That is under the bench's 0.35 Vpp threshold, so the bench reported no division and duty_cycle had no figure there (CI check of an earlier layout, on a commit that was not kept, stopped once those results were in). At tt, ff and ss in 3G the extracted divider divided with −0.36 to −0.65° of quadrature error and no mismatch. The drawn bench did not show the case, because its trapezoid clock at 0.1285 V a side keeps the clock pairs switched for longer than the oscillator's near-sinusoidal clock. A latch tail of 1.8 mA into 390 Ohm in place of 1.4 mA into 500 Ohm, which keeps the latch swing, raised the I swing only to 0.33 Vpp, so the latch current is not the limit. Cause: the extracted netlist showed 18.8 fF between mp and mn, almost half of each node's 42 fF. The track order had put each latch node beside its own complement in the gate channel (70 um), in the source-drain channel (28 um) and on neighbouring Metal4 risers (26 um), and a capacitance between the two sides of a differential node counts twice in its swing. Fix: the layout script keeps a free track and a free riser lane between the two wires of every differential signal (mp and mn, sp and sn, ip and in, qp and qn, ckp and ckn), and the bias lines keep two free tracks from the latch nodes. Extracted, mp to mn fell to 7.2 fF and each latch node to 27 to 32 fF. The divider bench in the loop configuration now divides at ss in 4G with 0.41 Vpp at I (0.54 Vpp in 3G), and the loop and crossing configurations simulate the extracted divider (`signoff sim signoff/pll.toml qdiv --samples 0` on commit d63755d). The cell grew from 126.5 to 138.5 um in height. The drawn bench's quadrature error moved from −0.04 to −0.32° to −0.36 to −0.65°, with the nodes of each latch now up to 2.2 fF apart (mn 31.9 fF against mp 30.4 fF, sp 29.3 fF against sn 27.1 fF); most of that difference is in their coupling to the hold pairs' common source (5.3 fF from mn to mhold against 2.8 fF from mp), which was not traced further.

## Feedback divider stopped on the extracted divider's tap at ss in 4G
With the latch nodes mended, the corner loop bench at ss in 4G on the extracted divider (Magic's netlist) still found no feedback edge after the release: v(fb) stayed high for the whole 142 ns run. The divider bench showed why: div2 swung only from 0.005 to 0.55 V, where the schematic gives rail to rail. A probe of the tap chain (the divider bench's deck with tip0, tip1 and tip2 saved) gave 0.17 V at tip0, 0.20 V at tip1 and 0.25 V at tip2 peak to peak: the 1.5u/3u self-biased stages had a gain near 1 at 2 GHz into the 12 to 16 fF of wire that each of their nodes carries in the layout, against 2 fF in the estimate. Fix: the coupler went from 50 to 100 fF with the tap node on the MIM's top plate, and the first two stages of all four taps from 1.5u/3u to 3u/6u with 24u heads. div2 now swings from −0.007 to 1.03 V and v(fb) from rail to rail at ss in 4G, for about 0.35 mA more divider current at ss (5.48 against 5.12 mA). The corner loop bench at ss in 4G on Magic's netlist then ran, but its feedback period was 8.5 ns against the reference's 8 ns and count and sign were missed; on the merged netlist that the configurations now simulate (section Layout of the datasheet) the same bench met all four of its rows (`signoff sim signoff/pll.toml loop --corner ss --at ndiv=32` on commit 534bbdd: settled at cycle 98, count and sign met, model agreement 7.23%, 568 CPU s). The 8.5 ns period on Magic's netlist was not traced further.

## Tied-off dummies that moved the operating point at ss
With the pairs drawn interdigitated, each with an off dummy finger at both ends, the finger merge first wrote the dummies as devices of their own, with gate, drain and source on the pair's common source. Magic gives them most of that shared diffusion (18.1 um² on each output buffer's tail). The divider bench in the loop configuration at ss in 4G then failed on its second run: the oscillator's clock never rose 0.1 V above its rest level within 3 ns, so the latch was never kicked. The same deck with the eight dummy instances deleted, and nothing else changed, kicked the latch at 0.63 ns. The two decks started from different operating points (vdd 2.08 against 2.35 mA, vcc 3.87 against 4.69 mA), so the dummies changed the path of the operating point search, and it settled in another state. Which block holds that state was not traced. Fix for the divider: the merge folds each dummy's drain and source junctions into a device of the same model and bulk on the same node and writes no dummy instance, as netgen does before it compares. Only the dummies' gate-to-bulk overlap, well under a femtofarad, is left out. The bench then divides at ss in 4G with 0.46 Vpp at I (`signoff sim signoff/pll.toml qdiv --corner ss --at ndiv=32` on commit 9893edd).

## Divider that stayed balanced in 3G at ff and 125 C

The divider bench kicked the master latch with 12 fC once the clock had built up, so it only ever saw
the divider after it had been forced into division. Started from balance, with no kick, the merged
extraction at ff_hot in 3G did not divide at the lock code (coarse 45, 3.004 GHz): I stayed at 2.9 mVpp
from 10 ns on, while coarse 64 (3.089 GHz) divided (`signoff sim signoff/crossings.toml qdiv --corner
ff_hot` on commit a603a8b). A restart after power-down, which brings the oscillator up at the kept lock
code, would have left the loop without a clock.

Cause: the latch stack has no headroom at ff_hot. At balance the latch nodes sit at 0.868 V, the pairs'
sources at 0.347 V and the tail at 0.203 V, so the clock pairs run in triode with 0.144 V across them and
the tail gives 1.19 mA against its 1.5 mA mirror current. Each 16u hold device then had 2.71 mS of
transconductance against 2.63 mS of loss on its node (the load and both pairs' output conductance), a
loop gain of 1.03 at balance, and below about 3.05 GHz the clock's modulation did not make up the rest.
ss was as marginal (1.02). The section Divider that does not hold its state in 3G at ff and 125 C above
met the same margin, and its wider hold pair mended it only for a kicked latch.

Fix: the hold pairs are 20u in eight 2.5u fingers, which raises the loop gain at balance to 1.13 at
ff_hot, 1.10 at ss, 1.34 at tt and 1.51 at ff at the same current. The divider bench now starts every run
from balance and judges division from 10 ns on, at the lock code and at coarse 64 (row divider_start),
and `make divider-start` starts it beyond the target ±1% of each band (doc/divider_start.md). Division
sets in 0.6 to 2.4 ns after the start at every corner, crossing and mode, and at ss_fast_passives the
divider now divides in both modes, where before it did not even when kicked.

24u in twelve 2u fingers (loop gain 1.19 at ff_hot) was tried first. It lengthened the core row from
181.3 to 189.5 um and the latch wires with it, and the drawn bench at ss in 4G, on Magic's netlist, then
slipped cycles and read +4.62° (`signoff run signoff/qdiv.toml`). As eight 3u fingers it divided there
with 0.30 Vpp at I against 0.36 Vpp for 16u and slipped at 4.2 GHz, and 28u did not divide at 4 GHz. At the
same operating point Magic's netlist shows about 15% more capacitance on a latch node than the merged one,
which was not traced further. The 20u pairs cost about 13 ps from clock to I on Magic's netlist at ss in
4G (154.3 ps in signoff/qdiv.toml of the CI check on commit 3abb056, against 141.2 ps for the 16u pairs on
commit 9893edd, then with a kicked latch).
