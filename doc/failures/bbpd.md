# Detector failures

## Input pairs starved at the low rail

The first input buffers compared each CMOS input with a fixed 0.58 vdd threshold from an rhigh divider. With the input at 0 V the threshold-side device had to carry the whole tail current at a gate of 0.7 V, which left the tail in triode with 0.13 V across it. That side swung only 0.2 to 0.3 V, the clock pairs never cut off, and the slave followed the master through the low half of the cycle, so early toggled on the falling ref edge. Each input now drives its pair against its own rail-to-rail complement from a small inverter, and the dividers are gone.

## Slave lost its state at 125 C

With a 0.4 V clock swing the off-side clock device of each latch still had about 0.3 V of gate drive at ss, because the on-side device sits in triode and pulls the common source low. The slave drifted to the master's new value while it should have held. The input buffers now swing 0.55 V, so the off-side clock device is cut off at every corner.

## Slow clock edges and history in the decision

A heavy dummy load on the feedback buffer (to copy the reference buffer's gate load) gave both buffers an edge time constant near 140 ps. The master kept tracking for most of that edge, its latch gained little in the time left, and the kick from the slave's data pair as the slave recovered from its previous state steered the master. Near the offset the decision then depended on the previous value of early over about 20 ps. The buffer tails were raised to 150 uA with 3.7 kohm loads, the clock pairs and dummies went back to 2u, the latch pairs were widened to 4u and the slave data pair cut to 1u to reduce the kick.

## Decision offset of the master's setup time

With both buffers identical the decision fell at +22 ps at tt (the feedback edge had to lead by the master's setup time). The dummy gates were moved from the feedback buffer to the reference buffer, 2u on each clock line, which delays the clock by about the same time. The offset is now -0.4 ps at tt and ss and -1.9 ps at ff.

## Time step stall in the skew bench

ngspice stopped with "Timestep too small" on the feedback source's breakpoint at a few round skews (7.5, 2.5 and 22.5 ps), whatever the integration method. The bisection bench reran such a point once with the skew moved by 0.1 fs. The one-transient search that replaced it has no breakpoint that follows the lag.

## History in the decision

Near the offset the decision depended on the previous value of early over 3.1 ps at tt (2.9 to 3.7 ps over the corners), more than the loop's narrowing step of 0.28 ps a cycle, so the loop acted as a relay with hysteresis. The slave's data pair took its gates straight from the master's outputs, and when its tail switched on at the rising ref edge it kicked the master's nodes by an amount that depended on the state the slave held. An untimed isolation buffer (50 uA) now sits between the master and the slave. The master always starts a decision from the same state, because fb is low through the whole transparent phase, so the buffer's outputs start from the same state too and the slave's kick never reaches the master. The history is now within 0.1 ps at every corner, the bench's resolution.

## Offset that followed the pins' edge rates

In the whole-loop run the threshold sat near +4.2 ps where the detector bench gave +0.45 ps. The bench drove both inputs from equal inverters, while in the loop ref rises in 37.5 ps (three kit inverters and 200 um of wire) and fb in 30.8 ps (the divider's output stage and 100 um), both 20 to 80% of vdd at tt. Each input's first CMOS stage is slower than its input edge, so its delay grows with the input's rise time, by 0.47 ps per ps for a plain 1.5/1 um inverter chain. With the isolation buffer in place and the old input stage, the loop's drivers moved the threshold from -2.2 to +1.3 ps at tt. The supplies are ideal in both benches, and the bias line made no difference (20 against 50 fF moved the threshold by 0.07 ps).

Three changes remove it. The detector bench now drives ref through the loop's reference driver and fb through a copy of the divider's output stage, on one vdd with the detector. Each input goes through three inverters, and the first one (0.4/2 um) switches near 0.5 V, which cuts the dependence to 0.31 ps per ps. A 6.6 fF cmim on fb makes up the wire that ref carries, so both pins rise in the same time (38.3 and 38.7 ps at tt, 56.8 and 56.6 ps at ss, 25.5 and 26.9 ps at ff). The copy of the divider's output stage gives fb within 0.4 ps of the rise time that the real divider gives, clocked at 2 GHz, at every corner. The reference buffer's dummy gates were then narrowed from 2.5 to 2.35 um, which centres the threshold between ss and ff.

Note that the offset still moves by about 0.3 ps for each ps of difference between the rise times at ref and fb, so a change to either driver or to either wire must be followed by a run of the detector bench.

## Threshold search misread at ss

The first one-transient search read the threshold at +3.90 ps at ss, where the bisection read +0.81 ps. The search paced ngspice's step only up to 360 ps after the ref edge, which covers the master's decision at tt but not at ss, and the coarse steps after it moved the decision. The pacing now runs on to 600 ps with a coarser step, and the search reads +0.84 ps at ss and −0.83 ps at tt. A run with 5 ps steps throughout gives +0.78 ps at ss.

## Newton stall in the threshold search

At ss one version of the search stopped with "Timestep too small" 1.5 ns after the ref edge of its last test, with early steady low. Either of two changes removed the stall from that deck: a tanh in place of the unit step that gave the sign of the lag's step, or a window for that step starting at 2.2 ns instead of 1.5 ns. The stall therefore came from a fragile Newton step rather than from one element. The deck keeps both changes, and the script reruns a stalled transient once with its longest step 10% shorter and reports two runs.

## The crossing corners ss_cold and ff_hot_low

At ss_cold (ss, 1.14 V, -40 C) early misses the 0.5 ns lead and lag of the bench's set cycles, in the first-landed detector and in this one. Two causes add up. The bias block gives 61 uA on ib_pd there (103 uA at tt), so the clock lines swing 0.33 V and the clock pairs no longer cut off. With an ideal 103 uA in its place, used only to find the cause, the latches hold, but the level-shift followers drop the slave's levels to 0.17 and 0.5 V, which starves the CML-to-CMOS pair (its tail node sits at 2 mV) and early settles more than 3 ns after the edge.

A converter with NMOS inputs on the slave's outputs and cross-coupled PMOS loads (0.5/0.26 um and 0.5/0.13 um) needs no level shift and worked at ss_cold with the ideal current. It was not kept, because its own positive feedback made early glitch (a fall and a rise 200 ps apart) on a decision 1 ps from the threshold at tt, and it raised the power at ff to 0.95 mW. The fix still needs a bias current that holds at cold and a converter without a VGS of drop that settles once.

At ff_hot_low (ff, 1.14 V, 125 C) the bias block gives 151 uA, and the threshold moves to -7.7 ps with 0.25 ps of history. With an ideal 103 uA in place of the bias block the threshold reads +2.5 ps (history 0.11 ps), so most of the move comes from the bias current.

With the bandgap bias block the clock lines swing 0.48 V at ss_cold and the latches hold, but early still settled 6.7 ns after the ref edge, so it did not hold through the cycle. The level-shift followers dropped the slave's 1.13 V high level to 0.49 V, which left the converter pair below threshold with 3 mV on its tail. The followers are now a 27 kohm rppd from each slave output with a 12.5 uA sink, a drop of about 0.3 V that follows I*R and not VGS. The converter's tail keeps 83 mV at ss_cold, and the detector bench reads +1.08 ps at ss_cold and −0.46 ps at ff_hot.

## Offset at ss and ff under the bandgap bias

With the bias block that takes its current from a bandgap over rppd, the unchanged detector reads −0.21 ps at tt, +4.82 ps at ss and −2.27 ps at ff (the detector bench with its flush cycle at each corner, schematic), where the previous bias gave +0.84 ps at ss. The cause was not isolated. A likely one is that the reference buffer's dummy gates centre the threshold by a delay that follows the process, while the master's setup time also follows the bias current, which the new block sets differently over the corners. Moving the dummies can shift the whole spread of 7.1 ps but can't narrow it below the ±1 ps that the offset row allows. The dummies are gone. The master now compares two copies of one CML buffer, one on each pin, and a third buffer on the reference inverters clocks it, with a whole copy of that buffer on the fb inverters. The two paths are alike by construction, so the threshold has no setup time to centre and reads +0.15 ps at tt, +0.50 ps at ss and −0.23 ps at ff (Detector offset over the corners).

## Matched paths that decide on a residue

With the clock buffer two inverters down the ref chain, the master saw the lag only as a pulse that had decayed by the time the clock arrived, and the mismatch spread grew to 17 ps at 1 sigma. A data pair that took both gates from the buffers' low outputs also starved its tail (0.13 V on the node). The clock buffer now shares the data buffers' input nodes, and a second data pair on the buffers' other outputs keeps one gate high on each side.

## Dummy gates in place of the clock buffer's copy

Two 2 um dummy gates on fbb and fbd, standing in for the clock buffer's pair on refb and refd, left the threshold at −4.1 ps at every corner. The clock buffer's pair carries Miller charge that follows its output swing, which a gate with its drain grounded does not. A whole copy of the buffer with 6 fF on its outputs brings the threshold to +0.4 ps.

## Glitch in the first reference cycle

In sample 28 of the 30 mismatch samples at tt (bandgap bias block), early rose 230 ps after the first ref edge and fell again 840 ps after it, so the bench refused the run and the mismatch row got no value. The same happened at the first edge with a resized front end at ff and at tt with 5 mV on one latch device (Detector offset at 3 sigma of mismatch, attempt 3). The first edge is the calibration cycle, which no earlier cycle precedes, so the latches start from the operating point's state, and a cross-coupled pair can start from its balanced state. The deck now gives one ref edge with fb low before the calibration cycle, and the script drops that flush cycle. Sample 28 then reads −11.63 ps.

## Glitch near the threshold

With mismatch drawn in the master's clock pair alone (seed 3 at tt), early fell and rose again within a test cycle 38 cycles into the search, close to the threshold. The same happened in sample 13 of a 30-sample run of the previous front end with the rppd level shift. There the master stayed within 20 mV of balance for 700 ps after the ref edge. The isolation buffer, the slave and the converter passed that small early value on with their own offsets, early rose, and it fell again when the master resolved late. A test that lands within a few fs of the threshold can do this in any master-slave detector whose slave is transparent while the master resolves.

## Regeneration fit over rise and fall delays

In sample 24 of the same run the regeneration fit returned a negative time constant, and the bench failed. The fit pools the delays of early's rises and falls near the threshold with one base, and in that sample the rises took 990 to 1380 ps while the falls took 860 to 990 ps, so the pooled points slope the wrong way. The fit now gives each direction its own base with one shared time constant, and the same wave then reads tau_ps 60.9 and an offset of −3.34 ps. Where neither direction holds two distances, the fit pools them as before.
