# Detector offset over the corners

The bbpd_offset row asks that the detector bench's threshold (`python3 -m bluetank.bbpd --corner C`, the one-transient search, schematic) lies within ±1 ps at tt, ss and ff. With the bandgap bias block the detector of commit 896fd62 reads −0.21 ps at tt, +4.82 ps at ss and −2.27 ps at ff. The bias block gives ib_pd 90 uA at ss, 100 uA at tt and 112 uA at ff, and the threshold moves by about 0.2 ps per uA of ib_pd. The reference buffer's dummy gates centre the threshold with a delay that follows the process, while the master's setup time also follows the bias, so no width of the dummies brings the spread of 7.1 ps inside the ±1 ps band.

Every run below is one call of the bench script on a variant netlist in place of the detector, with the bias block and bench deck of the working tree at commit 896fd62. The variants are kept in the run folder build/h_bbpd/ (v1.sp to v15.sp) and are not part of the tree. CPU seconds are the bench's own count on a shared 2.45 GHz core.

## Attempt 1: matched ref and fb data paths, clock from a later tap

The master's data pair compares two copies of one CML buffer, one on ref and one on fb, each driven by the same three inverters and loaded by one gate of the data pair. A third buffer, driven two inverters further down the ref chain, clocks the master and the slave, and the fb chain carries the same two inverters with dummy gates in place of that buffer's pair. The reference buffer's dummy gates are gone, so the paths to the comparison are alike by construction and the threshold has no setup time to centre. The slave, the isolation buffer and the output are unchanged. The runs at tt, ss and ff kept the follower level shift, and the run at ss_cold and the mismatch samples had the rppd drop described in Detector failures, which attempts 2 to 4 kept too.

| corner | offset | history | power | CPU |
|---|---|---|---|---|
| tt | +0.41 ps | −0.09 ps | 0.894 mW | 24.1 s |
| ss | +0.83 ps | −0.09 ps | 0.725 mW | 25.2 s |
| ff | −0.01 ps | −0.07 ps | 1.106 mW | 26.7 s |
| ss_cold | +1.45 ps | −0.16 ps | 0.718 mW | 26.4 s |

This meets the row at all three corners. It was not kept, because the mismatch spread grew threefold (Detector offset at 3 sigma of mismatch, attempt 4). The master holds only the remainder of a pulse as wide as the lag, which decays with the master's own time constant until the clock arrives, so the data pair's offset and the latch's offset are compared with a small residue.

## Attempt 2: clock buffer on the same inverter nodes

The same data paths, with the clock buffer driven from the same inverter outputs as the reference data buffer, so that the clock reaches the master as the data edges do and the master's state has no time to decay. With dummy gates for the clock buffer's pair on the fb chain the bench read −4.08 ps at tt, −4.34 ps at ss and −3.71 ps at ff (20.5, 17.8 and 21.0 CPU s). The spread over the corners is only 0.6 ps, and the shift comes from the clock buffer's load on the reference inverters, which plain dummy gates do not copy (the pair's Miller charge follows its output swing). With a whole copy of the clock buffer on the fb chain, its outputs loaded with 6 fF, the bench read +0.43 ps at tt, +0.81 ps at ss and +0.02 ps at ff (20.4, 22.7 and 29.6 CPU s). This front end is the one kept, and the mismatch row's attempts 7 to 9 resize its master.

## Attempt 3: a CML clock stage in place of the dummy gates

The original front end, with the reference buffer's dummies removed and a second CML stage (150 uA, the same rppd loads) added to the clock path, so that the clock's extra delay follows the same resistors and current as the master's setup time. The bench read +15.87 ps at tt and +24.20 ps at ss (21.8 and 18.4 CPU s). The stage's delay exceeds the setup time by 16 ps, and the spread between tt and ss grew to 8.3 ps, so the stage tracks the setup time worse than the dummies do. Not kept.

## Attempt 4: arbiter master

The master was replaced by an arbiter: each input's second inverter switches a 25 uA branch onto its own side and 50 uA into the latch's tail, so the first edge to arrive starts the regeneration and both return to rest while both inputs are low. The bench read +0.45 ps at tt with −0.36 ps of history and 0.537 mW (22.7 CPU s). Under mismatch five of ten samples never crossed their threshold within the search's ±41 ps, and the rest spread from −36 to +4 ps (attempt 5 of the mismatch row). Not kept.

## Present figures

The detector now has the front end of attempt 2 with the whole copy of the clock buffer, two data pairs in the master, a 250 uA master tail with 1.6 kohm loads, 16/0.26 um latch devices and 4/0.26 um data devices (Detector offset at 3 sigma of mismatch, attempt 9), and the rppd level shift. Runs of `python3 -m bluetank.bbpd --corner C` on the working tree at commit 896fd62 with that netlist:

| corner | offset | history | clock_to_early | window | power | CPU |
|---|---|---|---|---|---|---|
| tt | +0.15 ps | −0.03 ps | 936 ps | 3e−16 ps | 1.242 mW | 28.9 s |
| ss | +0.50 ps | +0.13 ps | 1271 ps | 1.5e−10 ps | 1.016 mW | 25.8 s |
| ff | −0.23 ps | −0.05 ps | 735 ps | 1e−24 ps | 1.521 mW | 28.0 s |
| ss_cold | +1.08 ps | −0.03 ps | 1142 ps | 1e−19 ps | 0.991 mW | 25.7 s |
| ff_hot | −0.46 ps | −0.03 ps | 845 ps | 1.6e−11 ps | 1.320 mW | 24.2 s |

The model bench on the same tree (`python3 -m bluetank.corner model --corner C --ndiv 32`, with the other blocks as the working tree held them) reads a lock error of +0.29 ps at tt in 167.0 CPU s and +0.77 ps at ss in 162.9 CPU s.

The row is met at tt, ss and ff. The offset that is left follows the corner by about 0.7 ps and has the same sign and size in every variant with matched paths (attempts 1 and 2), so it comes from the pins' drivers, whose edges differ in shape. ss_cold and ff_hot are not judged by this row, and the detector holds its decision at both. The detector draws 1.04 mA at tt (1.242 mW from 1.2 V), against 0.63 mA before. That is 0.44 mW over the plan's allocation of 0.8 mW for the detector, and the loop's total (22.47 mW at tt in the last whole-loop run) stays well under the specification's 35 mW.
