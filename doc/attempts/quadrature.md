# Quadrature spacing at 3 sigma of mismatch

The quadrature row asks for a spacing error of at most 1.5 degrees at 3 sigma of mismatch, at ss in both modes, with no trim. The divider is a CML master-slave divide-by-2 with a CML buffer on each latch (blocks/qdiv.sp), clocked by the oscillator through dco_buf. Every figure below is from the schematic, run with `python3 -m bluetank.qdiv` at ss under the sample headers that signoff writes (mismatch libraries, seed equal to the sample number).

## Present design

| mode | samples | mean | 1 sigma | 3 sigma | worst sample |
|---|---|---|---|---|---|
| 4G (ndiv 32) | 1 to 14 | -0.61 deg | 1.67 deg | 5.0 deg | -3.10 deg |
| 3G (ndiv 24) | 1 to 15 | -0.50 deg | 1.29 deg | 3.9 deg | -2.15 deg |

The last full sign-off run of 30 samples gave 5.0 and 3.9 degrees at 3 sigma, the same. Most of the error is a duty error of one output, not a shift of both Q edges. In sample 7 of 4G, for example, I is at 50.01% and Q at 50.67%, and the falling spacing is 2.5 degrees while the rising one is 0.2 degrees. The row is missed by a factor of about 3.3 in 4G, so the offsets that set it would need about ten times the device area where they arise.

## Attempt 1: load resistors at four times the area
The latch loads went from 2u by 3.6u to 4u by 7.2u and the buffer loads from 3u by 2.04u to 6u by 4.08u, at the same resistance. The kit scales the rppd sheet mismatch with area and adds 0.01 um of width and length spread, so each load's mismatch should have halved. On the same seeds the rms spacing error moved from 1.64 to 1.59 degrees in 4G (8 samples) and from 1.30 to 1.27 in 3G (10 samples), and the I swing at ss in 4G fell from 0.643 to 0.605 V. The loads are not what sets the error, and the change was not kept.

## Attempt 2: output buffer pairs of twice the width
On top of attempt 1, the buffer input pairs went from 24u to 48u (0.13u long). With no mismatch at ss in 4G, the spacing error rose from 0.02 to 1.60 degrees, because the latches slow down under the larger load at 4 GHz. On four samples the rms error rose from 1.72 to 2.73 degrees in 4G and stayed at 1.65 to 1.68 degrees in 3G. The change was not kept.

## Contribution of each group
Sample 7 in 4G was run again with mismatch switched off (mm_ok=0) in one group of devices at a time. With the div2 tap and its dummy matched, the result did not move (Q duty 50.67%, falling spacing 2.45 degrees). With the output buffers matched Q duty moved to 49.72%, with the latches matched to 49.48%, and with dco_buf matched to 49.58%. That every group but the tap moves Q duty by about the same amount suggests that switching a group off also changes the random draws of the devices after it, so these runs do not rank the groups.

## Open
A third sizing attempt has not been made. The next step is a ranking of the offset sources by their own sensitivity (a known offset put into one pair at a time, without mismatch), and then an area and current budget for the group that dominates within the divider's 7 mA.
