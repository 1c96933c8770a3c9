# Oscillator design failures

## Coil parameters did not evaluate
The coil's series resistances were written with `pi` in their expressions, which ngspice does not define inside a subcircuit parameter, so the deck stopped while reading the netlist. The constant is now written out as 6.2832.

## Singular matrix at the first operating point
The first operating-point solve reported a singular matrix at an internal node of a base resistor, and gmin stepping then recovered. The shared runner rightly treats that warning as a failure. The bench now gives node sets for the base bias, the bases, the tail and the reference diode, and the solve converges directly.

## Tail current 20% low
The first run drew 3.25 mA in the tail instead of 4 mA. The mirror used 0.5 um devices with the tail at 0.39 V against 0.66 V on the diode, so channel-length modulation cost about 7%, and the bench's reference resistor gave 87 uA instead of 100 uA. The mirror now uses 1 um devices and the bench resistor is sized for 100 uA at tt, which gives about 4.05 mA.

## Band centred at 4.77 GHz
With a 0.6 pF fixed cmim the mid code ran at 4.77 GHz, because the tank held less capacitance than estimated. The fixed cmim was raised to about 1.09 pF.

## Fine unit step depended on the code
With a 150 fF coupling cmim on each side, the unit step ran from 0.18 to 0.30 fF over the code, and the bank's Q fell to 5 with every unit on. The coupling capacitor was small against the side's MOS capacitance, and the 0.5 um driver pull-up sat in series with each inverted channel. An 870 fF coupling cmim and a 1 um pull-up give a step within about 7% over the code and a bank Q near 9.

## Band short of its range at the low end
With a 5.1 fF coarse LSB the 4G band ran from -8.8% to +11.9% around the target, because frequency falls more slowly than capacitance rises. The LSB was raised to about 5.4 fF and the fixed cmim lowered to match, which puts the mid code about 1.4% below the target and both ends near 10%.

## Corner runs followed the bench's reference resistor
The bench feeds the 100 uA reference through a kit resistor from vdd, so at ff the tail ran at 5.4 mA and at ss at 2.9 mA. In the 3G band at ff the peak collector-emitter voltage reached 1.39 V and the collector-base junction was forward-biased by 0.84 V. Fed from the bias block at ff, the same code draws 4.0 mA with a peak of 1.26 V. Corner figures therefore need the bias block's reference, not the resistor.

## Code steps settled over 80 ns
The first whole-loop run on transistors did not pull in. Its phase error ran from +54 ps to +138 ps and then on past zero to −120 ps, with every decision pushing the right way, because the oscillator's frequency kept creeping upward after the loop started. Both banks biased their switch and coupling nodes through about 110 kohm of rhigh. A coarse bit that turned off charged its nodes over tens of ns, and with the oscillator alone a step of c3 left a 3 MHz tail that took 80 ns to settle. The fine bank's coupling nodes had the same time constant. Both banks now use about 6 kohm, and the same step settles within 5 ns.

## Uniform 6 kohm bias cost the upper bits their weight
The first cure for the slow settling used about 6 kohm on every bias resistor. With the oscillator alone at tt the MSB carry step fell from 6.1 to 3.6 MHz and the amplitude at code 127 fell by 8%. A switched-off node follows most of the tank swing through its cmim, so a low resistor there loads the tank and adds to the bit's off capacitance. The fine bank's coupling nodes took 6 kohm without harm, because their cmim is far larger than the units behind it. The coarse bank now keeps about 118 kohm on bits 0 and 1 and falls to 10 kohm on bit 6, so each node settles within about 9 ns for 2.4% less amplitude at code 127 and a 4.7 MHz carry step.

## Bank devices over the oxide limit at ff
With the bias block feeding the tail and the divider loading the buffer, the 3G band at ff swung up to 1.11 V differential at code 127. A coarse bank's off switch had its nodes at vdd, following about 0.9 of the tank swing, with its gate at vss, so its gate-to-drain voltage reached 1.77 V. An inverted fine unit had its gate at vdd and its channel at vss, and reached 1.71 V. Both exceed the kit's 1.65 V. The fine bank's channel nodes now sit at about vdd/4 from a 3:1 divider, and the coarse bank's gate drivers pull an off gate down to vmid (about vdd/4) instead of vss.

## Divider on every coarse switch node cost the small bits their weight
The first cure for the coarse bank put each switch node on an equal divider, so that an off node sat at vdd/2. Each node then carried two rhigh legs of twice the length, and the kit's rhigh model carries about 90 aF/um² of area and 25 aF/um of edge capacitance. On bits 0 and 1 that was several fF against a few fF of off capacitance, so the small bits lost weight, the carry into code 16 at tt in 4G grew to 14 MHz against a 6.6 MHz mean, and the fine span fell to 3.0 steps. Moving the low level of the off gate instead left the switch nodes and their weights as they were.

## Off gate at vdd/2 turned the MSB off too slowly
With vmid at vdd/2 the drivers' pull-down devices had their sources at 0.63 V and their gates at 1.26 V at ff, which is about their threshold with the body effect. After a step from code 63 to 127 in 3G at ff, the frequency did not start to move until 13 ns after the step. vmid now sits at vdd/4 and the pull-downs are 1 um wide. The same step then comes within 6.6 MHz (about one coarse step) of its final frequency 7.7 ns after the step and within 1 MHz after 17 ns, where the remaining tail is the switch nodes charging through their bias resistors.

## 4G swing under the bench's minimum at ss
With the tail at 4 mA in both bands, the 4G band at ss swung 0.18 V differential at code 0, under the 0.2 V that the bench requires before it counts a frequency, so the bench stopped there. The 4G tank has about 0.6 of the 3G band's parallel resistance, and the coil loses Q at 125 C. The core now adds 20 tail fingers (2 mA) in the 4G band only, so the 3G swing, which sets the oxide and collector-base peaks at ff, is unchanged.

## Singular matrix in the buffer's base bias at ff
With dco_buf and qdiv on the tank, the first operating point at ff in 4G reported a singular matrix at the buffer's base bias node and recovered by gmin stepping, which the runner counts as a failure. The bench now gives that node a node set at 6/7 of vcc, its design value.

## Tank bench read the on switch 17 times too high
The first tank deck held the lone switch's drain and source at vcc through 1 Gohm, and AC read the on switch as 19.6 ohm, where the same switch in the tank acted as about 1.2 ohm. Leakage through so large a resistor moved the switch's bias. The jig now holds both terminals with 1 H chokes, and relation (2) then agrees with AC of the tank within 0.15% in inductance ratio and 0.31% in Q.

## Mode read as a whole number only
Under signoff the mode arrives as "24.0", and the bench stopped on it. It now accepts any whole number written as a float and refuses anything else.

## Band switch close to the oxide limit in 4G
The band switch's channel sits at vcc, and with its gate pulled to vss in 4G it saw 1.595 V gate to channel at ff, 55 mV under the kit's 1.65 V. The driver now pulls the gate to swlow, about vdd/6, from a divider with a cmim bypass. The switch's Ron rises, and the 4G tank Q at 1.4 mm falls from 7.32 to 7.04 at tt and from 5.41 to 5.19 at ss (tank bench).

## Coarse switches turned on up to 10 ns late
Each coarse switch node was biased only through its rhigh (10 to 118 kohm). A switch that turned on had its gate at vdd at once but stayed off until its nodes had discharged through that resistor, up to about 10 ns on the MSB. The bits that turned off at the same carry were slow as well, because their 1 um gate drivers pulled the gates down into vmid against the charge of every gate that fell with them. In a schematic step run at tt in 4G, fine 32 (the dco bench deck with the code lines driven by 50 ps pwl edges behind the bench's rppd ties, commit 543381c, 32 CPU s), the step from code 64 to 63 ran 441 MHz above its final frequency 4 ns after the edge and moved the edges by −666 ps against an instant step.

Every switch node now has a pull-down NMOS to s_k, a buffered copy of its code bit, in parallel with its rhigh, so the pull-downs carry no static current in normal operation or in power-down. They have a gate of their own, h_k, which rises at once and falls over about 1 ns. At turn-on they discharge the nodes, and at turn-off they lift the nodes as followers while h_k is still high, so the switch turns off before its gate has fallen. The gate drivers double with the bits from bit 3 (16 um on the MSB). Their NMOS was later made weaker (see the next note).

These forms failed on the way, all in the same step runs at tt in 4G:
- Pull-downs on the switch's own gate, with the 1 um drivers. The rising nodes bootstrapped the gates of the bits that turned off to 1.68 V and held those switches on, so 64 to 63 moved the edges by +60 ps and 63 to 64 by +93 ps.
- A separate pull-down gate, with the switch drivers' NMOS at half the PMOS. This gave +12.9 and +18.6 ps. With the NMOS as wide as the PMOS it gave +0.7 and +14.6 ps (commit ef33c8c).
- The same, with the MSB's edges late. Its drivers load c6 most, so its edges arrive later than the other bits' behind the same line resistance. A wider MSB code buffer and pull-down gate pull-up (commits 721d768 and 6d5d8d5) took 63 to 64 to +7.7 ps.
- Minimum-length NMOS in every pull-down gate driver. The small bits' h_k fell within about 0.1 ns, before the follower had done its work, and the nodes of bits 0 to 2 were still under 0.32 V 1 ns after turning off.

Those NMOS are now longer on the small bits (commit d4a8406). In the step runs on that commit, 64 to 63 moves the edges by −2.7 ps and 63 to 64 by +7.6 ps at tt in 4G, 63 to 64 by +14.2 ps at ff in 3G, and 64 to 63 by −11.9 ps at ss in 4G (30 to 34 CPU s each).

### Figures of the bank at commit d4a8406
Node settling comes from the step runs at tt in 4G, fine 32, on the node averaged over one tank period. A node that turns on is within 5% of vdd 0.46 to 0.55 ns after the driver edge. A node that turns off is lifted by the pull-downs within 1 ns to 1.07 to 1.09 V on the MSB and 1.02 to 1.08 V on bits 4 and 5, and then covers the rest through rhigh, within 5% of vdd after 7 to 11 ns. Bits 0 to 3 reach only 0.59 to 0.89 V within 1 ns, because their h_k carry too little of the pull-downs' gate capacitance to be bootstrapped above vdd, and they are within 5% after 8 to 14 ns. The frequency is within 3.5 MHz of its final value 2 ns after the edge, 2 MHz at 4 ns and about 1 MHz at 8 ns.

The oscillator bench rows, run one corner and mode at a time on this commit:

| Corner, mode | band_below (%) | band_above (%) | fine_span (steps) | oxide_stress (V) | CPU (s) |
|---|---|---|---|---|---|
| tt, 4G | 11.03 | 10.92 | 3.63 | 1.340 | 113 |
| tt, 3G | 10.47 | 10.54 | 4.06 | 1.312 | 85 |
| ss, 4G | 16.21 | 4.89 | 2.90 | 1.269 | 111 |
| ss, 3G | 15.00 | 5.35 | 3.49 | 1.151 | 97 |
| ff, 4G | 5.62 | 16.60 | 3.86 | 1.530 | 123 |
| ff, 3G | 5.60 | 15.60 | 4.28 | 1.554 | 96 |

The bench's oxide figure covers the switches' gates and not the pull-downs'. An off pull-down's gate sits at vmid with the switch's gate, so it sees the same voltage. In the step run at ff in 3G its largest gate-to-channel voltage was 1.411 V against the switch's 1.408 V. During turn-off the bootstrapped h6 reaches 1.79 V, and the drain junction of its pull-up PMOS is then forward-biased by about 0.5 V for a few hundred picoseconds.

The carry bench (commit 78b670e of the bench) reads the following phase hits, each the worst over the carries near the fit's lock code and the MSB carry, both ways. The MSB carry is the worst everywhere.

| Corner | 4G (ps) | 3G (ps) |
|---|---|---|
| tt | 10.6 | 9.0 |
| ss | 23.5 | 25.9 |
| ff | 8.7 | 6.0 |

At ss the bits turning off at the MSB carry from 64 to 63 still run ahead of the MSB turning on. Behind the bench's rppd tie the MSB's c6 crosses mid-supply 45 ps after c0, and its pull-down gate rises more slowly at 125 C. Equal loads on every code line, with the MSB's stages tapered inside the bank, would remove the first cause. That has not been built.

Bit weights and carry steps at tt in 4G (oscillator bench, fine 0):

| Bank | Bit weights against binary, bits 0 to 6 | Carry steps (MHz) | MSB carry (MHz) | Fine unit at code 0 and 127 (kHz) |
|---|---|---|---|---|
| rhigh only, commit 543381c | 1.000, 1.001, 1.007, 1.004, 0.995, 0.990, 0.984 | 2.2 to 9.5, mean 6.8 | 2.2 | 337, 590 |
| pull-downs, commit d4a8406 | 1.000, 1.002, 1.010, 1.007, 0.999, 0.996, 0.992 | 3.5 to 9.4, mean 6.7 | 3.5 | 320, 552 |

The weights were already within 1.6% of binary with the graded resistors. The carry steps spread from about 4.4 to 9.4 MHz because a fixed capacitance step moves the frequency in proportion to f³, and not because of the weights. A bank with 118 kohm on every bit (schematic, tt in 4G) gave weights within 1% of binary, carries from 4.8 to 9.3 MHz and 0.8% more swing at code 127. Its MSB nodes were still 0.08 V short of vdd 16 ns after turning off, and 63 to 64 moved the edges by +16.5 ps with the tail still running. The graded resistors are therefore kept.

The stronger gate drivers lower the fine unit. At code 74 at tt in 4G it fell from 504 to 454 kHz with the new drivers alone on the old bank, and to 442 kHz with the pull-downs as well. The cause has not been isolated. The drivers' PMOS and NMOS each account for about half, and 16 ns runs give the same figures as the bench's 4.2 ns runs.

With both enables low, the power-down bench reads 3.94 uA from vdd at tt and 27.49 uA at ff_hot on this commit. The same tree with the old bank read 3.93 and 26.34 uA, so the bank adds about 0.01 uA at tt and 1.2 uA at ff_hot, all of it leakage of the code buffers.

## Bits turning off ran ahead of the MSB turning on at ss
On commit d4a8406 the carry from 64 to 63 at ss moved the output edges by 23.5 ps in 4G and 25.9 ps in 3G, over the 20 ps row. Bits 0 to 5 opened within about 0.4 ns of the code edge, when their gates fell, while the MSB's nodes reached half swing only at 0.45 ns and vss at 0.8 ns, so the tank ran up to 5.1% fast. A switch that turns off must let go no sooner than one that turns on at the same carry, and the logic cannot do this for the bank by stepping the bits on different reference edges, because the code in between would be 64 steps off.

The gate drivers' NMOS, which only acts when a bit turns off, is now 0.3 um on bit 0, half the PMOS on bits 1 to 5 and 12 um against 16 um on the MSB (commit 9c84068). The gates of bits 2 to 5 now fall through mid-swing 0.84 to 1.08 ns after the edge, and the same carry reads 8.7 ps in 4G and 11.9 ps in 3G at ss. The turning-off gates are not bootstrapped further by their rising nodes (1.17 to 1.21 V at most, as before), and the oxide figure at ff in 3G, which now includes the node pull-downs, reads 1.552 V. The runs are listed in Carry phase hit attempts, attempt 5.
