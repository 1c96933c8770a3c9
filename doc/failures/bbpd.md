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

ngspice stopped with "Timestep too small" on the feedback source's breakpoint at a few round skews (7.5, 2.5 and 22.5 ps), whatever the integration method. The bench reruns such a point once with the skew moved by 0.1 fs.

## Open: history in the decision

Near the offset the decision still depends on the previous value of early over about 3 ps (2.9 to 3.7 ps over the corners), which is the slave's kick into the master while the slave recovers. Isolating the master from the slave (followers or neutralising capacitors) should remove most of it.
