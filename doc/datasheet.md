# blue-tank datasheet

blue-tank makes a four-phase receive clock at 2.0 GHz or 1.5 GHz from a 125 MHz reference. An npn13G2
cross-coupled LC oscillator runs at 4.0 GHz or 3.0 GHz. Its coil is split into two segments, and an
sg13_lv_pmos switch across the inner segment selects the band, following the inductor-switching technique
of "A review of multimode switching techniques for microwave LC oscillators" (section on inductor
switching). A 7-bit binary cap_cmim bank sets the coarse frequency and a 64-unit MOS-capacitor bank the
fine frequency. A CML master-slave divider makes I, Q, Ib and Qb, a TSPC Johnson counter divides I by 16
or 12 to the feedback clock, and a CML bang-bang detector samples the feedback clock on the reference
edge. The control logic, pll_ctrl, runs on the reference clock and steers the fine bank with a
gear-shifting proportional-integral filter and a first-order delta-sigma modulator.

The quadrature divider with its output buffers is drawn (section Layout), and every configuration simulates it as Magic extracts it from that layout, with its wire capacitance. The other blocks are schematics with estimated wire loads. A transistor figure is marked extracted where the divider is in its run, schematic where it is not. Model figures come from the loop model with parameters from block runs at the same corner. Each figure names the run that made it. The sign-off rows with their status are in Rows of the specification.

## Frequency plan

| mode | total division | oscillator | outputs | feedback divider | band switch |
|---|---|---|---|---|---|
| 4G (mode 0) | 32 | 4.0 GHz | 2.0 GHz | ÷16 | on, inner segment shorted |
| 3G (mode 1) | 24 | 3.0 GHz | 1.5 GHz | ÷12 | off, both segments |

## Supplies and corners

| corner | process | vdd (CMOS, logic) | vcc (HBT) | temperature | passives and HBT |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 1.5 V | 27 °C | typical |
| ss | ss | 1.14 V | 1.425 V | 125 °C | wcs |
| ff | ff | 1.26 V | 1.575 V | −40 °C | bcs |
| ss_cold (crossing) | ss | 1.14 V | 1.425 V | −40 °C | wcs |
| ff_hot (crossing) | ff | 1.14 V | 1.425 V | 125 °C | bcs |

The signed-off corners pair slow devices with heat and fast devices with cold. The two crossing corners
pair them the other way and run in CI as a configuration of their own, signoff/crossings.toml, with the
band, model and duty rows of the specification.

### Bias

The bias block forces a bandgap voltage across rppd: two npn13G2 branches (one unit against eight) are
held equal by an NMOS-input amplifier, and each carries vbe/R1 plus VT ln 8/R2, with R1 and R2 both rppd.
Every CML load is rppd as well, so the swing I·R of a load holds over temperature while the current follows
rppd's sheet corner. Each of the five outputs (ib_dco, ib_buf, ib_div, ib_obuf, ib_pd) gives about 100 uA.

| corner | ib_dco | ib_buf | start from power-up | restart from en |
|---|---|---|---|---|
| tt | 100.0 uA | 98.7 uA | 18.35 us | 0.23 us |
| ss | 89.9 uA | 88.4 uA | 17.98 us | 0.43 us |
| ff | 111.7 uA | 110.4 uA | 17.69 us | 0.13 us |
| ss_cold | 92.3 uA | 90.8 uA | 17.99 us | 0.20 us |
| ff_hot | 109.0 uA | 107.4 uA | 17.88 us | 0.43 us |

These are schematic figures of the bias bench (`python3 -m bluetank.bias`, supply ramped over 20 us, en
dropped and raised again), from the sign-off run of the CI check on commit 5ead45f at tt, ss and ff and
from the crossing configuration of the same check at ff_hot. The ss_cold row is the bias bench at commit
c947b5c, outside CI, because the crossing configuration runs the bias bench at ff_hot alone.

### Power-down

With en_bias and en_dco low the divider's tap inverters switch off with their inputs at vss, the core's
and the clock buffer's vcc dividers open, and the coarse and fine banks' and the switch rail's vdd
dividers end in an NMOS foot that opens with en. The bias bench reads the supply currents of the whole
analog part with both enables low and the logic's reset levels on its inputs.

| corner | vdd (uA) | vcc (uA) |
|---|---|---|
| tt | 3.94 | 0.13 |
| ss | 3.31 | 2.07 |
| ff | 154.1 | 0.02 |
| ff_hot | 27.49 | 15.61 |

The own rows hold vdd and vcc to 10 uA at tt, and the crossing configuration holds them to 50 uA at
ff_hot. At ff and −40 °C about 93 uA of the vdd figure flows in the feedback divider: with its clock
stopped low and rst_n low, its held nodes settle at 0.25 to 0.86 V, so the following stages conduct. No
row covers it, and it is not mended (doc/failures/power_down.md).

## Analog ports (pll_analog)

| port | direction | function |
|---|---|---|
| vcc, vdd, vss | supply | 1.5 V HBT supply, 1.2 V CMOS supply, ground |
| ref | input | 125 MHz reference, rail-to-rail CMOS, with a rise time equal to fb's (as from the loop bench's reference driver: three inverters, the last 4/2 um, into 20 fF of wire). The detector's threshold, and the lock error with it, moves by about 0.3 ps for each ps by which the two rise times differ |
| en_bias, en_dco | input | bias and oscillator enables |
| band | input | high for 4G: band switch on |
| sel16 | input | high for ÷16, low for ÷12 |
| div_rst_n | input | low holds the feedback divider in its all-zero state, with fb high |
| c0 to c6 | input | coarse code, c0 the LSB; a higher code raises the frequency |
| f0 to f63 | input | fine code, thermometer; each high line raises the frequency |
| ip, in, qp, qn | output | I, Ib, Q and Qb, each driving a lane's CML input and 200 fF of wire |
| fb | output | feedback clock, 125 MHz; its first rising edge comes one feedback period after div_rst_n rises |
| early | output | detector decision: high when the fb edge led the reference edge |
| st0 to st7 | output | feedback divider state, for the band search; st6 and st7 hold low in ÷12 |

## Logic (pll_ctrl)

pll_ctrl runs on the reference clock. It samples early on the falling reference edge and updates the
fine code on the next rising edge, so a decision first moves the phase two edges later. The integrator
holds 7 integer and 12 fractional bits and saturates at 0 and 64.0, the proportional step is added and
the sum saturates again, and a first-order modulator on the 12 fractional bits adds its carry to the
integer part, which the thermometer decoder drives onto f0 to f63.

| gear | Kp (fine LSB) | Ki (fine LSB a cycle) | window (cycles) |
|---|---|---|---|
| acquisition | 16 | 1/2 | the dwell |
| settling | 2 | 1/16 | the dwell |
| narrowing | 1/4 | 1/64 | half the dwell, at least 16 |
| tracking, 4G | 2^−kp_shift (1/32) | 2^−ki_shift (1/2048) | |
| tracking, 3G | 2^−(kp_shift+1) (1/64) | 2^−(ki_shift−1) (1/1024) | |

A gear hands on at the end of a window that held at least two sign changes. A run of more than 8 equal
signs (5 in settling gear) restarts the window, so a window that ends has seen the phase held near the
reference and not a slew. Settling restarts sooner because its 2 LSB steps can slew 25 ps within 8 cycles
at the higher 3G gains, and a slew inside the window would bias its mean. On leaving acquisition and settling the integrator is loaded with the mean of the proportional path
over the window (the window's sum shifted by 4, 5 or 6 bits), which is the code that held the phase there.
The next gear then starts within its own capture range and needs one clean window, where an integrator
that only converges with the time constant Kp/Ki needs two or three (design review R38). For the first 64
cycles of tracking gear both tracking gains are four times the register's, which pulls in the phase and
frequency left by the 16-cycle narrowing window. In acquisition gear the integrator holds while a run of
equal signs is longer than 12, so that a phase slew does not wind it up. The lock flag rises at the end of
a tracking-gear lock window (16 cycles from reset) with at least two sign changes.

With the reset windows (32-cycle dwell, 16-cycle lock window) the model gives the lock flag 75 to 89 cycles
after a start 25 ps off in settling gear at the median of 16 reference seeds, and 99 to 140 at the worst,
for fine gains of 300 to 700 kHz a unit (`python3 -m pytest tests/test_window_scan.py`, and the model's
scan of synthetic oscillators in doc/attempts/lock_time.md). A 64-cycle dwell adds about 45 cycles. A
16-cycle dwell makes the mean too coarse: the worst start of the model's grid then took 3.4 us.
Lock is lost, and the band search starts again, when the feedback edges less the reference edges counted
since lock reach ±2, when the fine code sits at 0 or 64 for 256 cycles, or when a recentre has not
returned to tracking gear in 1024 cycles. Loss of lock never follows from a run of equal signs.

When the integrator passes 56.0 (or falls under 8.0) in tracking gear, the coarse code steps by one and
the integrator moves on the same edge by the step of the carry that is crossed, in fine units. The loop
then runs settling and narrowing gear with loss of lock held off, and returns to tracking with the boosted
gains. A carry is named by the number of ones below the lowest zero of the lower code (0 to 6), because in
a binary bank its step depends only on that. The band search measures the fine gain and three carries by
count (below), and a restoring divider converts each count into fine units of 2^−12 in the 75 cycles after
the search, while the loop starts. Carry 0 stands in for the carries that were not counted. A recentre
that returns to tracking gear stores the integrator's move as the step of the carry it crossed, so a carry
is measured again each time the loop crosses it. Two recentres each way from the chosen code cross only
counted carries. The coarse switches turn on and off within about 0.5 ns, so a recentre moves the outputs
by no more than the carry bench's figure (Oscillator and tank). A write that changes the mode drops
lock, holds the feedback divider in reset while band and sel16 change, and runs the band search again.

### Start-up sequence

From reset every output is low except band and sel16 (4G), the coarse code reads 64 and the fine code 32.
Writing enable with manual and warm clear starts this sequence (cycles of the 125 MHz reference).

| state (status bits 6:4) | what happens | cycles |
|---|---|---|
| 1 bias | en_bias is set | 125 (1 us) |
| 2 oscillator | en_dco is set, band and sel16 take the mode, div_rst_n is held low | 16 |
| 3 search | the band search sets the coarse code and measures the carries and the fine gain | 5720 (45.8 us) |
| 5 align | div_rst_n is held low for two cycles and released on a reference edge | 2 |
| 4 loop | the filter starts at fine 32.0 in acquisition gear, hands on to tracking, and lock rises | about 300 |
| 6 failed | search_fail is set, the divider is held in reset and the loop does not start | |

The band search is a successive approximation of the coarse code from bit 6 down. Each step waits 8
cycles for the banks to settle, then counts the signed change of the synchronised Johnson state of the
feedback divider, which equals 16 (or 12) times the feedback edges plus the change of the state, less the
nominal count. Bits 6 to 1 count over 256 reference cycles and bit 0 over 1024. A bit is kept when the
count is not above zero. One more 1024-cycle count gives both neighbours of the result, the nearer is
kept, and a 1024-cycle count on its other side gives the carries up and down from the kept code. A
512-cycle count two codes away gives the second carry on the side where it is not carry 0, and a
512-cycle count at fine code 0 against the 1024-cycle count at fine 32 gives the fine gain. Register 7
reads the step count and the gain count. If the 1024-cycle count at the kept code exceeds two steps, the
target lies outside the bank and search_fail is set.

A manual start (manual set) skips the search and starts the loop from the coarse, fine and gear presets.
A warm start (warm set) also skips the bias and oscillator waits.

### Registers

| address | register | write | read |
|---|---|---|---|
| 0 | control | bit 0 enable, bit 1 mode (0 4G, 1 3G), bit 2 restart, bit 3 manual, bit 4 warm | the same bits, restart reads 0 |
| 1 | status | bits 1:0 start gear of a manual start | bit 0 lock, bit 1 search_fail, bits 3:2 gear, bits 6:4 sequence state |
| 2 | coarse | override for a manual start | coarse code in use |
| 3 | fine integer | preset integer part | integrator integer part |
| 4 | fine fraction | preset fraction (12 bits) | integrator fraction |
| 5 | gains | bits 3:0 kp_shift, bits 7:4 ki_shift (reset 5 and 11) | the same |
| 6 | windows | bits 1:0 dwell, bits 3:2 lock window, each 0 for 16, 1 for 32, 2 or 3 for 64 cycles (reset 1 and 0) | the same |
| 7 | step | | bits 7:0 the carry up from the kept code (down at code 127), bits 15:8 the change over 32 fine units, both as 1024-cycle counts in divider states |

### Implementation

pll_ctrl goes through the kit's stock OpenROAD flow with `make flow` (flow/run.sh with flow/config.mk and
flow/pll_ctrl.sdc), which the sign-off runs as its bench flow. The flow repairs the slow and fast Liberty
corners together, and the script then times the routed layout with one corner's Liberty loaded at a time,
with a derate of 5% early and late and 0.1 ns of setup uncertainty. Power comes from a gate-level Icarus
simulation of the routed netlist that locks the loop and records 1024 locked cycles of seeded random
decisions, read into OpenSTA at the typical corner.

The logic runs on the reference clock. The detector's decision leaves it 0.74 to 1.27 ns after the rising
reference edge (ff to ss), so it is captured on the falling edge, half a period from either edge. The
filter, the lock detector and the gains compute every register's next state for both decisions from
registered state during the cycle, and the captured decision only selects between the two just before
the flip-flops. That keeps the loop delay of the model and the twin and leaves the decision 1.3 ns of
logic in its half period. The divider's Johnson state is taken by a two-stage synchroniser whose second
stage holds the decoded position, which leaves a metastable first stage over 5 ns to resolve at the slow
corner. The code lines and the analog controls must reach the banks within half a period, and the
divider's reset release must reach the divider within 1 ns of the reference edge, so that acquisition
starts within ±1 ns. The tree's insertion delay alone is about 1 ns at the slow corner, so the register
that drives div_rst_n is clocked straight from the clock pin, off the balanced tree, and placed beside
that pin and the div_rst_n pin (flow/io.tcl and flow/post_cts.tcl).

| figure | slow (1.08 V, 125 °C) | fast (1.32 V, −40 °C) |
|---|---|---|
| setup slack, worst | +0.192 ns (div_rst_n) | +0.384 ns |
| hold slack | +0.375 ns | +0.130 ns |
| div_rst_n after the reference edge | 0.708 ns | |
| code outputs' arrival spread (coarse and fine) | 1778 ps | 729 ps |

| figure | value |
|---|---|
| cells, without fill | 13,937 |
| core | 414,554 um², 681 um by 681 um die, 40% utilisation |
| route violations | 0 |
| power at the typical corner, 125 MHz, locked | 13.20 mW (clock tree 47%, register internal 45%) |
| flow run time | 24.6 min of wall time, 72.5 CPU minutes on 4 threads |

The figures are from the flow bench of the CI check on commit 481d2e7. Before the release register left
the tree, the same flow read −0.608 ns at div_rst_n at the slow corner (CI check on commit 8c78762,
doc/attempts/setup_slack.md). The fine code lines arrive last, up to 3.4 ns after the edge at the slow
corner. The power misses the specification's 3 mW stretch figure by more than four times, because the
843 registers are clocked on every edge and no clock is gated.

## Oscillator and tank

The core is an npn13G2 cross-coupled pair with a 4 mA tail in 3G and 6 mA in 4G, where 2 mA of extra
tail fingers switch in with the band so that the 4G swing at ss stays above 0.29 V differential. The coil
is a pi model of a 1.0 nH outer and a 0.72 nH inner segment with Q of 11 at 27 C and TopMetal2's
temperature coefficient of 3800 ppm/K on every series resistance (the kit's process specification,
section 2.13), applied in full with no skin-effect reduction. The band switch is a 1.4 mm sg13_lv_pmos
across the inner segment. The coarse off gates and the fine channel nodes sit at vdd/4, so no thin-oxide
device sees more than 1.65 V at ff.

All figures in this section are from the schematic, from the dco bench (python3 -m bluetank.dco --corner C
--ndiv N: 13 transients at 50 steps a cycle, tank loaded by dco_buf and qdiv, every block biased from the
bias block), the tank bench (python3 -m bluetank.tank --corner C) and the carry bench, in the sign-off run
of the CI check on commit 5ead45f.

| corner | mode | lowest (GHz) | below target | highest (GHz) | above target | largest coarse step (MHz) | fine span (largest steps) |
|---|---|---|---|---|---|---|---|
| tt | 4G | 3.559 | 11.0% | 4.437 | 10.9% | 9.45 | 3.66 |
| ss | 4G | 3.352 | 16.2% | 4.194 | 4.8% | 9.26 | 2.90 |
| ff | 4G | 3.775 | 5.6% | 4.663 | 16.6% | 9.61 | 3.85 |
| tt | 3G | 2.686 | 10.5% | 3.316 | 10.5% | 6.56 | 4.05 |
| ss | 3G | 2.550 | 15.0% | 3.160 | 5.3% | 6.41 | 3.48 |
| ff | 3G | 2.832 | 5.6% | 3.468 | 15.6% | 6.62 | 4.26 |

The fine span is taken in 1/f², which is linear in the tank capacitance, as the smaller of the spans at
codes 0 and 127 over the largest of all 127 carry steps, which come from the seven measured bit weights.
A frequency counts only when the tank swings at least 0.2 V differential and its swing moves by under 5%
across the window. The fine unit runs from 320 kHz at code 0 to 556 kHz at code 127 at tt in 4G.

| corner | mode | tank swing (V, differential peak) | core current (mA) | largest gate-to-channel (V) | npn Vce peak (V) | npn Vbc peak (V) |
|---|---|---|---|---|---|---|
| tt | 4G | 0.47 to 0.78 | 6.07 | 1.340 | 1.243 | 0.458 |
| ss | 4G | 0.23 to 0.44 | 5.06 | 1.269 | 1.206 | 0.084 |
| ff | 4G | 0.82 to 1.28 | 7.17 | 1.532 | 1.446 | 0.845 |
| tt | 3G | 0.52 to 0.83 | 4.11 | 1.312 | 1.208 | 0.516 |
| ss | 3G | 0.29 to 0.49 | 3.49 | 1.152 | 1.143 | 0.166 |
| ff | 3G | 0.86 to 1.27 | 4.79 | 1.552 | 1.394 | 0.859 |

The gate-to-channel figure covers the band switch, the coarse switches and their node pull-downs, and
the fine units. Note that at ff the collector-base junctions are forward-biased by up to 0.86 V at the
peaks and Vce reaches 1.45 V against a BVCEO of 1.4 V with an open base. The bases sit behind 1.6 kohm,
so the open-base figure is a bound, but no amplitude control limits it yet.

### Coarse bank and recentre steps

Each coarse bit is a cap_cmim pair around an NMOS switch, whose gate a driver pulls to vdd (on) or to
vmid, about vdd/4 (off). Every switch node has a pull-down to a buffered copy of its code bit, gated by a
driver that rises at once and falls over about 1 ns, so a switch that turns on discharges its nodes
within about 0.5 ns instead of waiting on its rhigh bias resistor. The gate driver's NMOS, which acts only
when a bit turns off, is half its PMOS on bits 1 to 5 and three quarters on the MSB, so a switch lets go
only after the bits that turn on at the same carry have closed. A recentre therefore steps the coarse code on one reference edge without the
tank running fast or slow between the bits.

The carry bench (python3 -m bluetank.carry --corner C --ndiv N) runs the oscillator with its buffer and
the quadrature divider, loaded as in the loop, and steps the coarse code across each carry within two
codes of the fit's lock code and across the MSB carry (63 to 64), each way, from its own operating point.
The fine code moves on the same edge by the recentre's whole number of units. The phase hit is the
largest shift of an I output edge from an instant frequency step at the code edge.

| corner | mode | lock code | fine units a recentre | worst phase hit (ps) | slowest settling (ns) |
|---|---|---|---|---|---|
| tt | 4G | 74 | 16 | 6.3 | 1.3 |
| ss | 4G | 106 | 20 | 10.9 | 2.2 |
| ff | 4G | 38 | 13 | 11.6 | 1.0 |
| tt | 3G | 73 | 15 | 10.0 | 1.7 |
| ss | 3G | 102 | 18 | 11.9 | 3.1 |
| ff | 3G | 40 | 13 | 9.9 | 1.7 |

The worst step is the MSB carry at every corner and mode. The own row carry_phase_hit holds it to 20 ps.
Before the pull-downs the step from 64 to 63 at tt in 4G moved the outputs by −657.8 ps
(doc/attempts/carry_phase_hit.md).

The tank bench compares relation (2) of "A review of multimode switching techniques for microwave LC
oscillators" (section on inductor switching) with AC of the whole tank at 4.0 GHz (switch on) and 3.0 GHz
(switch off), with each segment's and the switch's impedance measured alone, across switch widths of a
quarter to four times the 1.4 mm one.

| corner | inductance ratio error, largest | switched-band Q error, largest | ratio at 1.4 mm | 4G Q | 3G Q |
|---|---|---|---|---|---|
| tt | 0.145% | 0.314% | 0.556 | 7.04 | 8.86 |
| ss | 0.144% | 0.302% | 0.556 | 5.19 | 6.44 |
| ff | 0.146% | 0.316% | 0.555 | 9.59 | 11.90 |

The simplified relations, which take the on switch as its resistance alone and the off switch as open,
miss the ratio by about 30% at the widest switch. doc/plots/tuning_tt.png shows the tuning curves of both
bands at tt (schematic, drawn by bluetank.tuning_plot from the dco bench's runs at tt).

## Detector

The detector is a CML master-slave flip-flop behind three-inverter input stages. The master compares the
outputs of two copies of one CML data buffer, one on ref and one on fb, on equal loads, so the threshold
needs no centring delay, and it is clocked by a third copy driven from the same inverter outputs. fb's
inverters also drive a copy of the clock buffer, so both pins carry the same load. The master's 250 uA
tail and 16/0.26 um latch pair set most of the matching. An untimed 50 uA isolation buffer between
master and slave removes the decision's dependence on the previous decision, and an rppd level shift
feeds the CML-to-CMOS converter at every corner. The figures are from the schematic, from the detector
bench (python3 -m bluetank.bbpd --corner C), which drives ref through the loop's reference driver and fb
through a copy of the feedback divider's output stage, on one vdd, biased from the bias block, and finds
the threshold in one transient. The offset is the lag of fb behind ref at which the decision flips
(positive when fb must lag), and the history is the threshold after an early decision less the threshold
after a late one. The table is the detector bench of the sign-off run of the CI check on commit 5ead45f.

| corner | offset (ps) | history (ps) | regeneration tau (ps) | ref to early (ps) | power (mW) |
|---|---|---|---|---|---|
| tt | +0.146 | −0.030 | 74 | 936 | 1.24 |
| ss | +0.474 | +0.097 | 100 | 1271 | 1.02 |
| ff | −0.233 | −0.053 | 52 | 735 | 1.52 |

These offsets hold with ref and fb rising equally fast.

The metastable window, the lag range in which early misses the logic's capture 3.8 ns after the edge, is
below 1e−9 ps at every corner. The detector draws about 1.0 mA at tt, more than the plan's 0.7 mA budget.

With the kit's mismatch sections on every device (30 samples at tt, one seed a sample, the sign-off run of
the same CI check) the offset is +0.42 ps at the mean and 3.98 ps at 1 σ, so mean and 3 σ reach +12.37
and −11.53 ps, where the specification allows ±5 ps with no trim. The row is missed. The spread is the sum
of many devices of about 1 ps each, led by the master's latch pair, and thirteen sizing attempts are
recorded in doc/attempts/lock_error_mismatch.md.

## Quadrature divider and reference spur

The divider has no reset and no start-up circuit. Its latches leave their balanced point by themselves
once the clock runs, which they must do after every restart, because the logic keeps its coarse code
through power-down. The divider bench (python3 -m bluetank.qdiv --corner C --ndiv N) clocks dco_buf from
the transistor oscillator at the coarse code nearest the band's target, which it finds in its own runs,
with every block biased from the bias block. Each output drives a lane's CML input and 200 fF of wire,
and div2 drives the feedback divider with the detector on fb. The latches get no kick, and the divider
counts as dividing only if every output cycle from 10 ns after the start swings past 0.35 Vpp at the
divided period. The nominal run starts the divider a second time at coarse code 64, where the oscillator
comes up after reset, and the row divider_start needs division at both codes. Duty cycle is the phase
among I, Q, Ib and Qb farthest from 50%, and the quadrature error is the signed spacing of Q after I
beyond 90°, at the worst single rising or falling edge. The table is the divider bench on the divider's
merged extraction in the sign-off runs of the CI check on commit 3abb056. Division from is the start of
the first of the unbroken divided cycles.

| corner | mode | tank swing (V, differential peak) | clock (V peak a side) | I swing | division from | worst duty | quadrature, no mismatch | divider current | buffer base-collector (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4G | 0.602 | 0.174 | 0.67 Vpp | 1.11 ns | 49.952% | −0.81° | 6.87 mA | 0.188 |
| tt | 3G | 0.659 | 0.179 | 0.71 Vpp | 1.05 ns | 49.952% | −0.80° | 6.76 mA | 0.223 |
| ss | 4G | 0.382 | 0.133 | 0.46 Vpp | 1.61 ns | 49.911% | −0.42° | 5.54 mA | 0.011 |
| ss | 3G | 0.433 | 0.147 | 0.55 Vpp | 1.72 ns | 50.037% | −0.69° | 5.51 mA | 0.060 |
| ff | 4G | 0.906 | 0.192 | 0.75 Vpp | 0.55 ns | 49.950% | −0.77° | 8.17 mA | 0.327 |
| ff | 3G | 0.957 | 0.193 | 0.77 Vpp | 1.07 ns | 49.955% | −0.75° | 8.01 mA | 0.350 |
| ss_cold | 4G | 0.639 | 0.167 | 0.63 Vpp | 1.13 ns | 49.916% | −0.66° | 5.37 mA | 0.183 |
| ss_cold | 3G | 0.821 | 0.180 | 0.68 Vpp | 0.72 ns | 50.056% | −0.80° | 5.56 mA | 0.276 |
| ff_hot | 4G | 0.532 | 0.167 | 0.58 Vpp | 1.85 ns | 49.970% | −0.58° | 7.56 mA | 0.200 |
| ff_hot | 3G | 0.511 | 0.166 | 0.62 Vpp | 2.40 ns | 50.041% | −0.67° | 7.41 mA | 0.202 |

At coarse code 64 the divider divides at every corner and mode with 0.47 to 0.77 Vpp at I, and
`make divider-start` finds it dividing from balance eight coarse steps either side of the lock code, beyond
the target ±1% of each band, at the five corners in both modes (doc/divider_start.md). At ss in 4G the I
swing stands 32% above the 0.35 Vpp division level. The clock buffer draws 1.88 mA from vcc at tt, and its
HBTs stay under 0.4 V base to collector at every corner and crossing.

With 30 mismatch samples at ss every sample divides from balance, and mean and 3 σ of the quadrature error
reach +4.30° and −5.87° in 4G and +2.39° and −4.52° in 3G (mean −0.79° and −1.07°), where the
specification allows 1.5° (same CI check). The row is missed. The output buffer pairs, latch pairs, loads,
clock pairs and clock buffer each give 0.5 to 0.9° at 1 σ with no dominant group, and five sizing attempts
are recorded in doc/attempts/quadrature.md.

### Layout

The divider with its output buffers is the one drawn block (doc/plots/qdiv_layout.png, drawn by
`make layout-plot` with layout/plot.py). layout/qdiv.py places the kit's own PCells and wires them with
gdstk, and `make layout` builds build/layout/qdiv.gds from source, as CI does before the sign-off. The
master latch, the I buffer and the div2 tap lie left of a vertical axis, and the slave latch, the Q buffer
and the dummy tap are their mirror image on the right. The clock pairs sit at the axis, so ckp and ckn reach
both latches over equal lengths. The pairs that the latch nodes drive (track, hold and output pairs) come
next and the tails go outside, so that the latch nodes stay short. The rows from the bottom are the tap
PMOS in one NWell, the tap NMOS with the power-down logic at the axis, the tap couplers with their rhigh
bias resistors, the latches and buffers with the reference diodes at the axis, and the rppd loads. Each
row has a gate channel below it and a source-drain channel above it on Metal3, and Metal4 risers join a
net's channels. Matched nets (the four latch nodes, the two clocks, the four outputs, the two bias lines)
take one track length each, mirrored about the axis. The two wires of every differential signal keep a
free track and a free riser lane between them, and the bias lines two free tracks from the latch nodes.
Ports are labelled on Metal3.

Every differential pair (the clock, track and hold pairs of both latches and the two buffer pairs) is one
kit device whose fingers the script wires as the pair's two devices, in two-finger units ordered ABBA, so
that both devices share one centroid along the row. The hold pairs have 2.5 um fingers and every other
pair 2 um fingers. An off dummy finger at each end, with gate, drain and
source on the pair's common source, gives the edge fingers the same neighbours as the inner ones. One
device's gates join on Metal2 just below the fingers and the other's drop on Metal1 to a Metal3 bar below
that, and both drain bars run over the whole device, so that the two devices carry equal wire.
Interdigitation costs capacitance. The latch nodes carry 34.7 to 40.0 fF of wire against 27.1 to 31.9 fF
with the pairs side by side, and mp couples 13.6 fF to mn against 7.2 fF, because each pair's two gates
and two drains run beside each other over its length. The kit's models hold no gradient across a die,
so no simulated row shows what the common centroid gains.

| figure | value | source |
|---|---|---|
| cell | 181.3 um by 141.8 um, 25,710 um² (signoff's lvs figure) | layout, signoff/qdiv.toml in the CI check on commit 3abb056 |
| wiring capacitance | 618.7 fF in all (signoff's pex figure) | extracted, the same run |
| latch nodes mp, mn, sp, sn | 37.9, 40.0, 36.1 and 34.7 fF of wire, 13.6 fF of it between mp and mn | extracted, `make layout` on commit 3abb056 |
| drc, lvs | zero errors in the kit's KLayout deck, netgen match after Magic's extraction | the same sign-off run |

Every configuration simulates the drawn divider, not its schematic. `make layout` draws it, extracts it
with `signoff extract` (Magic, capacitance only) and writes build/layout/qdiv_merged.spice with
layout/merge_fingers.py, which joins the fingers that Magic writes as separate devices into one instance
each, with ng and the summed junction areas, and passes every capacitor and resistor unchanged. It
writes no instance for a tied-off dummy and puts the dummy's junctions on a device of the same node, as
netgen drops such a dummy before it compares (doc/failures/qdiv.md). The
divider's cell in signoff/pll.toml and signoff/crossings.toml names that netlist as its extraction, so
each bench's cells file there reads "qdiv, extracted by the project", and signoff matches it against the
schematic before each run. Benches run outside signoff read the same file (bluetank/spice.py). The merge
changes more than the CPU time. On the drawn bench the merged netlist gives 96 to 128 ps from clock to I
against 111 to 154 ps for Magic's netlist, and at the same operating point Magic's netlist shows about 15%
more capacitance on a latch node. The likely reason, not isolated by a run, is that the kit's MOS model
divides its outer fringe capacitance by ng (cfrw in sg13g2_moslv_parm.lib), so fingers written as single
devices each carry the whole of it. The merged form is the one that the kit's model describes for its
multi-finger PCells. signoff/qdiv.toml judges its own row on Magic's netlist as written, the more
pessimistic of the two.

The drawn bench (benches/qdiv_drawn.sp, row drawn_quadrature of signoff/qdiv.toml) clocks the divider
alone through dco_buf's rppd load resistance at the swing, common mode and edge that dco_buf gives at that
corner, feeds each bias line through an rppd sized to the bias block's current there, and loads each output
with a lane's CML input and 200 fF of wire. It gives the latches no kick and measures over four output
cycles from 10 ns on. Magic's column is signoff/qdiv.toml in the CI check on commit 3abb056, the schematic
column `signoff sim signoff/qdiv.toml qdiv_drawn --schematic` on the same commit, and the merged column the
same bench on a copy of signoff/qdiv.toml that names build/layout/qdiv_merged.spice as the extraction.

| corner | mode | quadrature, schematic | quadrature, Magic | quadrature, merged | duty, Magic | clock to I, schematic | clock to I, Magic | clock to I, merged | current, schematic | current, Magic |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4G | +0.002° | −0.454° | −0.846° | 50.08% | 96.9 ps | 126.6 ps | 109.3 ps | 6.77 mA | 6.89 mA |
| tt | 3G | +0.001° | −0.626° | −0.832° | 50.00% | 97.7 ps | 127.4 ps | 110.3 ps | 6.65 mA | 6.81 mA |
| ss | 4G | +0.007° | −0.338° | −0.471° | 49.94% | 112.0 ps | 154.3 ps | 128.5 ps | 5.49 mA | 5.45 mA |
| ss | 3G | +0.001° | −0.433° | −0.746° | 50.00% | 111.8 ps | 149.1 ps | 128.4 ps | 5.44 mA | 5.52 mA |
| ff | 4G | +0.001° | −0.486° | −0.796° | 50.06% | 86.6 ps | 111.4 ps | 96.4 ps | 7.97 mA | 8.20 mA |
| ff | 3G | −0.002° | −0.646° | −0.789° | 49.99% | 87.1 ps | 112.9 ps | 97.6 ps | 7.83 mA | 8.03 mA |

The layout fault master_clock_pair_on_swapped_clocks draws the master's clock pair on the swapped clocks,
and lvs catches it.

The spur bench (python3 -m bluetank.spur) fits the fine gain on the transistor oscillator at the corner,
sizes a behavioural LC tank to that gain, and runs the transistor fine bank with one unit stepping on every
reference edge, with dco_buf, qdiv, tspc_div and the detector on it. The spur is 20·log10(β/2) from the
125 MHz component β of the tank's edge phase, less 6.02 dB at the outputs. The 62.5 MHz line comes from
the code alternating on every edge in the bench, and it is printed for information only. These are
schematic figures on a behavioural tank, from the spur bench of the same CI check.

| corner | mode | spur at the outputs | 62.5 MHz line at the outputs |
|---|---|---|---|
| tt | 4G | −74.7 dBc | −58.8 dBc |
| ss | 4G | −89.5 dBc | −59.8 dBc |
| ff | 4G | −75.9 dBc | −56.2 dBc |
| tt | 3G | −89.7 dBc | −65.2 dBc |
| ss | 3G | −75.6 dBc | −65.5 dBc |
| ff | 3G | −61.4 dBc | −56.7 dBc |

## Loop model

The loop model (doc/model.md) is a sampled loop, one step a reference cycle, that runs the logic's
bit-exact twin with the oscillator and detector fitted at the corner and mode by the model bench
(python3 -m bluetank.corner model). Random jitter is an estimate from device noise and simulated
sensitivities: ngspice's devices are silent in transient, so the oscillator's noise comes from 20 charge
kicks in one transient and .noise at 16 points of the cycle. The detector's input noise (0.1 ps rms) and
the dividers' (0.05 ps rms an edge) are estimates that were not simulated. The limit cycle is given
separately as deterministic jitter. Bandwidth is the −3 dB frequency of the jitter transfer, measured in the
model by one small reference phase tone a run in tracking gear.

The model's oscillator takes the coarse bank's seven bit weights and the fine gain from the fit's own
runs, and a coarse step reaches the frequency through a lag of 3 ns, which bounds the carry bench's
worst carry near a lock code by a factor of two. The recentre case locks from reset, then ramps the
oscillator's frequency like a temperature drift until two recentres each way have passed, and gives the
largest phase excursion around them. The table gives the model bench of the sign-off run of the CI check
on commit 5ead45f, at each corner and mode (model figures).

| corner | mode | lock time (us) | lock error (ps) | random jitter (ps rms) | limit cycle (ps pp) | bandwidth (MHz) | cold start (us) | recentre excursion (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 4G | 1.66 | +0.34 | 0.29 | 0.92 | 1.78 | 47.8 | 5.8 |
| ss | 4G | 1.78 | +0.76 | 0.36 | 0.84 | 1.66 | 48.0 | 6.6 |
| ff | 4G | 1.62 | −0.28 | 0.28 | 1.00 | 1.58 | 47.9 | 5.5 |
| tt | 3G | 1.76 | +0.16 | 0.31 | 0.93 | 1.50 | 47.7 | 8.5 |
| ss | 3G | 1.78 | +0.47 | 0.40 | 0.88 | 1.44 | 47.8 | 6.0 |
| ff | 3G | 1.58 | −0.28 | 0.29 | 0.94 | 1.49 | 47.8 | 7.8 |

At every corner and mode no loss of lock occurs in 10^6 tracking cycles, the cold start from reset
finds the band and locks, and the lock flag holds through every recentre. The random jitter is an estimate. The row is stated at ss, where it is 0.36 ps
rms in 4G and 0.40 ps in 3G. The free-running oscillator gives −108.7 dBc/Hz at 1 MHz from 4 GHz at ss
(model bench's kick run), and a −150 dBc/Hz reference floor raises the figures to 0.30 to 0.48 ps over
the corners and modes. doc/plots/phase_noise_ss.png shows the phase noise by source with
the integrated jitter at ss in 4G, and doc/plots/model_lock_ss_32.png the slowest lock transient, both
drawn by bluetank.model_plots from the parameter file in tests/cases/model_ss_32.toml.

## Whole loop on transistors

The bench loop_tt (python3 -m bluetank.loop_tt, the main job: make main) runs every analog block as
transistors through blocks/pll_analog.sp, with pll_ctrl in Icarus through d_cosim, at tt in 4G. Each of I
and Q drives a lane's CML input pair and 200 fF of wire, and the reference comes from a seeded PWL source
through a kit resistor and three kit inverters, with 0.45 ps rms of white edge jitter. It goes in five
steps.

1. Fit. Runs of the loop deck itself, with pll_ctrl replaced by fixed code sources, give the coarse code
   nearest 4.0 GHz, the fine gain and the frequency at the nearest whole fine code. The fit then corrects
   the preset for the fine code's offset from the chord and for the tail mirror's slow settling, which it
   reads over a longer held run, so that the preset lies on the loop's own target and not on the first
   20 ns of a held run.
2. Calibration. The first ten reference cycles give the CPU time a step and the start phase, and a shift
   of the reference places the first feedback edge 25 ps late.
3. Start. The logic starts in settling gear with its integrator at the fitted preset, 32-cycle gear
   windows and a 16-cycle lock window. The detector bench's offset and history go into the model, which
   gives the lock cycle for the same start, printed beside the run's.
4. Run. The run ends 16 cycles after the lock flag rises, or at 128 plus 16 cycles after the release,
   whichever comes first. The deck solves with KLU and runs trapezoidal integration with xmu 0.45 at
   trtol 7 (design review R24, R35).
5. Judgement. The loop locked when the phase came in from a start more than 20 ps from its final mean,
   stayed within 10 ps of that mean with one feedback edge in every reference cycle, and the logic's own
   lock flag rose and stayed up to the end of the run.

ngspice's devices are silent in transient, so the reference jitter is the only noise in the run and no
figure of it is a random-jitter figure.

In the sign-off run of the CI check on commit 5ead45f (loop_tt at tt in 4G, schematic) the fit chose
coarse code 75, a fine unit of 443.2 kHz and preset 24.67. The phase error started at +30.4 ps, came
within 10 ps of its final mean (+0.1 ps) at cycle 14 and stayed there for the remaining 99 cycles, and the
logic's lock flag rose at cycle 97, where the model gave cycle 83, and held the 16 cycles to the end. The
run locked with a mean error of +0.069 ps and drew 23.46 mW from both supplies. On the phase step the
model crossed zero after 15.35 cycles against the run's 18.02 and slewed at −1.94 against −1.69 ps a
cycle, an agreement of 14.89%. The first feedback period after the release runs about 4 ps long, in this run
and in the runs on commits 543381c and 970d7d3 outside CI. The coarse code steps there from its reset
value 64 to the fitted code, which the model, starting at the fitted code, does not hold. The two were
not separated. The run took 2784 CPU s (fit 311, calibration 209, main run
2246 at about 12.6 ms a step on the shared cores), which is 46 CPU minutes and just over the bench's
45 CPU-minute aim.
In the sign-off run of the CI check on commit 87861ac, with the divider extracted and its pairs side by
side, the error started at +26.5 ps, the lock flag rose at cycle 114, and the run locked with a mean error
of −0.113 ps, 23.86 mW and 14.95% agreement in 3265 CPU s. In the sign-off run of the CI check on commit
3abb056, with the pairs interdigitated and the 20u hold pairs, the fit chose coarse 75 and preset 24.68, the
error started at +25.3 ps, came within 10 ps of its final mean at cycle 13 and stayed there for 85 cycles,
and the lock flag rose at cycle 82, where the model gave cycle 77, and held the 16 cycles to the end. The
run locked with a mean error of +0.530 ps, drew 23.85 mW, and agreed with the model to 16.30% (crossing
after 16.51 cycles against the model's 13.97). It took 4526 CPU s (fit 554, calibration 389, main run 3654
at 23.5 ms a step), over the bench's 45 CPU-minute aim, because the host ran slow during this check: one
divider bench run took 67.8 CPU s after it against 29.6 CPU s earlier on the same day. The check on commit
8c78762, before the 20u hold pairs, took 2547 CPU s for a run that also flagged lock at cycle 82.
doc/plots/lock_tt.png shows this run (drawn by `python3 -m bluetank.loop_tt --replot` from its run
folder).

The corner loop bench (python3 -m bluetank.corner loop, make loop-corners) runs the settling run with the
transistor detector around a behavioural oscillator and dividers fitted at the corner, then ten
reference cycles on transistors alone in one paused run, started from an operating point that sees the
logic's reset levels. doc/loop_corners.md describes it and gives its figures at every corner and mode.

## Rows of the specification

Each row's limit is the specification's or, for an own row, the project's. The figures are from the
sign-off run of the CI check on commit 3abb056 (a clean clone, empty HOME, 8 cores of 2.45 GHz), worst
over the corners and modes, with the source that the row names, except where a row names another run;
"extracted divider" marks a bench whose run holds the drawn divider's merged extraction;
"open" means the row stands on signoff/pending with its reason.

| row | limit | status | figure, worst over the corners and modes | source |
|---|---|---|---|---|
| band_below, band_above | 1% or more | met | 5.60% (ff 3G), 4.85% (ss 4G) | extracted divider, dco |
| fine_span | 2 steps or more | met | 2.90 steps (ss 4G) | extracted divider, dco |
| switch_inductance, switch_q | 5%, 20% or less | met | 0.146%, 0.316% | schematic, tank |
| oxide_stress (own row) | 1.65 V or less | met | 1.552 V (ff 3G) | extracted divider, dco |
| carry_phase_hit (own row) | 20 ps or less | met | 11.6 ps (ff 4G) | extracted divider, carry |
| bbpd_offset (own row) | ±1 ps | met | +0.474 ps (ss), −0.233 ps (ff) | schematic, bbpd |
| bbpd_history (own row) | ±0.5 ps | met | +0.097 ps (ss) | schematic, bbpd |
| lock_error_mismatch | ±5 ps at 3 σ of 30 samples at tt | open | +12.37 and −11.53 ps at mean and 3 σ (mean +0.42 ps, 1 σ 3.98 ps) | schematic, bbpd with samples |
| bias currents, start-up, restart (own rows) | 85 to 115 uA, 21 us, 1 us | met | 88.5 uA (ss) to 111.7 uA (ff), 18.35 us, 0.43 us | extracted divider, bias |
| power_down_vdd, power_down_vcc (own rows, tt) | 10 uA or less | met | 3.93 uA, 0.13 uA | extracted divider, bias |
| lock_time, lock_time_margin (own) | 3 us, 2 us or less | met | 1.72 us (ss 4G) | model |
| lock_from_settling_median, _worst (own rows) | 100, 200 cycles or less | met | 88 (ff 3G), 140 (ff 3G) | model |
| lock_error | within ±5 ps | met | +0.98 ps (ss 4G) | model |
| random_jitter | 1.5 ps rms or less at ss | met | 0.40 ps (3G); an estimate | model |
| limit_cycle | 4 ps pp or less | met | 0.98 ps (ff 4G) | model |
| bandwidth | 3 MHz or less | met | 1.74 MHz (tt 4G) | model |
| lock_hold | 0 losses | met | 0 | model |
| cold_start | 1 | met | 1, in 47.9 us at worst | model |
| recentre_excursion, recentre_lock_held (own rows) | 20 ps or less, held | met | 8.5 ps (tt 3G), held at every corner and mode | model |
| reference_spur | −40 dBc or lower | met | −64.2 dBc (ff 3G) | extracted divider, behavioural tank, spur |
| duty_cycle | 48 to 52% | met | 49.911 to 50.056%, crossings included, from balance | extracted divider, qdiv |
| divider_start (own row) | divides from balance at the lock code and coarse 64 | met | divides at every corner and crossing in both modes, within 2.4 ns of the start | extracted divider, qdiv |
| drawn_quadrature (signoff/qdiv.toml) | ±1.5°, no mismatch | met | −0.646° (ff 3G) | extracted, qdiv_drawn |
| quadrature | ±1.5° at 3 σ at ss | open | +4.30° and −5.87° in 4G, +2.39° and −4.52° in 3G at mean and 3 σ | extracted divider, qdiv with 30 samples |
| logic_failures, logic_cases, reset_unknowns | 0, 10 or more, 0 | met | 0, 16, 0 | RTL, logic |
| lock_transistors_tt, lock_transistors_tt_error, power, model_agreement_tt | locked, ±5 ps, 35 mW, 20% | met | locked from +25.3 ps, flag at cycle 82 held 16 cycles, +0.53 ps, 23.85 mW, 16.30% (4526 CPU s) | extracted divider, loop_tt |
| settling, transistor_count, transistor_sign, model_agreement | as specified | met | settled at every corner and mode, count and sign met, agreement within 4.30% (ff 4G) to 7.19% (ss 4G) | extracted divider and model, loop |
| route_violations, hold_slack | 0, 0 ns or more | met | 0, +0.130 ns (fast) | routed layout, flow |
| setup_slack | 0 ns or more | met | +0.192 ns (slow), +0.384 ns (fast) | routed layout, flow |
| logic_power (stretch) | 3 mW or less | open | 13.20 mW | routed layout, flow |
| total_power_mw (goal) | 35 mW or less | open | 37.05 mW (23.85 mW analog, 13.20 mW logic) | loop_tt and flow |

The CI check on commit 5ead45f, before the divider was drawn, ran the same rows on the divider's schematic;
section Layout compares the two. A check before it, on commit a50f8c3, stopped the corner loop bench at tt
in 3G on a failed operating point, which commit e1ee512 mended (doc/failures/loop.md).

The crossing configuration's rows (band, model, duty, divider start and power-down at ss_cold and ff_hot) are in
doc/crossings.md with their runs. The CPU time of every bench run and their sum are printed at the end of
the CI log.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| integrator_without_top_saturation | the logic's integrator loses its top saturation | tests/rtl tb_saturation |
| correction_without_inversion | the feedback divider's illegal-state correction loses an inversion | tests/test_tspc_div.py illegal-state cases |
| feedback_chain_without_dummy_buffer | the detector's feedback chain is drawn without its copy of the clock buffer, so the reference inverters carry a load that the feedback ones do not and the offset moves to about +19.7 ps | row lock_error of the model bench |
| master_clock_pair_on_swapped_clocks | the layout script draws the master latch's clock pair on ckn and ckp in place of ckp and ckn | lvs of signoff/qdiv.toml |
