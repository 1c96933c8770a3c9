# Bias failures

## Core mirror squeezed at the slow corner

The first core used 4u/2u PMOS mirrors. They needed more than 1 V of source-gate voltage at 37 uA, which pushed the resistor-side NMOS into triode, so the current fell by 30% at ss and rose by 38% at ff. The PMOS devices were widened until the mirror gate sat near 0.6 V below vdd.

## Current rose too much at 125 C

With a device ratio of 4 and a low overdrive, the core behaved like a mobility-referenced source and gave +18% at ss against tt. A ratio of 2 at about 0.2 V of overdrive lets the mobility drop with temperature offset the resistor drift, and the spread over ss and ff fell to about +7% and -6%.

## Slow restart after enable

The five 120u/2u output gates put about 10 pF on the mirror gate, and a 1u/0.5u start-up device barely pulled it down, so the outputs took 1.9 us to settle within 1% after en rose, against the 1 us that the sequencer allows. The output and core PMOS devices were shortened to L = 1u, which cut the gate load to about 3 pF, and the start-up device was made 4u/0.13u with a stronger pull-up. The restart now takes 0.28 to 0.38 us.

## Output current at the crossing corners

The self-biased core sets its current from the rppd resistor and the NMOS overdrive, which move together
over the three signed-off corners (+7% at ss, −6% at ff). At the crossings they do not: each output gives
61 uA at ss and −40 °C, and 150 uA at ff and 125 °C with the low supplies (doc/crossings.md, against about
103 uA at tt). The detector loses its clock-pair cut-off at 61 uA and moves its threshold to −7.8 ps at
150 uA, and the divider and feedback divider find no operating point at ss and −40 °C. Not mended yet: the
bias needs a reference that holds its current over temperature at both process extremes.
