# Bias failures

## Core mirror squeezed at the slow corner

The first core used 4u/2u PMOS mirrors. They needed more than 1 V of source-gate voltage at 37 uA, which pushed the resistor-side NMOS into triode, so the current fell by 30% at ss and rose by 38% at ff. The PMOS devices were widened until the mirror gate sat near 0.6 V below vdd.

## Current rose too much at 125 C

With a device ratio of 4 and a low overdrive, the core behaved like a mobility-referenced source and gave +18% at ss against tt. A ratio of 2 at about 0.2 V of overdrive lets the mobility drop with temperature offset the resistor drift, and the spread over ss and ff fell to about +7% and -6%.

## Slow restart after enable

The five 120u/2u output gates put about 10 pF on the mirror gate, and a 1u/0.5u start-up device barely pulled it down, so the outputs took 1.9 us to settle within 1% after en rose, against the 1 us that the sequencer allows. The output and core PMOS devices were shortened to L = 1u, which cut the gate load to about 3 pF, and the start-up device was made 4u/0.13u with a stronger pull-up. The restart now takes 0.28 to 0.38 us.

## Output current at the crossing corners

The self-biased core set its current from the rppd resistor and the NMOS overdrive, which move together
over the three signed-off corners (+7% at ss, −6% at ff). At the crossings they do not: each output gave
61 uA at ss and −40 °C, and 150 uA at ff and 125 °C with the low supplies, against about 103 uA at tt.
The detector lost its clock-pair cut-off at 61 uA and moved its threshold to −7.8 ps at 150 uA, and the
divider and feedback divider found no operating point at ss and −40 °C.

The core was replaced by a bandgap-referenced source. An NMOS-input amplifier holds two npn13G2 branches
(one unit against eight, R2 in series with the eight) at equal voltage, and an rppd R1 across each branch
adds a current of vbe/R1. Each branch then carries (vbe + (R1/R2) VT ln 8)/R1, so the swing of every rppd
load is set by a ratio of rppd resistors and a bandgap voltage, whatever rppd's sheet corner and its
+170 ppm/K drift. The R2 length was chosen in a temperature sweep from −40 to 125 °C: 16 um left the
swing rising by 2.5% over the range, and 18 um (16.8 um after scaling both resistors for 100 uA at tt)
holds it within 0.5% at tt, ss, ff and both crossings. The current now follows rppd's corner instead:
89.9 uA at ss, 111.7 uA at ff, 92.3 uA at ss and −40 °C and 109.0 uA at ff and 125 °C (bias bench,
schematic).

## Thermal node of the bandgap transistors

The first transient of the new core stopped at the restart after en at ff, −40 °C with wcs passives, with
"the temperature limiting function received NaN" on one of the eight npn13G2 units. Each unit dissipates
about 10 uW, so their self-heating (selft=0) was switched off, and the run completes at every corner.

## Restart read as slow from a numerical ringing

With trap integration the diode currents of the bias bench rang step to step by about 1% for microseconds
after the en edge, while every node voltage stayed still. The 1% settling band read this as a restart of
0.75 us at ff, −40 °C with wcs passives. The bench now integrates with Gear, and the restart is 0.13 us there.

## Detector threshold follows the bias current

With the bandgap bias the detector bench (`python3 -m bluetank.bbpd`, schematic) reads an offset of
−0.19 ps at tt, +4.81 ps at ss and −2.26 ps at ff, against the ±1 ps of its row. The threshold moves with
the detector's own current, not with its swing. At ss, with R1 and R2 both shortened in a diagnostic copy
of the bias, it read +2.86 ps at 100 uA and +0.82 ps at 110 uA, about 0.2 ps for each uA. The dummy gates
of the reference buffer had centred it on the old core's currents (about 110 uA at ss and 97 uA at ff).
At the crossings the detector still fails: early does not hold through a cycle at ss and −40 °C (at 92 uA,
and at 102 uA in the diagnostic copy), nor in the first cycle at ff and 125 °C (109 uA). At ff and 125 °C
with 80 uA it reads +13.1 ps.
Not mended yet: the detector needs its threshold centred on a current that holds over the corners.

## Clock buffer base-collector voltage at ff

The divider bench (`python3 -m bluetank.qdiv`, schematic, with every other block as committed) reads
buf_vbc_max_v = 0.482 V in 3G and 0.483 V in 4G at ff with the bandgap bias, against the 0.4 V that the
clock buffer's HBTs are held to. The old core gave 0.378 V in 3G at ff on the same tree. At −40 °C the
coil's lower resistance raises the tank swing, and the old core's −6% at ff had offset it. Now ib_dco
gives 112 uA there, the tank swings 0.93 V against 0.81 V, and the buffer's collector swing holds its tt
value (0.81 Vpp against 0.70). At ff and 125 °C the figure fell from 0.486 V to 0.281 V (3G) and
0.297 V (4G), and it is 0.300 V at tt and 0.098 V at ss (4G).
The current that holds the CML swings rises by the rppd corner's 11% at ff, so the buffer must keep its
margin at the cold end itself. Its input attenuators now pass 0.45 of the tank swing to the bases instead
of 0.63 (27 fF over 22 fF in place of 40 fF over 13 fF, for about the same 15 fF of tank load), which cuts
the base swing at ff from 0.60 to 0.45 V peak-to-peak a side. The base bias, the tail and the loads are
unchanged, because a lower base bias would take the tail's last 0.15 V of headroom at ss and −40 °C, and
smaller loads the clock swing at ss. The divider bench (schematic, on top of commit 896fd62) now reads 0.365 V (4G) and 0.367 V (3G) at ff,
0.221 V and 0.270 V at ss and −40 °C, and 0.03 to 0.23 V elsewhere. At ss the clock falls from 0.154 to
0.135 V peak a side in 4G, which still kicks and clocks the divider. A 160u tail with 5 kOhm base resistors
on top of the smaller attenuator gave 0.140 V at ss but 0.391 V at ff, and was not kept.

## Divider runs at the crossings

In 3G at ff and 125 °C the divider bench reports no division: its latch, kicked at 0.5 ns while the tank
is still growing from the lower ib_dco, returns to its balance point. With the kick moved to 1.5 ns in a
diagnostic copy of the bench deck the divider toggles at half the clock from about 1.5 ns on, which
shows the operating point is there. At ss and −40 °C the divider bench still finds no operating point,
as it did with the old core on the same tree: the oscillator's HBT thermal nodes go to NaN.

## Singular matrix at the bandgap's eight-unit branch

The oscillator bench at tt in 3G (`python3 -m bluetank.dco --corner tt --ndiv 24`, commit 636a78d) stopped
at coarse 4, fine 0 on "Warning: singular matrix: check nodes q.xbias.xq2g.qnpn13g2#collCI and
q.xbias.xq2f.qnpn13g2#collCI", printed during gmin stepping. The ΔVbe branch was then eight identical
npn13G2 copies on the same three nodes. Gmin stepping completes, but the log filter fails a run on the
two-node form of the warning. On commit 98ce3aa the same copies print the one-node form in all 13 code
decks of the 3G bench, which the filter passes, so the bench runs through there by luck.

An interim fix made the branch one instance with m=8. The multiplier does reach the kit's device inside
its subcircuit (with m=1 the bias bench reads 47 uA at ib_dco), but the team's netlists repeat an
instance instead of using m. The branch is now eight copies, each on its own rppd emitter resistor
(w=1u l=0.5u, about 0.2 kohm). The resistors act as Re/8, about 25 ohm, in series with R2, which reads
−0.2% on every output, so R2 was shortened from 16.8 um to 16.7 um. The resistors are rppd like R1 and
R2, so the temperature trim holds.

Three forms were tried. Each was screened on a diagnostic copy of the oscillator bench's 13 code decks in
each band, with the transient cut to three steps, so that only the operating point is solved. The plain
copies print the warning in every deck at tt, and m=8 prints none.

| Form | Operating points | Bias bench at tt (schematic) |
|------|------------------|------------------------------|
| Own base node, an rppd from ve to each base | clean at tt, ss, ff and ss_cold, but the one-node warning in 5 of 13 decks of each band at ff_hot | 100.01 uA, the same as m=8 |
| Nx=1 against Nx=8, one instance each | clean at tt | 106.5 uA, restart 0.72 us |
| Own emitter resistor, R2 16.7 um | clean at tt, ss, ff, ss_cold, ff_hot, ss_fast_passives and ff_slow_passives in both bands | 100.02 uA |

The kit's npn13G2 layout cell allows at most ten emitters, so an 8:1 pair at Nx=10 cannot be one instance
against another. The Nx=1 unit runs at ten times the current density, and its higher vbe moves the current
and the temperature trim. The emitter-resistor form was kept.

The bias bench (`python3 -m bluetank.bias --corner C`, schematic, commit cf5d276) reads:

| Corner | ib_dco | ib_buf | ib_pd | Start-up | Restart |
|--------|--------|--------|-------|----------|---------|
| tt | 100.02 uA | 98.70 uA | 99.02 uA | 18.35 us | 0.23 us |
| ss | 89.93 uA | 88.45 uA | 88.84 uA | 17.98 us | 0.43 us |
| ff | 111.72 uA | 110.44 uA | 110.75 uA | 17.69 us | 0.13 us |
| ss_cold | 92.27 uA | 90.82 uA | 91.19 uA | 18.07 us | 0.19 us |
| ff_hot | 109.00 uA | 107.37 uA | 107.79 uA | 17.88 us | 0.43 us |

ib_div and ib_obuf equal ib_dco and ib_buf. Against m=8 the outputs moved by less than 0.03 uA (100.01 uA
at tt on commit 98ce3aa and the figures in "Output current at the crossing corners"). At ss_cold the bench
stops in its power-down run, with m=8 on commit 98ce3aa as well: every node goes to NaN at the initial
point. The ss_cold row above was read from the start-up deck's table with the bench's own figures_of. A
diagnostic copy of that power-down deck with `.options noopiter rshunt=1e12` solves (0.51 uA from vdd),
and one with gmin=1e-11 does not. The power-down deck is not changed here.

On commit cf5d276 the oscillator bench at tt (schematic) runs through every code with no singular-matrix
line in any log. In 3G it reads 10.43% below and 10.88% above the target with a fine span of 3.89 steps
(92 CPU s), and in 4G 10.99%, 11.23% and 3.84 steps (122 CPU s). The power-down bench at tt
(`python3 -m bluetank.power_down`) reads 1.40 uA from vdd and 0.13 uA from vcc.
