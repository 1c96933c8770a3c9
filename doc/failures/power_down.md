# Power-down failures

## Analog part drawing 0.6 mA with both enables low
With en_bias and en_dco low, pll_analog drew 0.607 mA from vdd and 0.137 mA from vcc at tt. The four self-biased tap inverters in qdiv rested at their threshold and conducted, and the core's base bias divider and the clock buffer's base and clock common-mode dividers on vcc had no switch.

Each tap's first inverter now has a PMOS head that opens when disabled, and its input is pulled to vss, so the 50 kOhm bias resistor carries no current and every stage rests at a rail. The vcc dividers each have an NMOS foot under their long leg. The core drives its foot from en through a vdd to vcc level shifter of the band shifter's sizes. Neither qdiv nor dco_buf has an enable pin, and dco_buf has no vdd, so each takes its enable from its own bias line: a 1u/0.5u NMOS copies a quarter of the reference current against a 0.15u/10u PMOS pull-up, and with the bias off the line rests near vss (16 mV at ff and 125 C) and the pull-up wins. The sense costs 0.6 uA from vdd and 1 uA from vcc while enabled.

Power-down bench (bluetank.power_down), schematic, the blocks before and after the change, with the bias block of the same commit:

| corner | vdd before | vcc before | vdd after | vcc after |
|---|---|---|---|---|
| tt | 606.9 uA | 137.4 uA | 123.8 uA | 0.16 uA |
| ff_hot | 1232.7 uA | 195.5 uA | 216.4 uA | 15.8 uA |

At ff_hot the vcc current is leakage. Of the 15.8 uA, 10.1 uA flows in the core: with its foot open the base bias rises to vcc, and the core pair passes the leakage of the 240 um tail devices. Note also that ckp and ckn rest at vcc in power-down, so the divider's clock gates see vcc to vss, inside the thin-oxide limit at every corner.

The enabled operating point moves by 1.3 mV on the core's base bias, 1.5 mV on the buffer's base bias and 1.1 mV on the clock common mode, and the tap's bias point falls by 3 mV (operating point of pll_analog with both enables high, tt).

## Feedback divider drawing 54 uA with its clock held high
The first version opened a foot under each tap's first NMOS and pulled the input to vdd, which left div2 high. The TSPC divider then drew 53.5 uA at tt with its clock held high and rst_n low, against 1.2 uA with the clock low. The taps now use a head and a pull-down, so div2 rests low.

## Dividers on vdd that stay on
After the first fix, almost all of the remaining vdd current flowed in four resistor dividers with no switch: the coarse bank's vmid divider (28.3 uA at tt, 45.0 uA at ff_hot), the fine bank's two channel-node dividers (31.4 uA each at tt, 49.9 uA each at ff_hot) and the core's swlow divider (31.3 uA at tt, 49.6 uA at ff_hot). Together they were 122.4 uA of the 123.8 uA at tt and 194.4 uA of the 216.4 uA at ff_hot, against the specification's 10 uA at tt and 50 uA at ff_hot. The banks had no enable pin.

Each of the four dividers now ends in an NMOS foot (16u/0.13u, two fingers) gated by en, the oscillator's own enable (en_dco at pll_analog). The coarse and fine banks gained an en pin, which the dco subcircuit wires to its own en, so the ports of dco are unchanged. With the feet open vmid, xp, xn and swlow rest at vdd. Every coarse switch is then on with no voltage across its gate, no fine unit sees more than vdd from gate to channel, and the band switch's gate sees vcc less vdd (0.30 V at ff) where it saw 1.39 V before.

The foot sits under the short leg, so it moves its node by (vdd less the node) times its share of the divider, three to five times what it would move it in the long leg. A PMOS head in the long leg would need an inverted enable in each bank and would leave swlow, and with it the band switch's gate, at vss in power-down. 16u keeps every move near 1 mV at tt and under 2.1 mV at ff_hot.

Power-down bench (`python3 -m bluetank.power_down --corner C`), schematic. Before is commit 896fd62 (run folders build/h_pd/pd_before_tt and pd_before_ff_hot), after is the netlist of commit 8e456fd (build/h_pd/pd_after_tt and pd_after_ff_hot). Each run took 5 to 10 CPU seconds.

| corner | vdd before | vcc before | vdd after | vcc after | vdd limit |
|---|---|---|---|---|---|
| tt | 123.8 uA | 0.16 uA | 1.39 uA | 0.13 uA | 10 uA |
| ff_hot | 216.4 uA | 15.8 uA | 22.7 uA | 15.6 uA | 50 uA |

The bias bench at tt (`python3 -m bluetank.bias --corner tt`, build/h_pd/bias_before_tt and bias_after_tt) gives the same start (18.35 us) and restart (0.23 us) on both commits, and idd_off_ua falls from 123.8 to 1.39. At ff_hot the bias bench (build/h_pd/bias_after_ff_hot) prints idd_off_ua 22.67 and icc_off_ua 15.61 on the new netlist.

The enabled operating point was compared node by node on pll_analog with both enables high and the power-down bench's other input levels (a `.op` of that deck made by the run-folder script build/h_pd/op_enabled.py, which is not a bench of the project, in build/h_pd/op_before_C and op_after_C). Only the four divider nodes moved by more than 0.5 mV:

| node | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| vmid | +0.82 mV | +1.08 mV | +0.84 mV | +1.70 mV |
| xp, xn | +0.92 mV | +1.20 mV | +0.93 mV | +1.88 mV |
| swlow | +1.01 mV | +1.32 mV | +1.03 mV | +2.08 mV |

At ss, ff and ff_hot the detector's latch and output nodes also came out in another state of the latch, whose inputs are static in this deck. The detector is not part of the change. At ff the operating point of the new netlist needed the plain Newton solve, because gmin and source stepping failed at the clock buffer's HBTs with `.options noopiter`.

Oscillator bench at tt (`python3 -m bluetank.dco --corner tt --ndiv N`), schematic, commit 896fd62 against the netlist of commit 8e456fd (build/h_pd/dco_before_tt_N and dco_after_tt_N):

| figure | ndiv 32 before | ndiv 32 after | ndiv 24 before | ndiv 24 after |
|---|---|---|---|---|
| below_target_pct | 10.994 | 10.994 | 10.426 | 10.426 |
| above_target_pct | 11.248 | 11.247 | 10.883 | 10.883 |
| fine_span_steps | 3.846 | 3.847 | 3.891 | 3.891 |
| oxide_stress_v | 1.3426 | 1.3416 | 1.3046 | 1.3038 |
| icc_ma | 6.082 | 6.082 | 4.082 | 4.082 |
| cpu_s | 99.8 | 107.3 | 91.7 | 95.7 |

At ff in 4G, where oxide_stress binds, the same bench reads 1.5471 V before and 1.5461 V after, with 5.64% below and 16.87% above the target on both (build/h_pd/dco_before_ff_32 and dco_after_ff_32, 107 and 112 CPU seconds).

The start from power-down was run at tt on pll_analog with the bias block running, en_dco rising at 10 ns through its pin resistor and div_rst_n released at 150 ns, 300 ns at 5 ps steps (a transient of the power-down deck made by the run-folder script build/h_pd/start_sequence.py, in build/h_pd/start_before_tt and start_after_tt, about 13 minutes each). On the new netlist vmid and swlow start at vdd and fall with a time constant of about 17 ns. The tank passes 0.1 V differential 21 ns after en_dco (17.5 ns before), its frequency is within 6 ppm of its final value 118 ns after en_dco (1 ppm before) and within 1 ppm by 150 ns. The band search's first count begins 24 reference cycles (192 ns) after en_dco. From 250 to 300 ns the clock, I, Q and feedback outputs all toggle (196, 99, 99 and 6 rising edges).

## Feedback divider conducting at ff and -40 C
With the oscillator's dividers open, the power-down bench at ff (`python3 -m bluetank.power_down --corner ff`, netlist of commit 8e456fd, build/h_pd/pd_after_ff) still reads 93.2 uA from vdd, against 240.0 uA on commit 896fd62. An operating point of the same deck with a 0 V source in each vdd branch of pll_analog (a run-folder copy of the blocks, build/h_pd/probe_off_ff) puts 93.2 uA of it in tspc_div. With its clock stopped low and rst_n low, the divider's held outputs and stage nodes settle at 0.25 to 0.86 V, so the following stages conduct. At tt the divider draws 1.24 uA and at ff_hot 0.76 uA, so neither power-down row sees it. It is not fixed yet.

## Power-down operating point at ff and 125 C
The first run of the power-down bench at ff_hot failed its operating point: the plain Newton solve took the HBT thermal nodes to NaN, after which gmin and source stepping both failed. The bench now starts those nodes at zero and skips the plain solve (.options noopiter).
