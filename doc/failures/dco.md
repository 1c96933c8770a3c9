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
