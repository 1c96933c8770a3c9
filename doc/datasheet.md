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

Every figure below is from the schematic (no block is drawn yet), and each names the run that made it.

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

## Analog ports (pll_analog)

| port | direction | function |
|---|---|---|
| vcc, vdd, vss | supply | 1.5 V HBT supply, 1.2 V CMOS supply, ground |
| ref | input | 125 MHz reference, rail-to-rail CMOS |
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

pll_ctrl samples early on the falling reference edge and updates the fine code on the next rising edge,
so a decision first moves the phase two edges later. The integrator holds 7 integer and 12 fractional
bits and saturates at 0 and 64.0, the proportional step is added and the sum saturates again, and the
modulator's carry is added to the integer part.

| gear | Kp (fine LSB) | Ki (fine LSB a cycle) |
|---|---|---|
| acquisition | 16 | 1/2 |
| settling | 2 | 1/16 |
| narrowing | 1/4 | 1/256 |
| tracking | 1/32 (register 5) | 1/2048 (register 5) |

A gear hands on at the end of a dwell window (16, 32 or 64 cycles) when a quarter of the window or more
were sign changes and the integrator moved less than half the next gear's Kp. In tracking gear the lock
flag is asserted at the end of a lock window whose sign sum lies within a quarter of the window.

| address | register | write | read |
|---|---|---|---|
| 0 | control | [0] enable, [1] mode, [2] restart, [3] manual start, [4] warm start | the same; restart reads 0 |
| 1 | status | [1:0] start gear of a manual start | [0] lock, [1] search_fail, [3:2] gear, [6:4] sequencer state |
| 2 | coarse | [6:0] override for a manual start | coarse code in use |
| 3 | fine integer | [6:0] integrator preset | integer part of the integrator |
| 4 | fine fraction | [11:0] integrator preset | fraction of the integrator |
| 5 | gains | [3:0] tracking Kp shift (5), [7:4] tracking Ki shift (11) | the same |
| 6 | windows | [1:0] dwell, [3:2] lock window (0: 16, 1: 32, 2: 64 cycles) | the same |

After enable the sequencer turns the bias on, waits 1 us, turns the oscillator on with band and sel16
from the mode, waits 16 cycles, and releases the feedback divider on a reference edge. A warm start skips
both waits. Only the manual start, from the coarse and fine presets, is built. Band search, loss of lock,
recentring and mode switching are not built yet.

## Blocks

| block | supply | function | figures at tt (schematic) | run |
|---|---|---|---|---|
| bias | vdd | self-biased loop around a 4 kΩ rppd, start-up, five 100 µA outputs | 102.6 to 103.9 µA out, +7% at ss and −6% at ff, 0.08 mW in its core, settles in 0.36 µs after en | benches/bias_start.sp at tt, ss, ff |
| dco_core | vcc, vdd | npn13G2 pair (Nx 4) with a 4 mA tail, 1.0 + 0.72 nH coil, 1.4 mm band switch with a vcc-domain driver | 4.07 to 4.22 mA from vcc, 0.33 to 0.54 V differential peak in 4G and 0.55 to 0.85 V in 3G, Vce at most 1.22 V | python3 -m bluetank.dco --corner tt, both bands |
| coarse_bank | vdd | 7 binary bits of about 5.4 fF differential, three devices a bit, switch nodes biased through 118 kohm (bit 0) to 10 kohm (bit 6) | 4G: 3.577, 3.948 and 4.451 GHz at codes 0, 64 and 127 (fine 32), 4.72 MHz from code 63 to 64. 3G: 2.695, 2.960 and 3.315 GHz, 3.39 MHz | python3 -m bluetank.dco --corner tt, both bands |
| fine_bank | vdd | 64 MOS-capacitor units behind 870 fF coupling cmim biased through 6 kohm, a driver each | 537 kHz a unit in 4G and 363 kHz in 3G, a span of 7.3 and 6.9 coarse steps at the MSB carry | python3 -m bluetank.dco --corner tt, both bands |
| dco_buf | vcc | limiting npn13G2 pair with a 2 mA tail and 300 Ω rppd loads, bases at 6/7 vcc behind a cmim divider, AC-coupled to the divider clock at 0.6 vcc | 2.04 mA, 0.22 V peak a side on the clock from a 0.15 V tank; the divider divides from 0.10 V of tank swing at ss | python3 -m bluetank.qdiv --amplitude 0.15, at tt and ss |
| qdiv | vdd | MOS CML master-slave ÷2 with 500 Ω rppd loads, two CML output buffers, CML-to-CMOS tap on I and a dummy tap on Q | 6.20 mA, 0.70 V differential swing on I from a 0.15 V tank, duty 50.00%, quadrature error 0.01° (no mismatch); divides from a 0.10 V tank at ss | python3 -m bluetank.qdiv --ndiv 32 --amplitude 0.15, at tt and ss |
| tspc_div | vdd | TSPC Johnson counter of eight stages (÷16) or six (÷12) with a self-correcting stage 1, fb from the complement of the last stage | 8.000 ns period, 50.1% duty, 296 ps from clk to fb, 0.50 mA at 2 GHz; any illegal state settles within 13 clk edges | python3 -m bluetank.tspc modes; tests/test_tspc_div.py |
| bbpd | vdd | CML master-slave flip-flop behind matched CML input buffers, CMOS output | decision offset −0.45 ps, decision history 3.1 ps, 0.72 ns from ref to early, 0.59 mA | python3 -m bluetank.bbpd |


## Whole loop on transistors

The bench loop_tt (python3 -m bluetank.loop_tt, run by `make main` and by sign-off at tt in 4G) runs
every analog block as transistors through blocks/pll_analog.sp, with pll_ctrl in Icarus through d_cosim.
Each of I and Q drives a lane's CML input pair and 200 fF of wire. The reference comes from a seeded PWL
source through a kit resistor and three kit inverters. The run goes in four steps:

1. Fit. Four oscillator runs (loaded by dco_buf and qdiv) give the coarse code nearest 4.0 GHz, the fine
   gain and the fine preset for the target, with integer and fraction.
2. Calibration. The first ten reference cycles of the whole deck give the CPU time a step and the time
   from the divider's release to its first feedback edge. The oscillator runs free of the reference, so
   a shift of the reference within one divider-clock period places the start near ±50 ps.
3. Main run. The bench top writes the presets, 16-cycle windows and the settling gear through the
   register port, then starts warm and manual. The bias and the oscillator are enabled from the start
   (warm), because a transient cannot afford the 1 µs bias wait. The run lasts 8 cycles of set-up, 80 of
   settling and 32 held.
4. Judgement. The phase error is the feedback edge minus the reference edge at the detector's pins, at
   vdd/2, for every reference cycle after the divider's release. The loop locked and held when the error
   pulled in from its start and stayed within 10 ps of its final mean for at least the last 32 cycles,
   with exactly one feedback edge in every reference cycle. The mean error is taken over the last 16
   cycles, and the power of both analog supplies over the settled cycles.

The reference edges carry 0.45 ps rms of white jitter, the −150 dBc/Hz floor of a typical reference over
62.5 MHz, from a fixed seed. ngspice's devices are silent in transient, so this jitter is the only noise in
the run, and no figure of this run is a random-jitter figure. The logic's lock flag needs the tracking
gear and a sign sum within a quarter of a window, which took 72 to 250 cycles on the behavioural loop
(design review R12). A transistor cycle costs about 30 s of CPU time, so the bench does not wait for the
flag. It prints the flag's cycle as lock_flag_cycle, or −1 when the flag did not rise within the run.

In the run that CI made (sign-off bench loop_tt at tt in 4G, schematic), the fit chose coarse code 71 and a fine preset of 37.34 at 560 kHz a fine unit. The calibration run took 10.9 ms of CPU time a step, and the start error was +49.6 ps. The error pulled in, overshot and settled within 10 ps of its final mean from the 68th cycle after the release, and held there for the 44 cycles to the end of the run, each with one feedback edge. The mean error over the last 16 cycles was +3.49 ps, and the analog supplies drew 20.2 mW over the settled cycles. The main run took 53 minutes of CPU time. The lock flag did not rise within the run, as design review R12 leads one to expect.

## Rows of the specification

Each row's limit is the specification's. "Open" means the row stands on signoff/pending with its reason.

| row | limit | status | figure | source and run |
|---|---|---|---|---|
| lock_transistors_tt | locks and holds | met | locked from +50 ps, held 44 cycles | schematic, loop_tt at tt in 4G |
| lock_transistors_tt_error | within ±5 ps | met | +3.49 ps | schematic, loop_tt at tt in 4G |
| power | 35 mW or less | met | 20.2 mW | schematic, loop_tt at tt in 4G, analog supplies only |
| reset_unknowns | 0 | met | 0 unknown output bits | RTL, Icarus reset test (python3 -m bluetank.logic_bench) |
| model_agreement_tt | 20% or less | open | not measured | the loop model is not built yet |
| band_below, band_above, fine_span | 1%, 1%, 2 steps | open | at tt only: 4G band −10.6% to +11.3%, fine span 7.3 steps; 3G −10.2% to +10.5%, 6.9 steps | schematic, python3 -m bluetank.dco at tt; the corner bench is not built yet |
| switch_inductance, switch_q | 5%, 20% | open | not measured | the tank bench is not built yet |
| duty_cycle, quadrature | 48 to 52%, ±1.5° at 3σ | open | at tt without mismatch: duty 50.00%, quadrature 0.01° | schematic, python3 -m bluetank.qdiv; the corner and mismatch bench and the drawn divider are not built yet |
| lock_time, lock_error, random_jitter, limit_cycle, bandwidth, lock_hold, cold_start | as specified | open | not measured | the loop model is not built yet |
| reference_spur | −40 dBc or lower | open | not measured | the spur bench is not built yet |
| settling, transistor_count, transistor_sign, model_agreement | as specified | open | not measured | the corner loop bench is not built yet |
| logic_failures, logic_cases | 0, 10 or more | open | not measured | the cocotb bench is not built yet |
| route_violations, setup_slack, hold_slack, logic_power | as specified | open | not measured | the logic's flow script is not built yet |

Two planted faults stand in the configuration: integrator_without_top_saturation (the logic) must fail
the saturation test, and correction_without_inversion (the feedback divider) must fail the illegal-state
test. The fault that moves a model row and the layout fault come with the model and the drawn divider.
