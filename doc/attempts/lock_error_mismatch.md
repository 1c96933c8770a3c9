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

## Attempt 11: preamplifier ahead of the master

A differential stage took the four data buffer outputs on one 150 uA tail, with the same 3.6 kohm rppd loads as the buffers (four 4/0.26 um devices: fbp and rn on one side, rp and fbn on the other). The master kept one 4/0.26 um data pair on the preamplifier's outputs. To keep the clock in step with the data, the clock buffer drove a copy of the stage (one pair and two idle devices for the drain load, same tail and loads), and that copy clocked the master and the slave. The bench read +0.18 ps at tt with 1.600 mW, 0.36 mW above the present design.

Attempts 11 to 13 ran the bench script's own functions on variant netlists in build/h_bbpd2/, with the bias block and bench of the working tree at commit bfdf40a, at tt and from the schematic. Samples use the sample headers that signoff writes, seed equal to the sample number.

The sensitivities, from 5 mV in series with one gate at tt without mismatch, show little gain.

| Variant | Latch pair | Master data pair | Preamplifier device | Power |
|---|---|---|---|---|
| present design | 0.80 ps/mV | 0.23 ps/mV | | 1.242 mW |
| preamplifier, 4/0.26 um devices | 0.53 ps/mV | 0.37 ps/mV | 0.25 ps/mV | 1.600 mW |
| the same, 12 fF more on the clock copy's outputs | 0.51 ps/mV | | | 1.601 mW |
| preamplifier at 300 uA with 1.8 kohm, master data pair 2/0.13 um | 0.63 ps/mV | 0.42 ps/mV | | 1.936 mW |
| preamplifier devices 8/0.52 um | 0.64 ps/mV | | 0.37 ps/mV | 1.606 mW |

The preamplifier's output moves by its tail current over its node capacitance for each picosecond of lag (about 7.5 mV/ps with 150 uA into 20 fF), which is less than the 11 mV/ps of the buffer edges that the master's data pairs see in the present design. The master resolves before much of the preamplifier's pulse has arrived, so the stage divides the latch's offset by about 1.5 and adds the master data pair's offset at 0.37 ps/mV. The large preamplifier devices load the data buffers, which slows the edges that the preamplifier compares, and the gain in matching is lost to the higher sensitivity. Seeds 1 to 4, 14, 15, 21, 22, 25 and 28 of the sample headers at tt read 3.74 ps at 1 sigma about −1.33 ps, where the present design gives 2.90 ps on the same seeds. The added devices change the draws of the devices after them, so these samples are not the same draws as the present design's. Not kept.

## Attempt 12: latch pair of 16 um² at 375 uA

The latch devices went to 32/0.5 um (16 um² each), the master's tail to 375 uA and its loads to 1.07 kohm (rppd 3/12 um) for the same 0.4 V swing. The bench read +0.13 ps at tt with 1.375 mW, but the regeneration time constant rose from 74 to 127 ps and clock_to_early to 1072 ps. The latch's sensitivity rose from 0.80 to 1.34 ps/mV, because the gates add more capacitance than the current drives, so its share fell only from 1.5 to 1.3 ps at 1 sigma. Six seeds (14, 15, 21, 22, 25, 28) read 4.33 ps at 1 sigma, against 3.57 ps for the present design on the same draws. With the inverters of attempt 13 on top they read 3.56 ps. Not kept.

## Attempt 13: wider inverters and a front end of four times the area

The second inverters went to 3/2 um and the third ones to 6/4 um (PMOS/NMOS), all 0.13 um long, so that their speed holds while their threshold spread halves. The bench read +0.55 ps at tt with 1.255 mW. Twelve seeds gave 2.35 ps at 1 sigma, against 3.21 ps for the present design on the same draws, but two of the 14 seeds run failed. Seed 2 glitched near the threshold (Detector failures, section "Glitch near the threshold"), and in seed 6 the regeneration fit returned a negative time constant. At half that width (1.5/1 and 3/2 um) the bench read +0.36 ps at tt, and seed 2 read −0.44 ps without a glitch, but the fit of seed 6 again returned a negative time constant. With every pair, inverter and load of the front end at four times its area as well (latch pair and tails as they are), the nominal read +0.14 ps with 1.319 mW, seeds 25, 8 and 5 read −5.65, +2.42 and +3.51 ps (present design −7.24, +5.54 and +3.94 ps), and seed 2 glitched again.

Seed 25 was then rerun with one group at a time at four times its area: the first inverters, the buffers' and clock buffer's pairs, the master's clock pair with the isolation pair, the rppd loads, the tails with the bias diode, the master's data pairs, and the bench's own drivers. It read between −6.70 and −8.68 ps every time (−7.24 ps in the present design), so no single group sets that sample. The spread is the sum of many devices of about 1 ps each, and only a front end that is larger throughout can halve it. The glitches near the threshold must be removed before such a front end can give the row a value. Not kept.

## Present figures

The detector of attempt 9, with the rppd level shift, is in the tree. With the bias block of commit cf5d276 (eight HBT copies on their own emitter resistors), `signoff sim signoff/pll.toml bbpd --corner tt -j 2 --out build/h_bbpd2/mc_present` on the working tree at commit bfdf40a measured all 30 samples. The offset has a mean of +0.42 ps and a sigma of 3.98 ps, so 3 sigma about the mean spans −11.53 to +12.37 ps, and single samples range from −7.24 to +9.30 ps. The samples took 783 CPU seconds by the bench's own count. The seeds of attempts 11 to 13 were run through the bench script's functions with the same sample headers, and they reproduce these samples exactly on the present netlist.

The same command on commit 896fd62, with the earlier bias block, gave a mean of +1.19 ps and a sigma of 4.62 ps (−12.66 to +15.03 ps at 3 sigma, 709 CPU seconds). The new bias block's devices draw mismatch numbers too, which changes the draws of every other device, so each sample of the detector changed with it.

Before the resizing, the previous front end with only the rppd level shift gave 5.61 ps at 1 sigma about −1.17 ps over 29 samples of the same command. Its sample 13 glitched near the threshold and gave no value (Detector failures, section "Glitch near the threshold").

## Where this leaves the row

With matched paths the master's latch pair (0.80 ps/mV at 16/0.26 um) and data pairs (0.23 ps/mV at 4/0.26 um) set the largest shares, with the inverters next, but many other devices add about 1 ps each. A larger device lowers its threshold spread by the square root of its area, while its capacitance slows the node that converts the offset into time, so a larger latch (attempt 12) or preamplifier (attempt 11) gains little at the same current. A preamplifier only helps if its tail current over its output capacitance well exceeds the 11 mV/ps of the buffer edges. The wider inverters of attempt 13 gave the largest cut (3.21 to 2.35 ps over 12 seeds), but they and a larger front end both glitched near the threshold in some samples. Reaching 1.67 ps at 1 sigma needs a front end that is larger throughout with a slave that does not pass the master's unresolved state on.
