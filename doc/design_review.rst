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
     - loop bench (benches/loop.py), with its CPU figures in doc/loop.md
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
