Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked only from the
requirements and the plan. They worked concrete cases through it by hand and reported only faults that they
could show. A second reading of the plan added R10 and R11, and the loop's bring-up on behavioural blocks
found R12. The review of the first landed loop, which read the netlists, benches and logs and made short
runs at one corner at a time, found R13 to R23, and later runs found R24 to R30. The review of the corner
landings, which ran the CI whole on a clean clone and made short runs at one corner, found R31 to R38, and the work on the whole loop's lock flag and on the crossing corners found R39 to
R42. The review of the loop-in-CI landings found R43 to R52, of which R52 is in this table so far. The
first drawn divider found L1 to L3, the interdigitation of its pairs L4, and its start from balance L5. The table keeps each failing case, its severity, the fix,
and the test or run that covers it. A case whose fix is not complete stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With one cycle of latency a large proportional step settles into the period-six limit cycle + + + − − −,
       which gives 10 or 11 sign changes in 32 cycles, so a rule of 16 changes in 32 never hands on and the
       loop never locks.
     - critical
     - Four gears. A gear hands on at the end of a window that held at least two sign changes; a run of more
       than 8 equal signs (5 in settling) restarts the window. The motion limit of the first design gave way
       to the window's mean code (R38).
     - tests/rtl tb_hand_on; cocotb case gear_shift_patterns (periods 6, 8, 10 and 12 hand on within five
       windows); rows lock_time and cold_start (model) at every corner and mode.
   * - R2
     - Loss of lock after 24 equal signs fires hundreds of times a second on noise in tracking.
     - critical
     - Loss of lock by frequency only: feedback less reference edges of ±2 since lock, counted from the Johnson
       state, or the fine code at a bank end for 256 cycles.
     - cocotb cases relock_after_leaving_bank and no_wrap_at_bank_ends; tests/test_logic_model.py (2000 equal
       signs in lock keep it); row lock_hold (model, 10^6 tracking cycles at every corner and mode).
   * - R3
     - A band search that counts feedback edges over 256 cycles resolves only 3 coarse steps, so 4 to 12% of
       cold starts end on a code the fine bank cannot reach, without search_fail.
     - major
     - Count the signed change of the synchronised Johnson state each cycle (0.15 step in 256 cycles), check
       the codes either side, measure the step from two 1024-cycle counts, and set search_fail when the
       residual exceeds two steps.
     - cocotb cases search_fails_outside_bank and cold_start_both_modes; a sweep of 2720 searches on the logic
       model (tests/logic_sweeps.py grid, outside CI): every one within 0.60 code; row cold_start (model).
   * - R4
     - A recentre that misplaces the fine code by 2 to 8 LSB drops lock at every recentre.
     - major
     - Recentre at 8 and 56 with the measured step on one edge, then settling and narrowing gear with loss of
       lock held off; a recentre that has not returned to tracking in 1024 cycles drops lock.
     - cocotb case recentre_under_ramp (two recentres each way, lock held, largest phase error 5.1 ps).
   * - R5
     - Ki of 1/1024 LSB does not fit a fine code with 6 fractional bits, and the bandwidth was over 3 MHz at
       ff.
     - critical
     - Integrator of 7 integer and 12 fractional bits with a modulator on all 12, tracking Kp 1/32 (1/64 in 3G)
       and Ki 1/2048.
     - tests/rtl tb_tracking_step and tb_modulator; row bandwidth (model) at every corner and mode.
   * - R6
     - Kp of 32 on a 64-unit bank clips, and a 6-bit field wraps from 64 to 0.
     - major
     - Acquisition Kp of 16 and saturation of the integrator and of the sum at the bank's ends.
     - tests/rtl tb_saturation, which the planted fault integrator_without_top_saturation fails; cocotb case
       no_wrap_at_bank_ends.
   * - R7
     - A whole-transistor run of 0.6 us is shorter than any lock sequence, and 3 us would take over an hour.
     - critical
     - Start loop_tt in settling gear from fitted codes with a phase error near 50 ps and 16-cycle windows, run
       to the lock flag plus 32 cycles, and measure the CPU time a step on a short run first.
     - Bench loop_tt prints its fit, the CPU time a step, the start error, the lock flag's cycle and the held
       cycles.
   * - R8
     - One set of banks does not serve both bands with a real switch, and the capacitor corners are ±10%.
     - major
     - Size the switch for the 4G tank Q first, then the inner segment with its off capacitance, and cover ±10%
       of each target at tt.
     - Rows band_below, band_above and fine_span (dco bench) and switch_inductance and switch_q (tank bench) at
       every corner and mode.
   * - R9
     - A 3G-to-4G mode write at two of twelve divider phases leaves the eight-stage Johnson counter in an
       illegal state, the count reads triple and the search fails.
     - major
     - The mode write holds the divider in reset while band and sel16 change and releases it on a reference
       edge, and the counter corrects any illegal state within one feedback cycle.
     - tests/test_tspc_div.py (sel16 switched at every phase, illegal starts), which the planted fault
       correction_without_inversion fails; cocotb case mode_change_every_phase (both directions at all 28
       phases).
   * - R10
     - A band-search window that ends just as fb rises can see the Johnson state wrap without the edge
       counter's new edge, so the count is 16 low.
     - major
     - No separate edge counter: the search count and the lock edge difference both come from the per-cycle
       change of the synchronised Johnson state.
     - cocotb case search_window_on_feedback_edge (every reference edge on a feedback edge, metastable samples:
       the code is found exactly).
   * - R11
     - After a supply step in tracking moves the needed fine code past the bank's end, loss of lock restarts
       acquisition on a coarse code that can no longer reach the target.
     - major
     - Restart from the band search after loss of lock.
     - cocotb case relock_after_leaving_bank (a jump of six steps drops lock after 212 cycles and relocks at
       the new code).
   * - R12
     - A dwell window whose signs balance can still hide a frequency error larger than the tracking gear holds,
       so the lock flag rose between cycle 72 and 250 on the behavioural loop.
     - major
     - Lock rises at the end of a tracking-gear window with at least two sign changes, so it does not wait for
       the tracking integrator. loop_tt counts as locked only with the logic's own flag up to the end of the
       run.
     - tests/test_logic_model.py test_lock_within_3us_with_hysteresis; cocotb case hysteresis_lock_time;
       loop_tt and the settling run of the loop bench.
   * - R13
     - The detector's decision depended on its previous decision by 3.1 ps, more than the narrowing and
       tracking steps, so the loop acted as a relay with hysteresis and the hand-on and lock rules never fired
       on transistors.
     - critical
     - An untimed 50 uA isolation buffer between the detector's master and slave removes the slave's kick
       (history −0.00, +0.04 and −0.07 ps at tt, ss and ff). The rules were designed on the model with
       hysteresis: every start locks within 400 cycles up to 1 ps of history.
     - Own row bbpd_history (bbpd bench, every corner); the model runs with the fitted history at every corner
       and mode; tests/test_model.py shows that 3.1 ps of history stops the lock flag; loop_tt.
   * - R14
     - Oxide stress at ff in 3G: coarse off switches reached 1.77 V gate to drain and fine units 1.71 V gate to
       channel, against 1.65 V.
     - major
     - Coarse off gates at vdd/4, fine channel nodes at vdd/4, band switch gate near vdd/6 in 4G.
     - Own row oxide_stress (dco bench, every corner and mode; largest 1.507 V, fine bank at ff in 4G).
   * - R15
     - The coil's series resistances had no temperature coefficient.
     - major
     - TC1 of 3800 ppm/K of TopMetal2 (the kit's process specification, section 2.13) on every series
       resistance, applied in full with no skin-effect reduction, which errs toward low swing at ss and high
       stress at ff. Q at 27 C unchanged.
     - Tank bench at every corner (4G Q 7.04 at tt, 5.19 at ss, 9.59 at ff); dco bench at ss and ff.
   * - R16
     - The oscillator bench fed the tail from a resistor, so swing and stress were wrong at the corners.
     - major
     - Every bench biases its blocks from the bias block: the dco, divider, spur, detector and model benches.
     - dco, qdiv, spur, bbpd and model benches at every corner.
   * - R17
     - The divider bench drove dco_buf 1.5 times larger than the tank does, from ideal bias currents.
     - major
     - The divider bench clocks dco_buf from the transistor oscillator at its lock code, found in its own runs,
       with every block biased from the bias block.
     - qdiv bench at every corner and mode, with 30 mismatch samples at ss (rows duty_cycle and quadrature).
   * - R18
     - The 4G swing is small by design: 0.18 V differential at ss at code 0 once the bench used the bias block
       and R15.
     - risk
     - The core adds 2 mA of tail in the 4G band only (6 mA), so the ss swing is 0.29 V at its lowest. The
       model's jitter estimate at ss is 0.34 ps against 1.5 ps, so the tail and Q are kept for jitter.
     - dco bench swing at every corner and mode; row random_jitter (model) at ss.
   * - R19
     - fine_span divided by the MSB carry, which was the smallest step.
     - major
     - fine_span takes the largest of all 127 carries from the seven measured bit weights, and counts the
       measured MSB carry when it is larger.
     - tests/test_dco.py (unequal carries in both orders); row fine_span (worst carry into bit 2 at every
       corner).
   * - R20
     - A frequency was reported without checking the swing, the divider delay could read short by a period, the
       quadrature error averaged both edges, and the clock buffer's HBTs saturated.
     - minor
     - A frequency counts only when the swing is at least 0.2 V and steady; the delay is taken from the counted
       edge; quadrature from each edge; dco_buf rebiased, base-collector 0.17 to 0.39 V.
     - tests/test_dco.py, tests/test_tspc_div.py and tests/test_qdiv.py (known answers, a duty error that
       averaging hides, garbled input); qdiv bench prints buf_vbc_max_v.
   * - R21
     - The CI took 65 minutes on 8 cores, 53 of them in loop_tt, and a later machine may have only 2 cores.
     - major
     - Every bench prints its CPU time and the CI log prints each run's and their sum (bluetank.cpu_report).
     - The CI log prints the core count, each bench run's CPU time and their sum. loop_tt still needs 45 CPU
       minutes or more, because the lock flag comes at cycle 127 or later for its start, and the corner loop
       bench takes 16 to 21 CPU minutes a corner and mode, so that bench runs outside CI (make loop-corners).
   * - R22
     - In the whole loop the detector decided at fb − ref of +4.2 ps where its bench gave +0.45 ps, because ref
       and fb rose at different rates and the bench drove both pins alike.
     - major
     - The detector bench drives ref through the loop's reference driver and fb through a copy of the divider's
       output stage, on one vdd, biased from the bias block; three-inverter inputs with a 0.4/2 um first stage
       and 6.6 fF on fb. Offset −0.78, +0.81 and −0.49 ps at tt, ss and ff.
     - Own row bbpd_offset (bbpd bench, every corner); row lock_error (model); the planted fault
       feedback_chain_without_dummy_buffer moves the offset to +19.7 ps and fails lock_error (the detector
       of commit c5a83b9, whose ref and fb paths are matched copies).
   * - R23
     - Trapezoidal integration lowers the oscillator's simulated frequency by 0.13% at 50 steps a cycle, and
       the loop deck's step varies with its events, so loop_tt's preset landed about 3 fine units fast.
     - major
     - ngspice lowers trtol from 7 to 1 whenever XSPICE devices are in a deck, so the loop deck stepped at 3.4
       ps on average where the fit stepped at 5 ps. loop_tt now fits the oscillator in the loop deck itself
       with the codes held, at the nearest whole fine code.
     - loop_tt's fit; make floor (loop_tt --floor): with the codes held the cycle-to-cycle frequency moves by
       0.006 fine unit rms when quiet and 0.100 unit rms when the code toggles, at trtol 1, which is as large
       as the tracking gear's step (doc/bring-up.md).
   * - R24
     - The spur run at ff in 3G and the whole-loop run stopped on a time step too small at node xfine.xccp.1,
       the node between the 55 mΩ series resistor and the capacitor inside the kit's cap_cmim.
     - major
     - Trapezoidal integration leaves that stiff node's mode undamped. The spur deck and the loop deck set
       xmu 0.45, which damps it, and the loop deck runs at trtol 7 again (5 ps steps, about 17 CPU seconds a
       reference cycle in place of 28 at trtol 1).
     - spur bench at ff, ndiv 24 (−77.0 dBc, schematic, run ended normally); loop_tt at tt ran its 111
       cycles at trtol 7 without a failed step.
   * - R25
     - Mismatch samples of the divider bench at ss found no operating point with any solver setting.
     - major
     - The plain Newton solve from zero drove an HBT's temperature node to NaN. The divider bench starts with
       gmin stepping (noopiter), then source stepping, then the former settings.
     - qdiv bench at ss in 4G, sample 27 (doc/failures/qdiv.md).
   * - R26
     - From the acquisition start at 50 ps, the model gives the lock flag after 111 cycles or more, which the
       whole-loop run cannot reach within its CPU time.
     - major
     - loop_tt starts in narrowing gear at the fitted preset with fb 3 ps early, where the model gives the flag
       within 31 to 63 cycles for a preset within 0.1 unit. The release may come 150 ps ahead of the counted
       divider clock edge (200 ps before), so that start is reachable.
     - Model scan of start gear, error and preset offset (three seeds). In the CI check's loop_tt at tt the
       hand-on came at cycle 95 and the flag had not risen when the run ended at cycle 111, so the row stays
       open.
   * - R27
     - d_cosim holds its outputs at zero until its first time step, so the loop deck's operating point saw
       band 3G with every code at zero, and 35 code lines stepped to their reset levels within 51 ps. At ss
       in 4G the tank then collapsed and the divider stood still until the release; at ff in 3G a step
       failed at 51.6 ps.
     - major
     - The loop deck can pass the lines that reset to one through OR gates with a 0.5 ns reset pulse, so the
       operating point sees the reset levels, and start the tank 20 mV a side off balance. The corner loop
       bench uses both and checks that no code line moves at the logic's first step. The whole-loop run at
       tt does not use them yet.
     - Corner loop bench at ss in 4G (count and sign met) and the ff calibrations (doc/loop_corners.md).
   * - R28
     - With the reference's 0.64 ps of edge jitter, a 16-cycle gear window cannot tell a frequency error of
       0.1 unit from none, so narrowing can hand on after one window and leave tracking to slew for some 200
       cycles. In the whole-loop run at tt the decisions also leaned early by about four a window for 80
       cycles while the fit was within 0.05 unit, which the model's quiet oscillator does not show.
     - major
     - loop_tt runs 32-cycle gear windows, the register default, and a 16-cycle lock window; the datasheet
       advises against the 16-cycle gear window. The lean's cause is open.
     - Model scan over preset offset and 16 reference seeds (python3 -m bluetank.window_scan); the repeat of the whole-loop run with its fine
       code saved (doc/attempts/loop_tt_lock.md).
   * - R29
     - On 2.0 GHz cores a step of the whole-loop deck takes about 25 ms, so the whole-transistor run needs
       about 100 CPU minutes (five fit runs, a ten-cycle calibration of 7 minutes, and 84 minutes for the
       main run's 119 cycles). It is one run that cannot be shared out over cores, and CI ran out of its 120
       minutes with it.
     - major
     - The whole-transistor run leaves CI and stays the main job (make main); its rows stand on
       signoff/pending with its last result. The lean of its narrowing decisions, first read as a drift of
       the oscillator, is what the model shows with the preset 0.1 to 0.2 unit fast, for which the model
       hands on only at cycle 64 to 160.
     - CI on 9d477ea, which ran out of its time, and the check of b4683c7 on a clean clone; python3 -m bluetank.window_scan --dwell 32
       --early (doc/attempts/loop_tt_lock.md).
   * - R30
     - The whole-loop run judges a lock only when its start lay more than twice the 10 ps band from the final
       mean, and the narrowing start of R26 aims 3 ps early, so the run can never read locked. With the
       preset 0.15 unit below its fit the lock flag rose at cycle 80 and held to the end, and from the fit
       itself at cycle 144 with 200 cycles allowed, and both runs still read locked 0.
     - major
     - Open: the start must lie outside 20 ps (the model gives the flag at cycle 79 to 271 from 25 ps), and
       the fit must find the loop's own target, which lies about 0.15 unit below the held-code fit.
     - Attempt 7 outside CI (doc/attempts/loop_tt_lock.md); python3 -m bluetank.window_scan --start-ps -25.
   * - R31
     - The detector's offset is judged only without mismatch. Ten draws at tt gave 7.3 ps at 1 sigma, where
       the mean phase error once locked must stay within ±5 ps with no trim.
     - critical
     - Open. The detector now compares matched copies of one CML buffer on ref and fb with a resized
       master (commit c5a83b9), which brought 1 sigma from 5.86 to 3.98 ps, but 3 sigma still reads
       +12.37 ps over the 30 samples at tt (signoff sim of the bbpd bench on commit bfdf40a, outside CI).
       The spread is the sum of many devices of about 1 ps each; a preamplifier, a larger latch and wider
       inverters did not close it (doc/attempts/lock_error_mismatch.md), and the row stands on
       signoff/pending.
     - Row lock_error_mismatch (bbpd bench with samples).
   * - R32
     - A recentre across a coarse carry throws the phase by hundreds of picoseconds while the lock flag stays
       up, because a coarse switch turns on slowly through its rhigh and off at once.
     - critical
     - Every switch node has a pull-down to a buffered copy of its code bit, gated by a driver that rises at
       once and falls over about 1 ns, and the switch gate drivers double with the bits, so a switch turns
       on within about 0.5 ns (doc/failures/dco.md). The step from 64 to 63 at tt in 4G moved the outputs
       by −657.8 ps on the old bank (carry bench, commit 78b670e). At ss the bits turning off then still
       ran ahead of the MSB turning on, so each switch gate now falls through a driver NMOS about half its
       PMOS and a switch is released only after the bits turning on have closed (commit 9c84068). The worst
       recentre step then moves the outputs by 6.3 to 11.9 ps over the corners and modes in single runs
       (doc/attempts/carry_phase_hit.md, attempt 5).
     - Row carry_phase_hit of the carry bench at every corner and mode; the model's recentre rows and the
       cocotb recentre cases with a 3 ns carry lag.
   * - R33
     - The recentre converts the coarse step into fine units as if a unit moved the phase 1 ps a cycle, and
       applies one measured step to every carry.
     - major
     - The band search counts the fine gain (fine 0 against 32) and three carries around the kept code, a
       divider converts each into fine units, each carry keeps its own step, and a recentre that returns to
       tracking stores the move it needed (commits 574b0be and 091815d). The search grows from 4704 to 5720
       cycles. With fine gains of 0.88 and 1.17 ps a unit and unequal carries, the largest phase error
       after a recentre is 8.6 ps in cocotb, and the model's recentre case reads 5.9 to 7.2 ps.
     - cocotb cases recentre_at_slow_fine_gain, recentre_at_fast_fine_gain and recentre_across_the_msb_carry;
       rows recentre_excursion and recentre_lock_held of the model bench; tests/test_logic_model.py.
   * - R34
     - The bias current follows the corners' pairing of process with temperature, and at ss and −40 °C or ff
       and 125 °C with the low supplies the divider, the feedback divider or the detector fails.
     - major
     - The bias block takes its current from a bandgap over rppd (vbe over R1 and VT ln 8 over R2), so
       every CML swing I·R of an rppd load holds over temperature: 100 uA at tt, 90 at ss, 112 at ff, 92
       at ss_cold and 109 at ff_hot, with a start-up from power-up and from en at every corner. The
       eight-unit branch is eight npn13G2 copies, each on its own rppd emitter resistor (commit cf5d276).
       With the detector of R40 and the divider of R42 every row of the crossing configuration is met in
       single runs at ss_cold and ff_hot.
     - Configuration signoff/crossings.toml in CI; bias bench rows of signoff/pll.toml.
   * - R35
     - The whole-transistor run and the corner loop bench had left CI for their CPU time.
     - major
     - Both are benches of signoff/pll.toml again. The gear schedule locks in fewer cycles (R38), the
       whole-loop run solves with KLU, starts 25 ps late in settling gear and ends 16 cycles after the lock
       flag, and the corner loop bench runs one transistor run paused at the first feedback edge in place of
       a calibration and a main run, with one oscillator fit placed on the loop deck's own oscillator by a
       held-code run, and a settling run that ends 16 cycles after the flag. The loop deck starts the HBT
       thermal nodes at no self-heating and skips the plain Newton solve, which at ff had sent the
       operating point into ngspice's transient fallback for most of an hour (doc/failures/loop.md).
     - Benches loop_tt and loop of signoff/pll.toml. In the CI check on commit 5ead45f loop_tt locked
       (flag at cycle 97, mean error +0.069 ps, 23.46 mW, agreement 14.89%, 2784 CPU s), and the corner
       loop bench met every row at every corner and mode in 449 to 566 CPU s (doc/loop_corners.md). The
       check before it, on commit a50f8c3, stopped the corner loop bench at tt in 3G on an operating point
       that only the plain Newton solve finds, which the deck now retries (doc/failures/loop.md).
   * - R36
     - With both enables low the analog part draws 0.61 mA from vdd and 0.14 mA from vcc at tt.
     - minor
     - The divider's tap inverters switch off with their inputs at vss, the core's and the clock buffer's
       vcc dividers open, and the banks' and the switch rail's vdd dividers end in an NMOS foot that opens
       with en. vdd draws 3.9 uA at tt and 24.3 uA at ff_hot, vcc 0.13 and 15.6 uA (power-down bench,
       commit 8ccf63c, outside CI). The feedback divider still draws 93 uA at ff and −40 °C with its
       clock stopped, which no row covers (doc/failures/power_down.md).
     - Bias bench rows for the power-down currents.
   * - R37
     - The model ends in a traceback, with no rows printed, when its jitter transfer never falls to −3 dB.
     - minor
     - A figure that cannot be measured prints as such with its reason, the other rows print, and the model
       and its bench exit non-zero.
     - tests/test_model.py with tests/cases/model_quiet_3g.toml.
   * - R38
     - Lock time used 94% of its limit, and from a 25 ps start in settling gear the lock flag came only at
       cycle 111 to 287.
     - risk
     - A window restarts on a run of equal signs, and a gear hands on with the window's mean code loaded
       into the integrator, so each gear needs one window. Tracking starts with four times its gains for 64
       cycles, and the lock window resets to 16 cycles (doc/attempts/lock_time.md). Two own rows hold the
       lock cycles from the settling start, and one holds lock_time to 2 us.
     - Rows lock_time, lock_time_margin, lock_from_settling_median and lock_from_settling_worst at every
       corner and mode (model bench runs at commit bfd8380, outside CI); tests/test_window_scan.py; tests/rtl tb_hand_on.
   * - R39
     - The whole-transistor run's decisions leaned early for 25 to 50 cycles at a time while the phase sat 3
       to 6 ps off. The fine bank's MOS capacitors used the kit's non-quasi-static channel model
       (rfmode=1), under which two units stayed depleted after their gates returned to vdd, so the
       oscillator ran 1.6 units fast at the code the loop applied.
     - critical
     - The units use the quasi-static model (rfmode=0) at 1 um wide, so a unit keeps about its former step.
       The oscillator rows still hold at tt (below 10.43%, above 10.88%, fine span 3.85 steps, oxide 1.34
       V).
     - doc/failures/loop.md; attempt 10 in doc/attempts/loop_tt_lock.md (commit f47a65c, outside CI).
   * - R40
     - The detector's threshold moves about 0.2 ps per uA of its bias. With the bandgap bias it reads +4.8 ps
       at ss and −2.3 ps at ff against ±1 ps, and at ss_cold its decision does not hold through the cycle.
     - major
     - The master compares matched copies of one CML buffer on ref and fb, clocked by a third copy, and
       the level shift is an rppd drop in place of a follower. The offset reads +0.15, +0.50, −0.23, +1.08
       and −0.46 ps at tt, ss, ff, ss_cold and ff_hot (detector bench, commit c5a83b9's netlist, outside
       CI), and the decision holds at ss_cold.
     - Row bbpd_offset at every corner; the model bench at ss_cold in signoff/crossings.toml.
   * - R41
     - With the bandgap bias the clock buffer's HBTs reach 0.48 V base to collector at ff, where the coil's
       lower resistance at −40 °C raises the tank swing, against the 0.4 V the design keeps.
     - major
     - The buffer's input attenuator passes 0.45 of the tank swing in place of 0.63, so the HBTs reach
       0.37 V base to collector at ff (divider bench, commit c52f4b4, outside CI).
     - Divider bench figure buf_vbc_max_v at every corner.
   * - R42
     - At ff_hot in 3G the divider's I swing peaks at 0.40 to 0.48 Vpp after any start kick and decays
       within 2.5 ns, so the divider does not divide.
     - major
     - Both latches' hold pairs are as wide as their track pairs. The divider divides at every corner and
       crossing in both modes, and every mismatch sample at ss divides (commit c52f4b4, outside CI). The
       same change keeps the latches' state through the tank's dip when the band switches at ss in 3G,
       where the corner loop bench's divider had stopped for tens of nanoseconds.
     - Row duty_cycle in signoff/crossings.toml.
   * - R52
     - The logic misses 125 MHz at the slow corner. A trial of the stock OpenROAD flow left −4.62 ns of setup
       slack there: the decision, captured on the falling edge, fed the filter's two saturating adds,
       modulator and thermometer in half a period, and the filter's own full-cycle paths needed 10.7 ns.
     - critical
     - The filter, lock detector and gains compute every register's next state for both decisions from
       registered state, and the captured decision selects one just before the flip-flops. The two
       saturating steps are one, the wide sums are split, and the behaviour is the same cycle for cycle.
       The routed layout reads −0.608 ns at the slow corner and +0.227 ns at the fast corner, every
       register path meets with +0.355 ns at worst, and the one miss was div_rst_n, 1.03 ns of it clock-tree
       delay (flow bench of the CI check on commit 8c78762). Its register is now clocked straight from the
       clock pin, off the balanced tree, and the routed layout reads +0.192 ns at the slow corner and
       +0.384 ns at the fast corner (flow bench of the CI check on commit 481d2e7,
       doc/attempts/setup_slack.md).
     - Rows route_violations, setup_slack, hold_slack and logic_power of the flow bench.
   * - L1
     - The first drawn divider put about 55 fF of wire on each latch node and up to 8 fF more on the
       master's than on the slave's. Extracted, it gave −3.2° of quadrature error with no mismatch at tt
       and stopped dividing at ss in 4G.
     - major
     - The pairs that the latch nodes drive sit next to the clock pairs, with the tails outside. Matched nets
       take one track length mirrored about the axis, and the bias lines keep a free track from the latch
       nodes. Each latch node then carried about 40 fF, and the drawn bench gave −0.04 to −0.32° at every
       corner and mode (signoff run of signoff/qdiv.toml, extracted, on a commit that was not kept). With
       the fix of L2 the drawn bench gives −0.36 to −0.65° (signoff run of signoff/qdiv.toml on commit
       d63755d).
     - Row drawn_quadrature in signoff/qdiv.toml (extracted).
   * - L2
     - In the loop configuration the extracted divider, clocked by the oscillator through dco_buf at 0.128 V a
       side at ss in 4G, divides but its I output swings only 0.31 Vpp against 0.50 Vpp on the schematic, so
       the divider bench finds no division and duty_cycle has no figure there. The drawn bench's trapezoid
       clock of 0.1285 V a side still gives full division, so it hides this case.
     - major
     - The two wires of each latch node ran on neighbouring tracks and riser lanes over about 120 um and
       coupled 18.8 fF, which counts twice in the differential swing. The layout script now keeps a free
       track and a free riser lane between the two wires of every differential signal. The coupling fell
       to 7.2 fF and each latch node to 27 to 32 fF, and the divider bench at ss in 4G gives 0.41 Vpp at I
       (`signoff sim signoff/pll.toml qdiv --samples 0` on commit d63755d, extracted). Every configuration
       now simulates the extracted divider.
     - Row duty_cycle in signoff/pll.toml and signoff/crossings.toml, on the extracted divider.
   * - L3
     - On the extracted divider the div2 tap's 1.5u/3u stages had a gain near 1 at 2 GHz into their wire,
       div2 swung only to 0.55 V at ss in 4G, and the corner loop bench found no feedback edge there.
     - major
     - A 100 fF coupler with the tap node on the top plate and 3u/6u stages in all four taps. div2 swings
       rail to rail and the corner loop bench at ss in 4G meets its rows on the merged extraction
       (`signoff sim signoff/pll.toml loop` at ss in 4G on commit 534bbdd).
     - Rows transistor_count and transistor_sign of the corner loop bench, on the extracted divider.
   * - L4
     - The divider's pairs were drawn side by side as separate devices with no dummy gates, so a gradient
       across a pair or an edge finger's different surroundings would show up as offset in the latches and
       buffers, which the mismatch samples do not model.
     - minor
     - Every pair is one kit device wired as two, in two-finger units ordered ABBA, with an off dummy
       finger at each end. The latch nodes gained 6 to 8 fF of wire and the drawn bench's clock to I
       6 to 10 ps. drawn_quadrature reads −0.38 to −0.68° (Magic's netlist) and the divider bench in the
       loop configuration divides at every corner and crossing in both modes with 0.45 Vpp at I at ss in
       4G. The whole loop on transistors locks at tt with the lock flag at cycle 82, a mean error of
       +0.87 ps, 23.84 mW and 16.37% model agreement, and the corner loop bench meets its rows at every
       corner and mode (sign-off runs of the CI check on commit 8c78762). Quadrature under mismatch at ss
       reads −5.98° at mean and 3 σ in 4G against −5.24° side by side. The finger merge folds the dummies'
       junctions into a device on the same node, because as devices of their own they moved the
       divider bench's operating point at ss (doc/failures/qdiv.md).
     - drc and lvs of signoff/qdiv.toml, row drawn_quadrature, and every row of signoff/pll.toml on the
       extracted divider.
   * - L5
     - At ff_hot in 3G the divider stayed balanced at its lock code without a latch kick.
     - critical
     - Hold pairs 20u; the divider bench starts from balance.
     - Row divider_start at every corner and crossing; make divider-start.
