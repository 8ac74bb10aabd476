.. ------------------------------------------------------------------------------------------------
.. design_review.rst
.. Faults found in the plan and their cover
.. ------------------------------------------------------------------------------------------------

===========================
wilfrac-adpll design review
===========================

1. Plan review
==============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand and in small NumPy loop models and simulated no circuit. Each fault below was fixed in
the plan. The last column names the test or run that covers it, or the pending part that will. A
part that is not built yet stands in signoff/pending with its reason.

.. list-table:: Faults in the plan
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The word was count_ref less count_div, which falls as q rises, so the filter saw twice the
       modulator error. At 4.15625 GHz a ratio of 14 moved the input by 57.8 LSB.
     - breaks lock
     - D is the divider edge less the reference edge, q the applied ratios less N, e = D - 8q, and
       a positive e raises the frequency.
     - tests/test_logic_cancellation.py (one ratio lengthened by one leaves e unchanged), and the
       rows lock_typical_phase and lock_typical_count of the whole transistor loop
   * - 2
     - The divider moves edges by whole periods, so nothing dithers the eighth-period quantiser.
       Near 10 + 2^-12 and 10.375 the spur was -19 to -21 dBc.
     - breaks spur row
     - A 3-bit dither delay of one TDC step on the reference, subtracted from the word, with its
       gain learnt by correlation.
     - spur row of the model, pending with the dither delay
   * - 3
     - A truncating count of eighths sat half an LSB off in lock (13 to 18 ps).
     - breaks tdc_error
     - Centred word, code c standing for c + 1/2.
     - tests/test_tdc_decode.py (known phase, both directions), tdc_error row, pending with the
       TDC bench
   * - 4
     - After a preset error above 1.3 periods the PI tail held the mean over 10 ps at cycle 160,
       and 1 ps steps made the run 100 to 120 minutes.
     - breaks lock rows and CI time
     - Preset within 0.25 period, word step at cycle 0, stop after two windows within 10 ps,
       200-cycle limit, time per step measured first.
     - loop bench (benches/loop.py), with its CPU figures in the document "Transistor loop"
   * - 5
     - A peak accumulated error of 4 steps over 2^20 cycles let a split 31 LSB off pass.
     - gap in verification
     - modulator_mean is the slope of the accumulated error.
     - modulator_mean row, and the fault wrong_input_split that must fail modulator_exact
   * - 6
     - At N = 12 the divider edge started up to 6 periods away, the 3-bit count aliased, and a
       third of starting phases locked half a reference period off.
     - false lock
     - The divider restarts on a reference edge before the loop closes, and lock needs every
       sample of a window within one period.
     - the loop bench restarts the divider on a reference edge and prints the first tracked
       error (start_error_periods); the cold_start row and a logic-bench case stand pending
       with the model and the lock detector
   * - 7
     - The falling-edge read is valid only in range, so a DCO 10% fast read as on frequency and
       normalisation erred by 26 to 78%.
     - breaks calibration
     - During calibration the modulator is held and the ratio is 8, and divider cycles are counted
       in Gray code.
     - bandwidth and peaking rows and logic-bench calibration cases, pending with calibration
   * - 8
     - A word midway between bands locks 13 codes from an end, and a proportional kick saturates
       the code and declares lost lock.
     - breaks relock
     - Saturation judged over a whole window, anti-windup, band chosen by its centre, overlap
       designed for 50%.
     - relock row and a logic-bench case, pending with the lock detector; anti-windup is in
       rtl/loop_filter.sv
   * - 9
     - The read window of 3.76 periods at 4.8 GHz was narrower than the 3.9 of tdc_error.
     - breaks tdc_error
     - The falling-edge read lies at least 4.5 periods away and fixed skew is subtracted.
     - tdc_error and tdc_error_wire2 rows, pending with the TDC bench
   * - 10
     - A toggle launched with the reference edge lost back-to-back writes, and its transfer time
       was set by metastability at integer words.
     - wrong frequency with lock set
     - Toggle on the falling edge of ref_clk, word_pending, feed-forward at a fixed delay.
     - rtl/word_sync.sv, and tests/test_logic_loop.py with back-to-back writes at an integer
       word; the logic bench's own case stands pending with it
   * - 11
     - With the kit's drive spread of about 2, a ratio of 2.2 left band 0 at ss near 4.2 GHz.
     - breaks range rows
     - The band ratio is set from the measured ss and ff frequencies.
     - range_low, range_high and band_overlap rows at three corners, and their doubled-wire rows
   * - 12
     - q takes up to 2 of the counter's 4 periods, so a feed-forward error of 19% wraps the count.
     - degrades relock
     - Lost lock at 2 periods, feed-forward within 10%, large steps ramped.
     - relock row and a logic-bench case, pending with the lock detector

2. Second review
================

A second reading of the plan and the specification gave six more cases. None was simulated by the
reviewers. The table gives what was run here for each and where it stands.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Case
     - Status
     - Rule
     - Covered by
   * - 1
     - After lock at ff, 0.735 V and 3.6 GHz, the supply falls to 0.70 V. The ring slows by more
       than the fine range left, the integrator reaches its end and lock is lost. Each corner
       calibrates afresh at a fixed supply, so no row sees it.
     - held, not built yet
     - In tracking, an integrator near an end steps the band by one and moves the fine code by
       the measured band step. A model case holds lock while supply and temperature cross their
       ranges.
     - DCO supply run of section 3, and the pending part band tracking
   * - 2
     - A divider that divides by 12 when told 11 in one cycle of four locks 100 MHz high, and a
       self-test built from the commanded ratios and the change in D reports no error.
     - not built yet
     - The self-test adds, each reference cycle, the change of count_ref and the fine phase,
       modulo 64 eighths and unwrapped around 8N, without the ratios. A bench case with a
       miscounting divider must report it.
     - pending part self-test
   * - 3
     - In open loop the divider edge drifts through the reference edge, the 3-bit difference wraps
       before the delayed divider count, and a 64-cycle count is 8 periods low. Normalisation
       then sets the gain 35% high.
     - not built yet
     - A copy of the divider count is registered on the falling edge of div_clk, and the 3-bit
       difference picks the copy that is not changing. The logic bench sweeps a delayed count
       across the reference edge.
     - pending part calibration
   * - 4
     - A fixed 30 ps dither span is 0.61 TDC step at ff and 3.6 GHz, so the quantisation spur
       falls by only 6 dB, to about -26 dBc.
     - not built yet
     - The dither delay has a span trim set from the learnt gain, so that eight steps make one
       TDC code. Its delay is measured at each corner and used in the spur row, with N near 9
       and 12.
     - pending part dither delay, and the spur row
   * - 5
     - Feed-forward moves the DCO at once in both the model and the transistor run, so a model
       with a wrong loop gain still agrees within 20%.
     - not built yet
     - The agreement run turns feed-forward off in both, steps about 40 MHz, and divides the rms
       difference by the rms frequency error still to be corrected in the transistor run.
     - pending part model, row model_agreement
   * - 6
     - Phases 4 to 7 of a ring at 3.6 GHz 5 ps late meet the spacing row, yet give a -29 dBc
       spur near an integer word. A spur model with matched phases passes.
     - not built yet
     - The spur model takes its eight TDC thresholds, flop offsets included, from the mismatch
       runs at each corner, and holds the worst of seeds 1 to 10 to -30 dBc.
     - pending part model, row spur

3. Runs for the second review
=============================

Case 1 was checked on the DCO alone at ff with scripts/supply_drift.py, which locks the DCO to
3.6 GHz at 0.735 V and -40 C through the DCO bench's own code search and then measures the same
codes at 0.70 V (run in build/supply_drift, schematic). The results are listed below.

.. list-table:: DCO at fixed codes, band 28 and fine 61, ff
   :header-rows: 1

   * - Supply and temperature
     - At the lock codes (GHz)
     - Fine range of band 28 (GHz)
   * - 0.735 V, -40 C
     - 3.6000
     - 3.5230 to 3.6737
   * - 0.700 V, -40 C
     - 3.3746
     - 3.3029 to 3.4427
   * - 0.700 V, 25 C
     - 3.0345
     - 2.9712 to 3.0956

A supply drop of 5% slows the ring by 6.3%, while the whole fine range of the band is 4.2%, so no
fine code keeps 3.6 GHz and the case holds. Band stepping in tracking belongs to the sequencer and
the lock detector, which are not built yet, and the case stands with them in signoff/pending.
Cases 2 to 6 concern parts that are not built yet, so nothing was simulated for them. Their rules
are written into the pending parts' descriptions in signoff/pending.

Band stepping in tracking now exists: the logic bench's supply_ramp case (0.735 to 0.665 V over
20 us at tt) holds lock through two band steps, with a worst excursion of 0.20 period.

4. Review of the first transistor loop
======================================

The first whole transistor loop was reviewed by running its blocks at the crossings of the
specification's ranges, reading the benches and tests, and measuring where the loop's CPU goes.
Each case below was fixed at its cause, with no limit eased. The last column names the test or
run that covers it.

.. list-table:: Cases of the review of the first loop
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No device carried junction geometry, and BSIM-CMG then sees no junction capacitance: a
       10-fin drain showed 0.113 fF, and 0.341 fF with it.
     - every block's figures off
     - asej, adej, psej and pdej of 5.0e-16 m^2 and 5.0e-8 m a fin on every device, the wire load
       on the band and fine code nets, and the DCO's fixed load cut from 90 to 68 fF a node.
     - tests/test_circuit_junctions.py (every device of every circuit), every block bench rerun
   * - 2
     - G = 339 at ff and 3.6 GHz, beyond Q8.4's 255.9, so the loop gain was 25% low.
     - breaks bandwidth at ff
     - G in Q9.3, 50 to 511.
     - tests/test_logic_loop.py, tests/test_loop_measure.py (gain field), bandwidth row at ff
   * - 3
     - Tracking at 10.875, 11.0 written and start 1 to 5 cycles later: the new integer met the
       old fraction for 7 cycles, e wrapped and the loop did not relock in 1,080 cycles.
     - breaks relock
     - The integer word travels through a 7-stage delay that shifts with the modulator's word.
     - logic bench cases restart_pairing_1 to 5
   * - 4
     - The feed-forward of a word step was dropped outside tracking: 3.6 periods of excursion, and
       30.5 eighths for a word written during hold.
     - breaks relock
     - The feed-forward is added whenever it falls due, in every state, with the clamp, and is
       not launched for a word that calibration or a preset set the codes for.
     - logic bench cases feedforward_start, word_during_hold and word_while_pending
   * - 5
     - The lock figure was the logic's own e, which the loop drives to zero whatever the decode's
       offset.
     - gap in verification
     - The loop bench measures the cancelled phase error in the waveform, from the ring's phase
       at the samplers' decision against the divider's start and the word, and prints the
       logic's e and the spread beside it.
     - tests/test_loop_measure.py (a decode offset that the logic reports as zero), lock rows
   * - 6
     - The tt run was still settling (10.34 ps, then 6.58 ps). The preset took its fine step from
       codes 4 apart, whose frequencies carry about 1 MHz of measurement error each, so the step,
       and with it the preset, was up to 20% off.
     - breaks lock rows
     - The step is measured over 32 codes, the run starts from the word with a planned phase
       error, and the bench fails unless two 32-cycle windows come within 10 ps, printing
       settle_cycles.
     - loop bench at tt (settle_cycles 73 of 80)
   * - 7
     - The divider was judged at 5.8, 5.2 and 7.0 GHz while band 0 reaches 7.6, 5.1 and 10.8
       GHz.
     - gap in verification
     - The divider bench clocks the divider from its own DCO at band 0, fine 0, with the late
       ratio change moved to the earlier of 380 ps and 3 periods. Band 31 is reset and fallback.
     - divider_ratios row at every corner, and the tdc bench's counter run at the DCO's top
   * - 8
     - The DCO bench stopped at ss and -40 C at 1.24 GHz with a 16 ps step.
     - breaks range rows at the crossing
     - The step plan is capped at 4 ps.
     - range_low_ss_cold, range_high_ss_cold and band_overlap_ss_cold rows
   * - 9
     - /16 changed to /8 in loop.figures, clk4 read for clk0 or the restart's rising edge in
       divider.measure, and the gain and word fields passed every test.
     - gap in verification
     - Tests with known answers for each.
     - tests/test_loop_measure.py, tests/test_divider_bench.py
   * - 10
     - tests/test_mash_bench.py repeated the limits of signoff and applied the fault patch again.
     - repeats the sign-off
     - Those tests are removed.
     - the wrong_input_split fault of signoff
   * - 11
     - The runner fell back to tt without signoff's variables, the divider bench mapped an
       unknown corner to tt, and tests skipped without the kit or Icarus.
     - silent pass
     - Each raises or fails.
     - tests/test_divider_bench.py, and the tests that need Icarus or the kit
   * - 12
     - Figures in README and doc/ came from hand-made headers.
     - figures without a run
     - Every figure names its `signoff sim` run; scripts/run_corner.py is gone and
       `make loop-corners` uses `signoff sim --corner`.
     - README section 2 and the datasheets
   * - 13
     - The loop's run_minutes and seconds_per_step were wall-clock time.
     - wrong CPU figures
     - Benches print cpu_minutes from getrusage of their children, and .ci/run prints its CPU.
     - every bench's cpu_minutes
   * - 14
     - `make test` stopped at `import numpy` on a fresh machine.
     - set-up gap
     - `make` installs requirements.txt first.
     - .ci/run, which calls `make test`
   * - 15
     - Runs at a 4.8 ps step stopped with nan solutions near each reference edge.
     - CPU of the whole loop
     - Nodes without junction capacitance, and the samplers' regeneration at ff spanning a whole
       step, were the causes. Three sources on nets of their own put step corners across each
       sampling decision.
     - the loop bench at 4.8 ps, note "Nan solutions at the reference edge with a 4.8 ps step"
   * - 16
     - The ring moves about 10 MHz per mV of supply and the fine range covers 25 to 56 mV.
     - loses lock on drift
     - The DCO bench prints the sensitivity, the sequencer steps the band in tracking, and the
       DCO datasheet states the supply noise that the jitter budget allows.
     - dco.supply_mhz_per_mv, logic bench case supply_ramp
   * - 17
     - The sense-amplifier flops have about 30 mV rms input offset under 15 mV mismatch.
     - jitter and spur budget
     - The spacing bench now prints the offsets over seeds 1 to 10 (20.7 mV rms, 0.69 ps rms). No
       circuit change was made, because the jitter estimate is 2.5 ps without them and the spur
       model that would judge them is not built yet.
     - spacing bench figures, pending row spur

5. Review of this stage's plan
==============================

A reviewer who had no part in the work read the landed loop, the specification and the plan and
worked cases between the parts. Three faults were shown, all worked by hand.

.. list-table:: Cases between the parts
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - word_hold resets to 10.0, so the first word written after reset (10.365625, with band and
       fine preset for it) launched a false feed-forward step of 0.366 period a cycle, about 50
       fine codes at tt, dropped only by one cycle's luck.
     - breaks start-up once feed-forward is kept in every state
     - No feed-forward for a word that calibration or a band, fine or gain write set the codes
       for.
     - tests/test_logic_loop.py (large start word), logic bench cold starts
   * - 2
     - The loop bench's 100-minute time-out was under twice its measured time.
     - a loaded machine fails the run
     - 160 minutes, twice the 80 minutes measured.
     - signoff/adpll.toml
   * - 3
     - The fine code stopped at 127, so unit 127 of the 128 was never switched and ph7 carried an
       extra fixed load.
     - fine range short by one unit
     - Fine codes 0 to 128, all units on at 128.
     - tests/test_logic_loop.py, the dco bench's fine-128 points

6. Review of the landed loop before the split pair
==================================================

A reviewer who had no part in the work read the landed loop, the specification and the plan and
worked four cases between the parts, each with a short script. Work of the same stage found three
more, listed after them. Every case was fixed at its cause, with no limit eased.

.. list-table:: Cases between the parts
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The self-test rounded its result to whole eighths after subtracting 32 times a nominal
       advance with a fraction, so an ideal TDC read up to 1.4 LSB wrong at N = 10.490625 against
       a 1 LSB row.
     - breaks selftest_count
     - Result in Q11.4 eighths, rounded once to a sixteenth, and the dither code subtracted from
       the reference count.
     - tests/test_logic_selftest.py (the 10.490625 case), selftest_count in the loop bench
   * - 2
     - The correction sign assumed a start error that shrinks. After a word step from lock the
       error grows for about 25 cycles on a correct loop, so a right and a wrong sign both read -1.
     - breaks lock_correction
     - A step version that compares the error's increments with the open-loop ramp of the step.
     - tests/test_waveform.py, lock_correction in the loop bench
   * - 3
     - Most plant delays (aperture, counter, copy, clk4, divider) were literals of the typical
       corner, scaled for ss and ff, so a moved delay never reached the model's rows.
     - gap in verification
     - The agreement run takes the samplers' delay, the fine step and the DCO frequency that the
       loop bench measures at its corner. The model bench still uses the literals for the other
       delays, which is listed below the table.
     - tests/test_model_agreement.py
   * - 4
     - No control switched the feed-forward of a word step off, which the agreement run needs. The
       only way was a side effect of a gain write in the step's cycle.
     - gap in verification
     - CONTROL bit 8, feed-forward off. The ratio and the gain scaling still follow the word.
     - logic bench cases feedforward_on and feedforward_off
   * - 5
     - ngspice's d_cosim dropped an output change when a second clock edge changed other outputs
       within the same model call. A modulus change from 10 to 11 never left the logic, the
       divider divided by 10, and a settling run slipped by a period after 109 cycles in lock.
     - breaks every co-simulated loop run
     - The logic library is built with ngspice's Verilator shim patched at build time
       (cosim/shim), which posts again every bit reported within the last 100 ps.
     - tests/test_cosim_lost_change.py (30 and 32 of 200 changes lost with the stock shim, none
       with the patch), the saved slipping deck tracked 120 cycles
   * - 6
     - The code density of the locked loop is even whatever the TDC's code widths, because the
       loop tracks the in-band threshold pattern of a near-integer word, so widths cannot be
       learnt in tracking.
     - the planned code-width learning would learn nothing
     - Widths learnt with the loop open and the fine code held off lock, in the model. The spur
       row passes without it, by 0.6 to 1.3 dB.
     - tests/test_model_spur.py
   * - 7
     - Over the twenty cycles of the transistor leg after its step, a model with a 20% gain error
       reads only 7 to 10% from the plant it models, so the 20% agreement row cannot see a gain
       error of that size in so short a run.
     - gap in verification
     - No change to the row. The figure is printed beside the gain that the loop bench measures,
       and the bandwidth rows judge the gain.
     - tests/test_model_agreement.py (known-plant check)

The model bench still takes the counter, copy, clk4 and divider delays from the plant's literals.
Its bench would need the counter deck of the tdc bench moved into the measurement library first.

7. Review of the landed loop before the logic's flow
====================================================

A reviewer who had no part in the work read the landed loop, the specification and the plan and
reported three cases between the parts. Work of the same stage found three more, listed after them.

.. list-table:: Cases between the parts
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Paths between ref_clk and div_clk were planned as word and status crossings, but q is read
       on the falling edge of ref_clk with 139 ps to spare at 3.6 GHz, cd changes within 139 ps of
       that edge, restart clears the divider domain one to two DCO periods before its first
       edge, and that edge takes word_hold directly. False paths would leave all of them untimed.
     - gap in verification
     - The SDC bounds every path from div_clk to ref_clk by 120 ps and its hold by -139 ps, every
       path from ref_clk to div_clk by 200 ps, both with the latency of the two trees counted,
       and budgets cd from 1,111 ps before to 1,150 ps after the reference edge.
     - flow/adpll_logic.sdc, judged by the flow bench under make flow (not in CI, see case 5)
   * - 2
     - The self-test reads the reference-edge phase at both ends of its window in whole eighths,
       so its error reaches one eighth on an ideal TDC, which equals the 1 LSB limit of
       selftest_count. Uneven code widths add to it. Two transistor legs at tt read 0.75 and
       0.17 LSB for nearly the same count.
     - degrades a margin
     - Not fixed. Averaging the end phases over several cycles would shrink the error but
       changes the window that the row compares. The row is measured against the waveform's
       count of DCO periods, which is kept.
     - selftest_count in the loop bench (0.75, 0.02, 0.48 LSB at tt, ss, ff)
   * - 3
     - The 128 fine bits were decoded from the registered code after the register. Unequal
       delays would show intermediate codes to the DCO at each carry of the code, up to 64 units
       for about 30 ps, which no co-simulated run can see.
     - degrades a margin
     - The thermometer bits are registered with the code, in the same cycle.
     - logic bench (203 cases), tests/test_logic_*.py, a 200,000-cycle comparison with the
       previous filter in Icarus (note "Filter products registered a cycle ahead")
   * - 4
     - The routed logic misses setup by about 8 ns at the slow corner on the path from the
       falling-edge TDC sample through the decode and the filter's products to the fine code,
       which has half a reference cycle.
     - breaks flow_setup
     - Three attempts (repair after the tree, ABC's speed script, the gain products and
       feed-forward registered a cycle ahead, bit-identical) left -6,459 ps. A register stage
       closes it only with a cycle more of loop latency and new filter gains, which is not done.
     - flow_setup on signoff/pending with its best figure
   * - 5
     - The logic's flow spends about 17 CPU-minutes in pin access and about 50 before detailed
       routing ends, more than CI's whole budget leaves for it, and the modulator's flow 14.5.
     - the flow rows cannot be judged in CI
     - The flow benches run from flow/flow.toml under make flow, and the flow rows stay on
       signoff/pending with that reason. Fewer unique instance patterns or a lighter pin access
       were not tried.
     - signoff/pending, Loop Logic Layout, section 4
   * - 6
     - The ff leg's 3 ps step was a workaround for a stop first met with a one-resistor stand-in
       of the dither delay. With the transistor dither delay the five blocks still stop at a
       4.8 ps step, at 25.4 or 28.5 ns, in the step after clk4 passes 0.70 V while the divider's
       retime flops switch, with no single device named.
     - costs CPU at ff
     - The leg, its open-loop run and the whole loop run at 4 ps at ff, and the leg is 43
       reference cycles in place of 52.
     - note "Transistor leg at ff with a 4.8 ps step", lock rows of the loop bench at ff

8. Review of the landed logic before its closure
================================================

The plan's review of the last landing gave faults 24 to 27, which this stage fixed as listed
below. The numbers are the plan's.

.. list-table:: Faults 24 to 27 of the plan's review
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The decode, e, the products, the integrator and the thermometer code ran in the half cycle
       after the falling-edge read, about 7.7 ns at the slow Liberty against 1.25 ns.
     - breaks flow_setup
     - The bubble correction is a 256-entry table, s, cr and ch are decoded in the high half cycle,
       and e and the two products each take a register, at their real widths. The fine code
       follows 3.5 reference cycles after the sample, with Kp 0.075 and Ki 0.00083 chosen again
       in the model (note "Filter gains at a latency of 3.5 cycles").
     - flow_setup; bandwidth and peaking at every corner; logic bench; tests/test_tdc_decode.py
       (equal to the serial decode on all 131,072 inputs)
   * - 25
     - calibrate reached the modulus combinationally under a 200 ps bound, and rst_n reached the
       divider domain's asynchronous pins under the same bound, both hidden by the filter's miss.
     - breaks flow_setup
     - A two-flop reset synchroniser in each domain, calibrate into the divider domain as a false
       path with its reason, and the flow bench prints the worst slack of every path group.
     - flow bench's path-group figures; tests/test_logic_reset.py
   * - 26
     - G N_cal^2, N^2 and the calibration's preset and band step were parallel multipliers, a
       quarter of the logic, and the flow of 24,730 cells took 167 CPU-minutes.
     - breaks CI time
     - One shift-add unit (product.sv), 4 bits a cycle, shared by all four. The logic fell from
       22,456 to 19,205 cells after synthesis, not near 10,000, because the filter alone is
       about half of it.
     - tests/test_logic_arith.py; the flow bench's printed CPU; cold_start
   * - 27
     - SKIP_INCREMENTAL_REPAIR also skipped hold repair after global routing, and the layout
       fault had only a pre-route figure.
     - weak margin, fault not shown
     - Setup and hold are repaired after global routing too, each bounded by a pass count. The
       layout fault is judged routed in CI, on the modulator's flow (case 14).
     - flow_hold; modulator_hold and the mash_clock_units fault

A reviewer who had no part in the work then read the landed logic, its flow, the specification
and the plan, and reported three cases between the parts. Work of the same stage found five
more, listed after them.

.. list-table:: Cases between the parts
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The feed-forward product reads the delay line's second-last stage, but the filter model
       accepted a line of one stage, and the RTL then read an element outside its array (an
       unknown output in Icarus at a delay of 1). A slower gain scaling would reach it.
     - breaks relock if met
     - The RTL refuses a line under two stages at elaboration and the model raises for it. The
       scaling still takes 6 cycles, with N^2 on the shared unit in its first 3.
     - tests/test_logic_filter_model.py
   * - 2
     - Clearing enable during a calibration raised restart and cleared calibrate on the same
       edge, while the divider ran and read the modulus that calibrate selects.
     - wrong ratio in one divider cycle
     - calibrate changes only at an edge with restart high on both sides, and a simulation check
       in the sequencer reports any other change.
     - tests/test_logic_sequencer.py (enable cleared 0 to 6 cycles into a start)
   * - 3
     - signoff/pending called flow_setup out of reach, although its own reason named the register
       stage that closes it.
     - wrong status
     - The register stage is built (fault 24). The row is judged in CI by the flow bench.
     - flow_setup
   * - 4
     - With the filter's latency at 3.5 cycles and a low G, the proportional term of the smallest
       TDC error fell below half a code, and 4 of 8 cold starts at ss rested up to half a TDC code
       off lock.
     - breaks cold_start
     - Each code's rounding residue is added to the next (note "Loop resting off lock at a low G").
     - cold_start at every corner
   * - 5
     - The calibration's count path from the falling-edge read of cd through the edge position,
       its difference and the compare missed by 1,348 ps in a half cycle.
     - breaks flow_setup
     - The edge position is registered in two stages, and the settling wait is two cycles longer.
     - tests/test_logic_arith.py, tests/test_logic_calibration.py, flow_setup
   * - 6
     - word_hold fed the modulator's first adder through the first-edge multiplexer under the
       200 ps bound of a restart release, and missed by 349 ps.
     - breaks flow_setup
     - No word is launched on an edge that releases restart, so word_hold is stable a reference
       period before any divider edge takes it, and its paths are bounded by that period.
     - tests/test_logic_word_release.py, a simulation check in word_sync, flow_setup
   * - 7
     - The SDC's status crossing took 196 ps as the period of the fastest band searched, where
       band 4 at tt runs at 177.7 ps and band 8 at ff with 20% large passives at 167 ps.
     - wrong budget
     - The budget comes from the fastest band the search can count over the corners and
       crossings (note "Status crossing budget from the wrong band"). The 120 ps bound stays below it.
     - flow/adpll_logic.sdc
   * - 8
     - With the divider domain's reset released on the second divider edge of the first run, a
       manual start straight after a reset at a word of 9.2 to 9.8 gave ncmash only 8 edges of
       its open-loop run, and the first tracked interval entered q with the reset fraction and
       integer.
     - offsets the lock point after a manual start from reset
     - Not fixed. An open-loop run that counts 7 enabled divider edges, or two more cycles on the
       first run after a reset, would close it, and both move the leg's start timing, which the
       loop benches would need again at every corner. The cold start and the loop benches at
       N = 10.390625 are not affected.
     - note "Open-loop run after a reset"

The routed logic then missed setup at the slow corner in five path groups, and closing them
showed more. Each case below was fixed at its cause, with no limit eased, and each has its note.

.. list-table:: Cases of the timing closure
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The gain scaling's division ran four restoring steps of a 25-bit compare from a start
       select, 438.6 ps over the cycle in the routed logic of commit da21a56.
     - breaks flow_setup
     - The division takes the top 24 and 12 bits of its operands, from registers only, within
       0.08% of the exact quotient, and keeps its six-cycle budget.
     - tests/test_logic_arith.py, flow_setup
   * - 10
     - restart released the divider domain's clear through a buffer tree under the 200 ps word
       crossing, and the trees' skew alone used that bound.
     - breaks flow_setup
     - The clear is released on the falling edge before restart falls, while div_clk is held low,
       with a simulation check in the sequencer.
     - the logic bench, tests/test_logic_*.py, flow_setup
   * - 11
     - The modulus output waited on the edge count's buffered net and on the adder of N + y.
     - breaks flow_setup
     - shorten and N + y each have a register of their own, loaded with the values of the coming
       edge.
     - tests/test_logic_cancellation.py, the logic bench, flow_setup
   * - 12
     - e_dbg and the readers of e in the half cycle after the falling edge (lock detector, dither
       trim, self-test) missed by up to 521 ps.
     - breaks flow_setup
     - e is one 10-bit sum from an offset register and q[26:16], and the three readers register
       their inputs and decide a cycle later. e_dbg, still 5.1 ps short at the slow corner in the
       routed logic of commit 6673175, is registered on the rising edge with the filter's error,
       and the loop deck reads it a quarter period after that edge (+1,262 ps at the slow corner).
     - tests/test_logic_filter_model.py, tests/test_logic_selftest.py, tests/test_logic_dither.py,
       the e_dbg check in tests/cases/loop_tb.sv, flow_setup
   * - 13
     - The status bound of 120 ps and the word bound of 200 ps were below what a flop-to-flop
       crossing takes at the slow corner (about 150 ps).
     - breaks flow_setup
     - The rising count copy is read from 1.5 DCO periods after the edge, and the toggle, q and
       the cd input are bounded by the three DCO periods within which the loop tracks. Beyond
       them, in acquisition, a toggle can be taken one edge later and a read of q or cd can be
       late at the slow corner.
     - flow/adpll_logic.sdc, tests/test_logic_calibration.py, flow_setup
   * - 14
     - The layout fault on the modulator's stretch row was never judged, because a planted fault
       measures only rows that bind.
     - fault not shown
     - The modulator's hold at 1 GHz is a row of its own, and the clock period written in ns
       leaves hold unrepaired and fails it.
     - modulator_hold, the mash_clock_units fault
   * - 15
     - The flow's judge extracted the routed layout but never read the extraction into the
       timer, so every flow figure was a timing without wires. On the routed logic of commit
       56225f3 the slow setup slack read +16.6 ps without them and -20.3 ps with them.
     - wrong figure
     - The judge writes the extraction as SPEF and reads it back.
     - the note "Judge timed the routed layout without its wires", the flow and mash_flow
       benches
   * - 16
     - After the self-test took a register for its input, it subtracted each cycle's nominal
       advance one cycle after the word that set it, and a word step inside the window counted
       8 dN wrong (1.37 LSB at ss in the loop bench).
     - breaks selftest_count
     - The self-test registers each cycle's deviation with its own word.
     - selftest_count in the loop bench at every corner
   * - 17
     - The judge's groups left out paths from inputs to outputs. In the routed logic of commit
       a5e05dd the worst setup slack at the slow corner, +37.3 ps from reg_address to reg_rdata,
       lay outside every group, whose least was +47.4 ps. With that fixed, the worst hold slack
       at the slow corner (+57.4 ps, a count copy under its set_min_delay) still lay outside,
       because the timer's one path a group was not the group's worst.
     - a miss could hide
     - The judge writes an in_out group and asks for every endpoint's worst path, and the bench
       fails when a corner's worst setup or hold slack lies outside all of its groups (note
       "Path groups that missed the worst path").
     - tests/test_flow.py, the flow bench


9. Review of the landed logic before the spur's worst case
==========================================================

A reviewer who had no part in the work read commit 50a3678, the specification and the plan, and
worked four cases between the parts with short scripts on the landed runs. No ngspice loop or flow
was run for them. Each case held and was fixed at its cause, with no limit eased.

.. list-table:: Cases of the review
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The spur sweep ran from 9 to 9.875 and from 11.125 to 12 and never held N = 10 or 11. At
       ss, seed 4 at 10 - 2^-9 gave -29.87 dBc against the reported -30.09.
     - breaks spur
     - Every integer and eighth inside 9.0 to 12.0, at 2^-9 on each side that lies inside.
     - tests/test_model_spur.py (word coverage), spur
   * - 2
     - The spur model set G exactly, while calibration leaves it within 10%. At ss, seed 4 at
       12 - 2^-9 read -29.35 dBc with the register at 0.9 of G.
     - breaks spur
     - The search holds the gain register at 0.9, 1.0 and 1.1 of the exact G, with the plant's
       true fine step.
     - tests/test_model_spur_search.py, spur (spur_gain_error names the case)
   * - 3
     - Sampler offsets were read on a 20 mV ramp, so each was a multiple of 10 mV (0.35 ps),
       more than the row's margin of 0.09 dB.
     - wrong figure
     - A second ramp at 2 mV inside each bracket, so each offset is known within 1 mV
       (note "Sampler offsets known only to 10 mV").
     - the model bench's sampler_offset_step_mv and sampler_offset_misses
   * - 4
     - On transistors the waveform error less the logic's e read 7.0, 13.4 and 6.0 ps at tt, ss
       and ff, against about -1 ps in the settling run, so lock_phase could move 10 ps once the
       stand-ins carried measured delays.
     - threatens lock_phase
     - The decode was right. The waveform took the DCO phase at an aperture from an ideal deck,
       9.87 to 13.47 ps, where the samplers on the ring decide 14.1 to 30.2 ps after ref_clk. The
       leg's figures are taken at the instant that its own samples show (note "Transistor decode
       read behind the waveform").
     - lock_phase, model_agreement and the leg's figures at every corner

The faults 28 to 33 of the plan's review were built as follows.

.. list-table:: Faults 28 to 33
   :header-rows: 1
   :widths: 4 40 28 28

   * - #
     - What was built
     - Covered by
     - Figures
   * - 28
     - A staged search over the ten seeds, 48 words inside 9.0 to 12.0, start states of the
       logic's own LFSR spread over its period, lock points across a code and the gain register
       at 0.9 to 1.1 (note "Spur sweep that passed on its settings"). The spur by source is in doc/plots/spur_sources.png.
       The worst tone comes from the ring's spacing. The logic learns the code widths in the cold
       start, in two halves of 384 cycles with the dither held, and corrects the word (note
       "Code-width learning in two halves"). The row stays pending at ss and ff.
     - tests/test_model_spur*.py, the LFSR against an Icarus run of reference_dither, spur and
       spur_stretch
     - with learning -31.01, -29.90 and -29.45 dBc at tt, ss and ff, without it -27.68, -28.27
       and -28.99 (runs final-model, commit 549d25b); cold start 3.51, 3.89 and 3.83 us
   * - 29
     - A sign is counted only where the error leaves the open-loop ramp by more than five times
       the held cycles' rms count error, and 0 is printed otherwise (note "Dead loop read a
       correction of +1").
     - tests/test_waveform.py (a dead loop reads 0 for both signs, and a noisy dead loop 0 in all
       of 200 draws), lock_correction
     - +1 at tt, ss and ff, with an excess of 0.148 to 0.161 period over floors of 0.016 to
       0.030 (runs final-loop, commit 549d25b)
   * - 30
     - The open-loop ramp is taken off both trajectories before the rms (note "Agreement scaled by
       the forced ramp").
     - tests/test_model_agreement.py (the model at 0.7 and 1.3 times the plant's gain reads 21.9 to
       32.0% at every corner), model_agreement
     - 4.7, 6.2 and 3.1% at tt, ss and ff (runs final-loop); four attempts are in the note
       "Agreement after the ramp is taken off"
   * - 31
     - Two short transistor runs in the loop bench measure the samplers, counter, copy, taps,
       reference buffer and dither delay at the corner, and the settling run's stand-ins and the
       model's leg carry them. No delay literal is left but the 1 ps of each gate (note
       "Stand-in delays written as literals").
     - tests/test_settling.py, lock_phase, model_agreement
     - lock_phase 4.46, 4.34 and 3.81 ps at tt, ss and ff (runs final-loop)
   * - 32
     - Supply noise is a source of the model, passed through the loop's own error transfer with
       its latency. The bench measures the supply sensitivity at the jitter target's codes and
       prints the allowance (note "Supply allowance from an ideal high-pass").
     - tests/test_model_supply.py (a loop with no high-pass, an ideal high-pass and a doubled
       sensitivity move the allowance by their known factors)
     - the DCO document, section 6, and the datasheet's supply section
   * - 33
     - The dither delay is a sixth block of the power row with its own supply, and stands in the
       reference path of the tdc and spacing decks. The status crossing's budget was already
       taken from the fastest band over the corners (section 8, case 7). Loop figures come from
       runs at the landed commit. Γ / q_max is given in rad/pC.
     - power (dither_delay_mw), the power bench's check that all six blocks are present
     - power 12.47 mW at tt, 0.089 mW of it in the dither delay (run ci-c598121)

10. Datasheet statements on the dither and the cycles to tracking
=================================================================

.. list-table:: Case
   :header-rows: 1
   :widths: 4 48 48

   * - #
     - Failing case
     - Fix
   * - 1
     - The cold start left dither enable clear, which misses the spur row, and gave 1141 cycles to
       tracking against 1426.
     - Section 4.2 sets dither enable and gives 1426 cycles. Sections 5 and 9 and the pending row
       name the dither.
