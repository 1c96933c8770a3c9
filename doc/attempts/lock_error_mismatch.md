# Detector offset at 3 sigma of mismatch

The lock_error_mismatch row asks that the detector bench's offset (`python3 -m bluetank.bbpd`, the one-transient threshold search) stays within ±5 ps at 3 sigma about the mean of 30 mismatch samples at tt. Before the work below, the sign-off run of 30 samples gave 5.6 ps at 1 sigma and 19.1 ps at 3 sigma about a mean of +2.4 ps. Every figure here comes from the schematic, with the detector, the bias block and the bench's own drivers under the sample headers that signoff writes (mismatch libraries, seed equal to the sample number). The bias block was redrawn around a bandgap after that sign-off run (commit c947b5c), and the nominal offset at tt is now −0.19 ps. The group runs of the ranking kept the earlier bias block with its mismatch off, and every other run below has the bandgap bias block of that commit.

## Ranking of the sources

The mismatch was left on in one group of detector devices at a time, with mm_ok=0 on every other device of the detector, the bias block and the bench. A device with mm_ok=0 draws no number, so the devices that stay on receive other draws than in the full sample of the same seed. Each run is therefore a fair sample of its own group alone, but not a split of the full sample. The spread of six seeds per group gives the group's share of the variance. With every group off, the six seeds all read −0.85 ps, the nominal of the mismatch libraries.

| Group | Devices | rms deviation over seeds 1 to 6 |
|---|---|---|
| master latch pairs | clock, data and latch pairs | 6.2 ps |
| input inverters | three on each pin | 2.8 ps |
| input buffer pairs | both buffers' pairs and the dummies | 0.60 ps |
| master loads | two rppd | 0.51 ps |
| tails | buffer, master, slave and isolation tails, bias diode | 0.40 ps |
| bias block and bench drivers | everything outside the detector | 0.37 ps |
| input buffer loads | four rppd | 0.23 ps |
| isolation buffer, slave, level shift, converter, output | | 0.15 ps |
| fb cmim | | 0.02 ps |

Split further, the master's latch pair gave 3.6 ps, its clock pair 1.5 ps and its data pair 0.8 ps, and of the inverters the second stage gave 1.5 ps, the third 0.7 ps and the first 0.6 ps. One of the six clock-pair samples (seed 3) made early glitch in one cycle, and the bench refused the run.

A known offset was then put in by hand on the nominal detector, 5 mV in series with one gate, to give each device's sensitivity. Multiplied by the kit's threshold mismatch (3.9 mV um for the NMOS, 2.2 mV um for the PMOS, over the square root of the gate area), it gives each device's 1 sigma.

| Device | Size | Sensitivity | 1 sigma of threshold | Offset at 1 sigma |
|---|---|---|---|---|
| master latch pair (xmlp) | 4/0.13 um | +0.573 ps/mV | 5.4 mV | 3.1 ps |
| master clock pair (xmct) | 2/0.13 um | +0.133 ps/mV | 7.7 mV | 1.0 ps |
| second fb inverter, PMOS (xfbp) | 0.75/0.13 um | −0.129 ps/mV | 7.1 mV | 0.9 ps |
| second ref inverter, PMOS (xrbp) | 0.75/0.13 um | +0.126 ps/mV | 7.1 mV | 0.9 ps |
| third ref inverter, NMOS (xr2n) | 1/0.13 um | −0.070 ps/mV | 10.8 mV | 0.75 ps |
| master data pair (xmdp) | 2/0.13 um | +0.088 ps/mV | 7.7 mV | 0.7 ps |
| first ref inverter, NMOS (xr1n) | 2/0.13 um | −0.073 ps/mV | 7.7 mV | 0.56 ps |
| third fb inverter, NMOS (xf2n) | 1/0.13 um | +0.044 ps/mV | 10.8 mV | 0.48 ps |
| reference buffer pair (xri) | 2/0.13 um | −0.062 ps/mV | 7.7 mV | 0.47 ps |
| first fb inverter, NMOS (xf1n) | 2/0.13 um | +0.057 ps/mV | 7.7 mV | 0.44 ps |
| feedback buffer pair (xfi) | 2/0.13 um | +0.045 ps/mV | 7.7 mV | 0.34 ps |

The other inverter devices moved the offset by less than 0.01 ps/mV, because only the edge that each stage passes on a rising input counts. The kit also spreads every gate length by 2 nm at 1 sigma, whatever the area. A length 2 nm longer on one device moved the offset by +0.93 ps on the master latch pair, +0.34 ps on the clock pair, +0.14 ps on the data pair, and by 0.06 ps or less on every inverter.

The master latch pair therefore sets most of the spread. Its sensitivity of 0.57 ps/mV means that the master's output crosses zero at only 1.7 mV/ps at the moment the latch takes over, while the data pair sees fb's differential edge at about 11 mV/ps. At the threshold, fb has to undo the master's full swing just as the clock moves the tail current to the latch, so the data pair is left with little current at the decision.

## Attempt 1: master pairs and middle inverters of four and two times the area

The master's latch pair went from 4/0.13 to 8/0.26 um, its data and clock pairs from 2/0.13 to 4/0.26 um, the second inverters from 0.75/0.5 um (PMOS/NMOS, all 0.13 um long) to 1.5/1 um and the third ones from 1.5/1 to 3/2 um. The bench ran at tt under the same sample headers as the ranking (six seeds with only the master's pairs and loads drawing, six with only the inverters drawing). The spread of the master group fell from 6.6 to 3.4 ps (sample standard deviations), and that of the inverters from 3.0 to 2.1 ps. The nominal offset moved from −0.19 to −20.3 ps, because the larger data pair loads fb's buffer and the longer latch needs more setup, and the power rose from 0.730 to 0.744 mW. The sensitivity to a 5 mV offset on one latch device rose from 0.57 to 0.61 ps/mV, so the larger area paid off only by the square root of its factor. The master alone still gave more than the row allows, and the design was not kept.

## Attempt 2: faster master and sharper clock and data edges

To raise the master's output slope at the decision, the same 5 mV offsets were put on the latch, clock and data pairs of four variants at tt without mismatch.

| Variant | Latch sensitivity | Clock pair | Data pair | Power |
|---|---|---|---|---|
| present design | 0.573 ps/mV | 0.133 ps/mV | 0.088 ps/mV | 0.730 mW |
| master at 250 uA with 1.8 kohm loads, pairs of twice the width | 0.519 ps/mV | 0.175 ps/mV | 0.111 ps/mV | 0.875 mW |
| the same and both input buffers at 300 uA with 1.85 kohm loads | 0.456 ps/mV | 0.104 ps/mV | 0.086 ps/mV | 1.182 mW |
| both input buffers at 300 uA only | 0.528 ps/mV | 0.088 ps/mV | 0.086 ps/mV | 1.038 mW |
| latch pair as wide as the data pair, all 4/0.26 um | 0.609 ps/mV | 0.212 ps/mV | 0.137 ps/mV | 0.740 mW |

Twice the master's current and half its load cut the latch's sensitivity by 10%, and sharper buffers on top by 20%, at 1.6 times the power. The conversion from the latch's offset to time hardly follows the current, the load or the edge rates, so only the latch's area reduces its share. None of these variants was kept.

## Attempt 3: the whole front end resized

The latch pair went to 16/0.26 um, the data and clock pairs to 4/0.26 um, the master's tail to 250 uA with 1.8 kohm loads, and the slave's tail down to 62.5 uA with 7.2 kohm loads to pay for it. The inverters were enlarged and skewed towards the edge that each passes on a rising input (first 0.8/4 um, second 3/1 um, third 3/4 um, PMOS/NMOS). The reference buffer's dummy gates had to grow from 2.35 to 7.1 um to bring the nominal offset back, and it then read −0.19 ps at tt with 0.821 mW. At ss the same netlist read +6.44 ps, against +4.81 ps for the present design on the same bench, so the spread over the corners grew. At ff early glitched at the first ref edge, as it did at tt with a 5 mV offset on one latch device, which is the start-up fault of the bench described in Detector failures. These runs came before the bench's flush cycle and were not repeated with it. The design was not kept.

## Attempt 4: matched ref and fb data paths

The master's data pair compares two copies of one CML buffer, one on ref and one on fb, and a third buffer two inverters further down the ref chain clocks the master (Detector offset over the corners, attempt 1). With every pair at its present size, this front end meets the offset row at tt, ss and ff. `signoff sim signoff/pll.toml bbpd --corner tt -j 2` on that netlist (working tree at commit 896fd62) was stopped after 18 of the 30 samples, which spread from −38.5 to +22.4 ps, 17.2 ps at 1 sigma about a mean of −0.18 ps. The master holds only the remainder of a pulse as wide as the lag, which has decayed by the time the clock arrives. A data pair offset of Vos then moves the threshold by about Vos (gm/I) τ exp(D/τ), where τ is the master's time constant and D the clock's delay after the edges. That is several ps per mV, against 0.09 ps/mV in the present design, and the latch pair's share grows the same way. Not kept.

## Attempt 5: matched data paths with the clock on the same inverter nodes

The clock buffer was moved to the inverter outputs that drive the reference data buffer, so that D is close to zero (Detector offset over the corners, attempt 2). Ten seeds of the sample headers at tt (the mismatch libraries that signoff's samples use, seed equal to the sample number, run through the bench script's own functions one after another with the variant netlist from build/h_bbpd/) read −4.02, −4.77, −4.17, +10.20, −6.70, −7.98, −2.27, −2.08, +1.33 and −4.05 ps. That is 5.1 ps at 1 sigma about −2.45 ps, no better than the present design, with a nominal of −4.08 ps. Not kept.

## Attempt 6: arbiter master

The master was replaced by an arbiter whose branches and latch current are switched by each input's second inverter (Detector offset over the corners, attempt 4). Of ten seeds at tt, five never crossed the threshold within ±41 ps, and the other five read +4.34, +2.17, −15.21, −36.11 and +0.27 ps. The latch's 100 uA meets only 25 uA of branch current at the decision, so the latch pair's offset decides. Not kept.

## Sensitivities with matched data paths

The front end kept for the offset row (Detector offset over the corners, attempt 2, with the whole copy of the clock buffer) was ranked again with 5 mV in series with one gate, at tt without mismatch, about its nominal of +0.43 ps. The master's latch pair gave 0.60 ps/mV and its data pair 0.49 ps/mV. The second inverter's PMOS gave 0.15 ps/mV, the third inverter's NMOS −0.09 ps/mV and the first inverter's NMOS −0.06 ps/mV, while the clock pair, the data buffers' pairs and the clock buffer moved it by less than 0.02 ps/mV. The clock's timing no longer sets the threshold, so only the devices that compare the two paths count. The single data pair took both gates from the buffers' low outputs before the edges, which left 0.13 V on its tail node and 83 of the 125 uA in the master.

## Attempt 7: two data pairs

A second data pair takes the buffers' other outputs, so that one gate on each side is always high. The data pair's sensitivity fell to 0.25 ps/mV and the latch pair's stayed at 0.66 ps/mV (nominal +0.29 ps at tt). Moving the clock buffer one or two inverters later raised both (latch 0.75 and 1.30 ps/mV, data 0.37 and 0.74 ps/mV), so the clock stays on the data buffers' nodes. Ten seeds of the sample headers at tt read +0.49, +7.11, −7.20, +9.19, +1.20, −6.51, +1.53, +7.15, +3.07 and +5.80 ps, 5.4 ps at 1 sigma. The offsets at ss and ff were +0.77 and −0.13 ps.

## Attempt 8: master at 250 uA with four times the pair area

The master's tail went to 250 uA with 1.6 kohm loads, the data devices to 4/0.26 um and the latch devices to 8/0.26 um. The latch pair's sensitivity rose to 0.78 ps/mV and the data pair's stayed at 0.26 ps/mV, but their threshold spreads halved. Ten seeds read −3.32, +2.48, +5.86, +1.39, +2.59, −0.22, +4.24, −3.11, +7.11 and +2.31 ps, 3.3 ps at 1 sigma, with 1.241 mW at tt.

## Attempt 9: latch devices of 16/0.26 um

The latch devices of attempt 8 were doubled to 16/0.26 um, eight times the area of the original 4/0.13 um. Ten seeds read −1.83, +2.61, +5.83, +0.89, +1.05, +0.11, +3.21, −2.32, +5.75 and +3.11 ps, 2.7 ps at 1 sigma about +1.84 ps, with a nominal of +0.16 ps and 1.242 mW at tt. The second and third inverters at four times their area (0.26 um long) on top of this gave 2.7 ps at 1 sigma over the same seeds, no gain for the extra load, and were not kept. This design is the one in the tree.

## Attempt 10: second and third inverters of four times the area

On the design in the tree, the second inverters went to 1.5/1 um and the third ones to 3/2 um (PMOS/NMOS), both 0.26 um long. Seeds 1 to 30 of the sample headers at tt, run through the bench script's functions with the variant netlist (they reproduce signoff's samples 1 and 2 of the design in the tree to 0.01 ps), gave 3.98 ps at 1 sigma about +0.94 ps over 28 samples. Seeds 14 and 29 glitched near the threshold, so the row would get no value. The gain of 0.6 ps at 1 sigma does not make up for the glitches, and the design was not kept.

## Present figures

The detector of attempt 9, with the rppd level shift, is in the tree. `signoff sim signoff/pll.toml bbpd --corner tt -j 2` on the working tree at commit 896fd62 measured all 30 samples. The offset has a mean of +1.19 ps and a sigma of 4.62 ps, so 3 sigma about the mean spans −12.66 to +15.03 ps, and single samples range from −7.43 to +11.37 ps. The row is missed by a factor of 3.0, where the previous design missed it by 3.8. The samples took 709 CPU seconds by the bench's own count (18.8 to 49.9 s each, some run twice after a stalled step), and the nominal 25.4 s. The ten-seed estimate of attempt 9 (2.7 ps) was low, and the spread of the 30 samples is the figure to use.

Before the resizing, the previous front end with only the rppd level shift gave 5.61 ps at 1 sigma about −1.17 ps over 29 samples of the same command. Its sample 13 glitched near the threshold and gave no value (Detector failures, section "Glitch near the threshold").

## Where this leaves the row

With matched paths the clock pair, the buffers and the clock's timing drop out, and the master's latch pair (0.78 ps/mV at 8/0.26 um in attempt 8) and data pairs (0.26 ps/mV at 4/0.26 um) set most of what is left, with the inverters next. The latch's offset is compared with the charge that a picosecond of lag puts on the master's nodes, so its share falls with the latch's area and with the master's current over its node capacitance. In attempt 8 twice the current did not lower the latch's sensitivity, because the larger latch added as much capacitance. Reaching 1.6 ps at 1 sigma needs about a third of the present spread, for example a preamplifier between the data buffers and the master that carries the lag as a larger pulse, or a latch pair of about 15 um² whose capacitance is driven by a larger master current. Either raises the detector's power above its present 1.24 mW at tt.
