# Crossing corner failures

These were met in the first runs of the crossing configuration with the bandgap-referenced bias (doc/crossings.md), on commit 0fb349a. The rerun on commit 517cf87 says which remain.

## Divider operating point at ss_cold

The divider bench on the oscillator finds no operating point at ss and −40 °C with any of its solver settings, in either mode. ngspice stops at the bias block's bandgap HBT (xbias.xq1), whose temperature limiting function received NaN, and every node of the deck is NaN when the solve gives up. The same bench failed there with the former rppd-referenced bias too. The bias bench's own start-up transient solves at ss_cold and gives 91 to 92 uA, so the failure is the operating point of the whole deck. On commit 517cf87 the divider bench's operating-point fallback solves the deck, and the divider divides at ss_cold in both modes.

## Detector at both crossings

The detector's threshold search stops at ss_cold and at ff_hot because its early output does not hold through the reference cycle, so the model rows get no detector figures. At tt on the same blocks the detector bench finds its threshold at −0.19 ps. The detector is biased from ib_pd, which the new bias holds at 91 to 109 uA at the crossings, so the cause is not the bias current alone. On commit 517cf87, with the detector bench's latch flush, the model bench runs through at ff_hot, but the detector still fails in the same way at ss_cold. The cause there is not found yet.

## Divider that does not divide on a 0.68 to 0.70 V clock

At ff_hot in 3G, and at ss_fast_passives in both modes (also on commit aaa1bd5), the tank settles at its lock code and the clock swings 0.68 to 0.70 V peak-to-peak, but the divider's outputs stay below the 0.175 V that counts as dividing. With the former bias the same corners gave 0.79 to 0.95 V of clock and the divider divided.

## Power-down current at ff_hot

With both enables low the whole analog part draws 1233 uA from vdd and 195 uA from vcc at ff_hot, against the 50 uA allowed at that corner. ngspice prints a NaN in its temperature limiting function during the same run, so the operating point may be a false one. On commit 517cf87 the currents are 216 uA from vdd and 15.8 uA from vcc, so vdd still misses. At ss_cold the power-down run stops with a time step too small at xbias.xq1.

## Singular matrix at the bandgap's parallel HBTs

At ss_fast_passives the oscillator bench stops on "Warning: singular matrix: check nodes q.xbias.xq2e.qnpn13g2#baseBI and q.xbias.xq2b.qnpn13g2#baseBI", printed during gmin stepping that then completes. The eight diode-connected units of xq2 sit in parallel with no resistance between them, which likely leaves the solver unable to tell their inner base nodes apart. The log filter passes only the one-node form of this warning, so the run counts as failed. The warning did not recur on the quasi-static fine bank (commit aaa1bd5), where the same bench runs through at that corner. Each unit now sits on its own rppd emitter resistor, and the oscillator bench's operating points at ss_fast_passives and ff_slow_passives print no such warning (Bias failures, "Singular matrix at the bandgap's eight-unit branch").
