.. ---------------------------------------------------------------------------
.. design_review.rst   failing cases found in the plan and their cover
.. ---------------------------------------------------------------------------

=========================
escort-lock design review
=========================

1. Findings of the plan review
==============================

The plan was reviewed before design work started. Each finding below is a case
that failed on paper, with the fix taken into the plan and the bench or run that
now covers it. A row marked pending names the part that will bring its cover and
stands in the pending list of the sign-off configuration.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A release at an arbitrary phase lets the proportional step through R1
       lift Vctrl above 1.2 V at ff_cold.
     - high
     - The search restarts the divider from a reference edge so that div I
       starts near its locked phase, and the OTA output saturates at I_max.
     - lock bench prints release_phase_deg and vctrl_max_v at every corner;
       the model sweeps the release phase (model_vctrl_high); the recorded
       lock run with the restart edge moved by 90 degrees is pending.
   * - R2
     - With the varactor gates at the tank common mode the varactor sits on
       its accumulation plateau and Kvco collapses below mid-range.
     - high
     - Varactors are coupled through cap_cmim with their gates biased to vss
       through rppd.
     - bands bench prints Kvco at 0.2, 0.6 and 1.0 V and the pull range from
       the hold voltage.
   * - R3
     - The varactor capacitance on vctrl was left out of the loop filter and
       cost up to 10 degrees of margin.
     - high
     - The varactor counts as filter capacitance and the filter values were
       set again.
     - loop_ac loads the filter with the VCO tuning port and prints
       vctrl_cap_pf, which reads 2.1 pF (section 3).
   * - R4
     - The lock-time budget undercounted the first band and the settling, so
       lock_settle failed at ss_hot.
     - high
     - Fixed 16-cycle start-up wait, 8-cycle settle, 32-cycle window, accept
       after 15 quiet cycles, and a 14 MHz crossover.
     - lock bench prints search_time_us and settle_time_us apart; the model
       sweeps the target at 2.32, 2.40 and 2.48 GHz (search_from_reset).
   * - R5
     - CI did not close on two cores.
     - high
     - One 0.9 us lock run with minutes = 45, every other bench under 2 CPU
       minutes, faults only on short benches.
     - The CPU time of every bench is recorded in the README; the lock bench
       prints cpu_s.
   * - R6
     - The loop-gain spread took the crossover under 8 MHz at ss_hot and the
       margin under 50 degrees at ff_cold.
     - medium
     - Constant-gm OTA bias tracking the rppd sheet, crossover centred at
       14 MHz.
     - loop_ac at every corner with K_PD and Kvco printed; powerup bench.
   * - R7
     - DC coupling between blocks left no headroom at the reference and
       divider common modes.
     - medium
     - Every converter input and divider clock input is AC-coupled with its
       own rppd bias.
     - chain bench prints the duty error of each converter and the worst
       stacked-device margin at every corner.
   * - R8
     - Band overlap fell to 14% at the slow corners.
     - medium
     - Band step about 52 MHz, at least 85 MHz per band.
     - band_overlap row at ss_cold and ss_hot.
   * - R9
     - Without a kick the VCO may not start within the start-up wait, and a
       silent beat reads as lock.
     - medium
     - Every bench that starts the VCO applies the same kick of at most
       100 uV, and the search waits 16 cycles.
     - lock bench prints vco_amplitude_mv and div_edges_at_decision.
   * - R10
     - The model's lock time depends on the start and release phases.
     - medium
     - The lock bench prints both phases and the model starts from them.
     - lock bench prints first_decision_phase_deg and release_phase_deg;
       tests/test_model_record.py replays a recorded tt run in the model and
       stands as a listed miss (the model accepts 6 cycles late).
   * - R11
     - The second path cancels 2fref for any duty cycle, but fref and 3fref
       come from duty error and path mismatch.
     - note
     - Stated in the datasheet, with the duty cycle the converters must hold.
     - spur bench prints A_1, A_2 and A_3 apart.

2. Cases from the second review
===============================

A second reading of the plan raised five more cases. Each was run on the
shortest bench that shows it, and the project keeps a row or a bench for it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A constant-gm bias that never starts has leakage at both sample times,
       a ratio of 1.0, and passes bias_startup.
     - high
     - The powerup bench also compares the bias current 2 us after the ramps
       with a copy started on steady supplies.
     - bias_value row (powerup.bias_design_err_pct at most 30%).
   * - S2
     - The restart phase follows the delay of the logic's clock tree and
       flip-flops, which the lock run left out.
     - high
     - div_rst is retimed by a kit flip-flop beside the divider, clocked by
       the ref I converter, and that flip-flop is in the lock run.
     - lock bench prints release_phase_deg at every corner.
   * - S3
     - With the OTA saturated C1 keeps charging, so Vctrl can pass 1.2 V
       although I_max times R1 is 0.35 V.
     - high
     - The model sweeps start band, target and release phase at every corner
       and fails when Vctrl leaves 0 to 1.2 V.
     - model_vctrl_low and model_vctrl_high rows.
   * - S4
     - AC-coupled clocks of stages 2 and 3 decay during reset, and a
       self-oscillating stage can be captured half a period off.
     - high
     - Reset holds each stage's outputs with pull-ups strong enough to keep
       the next stage's clock at a defined level.
     - restart bench over eight VCO phases at every corner (divider_restart
       row) and the planted fault div2_weak_pullup.
   * - S5
     - loop_ac left out the detector pole and the loop delay, so a slower
       detector pole would lower the true margin unseen.
     - medium
     - The open loop includes the detector pole loaded by the OTA and the
       measured delays of dividers, converters and detector.
     - loop_ac prints pd_pole_mhz and loop_delay_ps.

3. Review of the filter change
==============================

The first cut found 2.1 pF of varactor on vctrl instead of the planned 0.6 to
0.9 pF, and varactor gates that follow vctrl by 14% above 1 MHz. The phase
margin fell to 45 to 48 degrees. The filter and OTA were changed to R1 of
about 1.5 kohm, C1 of 35 pF and an OTA transconductance 1.6 times higher, and
the detector load capacitor was halved to keep its pole near 210 MHz. The
change was checked against the cases that the plan review worked.

.. list-table::
   :header-rows: 1
   :widths: 36 30 34

   * - Case
     - Result
     - Test or run
   * - Proportional step at release (R1)
     - I_max times R1 stays at or under 0.35 V at every corner.
     - loop_ac and the lock bench (vctrl_max_v).
   * - Loop-gain spread (R6)
     - Margin and crossover hold at every corner, with about 2 degrees to
       spare at ff_cold and 0.3 MHz at ss_hot.
     - loop_ac at every corner.
   * - Settling within the lock-time budget (R4)
     - The zero moves from 3.5 to 3.0 MHz.
     - lock bench (lock_settle) and the model (search_from_reset).

4. Review of the first landing
==============================

The first landing was read cell by cell, with its benches' figures and
waveforms checked against the specification. The findings are listed in the
following table. L6 and L7 change the logic and the model and are listed in
the pending list of the sign-off configuration until they are built.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Kvco runs from 50 to 195 MHz/V over the bands and Vctrl, but loop_ac
       judged one band at the hold voltage. A lock near 1.0 V at ss_hot
       crosses over near 5 MHz.
     - high
     - loop_ac finds every point where the loop can settle and judges both
       Kvco extremes. The varactors are split into two staggered groups.
     - loop_ac at every corner prints each extreme's band, target, Vctrl,
       Kvco, margin and crossover (phase_margin and crossover rows).
   * - L2
     - Vctrl reaches 1.280 V at ff_cold after a band accepted up to 40 MHz
       off, with I_max times R1 on top.
     - high
     - The search keeps the nearer of the two bands around the target and
       the hold point moves to 0.4 vdd.
     - lock bench at every corner (lock_vctrl_high), the model sweep
       (model_vctrl_high), and lock runs at 2.32 and 2.48 GHz at tt
       (make lock-range).
   * - L3
     - The tank peaks near 2 V at ff_cold on sg13_lv devices, and an off
       bank switch with its gate at vdd conducts about 1 mA at the trough.
     - high
     - Off switch gates drop to vdd/2, and the tail resistor rises to
       100 ohm so that the core pair stays inside 1.65 V.
     - make vco-stress (vco_stress deck at tt and ff_cold), section 4.1.
   * - L4
     - The lock deck names the compiled logic by its absolute path, which
       ngspice lowercases, so a checkout path with a capital letter hangs
       the run or leaves the logic dead.
     - high
     - The logic is copied into the run folder and named there, and every
       lock run stops at once on the co-simulation shim's messages.
     - tests/test_cosim.py runs the logic from a folder with capitals and
       stops a run whose logic cannot load.
   * - L5
     - The lock run took 35 to 37 CPU minutes beside other runs against a
       45-minute limit.
     - medium
     - The eight start-band runs are replaced by the band curves that the
       model needs anyway, and the run is shortened to the settling window.
       KLU and trtol 7 in the lock deck (escort-lock design notes, section
       4.17) and shorter block runs (section 7) cut the lock bench. Block
       runs shared between benches were removed again (section 7.1), so
       every bench runs its own decks.
     - The lock bench prints cpu_s, and the README (section 5) gives the
       time of every bench in the last CI run. CI is over its CPU budget and
       stands in the pending list (ci_cpu_time).
   * - L6
     - LOCK rises with ota_en and never falls, and is asserted at band 0 or
       7 with the loop unlocked.
     - high
     - LOCK rises after 48 quiet beat cycles once the loop is closed and
       falls on a cycle slip. A search that ends at band 0 or 7 on an error
       sets at_limit and holds LOCK low.
     - The Icarus testbench (targets past both end bands, slips, en toggled
       during the search and in lock), tests/test_search_rtl.py and the lock
       run at every corner (lock_time).
   * - L7
     - The model has no spur from path mismatch, and its lock time agrees
       at one start condition only.
     - medium
     - Not built yet (pending: model_mismatch_spur); the lock runs at 2.32
       and 2.48 GHz record the model's agreement at other channels.
     - make lock-range, to be extended.

4.1 Device voltages in the VCO
------------------------------

The peak voltages over 8 ns of steady oscillation are given in the following
table (make vco-stress, schematic, Vctrl at vdd/2). The kit rates sg13_lv
devices for a gate-source voltage of 1.65 V (SG13G2 Process Specification,
section 2.1), and that figure is taken for every pair of terminals.

.. list-table::
   :header-rows: 1

   * - Device and voltage
     - tt, band 0 / 4 / 7
     - ff_cold, band 0 / 4 / 7
   * - Tank peak
     - 1.65 / 1.73 / 1.79 V
     - 1.93 / 2.00 / 2.05 V
   * - Core pair, drain-source
     - 1.04 / 1.14 / 1.25 V
     - 1.30 / 1.41 / 1.51 V
   * - Core pair, gate-drain
     - -0.91 / -1.05 / -1.18 V
     - -1.23 / -1.35 / -1.46 V
   * - Enable switch, drain-source
     - 0.07 V
     - 0.08 V
   * - Off bank switch, gate-source
     - -0.13 (bit 2, band 4), -0.07 (band 7) V
     - -0.06 (bit 2, band 4), -0.01 (band 7) V
   * - Off bank switch, gate-drain
     - -1.13 V
     - -1.32 V
   * - On bank switch, gate-source
     - 1.21 V
     - 1.34 V

5. Review of the search, VCO and lock-range change
==================================================

The nearer-band search, the hold point at 0.4 vdd, the staggered varactor
groups, the bank switch gate drive and the open loop judged over the lock
range were reviewed as a change of the architecture, by hand calculation on
the specification and the changed plan. The findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - With the plan's own figures the crossover reads 5.3 MHz at ss_hot
       (Kvco 90 MHz/V at 0.22 V) and the margin 46.6 degrees at ff_cold
       (15.3 MHz). K_PD times R1 spreads 1.9 times over the corners (K_PD
       400 to 921 uA/rad), against about 1.4 times that the filter allows.
     - high
     - Not fixed. The detector's rppd tail sets its current from vdd less
       a threshold, so K_PD follows process and supply. A tail current
       taken from the OTA's constant-gm bias is the next change and needs
       the detector redrawn. phase_margin and crossover stand in the
       pending list with their best figures.
     - loop_ac at every corner, both Kvco extremes.
   * - V2
     - A step back from a probe is followed by a beat edge that reads as a
       far pair and reverses the step again, so the search can alternate
       between two bands at ss_hot and 2.32 GHz and never assert LOCK.
     - high
     - Every step that ends the search (a step back from a probe, a jump, a
       reversal) restarts the divider on the same clock edge, so no window
       follows it and no second reversal can occur.
     - search_rtl (96 cases, logic_bench) and tests/test_search_rtl.py,
       which replays beat sequences through the RTL and the model.
   * - V3
     - The varactor gates relax with about 115 ns after a Vctrl step and
       leave a tail that can hold the cycle mean more than 2 mV off at
       0.6 us when LOCK comes late.
     - high
     - A band more than half a step off is left at once (the jump), which
       brings LOCK near 0.22 us. The open loop takes the measured gate
       following into Kvco, and the model carries the gate relaxation.
     - lock bench at every corner (lock_settle); loop_ac prints
       varactor_follow_pct.
   * - V4
     - At band 7 with a middle error the search would accept band 7
       although band 6 is nearer.
     - note
     - The limit test takes the direction of the step, so from band 7 a
       fast VCO probes band 6. No change.
     - search_rtl, which starts every target from every band, band 0 and
       band 7 among them.
   * - V5
     - The lock run's 10 ps step leaves its VCO about 13 MHz below the 2 ps
       band runs, so its nearest band can differ from the one the start
       band is chosen by.
     - medium
     - The start band stays one below the band nearest 2.40 GHz in the
       band curves, so the run can search two bands. The model is started on
       the run's own band frequencies. The lock deck now runs the
       trapezoidal rule at 10 ps, whose VCO runs 3.0 to 5.2 MHz below the
       band curves, against 15 to 17 MHz for gear at 10 ps, and which gave
       the figures of gear at 5 ps at ff_cold (escort-lock design notes,
       section 7.10). At ss_cold the 5.2 MHz stands as a listed miss
       (lock_vco_offset).
     - lock bench prints start_band and final_band and model_error_pct;
       tests/test_lock.py on tests/cases/lock_step.json.
   * - V6
     - The bands deck now runs inside bands, loop_ac, model and lock at
       every corner.
     - medium
     - The bands deck runs in each bench that needs it, as a 17 ns deck
       that starts the tank near its amplitude (escort-lock design notes,
       sections 1.11 and 7.1). A store that shared it between benches was
       removed, because a figure must rest on its own bench's runs.
     - README, CPU time table of the CI run.
   * - V7
     - From a start band far from the target the reference beat can reach
       about 49 MHz, with edges 1.5 cycles apart, which the beat averages
       may not follow, so a band could be accepted on a silent beat.
     - medium
     - Not fixed. At 400 MHz at the VCO the comparators gave no edge at any
       corner, and at 300 MHz none at ss_hot (escort-lock design notes,
       section 4.23). Listed in the pending list (beat_large_offset).
     - make beats-far (beats bench at 400 MHz, every corner).

6. Review of the lock detection change
======================================

LOCK from the beats and the at_limit status were reviewed as a change of the
architecture, by hand calculation and small scripts on the specification and
the changed plan alone. The findings are listed in the following table. The
lock runs named below are the lock bench at each corner with the quiet count
of 48 cycles. A finding marked open stands in the pending list of the
sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - K1
     - With a count of 100 cycles LOCK came at 0.586 us at tt, and the plan's
       model bound (loop closed by cycle 75, last edge 56 cycles later, 48
       quiet cycles) leaves one cycle against 0.6 us before the
       synchronisers are counted.
     - high
     - The count is 48. The transistor runs close the loop by cycle 75 and
       give their last beat edge a few cycles later, so LOCK comes near
       cycle 130. The model bound is not relied on.
     - lock_time in the lock run at every corner.
   * - K2
     - A 2.48 GHz target past band 7 at the hold voltage would end the
       search at band 7 with at_limit set and LOCK low although the loop
       can pull in.
     - high
     - None needed here. Band 7 reaches 2.575 GHz at 1.0 V at the slow
       corners and more at the others (bands), and every start band locks at
       2.48 GHz in the model sweep. A target just past an end band leaving
       LOCK low is stated in the README.
     - bands (band_high_edge), the model sweep (unlocked_cases), the Icarus
       cases past both end bands.
   * - K3
     - Below 12.5 MHz of error the beat edges come more than 48 cycles
       apart, so LOCK can rise with a slow residual beat, and a slow slip
       never gives two edges under 15 cycles apart.
     - high
     - Fixed in part. LOCK needs BEATQ high as well as quiet, and any BEATQ
       edge while locked drops it and sets fail, so a slow slip no longer
       passes. A residual beat under 12.5 MHz can still raise LOCK for one
       quiet stretch, and the BEATQ edge that ends it sets fail. This is
       stated in the datasheet (R6 in section 8).
     - Icarus slip cases and the slow-beat cases at 10 and 2 MHz.
   * - K4
     - A hang-up near 180 degrees, or a dead divider with both averages
       inside the hysteresis, gives no beat edge and LOCK rises.
     - medium
     - Fixed for the hang-up, because LOCK needs BEATQ high and BEATQ rests
       low near 180 degrees. The dead divider stays open as R1 (section 8).
     - Icarus hang-up cases (LOCK never rises, fail at 256 cycles); pending:
       lock_review_false_lock for the dead divider.
   * - K5
     - The count bounds the last edge, not the largest quiet gap before it,
       so LOCK can rise between two late pull-in edges.
     - medium
     - Measured. The lock bench saves both beats and prints the largest gap
       between beat edges after ota_en and the cycle of the last one, so a
       gap over 48 cycles before the last edge would show.
     - lock at tt (one beat edge after ota_en, 3.9 cycles after it, so no
       gap), with known-answer tests of the measurement.
   * - K6
     - BEATQ sits at a threshold in lock, and ripple or offset could make it
       chatter and hold LOCK low.
     - medium
     - None needed. The locked ripple run counts no beat edge at any corner
       or in any mismatch sample.
     - spur (beat_edges_locked) at every corner and in the 12-sample
       mismatch run.
   * - K7
     - At the largest error from reset (about 260 MHz at the VCO) the beat
       average may not cross the hysteresis, so a far band looks quiet.
     - medium
     - Open. The comparators stay still above about 250 MHz at the slow
       corners (escort-lock design notes, section 4.23).
     - make beats-far; pending: beat_large_offset.
   * - K8
     - An en pulse shorter than a cycle, or released near a reference edge,
       and the hold switch's time to return Vctrl to 0.4 vdd before the
       first decision, are not covered.
     - medium
     - Fixed. en falling resets every flop at once and its rise passes two
       flops. The datasheet states the time en must stay low, 2.2 us, from
       the hold return at four corners.
     - Icarus cases with en pulses under one cycle (high and low), en
       released 1 ps either side of a clock edge, and en toggled during the
       search and in lock; the hold-return record (make hold-return).
   * - K9
     - With at_limit set the loop still closes, and a target far past band 7
       can drive Vctrl above 1.2 V.
     - medium
     - Fixed. At a limit the divider is not restarted and ota_en stays low,
       so the hold switch keeps Vctrl at 0.4 vdd and the loop stays open.
       fail rises 256 cycles after the search ended.
     - Icarus cases past band 0 and band 7 (ota_en low, fail exactly 256
       cycles after the search ended), and the model's tests.
   * - K10
     - LOCK low with at_limit low can mean acquiring, failed or lost, and
       nothing restarts the search after a loss.
     - medium
     - Fixed. The fail output is set when LOCK has not risen 256 cycles after
       the search ended, or when LOCK falls, and holds until en falls. The
       logic does not restart the search itself. The datasheet gives the
       status truth table.
     - Icarus cases for every status, with the testbench's monitor checking
       each rise of fail against the time-out or a loss.
   * - K11
     - The model's agreement would depend on the beat path if it were judged
       from LOCK.
     - low
     - None needed. model_agreement compares the settling time, not LOCK.
     - lock (model_error_pct) at every corner.
   * - K12
     - The quiet counter must saturate and reset with en, and LOCK and
       at_limit must come from flops.
     - low
     - Both are so in the logic.
     - Icarus reset test (logic_reset) and the lock cases that stay locked
       to the end of a case.
   * - K13
     - Ringing of about 25 degrees near a fast-corner crossover could give
       BEATQ edges 10 cycles apart and drop LOCK.
     - low
     - Fixed. A BEATF edge while locked only restarts the quiet count, and
       only a BEATQ edge drops LOCK.
     - Icarus ringing cases, BEATF edges 10 cycles apart for 200 cycles.
   * - K14
     - The lock row needs a run past 0.6 us for its final value.
     - low
     - The lock run lasts 0.84 us, with the last 64 cycles as the final
       value.
     - lock at every corner.

7. Review of the netlist comments
=================================

The netlists were read for their comments. Most devices carried a line that
repeated its neighbour, so the comments that give the reason for a size or
name a hazard were hard to find. The finding is listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Routine per-device comments (a copy, a matched device, the PMOS half
       of a gate) in el_c2c, el_div2, el_loop_filter, el_qxor, el_vco and
       el_ota hid the sizing reasons and hazards among them.
     - note
     - Each run of routine lines is replaced by a short label above its
       group. Every reason and hazard is kept, and only comments changed.
       The layout scripts already gave reasons and are unchanged.
     - Each netlist was compared with its previous version after comment
       lines and trailing ``;`` and ``$`` comments were removed. All eight
       netlists agree line for line, and the check reports a difference
       when one value is changed.

8. Review of the lock status change
===================================

The change that takes LOCK from BEATQ held high, adds the fail output and
leaves the loop open at a limit was reviewed as a change of the
architecture, by hand and with short scripts on the band table, the beat
spacing and the search rules. No circuit was simulated for the review. The
findings are listed in the following table. A finding marked open stands in
the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - A dead or stopped divider, or a VCO that never starts, leaves ref I
       XOR div I averaging near vdd/2, where both beat latches hold. If the
       divider stops while locked, BEATQ never falls and LOCK stays high. If
       it is dead from en, LOCK rises 48 cycles after ota_en whenever the
       BEATQ latch was left high.
     - high
     - Open. Both beat latches stay still, and a divider activity check
       needs the divided clock in the logic, which it does not receive.
     - Pending: lock_review_dead_divider.
   * - R2
     - At ss_hot, 2.40 GHz, start band 5, pairs 19 to 24 cycles apart
       neither step nor reach 24 quiet cycles, so the band waits for the end
       of its 60-cycle window and LOCK could pass 0.6 us.
     - high
     - None needed. A pair 15 to 19 cycles apart steps the band and accepts
       the next at once in the logic (jump), and the lock run at ss_hot gave
       LOCK at 0.443 us from one band below.
     - lock at ss_hot (CI run); the Icarus jump targets.
   * - R3
     - The step direction was stated only at a rising BEATF edge, and a pair
       can end on any of the four edge types.
     - medium
     - None needed in the logic, which takes the direction from the edge
       type and the level of the other beat.
     - Icarus direction cases, a slow and a fast VCO ending on each of the
       four edge types.
   * - R4
     - After en is taken low from a Vctrl at either end of its range, or
       after power-up with C1 at 0 V, the hold divider leaves Vctrl far from
       0.4 vdd at the first decision.
     - medium
     - el_ota is drawn and keeps its divider. The datasheet states that en
       must stay low for at least 2.2 us, from the hold return at four
       corners.
     - Hold-return record (make hold-return), tt, ss_cold, ss_hot and
       ff_cold.
   * - R5
     - A fail time-out counted from ota_en never sets fail after a search
       that ends at a limit, because ota_en stays low there.
     - low
     - Fixed. The 256-cycle count starts when the search ends, by
       acceptance or at a limit.
     - Icarus cases past band 0 and band 7, fail exactly 256 cycles after
       the search ended.
   * - R6
     - A slow residual beat after the loop closes gives quiet stretches with
       BEATQ high of 600 / e cycles (e in MHz), so LOCK rises falsely under
       12.5 MHz and falls with fail at the next BEATQ edge.
     - low
     - None in the logic, because no 48-cycle window can tell a slower beat
       from lock. Stated in the datasheet as a limitation.
     - Icarus slow-beat cases at 10 and 2 MHz (quiet stretches of 60 and
       300 cycles).
   * - R7
     - The loop behind the timing figures misses the stability rows
       (crossover 5.3 MHz, phase margin 47 degrees).
     - medium
     - Already pending after three recorded attempts.
     - loop_ac at every corner; pending: phase_margin, crossover.
   * - R8
     - The beat average was taken as 40 kohm with 150 fF, 6 ns, against the
       3 ns stated.
     - low
     - None needed in the design. The two 40 kohm resistors of a beat
       average are in parallel, which gives 3 ns with 150 fF from the resistors alone. With
       the gates and the latch load the beat path run measures 5.6 ns at tt
       and 7.8 ns at ss_hot, and the model takes the measured figures.
     - Beat path run of the model's parameters at every corner
       (beatf_tau_ns and beatq_tau_ns of the model bench).
