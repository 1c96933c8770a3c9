# Quadrature spacing at 3 sigma of mismatch

The quadrature row asks for a spacing error of at most 1.5 degrees at 3 sigma of mismatch, at ss in both modes, with no trim. The divider is a CML master-slave divide-by-2 with a CML buffer on each latch (blocks/qdiv.sp), clocked by the oscillator through dco_buf. Every figure below is from the schematic, run with `python3 -m bluetank.qdiv` at ss under the sample headers that signoff writes (mismatch libraries, seed equal to the sample number).

## Design before attempt 4

| mode | samples | mean | 1 sigma | 3 sigma | worst sample |
|---|---|---|---|---|---|
| 4G (ndiv 32) | 1 to 14 | -0.61 deg | 1.67 deg | 5.0 deg | -3.10 deg |
| 3G (ndiv 24) | 1 to 15 | -0.50 deg | 1.29 deg | 3.9 deg | -2.15 deg |

The last full sign-off run of 30 samples gave 5.0 and 3.9 degrees at 3 sigma, the same. Most of the error is a duty error of one output, not a shift of both Q edges. In sample 7 of 4G, for example, I is at 50.01% and Q at 50.67%, and the falling spacing is 2.5 degrees while the rising one is 0.2 degrees. The row is missed by a factor of about 3.3 in 4G.

## Attempt 1: load resistors at four times the area
The latch loads went from 2u by 3.6u to 4u by 7.2u and the buffer loads from 3u by 2.04u to 6u by 4.08u, at the same resistance. The kit scales the rppd sheet mismatch with area and adds 0.01 um of width and length spread, so each load's mismatch should have halved. On the same seeds the rms spacing error moved from 1.64 to 1.59 degrees in 4G (8 samples) and from 1.30 to 1.27 in 3G (10 samples), and the I swing at ss in 4G fell from 0.643 to 0.605 V. The loads are not what sets the error, and the change was not kept.

## Attempt 2: output buffer pairs of twice the width
On top of attempt 1, the buffer input pairs went from 24u to 48u (0.13u long). With no mismatch at ss in 4G, the spacing error rose from 0.02 to 1.60 degrees, because the latches slow down under the larger load at 4 GHz. On four samples the rms error rose from 1.72 to 2.73 degrees in 4G and stayed at 1.65 to 1.68 degrees in 3G. The change was not kept.

## Mismatch switched off by group
Sample 7 in 4G was also run with mismatch switched off (mm_ok=0) in one group of devices at a time. Matching the div2 tap and its dummy left the result unchanged (Q duty 50.67%). Matching the buffers, the latches or dco_buf moved Q duty to 49.5 to 49.7% alike, which suggests that switching a group off also changes the random draws of the devices after it. These runs therefore do not rank the groups, and the offsets below were put in by hand instead.

## Sensitivity of each offset source
To rank the sources, one offset at a time was put into the ss run in 4G without mismatch: 3 mV in series with one gate of a pair, or a 1% longer load resistor. The offsets are placed in the master latch and the I buffer, and the Q side is the mirror image.

| source | offset | duty of I | rising spacing | falling spacing | estimated 1 sigma of the pair |
|---|---|---|---|---|---|
| none | | 50.005% | 0.02 deg | -0.02 deg | |
| I buffer pair (24u by 0.13u) | 3 mV | 50.224% | 0.42 deg | -0.41 deg | 3.1 mV, 0.43 deg |
| master clock pair (16u by 0.13u) | 3 mV | 50.005% | 0.31 deg | 0.27 deg | 3.8 mV, 0.37 deg |
| I buffer load | 1% | 49.886% | -0.32 deg | 0.12 deg | 1.2%, 0.3 deg |
| master hold pair (12u by 0.13u) | 3 mV | 50.154% | 0.12 deg | -0.22 deg | 4.4 mV, 0.25 deg |
| master load | 1% | 49.826% | -0.29 deg | 0.05 deg | 1.1%, 0.25 deg |
| master track pair (16u by 0.13u) | 3 mV | 50.103% | 0.12 deg | -0.04 deg | 3.8 mV, 0.1 deg |

The 1 sigma of each pair is taken from the kit's mismatch model (3.9 mV um for the NMOS threshold, 1.5% um for the rppd sheet plus 0.01 um of width and length). No single source among them dominates. Summed over both latches and both buffers by root sum of squares, they give about 1.05 degrees at 1 sigma against the 1.67 degrees measured, and attempt 3 below shows that doubling them all changes little. Meeting 1.5 degrees at 3 sigma needs about 0.5 degrees at 1 sigma. Attempt 2 shows that twice the buffer pair already slows the latches at 4 GHz at ss, and the divider's 7 mA budget leaves little room for faster latches.

## Attempt 3: every pair and load of the divider larger, at more current
All pairs went to twice their width (clock and track pairs 32u, hold pairs 24u, buffer pairs 48u, all 0.13u long), the latch tails from 1.1 to 1.4 mA, and the latch loads to 4u by 4.6u (about 320 Ohm, 0.45 V swing). Without mismatch at ss the divider divides in both modes with spacing errors of -0.02 degrees (4G) and 0.08 degrees (3G). The divider draws 6.79 mA at ss against 5.75 mA before, close to its 7 mA budget, and the larger clock pairs lower the clock from dco_buf from 0.184 to 0.159 V peak a side at ss in 4G. On six samples in each mode the rms error fell from 2.00 to 1.92 degrees in 4G and from 1.60 to 1.37 degrees in 3G, far less than the factor of 1.4 that doubled areas should give. The errors of each sample barely move between the designs (sample 8 in 4G gives -2.80 and -2.69 degrees), so a source outside the sized pairs and loads still sets most of the error. The change was not kept, because it costs clock swing and current for a gain that six samples can't separate from noise.

## Attempt 4: hold pairs as wide as the track pairs
The hold pairs of both latches went from 12u to 16u, as wide as the track pairs, and the clock buffer's attenuator from 0.63 to 0.45 of the tank swing (which lowers the clock at ss from 0.154 to 0.135 V peak a side in 4G). Both changes were made for other failures, the divider that did not hold its state at ff_hot in 3G and the buffer's base-collector voltage at ff, and the change is kept for them. The samples below ran `python3 -m bluetank.qdiv --corner ss` (schematic, on the other blocks of commit 896fd62, 10 to 275 CPU s a sample) with a header of the kit's mismatch sections for the MOS devices, resistors, capacitors and HBT and a seed equal to the sample number, which need not draw as the sign-off headers do. The earlier design was run on the same headers.

| mode | design | samples | divided | mean | 1 sigma | 3 sigma about the mean | worst sample |
|---|---|---|---|---|---|---|---|
| 4G | attempt 4 | 1 to 30 | 30 | -0.54 deg | 2.11 deg | 6.9 deg | 4.27 deg |
| 4G | before | 1 to 10 | 10 | 0.63 deg | 2.60 deg | 8.4 deg | 4.74 deg |
| 4G | attempt 4 | 1 to 10 | 10 | 0.59 deg | 2.22 deg | 7.3 deg | 4.27 deg |
| 3G | attempt 4 | 1 to 30 | 30 | -0.45 deg | 1.81 deg | 5.9 deg | 3.48 deg |
| 3G | before | 1 to 10 | 7 | 0.54 deg | 1.73 deg | 5.7 deg | 2.33 deg |

On the earlier design samples 3, 7 and 10 did not divide in 3G, and their I swing settled at 0.46, 0.19 and 0.12 V peak-to-peak. Attempt 4 divides in every sample of both modes, with 0.41 to 0.67 V of I swing, so the missing division at ss is mended. Sample by sample the spacing errors barely move (sample 3 in 4G gives 4.74 and 4.27 degrees), and on the seven 3G samples that divide in both designs the 1 sigma falls from 1.73 to 1.37 degrees. The row is still missed by a factor of about 4.6 in 4G.

## Ranking of every source

The samples from here on use a header of their own: the corner's header with every kit library in its mismatch section and `.option seed` equal to the sample number. It draws differently from the headers of attempt 4, so compare figures only within one table. The runs were made at ss without trim, on the schematic of commit 64e675b (blocks unchanged up to bfdf40a), by three scripts in build/h_quad/ that call the bench's own `run` function: probe.py (one changed instance, no mismatch), mcgroup.py (one group drawing) and mc.py (every device drawing). A run at ss took 9 to 31 CPU s, apart from a few samples that took up to 113 CPU s, and the group runs below took 1,420 CPU s together.

### Groups drawing alone

Every kit device outside the group was given mm_ok=0, in the blocks and in the bench deck alike, and the group drew on seeds 1 to 10 (1 to 6 where noted). With no group drawing the spacing error is +0.03 degrees on every seed. Each row is a fair sample of its own group only, since the devices that still draw get other numbers than in the full sample of the same seed.

| group (4G, ss) | devices | seeds | mean | 1 sigma |
|---|---|---|---|---|
| every device | | 1 to 10 | -0.06 deg | 1.64 deg |
| output buffer pairs | xnip, xnin, xnqp, xnqn | 1 to 10 | -0.42 deg | 0.93 deg |
| latch track and hold pairs | eight devices | 1 to 10 | +0.45 deg | 0.87 deg |
| load resistors | eight rppd | 1 to 10 | +0.21 deg | 0.73 deg |
| latch clock pairs | xnmck, xnmckb, xnsck, xnsckb | 1 to 10 | +0.31 deg | 0.68 deg |
| dco_buf | every device of the block | 1 to 6 | -0.22 deg | 0.53 deg |
| every device outside qdiv | 655 devices | 1 to 10 | -0.16 deg | 0.34 deg |
| tails and reference diodes | six | 1 to 6 | +0.02 deg | 0.02 deg |
| div2 tap, dummy tap, power-down | the rest of qdiv | 1 to 6 | +0.02 deg | 0.03 deg |
| bias block | | 1 to 6 | +0.03 deg | 0.002 deg |
| dco_core and both banks | | 1 to 6 | +0.03 deg | 0.02 deg |
| tspc_div, bbpd, the bench's lane inputs and pin resistors | | 1 to 6 | +0.04 deg | 0.003 deg |

The five groups at the top add up as independent sources (root sum of squares 1.70 degrees against 1.64 for every device), and no one of them sets most of the error. The largest takes 32% of the variance. dco_buf alone reads more than everything outside qdiv together because each figure comes from six to ten draws, and a sigma from ten samples is uncertain by about a quarter. The tails, the taps, the oscillator and the bias block don't count. The 200 fF output wires are cparasitic, which has no mismatch in the kit, so they need no probe.

### Single offsets

One change at a time was put into the nominal ss run in 4G, where the spacing error is -0.01 degrees on rising edges and +0.03 on falling edges. A gate offset was put in series with one gate by a probe-only source, and a length step on the instance itself. The right-hand column scales the shift by the kit's 1 sigma of the device: 3.9 mV um over the root of the gate area for an NMOS threshold, 2 nm of gate length on every instance whatever its area, and for the HBT a 10% spread of emitter area (3.3 mV of base-emitter voltage at 125 C) whatever its size.

| device | change | rising | falling | shift at the device's 1 sigma |
|---|---|---|---|---|
| I buffer pair, one side (24u by 0.13u) | 3 mV on the gate | +0.51 deg | -0.51 deg | 0.38 deg (2.2 mV) |
| I buffer pair, one side | 2 nm longer | +0.18 deg | -0.29 deg | 0.24 deg |
| Q buffer pair, one side | 2 nm longer | -0.19 deg | +0.32 deg | 0.25 deg |
| master clock pair, one side (16u by 0.13u) | 3 mV on the gate | +0.35 deg | +0.38 deg | 0.33 deg (2.7 mV) |
| master clock pair, one side | 2 nm longer | +0.17 deg | +0.20 deg | 0.18 deg |
| slave clock pair, one side | 2 nm longer | -0.18 deg | -0.17 deg | 0.18 deg |
| master hold pair, one side | 2 nm longer | +0.12 deg | -0.13 deg | 0.12 deg |
| master track pair, one side | 2 nm longer | +0.02 deg | +0.02 deg | under 0.02 deg |
| dco_buf pair, one base | 3 mV on the base | -0.15 deg | -0.14 deg | 0.16 deg (3.3 mV) |
| dco_buf load | 1% longer | -0.04 deg | -0.03 deg | |
| dco_buf base resistor or input capacitor | 1% larger | +0.02 deg | +0.01 deg | |
| master latch or I buffer tail | 1% wider | under 0.01 deg | under 0.01 deg | |
| dco_core pair, one base | 10 mV on the base | -0.01 deg | -0.01 deg | |

The track pair's length step moved the duty of I and Q alike (by 0.07%), which leaves the spacing in place. The gate length spread is worth about 1.5 mV of threshold on every 0.13 um device, a third to a half of each pair's variance, and it does not fall when a device is made wider. The same holds for the 0.01 um width and length spread of each rppd and the HBT's area spread. This is why attempt 3 gained so little from pairs of twice the width.

## Attempt 5: buffer pairs 0.26 um long and latch tails at 1.4 mA

The largest group was sized first. The four buffer pairs went from 24u by 0.13u to 24u by 0.26u (12 fingers), which halves the length spread and lowers the threshold spread by the root of 2. The longer pairs load the latches and lower the I swing at ss in 4G from 0.52 to 0.43 V peak-to-peak, so the latch tails went from 1.1 to 1.4 mA (56u, 14 fingers), which brings the I swing back to 0.51 V and the latch edges with it. With the tails at 1.3 mA the shift of a 3 mV buffer offset was 0.51 degrees, as before, and at 1.1 mA it was 0.61 degrees. 32u by 0.26u pairs raised it to 0.73 degrees, and clock pairs 0.26 um long (attempt 5a) left the divider without division at ss in 4G (I swing 0.12 V).

| mode (ss) | design | samples | divided | mean | 1 sigma | 3 sigma about the mean | worst sample | CPU s |
|---|---|---|---|---|---|---|---|---|
| 4G | present design before attempt 5 | 1 to 30 | 30 | +0.39 deg | 2.17 deg | 6.9 deg | +4.71 deg | 490 |
| 4G | attempt 5 | 1 to 30 | 30 | +0.31 deg | 1.81 deg | 5.7 deg | +3.62 deg | 504 |
| 4G | present design before attempt 5 | 1 to 10 | 10 | -0.06 deg | 1.64 deg | 5.0 deg | -2.47 deg | 178 |
| 4G | attempt 5 with 1.3 mA tails (13 fingers) | 1 to 10 | 10 | -0.20 deg | 1.54 deg | 4.8 deg | -2.61 deg | 140 |
| 3G | present design before attempt 5 | 1 to 30 | 30 | +0.45 deg | 1.87 deg | 6.1 deg | +3.92 deg | 435 |
| 3G | attempt 5 | 1 to 30 | 30 | +0.41 deg | 1.54 deg | 5.0 deg | +3.04 deg | 496 |

A sample took 9 to 113 CPU s. On the same seeds the errors of the two designs correlate by 0.97 (4G) and 0.95 (3G), and their difference has a sigma of 0.6 degrees. The 1 sigma falls by 17% in both modes. The smallest I swing of any sample is 0.45 V peak-to-peak in 4G (0.44 V before).

Without mismatch the design divides at every corner of both modes, and the buffer's base-collector voltage stays under the 0.4 V limit. The runs below used probe.py on a copy of the block whose device lines are those now in the tree, so `python3 -m bluetank.qdiv --corner CORNER --ndiv N` builds the same deck. That command at tt in 4G on the block in the tree repeats its row to every printed digit (28 CPU s).

| corner | mode | divides | duty | I swing | base-collector | divider current | before attempt 5 | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 4G | yes | 50.005% | 0.71 V | 0.22 V | 6.59 mA | 6.15 mA | 27 |
| tt | 3G | yes | 50.006% | 0.73 V | 0.23 V | 6.49 mA | 6.04 mA | 27 |
| ss | 4G | yes | 50.005% | 0.51 V | 0.03 V | 5.30 mA | 5.03 mA | 11 |
| ss | 3G | yes | 50.009% | 0.56 V | 0.06 V | 5.29 mA | 5.02 mA | 15 |
| ff | 4G | yes | 50.003% | 0.78 V | 0.37 V | 7.74 mA | 7.14 mA | 31 |
| ff | 3G | yes | 49.994% | 0.79 V | 0.37 V | 7.63 mA | | 25 |
| ss_cold | 4G | yes | 50.010% | 0.67 V | 0.22 V | 5.25 mA | | 254 |
| ss_cold | 3G | yes | 50.015% | 0.70 V | 0.27 V | 5.40 mA | | 342 |
| ff_hot | 4G | yes | 50.006% | 0.60 V | 0.22 V | 7.09 mA | | 23 |
| ff_hot | 3G | yes | 50.049% | 0.62 V | 0.21 V | 6.96 mA | | 26 |

The tank frequency and swing at tt and ff are those of the earlier design to five digits, and the clock swing is within 0.3%, because the clock pairs are unchanged. The divider's load on dco_buf is therefore the same, and the oscillator bench was not run again. The divider draws 6.59 mA at tt against its 7 mA. Note that it drew 7.14 mA at ff already before attempt 5, and now draws 7.74 mA there. The larger tails leak a little more in power-down: `python3 -m bluetank.power_down --corner C` gives 3.93 uA from vdd at tt and 26.3 uA at ff_hot, against 3.91 and 24.3 uA for the earlier block (limits 10 and 50 uA), 4 to 7 CPU s a run.

## Where this leaves the row

Meeting 1.5 degrees at 3 sigma needs about 0.45 degrees at 1 sigma, a quarter of what is measured, so the variance must fall by a factor of about 13 in each of the five groups of the ranking. By Pelgrom that is 13 times the area for the threshold part alone, and the gate length spread of the 0.13 um pairs, the rppd width and length spread and the HBT area spread in dco_buf do not fall with area at all. The clock pairs can't be made longer at 4 GHz at ss (attempt 5a), and larger pairs and loads slow the latches, as attempts 2 and 3 showed. Sizing alone can't close the row within the divider's 7 mA and its present clock. The present design is that of attempt 5, which gives 5.7 degrees at 3 sigma in 4G and 5.0 in 3G on the headers above.

## The drawn divider with mismatch
A CI check of an earlier layout, on a commit that was not kept, ran the divider bench at ss on the extracted divider in the loop configuration before it was stopped. In 3G all 30 mismatch samples divided, with a mean of −0.11° and 1.70° at 1 σ, so mean and 3 σ reach +5.00° and −5.22° against +5.33° and −4.75° on the schematic. In 4G 28 of the 30 samples gave no division, because the extracted divider's outputs fall short of their swing there (doc/failures/qdiv.md). The extracted netlist writes every finger as its own device, so each finger draws its own mismatch, which the spread above includes.

## The merged extraction in the loop configuration
Since commit 534bbdd the loop configuration simulates the drawn divider's merged extraction (datasheet, section Layout). The sign-off run of the CI check on commit 87861ac ran the divider bench at ss with 30 mismatch samples on it: every sample divided in both modes, with a mean of −0.46° and 1.59° at 1 σ in 4G (+4.32° and −5.24° at mean and 3 σ) and −0.66° and 1.28° in 3G (+3.19° and −4.52°). The merged netlist draws mismatch per device, as the schematic does. The row stays about 3.5 times over, for the reasons above.

## The interdigitated pairs
With every pair of the divider drawn interdigitated ABBA with end dummies (commit 9893edd), the sign-off run of the CI check on commit 8c78762 ran the same bench: every sample divided in both modes, with a mean of −1.02° and 1.65° at 1 σ in 4G and −1.11° and 1.29° in 3G, so mean and 3 σ reach +3.93° and −5.98° in 4G and +2.76° and −4.97° in 3G. The kit's models hold no gradient, so the samples draw the same random terms as before, and the common centroid cannot show here. The mean moved by about −0.6° with the systematic error of the extra wire on the latch nodes (datasheet, section Layout). This was a layout change for matching against gradients, not an attempt on this row.

## The wider hold pairs, started from balance
With the hold pairs at 20u in 2.5u fingers, so that the latches regenerate by themselves at ff and 125 C (doc/failures/qdiv.md), and with every run started from balance and measured from 10 ns on, the sign-off run of the CI check on commit 3abb056 ran the same bench: every sample divided in both modes, with a mean of −0.79° and 1.69° at 1 σ in 4G and −1.07° and 1.15° in 3G, so mean and 3 σ reach +4.30° and −5.87° in 4G and +2.39° and −4.52° in 3G. The hold pairs' own threshold spread falls with their area, but they were one of five groups of about equal weight. This was a change for the divider's start, not an attempt on this row.
