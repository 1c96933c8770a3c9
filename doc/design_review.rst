Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked only from the
requirements and the plan. They worked concrete cases through it by hand and reported only faults that they
could show. A second reading of the plan added R10 and R11, and the loop's bring-up on behavioural blocks
found R12. The table keeps each failing case, its severity,
the fix that the plan now carries, and the test or run that covers it. "Not built yet" means that the part or
its test does not exist yet, and the case stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With one cycle of latency a large proportional step settles into the period-six limit cycle
       + + + − − −, which gives 10 or 11 sign changes in 32 cycles, so a rule of 16 changes in 32 never
       hands on and the loop never locks.
     - critical
     - Gears hand on after a dwell with at least a quarter of the dwell in sign changes and an integrator that
       moved less than half the next gear's Kp. A narrowing gear keeps each handed-on error below the next Kp.
       Lock comes from the sign sum in tracking gear.
     - tests/rtl gear case (the period-six pattern advances the gear), run by tests/test_rtl.py. The whole
       transistor loop (loop_tt) hands on from settling to tracking. The model and cocotb grid are not built yet.
   * - R2
     - Loss of lock after 24 equal signs fires hundreds of times a second on noise in tracking.
     - critical
     - Loss of lock by frequency: the feedback and reference edge difference leaves ±1, or the fine code sits
       at a bank end for 256 cycles.
     - Not built yet (loss of lock and row lock_hold).
   * - R3
     - A band search that counts feedback edges over 256 cycles resolves only 3 coarse steps, so 4 to 12% of
       cold starts end on a code the fine bank cannot reach, without search_fail.
     - major
     - Count the divider's Johnson state as well (0.15 step in 256 cycles), check the codes either side, and
       set search_fail when the residual exceeds two steps.
     - Not built yet (band search and row cold_start).
   * - R4
     - A recentre that misplaces the fine code by 2 to 8 LSB drops lock at every recentre.
     - major
     - Measure the coarse step from two 1024-cycle counts, move coarse and fine on one edge, and run settling and
       narrowing gear with loss of lock held off.
     - Not built yet (recentring).
   * - R5
     - Ki of 1/1024 LSB does not fit a fine code with 6 fractional bits, and the bandwidth was over 3 MHz at ff.
     - critical
     - Integrator of 7 integer and 12 fractional bits with a modulator on all 12, tracking Kp 1/32 and Ki 1/2048.
     - tests/rtl tracking-step case (one decision moves the integrator by exactly 2^-11), run by
       tests/test_rtl.py. Row bandwidth is not built yet.
   * - R6
     - Kp of 32 on a 64-unit bank clips, and a 6-bit field wraps from 64 to 0.
     - major
     - Acquisition Kp of 16 and saturation of the integrator and of the sum at the bank's ends.
     - tests/rtl saturation case (the code stays a thermometer in 0 to 64 and never wraps), run by
       tests/test_rtl.py. The planted fault integrator_without_top_saturation must fail it. The model
       cases are not built yet.
   * - R7
     - A whole-transistor run of 0.6 us is shorter than any lock sequence, and 3 us would take over an hour.
     - critical
     - Start loop_tt in settling gear from fitted codes with a phase error near 50 ps and 16-cycle windows, run
       to the lock cycle plus 32, and measure the CPU time a step on a short run first.
     - Bench loop_tt prints its fit, its calibration run's CPU time a step, the start error, the cycle from
       which the phase held and the held cycles. The calibration showed about 30 s of CPU time a reference
       cycle, so the run is 8 cycles of set-up, 80 of settling and 32 held, and it judges phase lock from
       the detector-input error rather than waiting for the lock flag (see R12). To reach a start near
       50 ps the divider's fb now rises one feedback period after its release.
   * - R8
     - One set of banks does not serve both bands with a real switch, and the capacitor corners are ±10%.
     - major
     - Size the switch for the 4G tank Q first, then the inner segment with its off capacitance, and cover ±10%
       of each target at tt.
     - The switch and inner coil are sized so in blocks/dco_core.sp. Rows band_below, band_above, fine_span,
       switch_inductance and switch_q are not built yet.
   * - R9
     - A 3G-to-4G mode write at two of twelve divider phases leaves the eight-stage Johnson counter in an
       illegal state, the count reads triple and the search fails.
     - major
     - The mode write holds the divider in reset while band and sel16 change, and the counter corrects any
       illegal state within one feedback cycle.
     - tests/test_tspc_div.py switches sel16 at every phase in both directions, counts a whole feedback
       period after every change, and starts from illegal states. The planted fault
       correction_without_inversion must fail it. The mode write in the logic is not built yet.
   * - R10
     - A band-search window that ends just as fb rises can see the Johnson state wrap without the edge counter's
       new edge, so the count is 16 low (2.4 coarse steps). The model steps once a cycle and cannot show it.
     - major
     - Drop the separate edge counter. Accumulate the signed modulo-16 (or 12) change of the synchronised
       Johnson state each reference cycle, and derive both the search count and the lock edge difference from
       that sum.
     - Not built yet (band search and loss of lock). The rule is part of their description.
   * - R11
     - After a supply step in tracking moves the needed fine code past the bank's end, loss of lock restarts
       acquisition on the same coarse code, which can no longer reach the target, and the loop never recovers.
     - major
     - Restart from the band search after loss of lock, not from acquisition, and add a logic case in which the
       target leaves the fine bank while locked.
     - Not built yet (loss of lock and band search).
   * - R12
     - A dwell window whose signs balance can still hide a frequency error of about Kp times the allowed sign
       imbalance. Narrowing can so hand on about 0.05 LSB, more than the tracking gear's proportional step of
       1/32 LSB a cycle holds, and the phase walks until the tracking integrator absorbs it. With 0.45 ps rms
       of reference jitter the behavioural loop raised the lock flag between cycle 72 and 250, and in two of
       twelve starts not within 300 cycles.
     - major
     - Not fixed yet. The hand-on rule needs a bound on the phase drift over the window as well as on the
       integrator's motion. Until then the whole-transistor run judges phase lock from the detector-input error.
     - The behavioural runs of the bring-up (doc/bring-up.md). The lock flag in loop_tt is printed as
       lock_flag_cycle. The fix stands on signoff/pending as tracking_hand_on.
