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

## Open
The present design is that of attempt 4. The source that sets most of the error has not been found. Candidates not yet probed are the tail mirrors, dco_buf's pair, loads and coupling capacitors, and the mismatch of the 200 fF output wire capacitors, which changes the edges of ip against in. The next step is to put a known offset or a 1% capacitance step into each of those, as in the table above.
