# blue-tank

blue-tank is a bang-bang digital PLL on IHP SG13G2. It multiplies a 125 MHz reference to a 4.0 GHz or
3.0 GHz npn13G2 LC oscillator, whose coil is switched between two bands, and divides it by two into the
four phases I, Q, Ib and Qb at 2.0 GHz or 1.5 GHz for the lanes of a multi-lane receiver. A CML
bang-bang detector compares the reference with the output of a TSPC feedback divider, and control logic
on the reference clock steers a 64-unit fine capacitor bank through a gear-shifting proportional-integral
filter. A register write selects the mode.

```
 ref 125 MHz ──► bbpd ──early──► pll_ctrl (SystemVerilog, 125 MHz) ──► lock, status registers
                  ▲                 │ band  coarse[6:0]  fine[63:0]  sel16  div_rst_n
                  │ fb  st[7:0]     ▼
             tspc_div ◄─div2── qdiv ◄── dco_buf ◄── dco_core + coarse_bank + fine_bank
             ÷16 / ÷12         ÷2, I Q Ib Qb ──► four lanes' CML inputs
 bias (rppd) feeds dco_core, dco_buf, qdiv and bbpd
```

Every analog block is a hand-written transistor subcircuit in blocks/, the coil is a pi model in models/
because the kit has no inductor model, and the logic is in rtl/. The datasheet is doc/datasheet.md.

## Results

The quadrature divider with its output buffers is drawn (layout/qdiv.py), and every configuration simulates
it as Magic extracts it from that layout, with each device's fingers merged into one instance. The other
blocks are schematics; a row says "extracted divider" where the divider is in its bench. Model figures come
from the loop model with parameters from block runs at the same corner. Each figure names the run that
made it. Unless a row says otherwise, the figures are from the sign-off run of the CI check on commit
3abb056 (a clean clone, empty HOME, 8 cores of 2.45 GHz), worst over the corners and modes. The corners are
tt (27 °C, vdd 1.2 V, vcc 1.5 V), ss (125 °C, 1.14 V, 1.425 V) and ff (−40 °C, 1.26 V, 1.575 V).
doc/datasheet.md has every table, and its Rows section the sign-off rows with their status.

| figure | value | source and run |
|---|---|---|
| band coverage, both modes, every corner | at least 4.8% below and above each target (limit 1%) | extracted divider, dco bench |
| fine span over the largest coarse carry | 2.90 steps or more (limit 2) | extracted divider, dco bench |
| inductance ratio and Q against the series-impedance relation | 0.15% and 0.32% at worst (limits 5% and 20%) | schematic, tank bench |
| largest thin-oxide gate-to-channel voltage | 1.552 V at worst (own row 1.65 V) | extracted divider, dco bench |
| recentre phase hit at the outputs, every carry near the lock code and the MSB carry | 11.6 ps at worst (own row 20 ps) | extracted divider, carry bench |
| detector offset | +0.474 ps at ss, −0.233 ps at ff (own row ±1 ps) | schematic, bbpd bench |
| detector offset under mismatch, 30 samples at tt | +12.37 ps at mean and 3 σ (limit ±5 ps), missed | schematic, bbpd bench |
| bias currents | 88.5 uA (ss) to 111.7 uA (ff), start-up 18.35 us at worst | extracted divider, bias bench |
| power-down at tt | vdd 3.93 uA, vcc 0.13 uA (own rows 10 uA) | extracted divider, bias bench |
| lock time from the worst start of the grid | 1.72 us at worst (limit 3 us, own row 2 us) | model |
| lock flag from a 25 ps start in settling gear | 88 cycles at the median and 140 at the worst (own rows 100 and 200) | model |
| mean phase error once locked | +0.98 ps at worst, ss 4G (limit ±5 ps) | model |
| random jitter at ss, 10 kHz to 62.5 MHz | 0.40 ps rms at worst (limit 1.5 ps), an estimate from device noise and simulated sensitivities | model |
| tracking bandwidth | 1.74 MHz at worst (limit 3 MHz) | model |
| phase excursion over two recentres each way, lock held | 8.5 ps at worst (own row 20 ps) | model |
| duty cycle | 49.911 to 50.056% (limit 48 to 52%), with the crossings, from balance | extracted divider, qdiv bench |
| divider start from balance, no latch kick | divides from 10 ns on at the lock code and at coarse 64 at every corner and crossing in both modes, within 2.4 ns of the start (own row) | extracted divider, qdiv bench |
| divider start beyond the target ±1% | divides from balance at tt, ss, ff, ss_cold and ff_hot in both modes | extracted divider, `make divider-start` on commit 853bac2 |
| drawn divider, quadrature with no mismatch | −0.646° at worst, ff 3G (limit ±1.5°), from balance, drc and lvs clean | extracted, qdiv_drawn bench, signoff/qdiv.toml |
| drawn divider, cell and wiring | 181.3 um by 141.8 um, 618.7 fF of wire, every pair interdigitated ABBA with end dummies | layout and extracted, the same run |
| quadrature error at ss, 30 mismatch samples | −5.87° at mean and 3 σ in 4G (limit 1.5°), missed | extracted divider, qdiv bench |
| reference spur | −64.2 dBc or lower at every corner and mode (limit −40 dBc) | extracted divider on a behavioural tank, spur bench |
| logic bench | 16 cocotb cases, 0 failures, 0 unknown outputs after reset | RTL, logic bench |
| logic through the stock OpenROAD flow | routed with 0 violations; setup +0.192 ns (slow) and +0.384 ns (fast); hold +0.375 ns (slow) and +0.130 ns (fast); 13,937 cells | routed layout, flow bench |
| logic power at 125 MHz, locked | 13.20 mW at the typical corner (stretch figure 3 mW, missed); total with the analog part 37.05 mW against the 35 mW goal, missed | routed layout, flow bench, and loop_tt |
| whole loop on transistors, tt, 4G | locked: pulled in from +25.3 ps, within 10 ps of its final mean from cycle 13, lock flag from cycle 82 held to the end; mean error +0.53 ps, power 23.85 mW, model agreement 16.30%, 4526 CPU s on a slow host | extracted divider, loop_tt |
| corner loop bench | settled, count and sign met at every corner and mode, model agreement 4.3 to 7.2% | extracted divider and model, loop bench |

## Commands

Set up and run the main job, the whole loop on transistors at the typical corner with its lock transient
plotted to doc/plots/lock_tt.png:

    make main

The committed doc/plots/lock_tt.png is generated: it was drawn by `python3 -m bluetank.loop_tt --replot
build/signoff/pll/spec/loop_tt/tt_ndiv_32 --plot doc/plots/lock_tt.png` from the loop_tt run of the CI check on
commit 3abb056, which locked.
The other plots in doc/plots are drawn by bluetank.tuning_plot and
bluetank.model_plots from the runs that their titles name.

Run the tests (this is what CI runs):

    make test

`make test` installs the Python packages in requirements.txt, runs the unit tests with pytest, prints
signoff/pending, draws the divider's layout from source, runs `signoff run signoff/pll.toml`,
`signoff run signoff/crossings.toml` and `signoff run signoff/qdiv.toml` whole, one after another, and
prints the core count, each bench run's CPU time and their sum.

## Tools

The project needs these tools on the machine:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: it runs the benches at the corners of signoff/pll.limits.toml and signoff/crossings.limits.toml and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending |
| ngspice 45, with XSPICE and d_cosim for Icarus | every circuit simulation, and the logic in the loop |
| Icarus Verilog 13 | the logic's unit tests, and the logic inside ngspice |
| the IHP SG13G2 kit under `$PDK_ROOT` | device models and corners |
| Python 3.11 with numpy, pytest, matplotlib, cocotb, gdstk and the klayout module | benches, measurements, plots, the logic's cocotb bench and the divider's layout |
| KLayout, Magic and netgen | the kit's DRC deck, extraction and LVS of the drawn divider, which `signoff` runs |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys (read_slang) and OpenROAD | the logic's flow to a routed layout (flow/run.sh), a bench of the sign-off |

A command that is missing one of them stops with a message that names it.

## Outside CI

| command | what it runs |
|---|---|
| `make main` | the whole loop on transistors at tt in 4G (loop_tt) with its plot, about 55 CPU minutes on a 2.45 GHz core; the same run is a bench of the sign-off |
| `make layout` | the divider's layout, build/layout/qdiv.gds, from layout/qdiv.py, which every configuration extracts and simulates (CI runs it before the sign-off) |
| `make layout-plot` | redraws doc/plots/qdiv_layout.png from that layout |
| `make crossings` | each block's shortest bench at the two passive crossings (ss with fast passives, ff with slow passives), recorded in doc/crossings.md; the slow-cold and fast-hot crossings are sign-off's, in signoff/crossings.toml |
| `make divider-start` | the divider bench from balance eight coarse steps either side of the lock code, beyond the target ±1% of each band, at tt, ss, ff, ss_cold and ff_hot in both modes, recorded in doc/divider_start.md, 21 CPU minutes on commit 853bac2 |
| `make loop-corners` | the corner loop bench at every corner and mode, 6.5 to 9.5 CPU minutes each; the same runs are a bench of the sign-off |
| `make floor` | the numerical frequency floor of the loop deck with the codes held |
| `make flow` | the logic through the stock OpenROAD flow on 4 threads (NUM_CORES sets them), about 26 minutes of wall time and 82 CPU minutes; the same run is a bench of the sign-off |
| `python3 -m bluetank.window_scan` | the model's lock cycle at tt in 4G from a 25 ps settling start against preset offset and gear window, 16 reference seeds, in about a second |

## Status

Every row, cell and fault of the specification that is not met or not built yet stands on
signoff/pending with its reason, and CI prints that list. The whole loop on transistors locks as a met row
of the sign-off, the corner loop bench meets its rows at every corner and mode, and a recentre moves the
outputs by no more than 11.6 ps. The divider starts by itself from balance at every corner and crossing.
Open are the detector's offset and the quadrature error under mismatch,
and the logic's power with the total power goal that it takes. The logic meets 125 MHz at both corners
on its routed layout. The drawn divider passes drc and lvs, meets its own row in signoff/qdiv.toml, and
every configuration simulates it as extracted.

The CI check on commit 3abb056 (a clean clone beside a copy of the shared folder, empty HOME, 8 cores of
2.45 GHz) passed, exit 0, but took 7690 s, over the 120-minute limit, on a host that ran about twice as slow
as on earlier checks: a divider bench run that took 29.6 CPU s earlier on the same day took 67.8 and 74.1 CPU
s after it, and ngspice took 23.5 ms a step on the whole-loop deck against 11 to 17 ms on earlier checks.
Unit tests took 377 s (731 passed), signoff/pll.toml 6661 s with SIGNOFF OPEN (every failure on
signoff/pending) and the planted faults 3 of 3 caught in 1054 s within it, signoff/crossings.toml 598 s
with SIGNOFF PASS, and signoff/qdiv.toml 41 s with SIGNOFF PASS. The benches took 517.2 CPU minutes, 116.3
of them in the logic's flow on 4 threads, 75.4 in loop_tt and 61.9 in the divider bench of signoff/pll.toml,
whose runs now start from balance and last 10 ns plus the measured cycles. The logic's flow, which holds no
analog block, took 116.3 CPU minutes against 79.0 on the check on commit 8c78762. That check, before the divider started from balance, passed in
4444 s with 303.3 CPU minutes of benches.
The log of `make test` prints the core count, each bench run's CPU time and their sum, and the wall
time of the unit tests, the sign-off of each configuration and the planted faults.
