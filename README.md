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

Every figure is from the schematic (no block is drawn yet) at the typical corner (tt: 27 °C, vdd 1.2 V,
vcc 1.5 V) unless the row says otherwise, and names the run that made it. The specification's rows, with
their status, are in doc/datasheet.md.

| figure | value | source and run |
|---|---|---|
| whole loop on transistors, 4G | locks from a +50 ps start in settling gear and holds 44 cycles within 10 ps | schematic, loop_tt |
| mean phase error at the detector, last 16 cycles | +3.5 ps | schematic, loop_tt |
| power of the analog supplies while locked | 20.2 mW (limit 35 mW) | schematic, loop_tt |
| CPU time of the whole-loop run | 53 minutes for the main run, 10.9 ms a time step | loop_tt on this machine, one ngspice thread |
| oscillator range, 4G band (coarse 0 to 127, fine 32) | 3.577 to 4.451 GHz (−10.6% to +11.3%) | schematic, python3 -m bluetank.dco --band 1 |
| oscillator range, 3G band | 2.695 to 3.315 GHz (−10.2% to +10.5%) | schematic, python3 -m bluetank.dco --band 0 |
| fine unit, 4G / 3G | 537 kHz / 363 kHz, 7.3 / 6.9 coarse steps over the bank | schematic, python3 -m bluetank.dco |
| I and Q at 2.0 GHz from a 0.15 V tank | duty 50.00%, quadrature error 0.01°, no mismatch | schematic, python3 -m bluetank.qdiv --amplitude 0.15 |
| feedback divider at 2 GHz | 16 clock edges a period, 296 ps clock to fb | schematic, python3 -m bluetank.tspc modes |
| detector decision offset | −0.45 ps, with a 3.1 ps dependence on the previous decision | schematic, python3 -m bluetank.bbpd |
| logic outputs unknown after reset | 0 | RTL, Icarus reset test (python3 -m bluetank.logic_bench) |

## Commands

Set up and run the main job, the whole loop on transistors at the typical corner with its lock transient
plotted to doc/plots/lock_tt.png:

    make main

The committed doc/plots/lock_tt.png is generated: it was drawn by `python3 -m bluetank.loop_tt --replot
RUNFOLDER --plot doc/plots/lock_tt.png` from the folder of the sign-off run whose figures are in the table
above.

Run the tests (this is what CI runs):

    make test

`make test` installs the Python packages in requirements.txt, runs the unit tests with pytest, prints
signoff/pending, and then runs `signoff run signoff/pll.toml` whole.

## Tools

The project needs these tools on the machine:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: it runs the benches at the corners of signoff/pll.limits.toml and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending |
| ngspice 45, with XSPICE and d_cosim for Icarus | every circuit simulation, and the logic in the loop |
| Icarus Verilog 13 | the logic's unit tests, and the logic inside ngspice |
| the IHP SG13G2 kit under `$PDK_ROOT` | device models and corners |
| Python 3.11 with numpy, pytest and matplotlib | benches, measurements and plots |

A command that is missing one of them stops with a message that names it.

## Status

Every row, cell and fault of the specification that is not met or not built yet stands on
signoff/pending with its reason, and CI prints that list. The first whole loop locks on transistors at
the typical corner; the corner benches, the loop model, band search, loss of lock, the logic's flow and
the drawn divider are still to come.
