# Logic bench

## 1. Design

The logic bench closes the loops of adpll_logic around the time-domain plant of model/plant.py, which stands for the DCO, TDC and divider. The RTL runs in Icarus 13 under cocotb 2.1, and the plant, the register writes and the judging run in Python in the same process. The bench is benches/logic.py, and the harness, the cases and the judging code are in cosim/.

Every signal between the logic and the plant is a timed edge. The connections are listed below.

| Signal | Driven by | Timing |
|---|---|---|
| ref_clk | harness | 400 MHz, edges every 1250 ps |
| s[7:0], cr[2:0], ch[2:0] | plant, decided at the ref_clk rise | applied 50 ps after the rise |
| div_clk, cd[2:0] | plant, next_divider_edge | at the plant's retimed edge, high for 2 DCO periods |
| modulus[5:0] | logic | read after each div_clk rise and passed to the plant, which applies its latency of 1 |
| restart | logic | its release on a ref_clk rise is passed to the plant, which aligns the first edge |
| band[4:0], fine[127:0] | logic | read after each ref_clk rise and applied to the DCO after the plant's code delay (5 ps) |
| reg_write, reg_address, reg_wdata | harness | changed on the falling edge of ref_clk, one write a cycle |
| reg_rdata | logic | read after each ref_clk rise, with reg_address at status between writes |
| decode.d, widths.window, widths.half | logic, inside | read after each ref_clk rise, D of the last falling edge, whether the learning window counts the sample just taken and the half that counts it |

The fine code is the number of fine units on. Code 128 turns every unit on. A change of codes or supply moves a divider edge that is already scheduled, and the harness asks the plant again for it.

## 2. Lock judgement

Lock is judged from the plant's phase, not from the logic's lock bit. At every reference edge k the true phase error is

    error_k = P_div - P_ref(k) - q

in DCO periods, where P_ref(k) is the DCO phase at the sampling instant (ref_clk plus the plant's sampler aperture), P_div is the phase of the clk4 rise that the last divider edge before the falling edge of ref_clk was retimed from, and q is the logic's accumulated modulator error (q of the divider_control instance) as the filter reads it on that falling edge. The error is positive for a late divider edge, as e is. It is converted to picoseconds at the period of the word.

The sampling instant is used, and not the ref_clk edge, because the aperture (11.2 ps at tt, 16.4 ps at ss) is a constant delay of the effective reference edge that no loop can remove. The whole transistor loop measures from the ref_clk crossing. Its lock figure includes the aperture.

A window is 32 reference cycles in which the loop is tracking. The loop is locked at the last cycle of the first window whose mean lies within 10 ps and after which every window does so up to the end of the run. A run ends at its limit, or once it is 192 cycles past its event, the logic's lock bit has been set for a window and the last 96 windows of the true error are all locked. A false lock is a lock bit that rises on a window outside 10 ps, or that stays set on such windows for more than 128 cycles, the time that the lock detector needs to lock.

## 3. Cases

Each case starts from reset with a new plant. A cold start writes the word and then control with enable, start and automatic relock, and the logic runs its own band search and normalisation. A manual start also writes band, fine and G (Q9.3) from the plant for the word, and sets the manual bit. The cases and their rules are listed below.

| Case | Set-up | Passes when |
|---|---|---|
| cold_C_N_pK | cold start at corner C (tt, ss, ff), N of 9.0, 10.0, 10.390625, 11.25 and 12.0, start phases N k/8 + 0.37 periods for k of 0 to 7 | locked within 4 us of the start write, no false lock, lock bit set at the end |
| step_in_band | cold start at 10.390625 (tt), then a word with its lock point 13 codes from the farther end of the band, codes held | locked within 1 us of the word write |
| outside_low_ff, outside_high_ss | cold start at 8.0 at ff (3.2 GHz) and at 15.0 at ss (6.0 GHz), below and above every band | calibration failed set and band 31 after 1000 cycles, lock bit never set |
| phase_hit | manual start at 10.390625 (tt), lost lock cleared, then 2.5 periods of phase added within 100 ps | lost lock set, lock bit falls and is set again, true lock within 4 us of the hit, no false lock |
| supply_ramp | DCO supply at 0.735 V, cold start at 10.390625 (tt), then the supply ramped to 0.665 V in 20 us | a band step, lost lock never set, lock bit held, no excursion past 2 periods, locked within 1 us of the end of the ramp |
| selftest_divider | manual start at 11.0 (tt), then every fourth modulus of 11 divides by 12, and a 32-cycle self-test | self-test result (Q11.4 eighths) within one eighth of the plant's count over its window, and the fault moved that count by at least 32 eighths |
| late_divider_tt, late_divider_ss | cold start with div_clk into the logic 0.75 period late at 10.390625 (tt) and 1 period late at 12.0 (ss), cd unchanged | calibration not failed, G within 10% of the plant's at the lock code |
| restart_pairing_D | manual start at 10.875 (ss), then 11.0 and a start D cycles later, D of 1 to 5 | locked by the end, no excursion past 2 periods |
| feedforward_start_D | manual start at 10.875 (ss), then 10.5 and a start D cycles later, D of 8 and 9 | as above |
| word_in_hold | manual start at 10.875 (ss), hold, 10.5, and hold released 40 cycles later | as above |
| word_while_pending | manual start at 10.875 (ss), then 11.0 and 11.25 back to back | as above |
| feedforward_on, feedforward_off | manual start at 10.875 (ss), control bit 8 clear or set, then 10.975 (a 40 MHz step) | the largest change of the fine code in one cycle within 24 cycles of the word is at least half of the step times the plant's G with the bit clear and at most half with it set, and the loop relocks |
| dither_trim_L_T | manual start at 10.390625 (tt) with the dither on and the trim preset to T (0 or 15), on a plant whose dither step at trim 8 is 20% short (L = short) or 20% long (L = long), with 5% of step a trim code | the trim read after each of 22 windows of 1024 cycles never moves by more than one code between reads, the last 6 reads lie within one code of the best trim (13 short, 5 long), and the loop is locked at the end |
| cold_dither_C_N_pK | as cold_C_N_pK with the dither on, start phases for k of 0 to 3 | as cold_C_N_pK |
| learn_late_phases_tt | cold start at 10.390625 (tt) on a plant whose phases 4 to 7 cross 5 ps late | each half counts 384 samples in a row, the dither stays at 0 from the first counted sample to the last, the bank read back in learn bit 2 and the eight corrections read back equal the spur model's choice and corrections of the two banks of counted codes, bit for bit, and are not all zero, missed clear, D equal to the model's decode plus the correction of its code at every sample outside the 56 cycles after the window, and as cold_C_N_pK |
| learn_lattice_half0_tt | as learn_late_phases_tt at 9.5, where the phase step of half 0 lies near a simple fraction of the period | as learn_late_phases_tt, and the model's choice must be bank 1 |
| learn_spread_ss, learn_spread_dither_ff | cold start at 11.25 (ss) and at 9.0 (ff, dither on) on a plant with spacing errors of 3 ps rms and sampler offsets of 2 ps rms (seed 6) | as learn_late_phases_tt |
| learn_missed_code_tt | cold start at 10.0 (tt) with sampler 2 offset by 32 ps, which leaves code 2 no width | a code of the chosen bank never hit, the missed bit set in status and in the learn register, every correction 0, D equal to the decode, no lock required |
| learn_off_tt | as learn_late_phases_tt with learn bit 0 cleared before the start | no window and no LEARN state, every correction 0, D equal to the model's decode at every sample, and as cold_C_N_pK |

The harness records the fine code of every sample from the bubble correction of model/tdc_decode.py, the window flag and half of the learning unit and D. The codes that each half counted are binned into two banks, and the choice and corrections are taken from the spur model's own functions (model.spur.learnt_corrections, in the integer arithmetic of Loop logic, section 3.1). The learn register and the four correction registers are read after lock. The plant's thresholds follow its spacing and sampler offset parameters. The word cases run at ss, because it is the only corner with one band that holds 10.5, 10.875, 11.0 and 11.25. The plant delays each reference edge by d steps of 1/64 of a DCO period at trim 8, with the dither code and trim that the logic drove before that edge, and judges the true error at the undelayed edge. The trim cases run at 10.390625, where the reference edge sweeps an eighth of a code a cycle and every window closes after 1024 samples. The plant has no phase input. The phase hit is a supply pulse of exactly the height that adds 2.5 periods in 100 ps. The G of the plant is the reference frequency over the fine step at the code, in fine codes per DCO period per reference cycle.

logic.failures counts the cases that failed. A case that stops on an error, or leaves no result because the simulator stopped, counts as failed, and every failed case stays in the list.

## 4. Results

The results below come from `signoff sim signoff/adpll.toml logic --out /work/runs/learn2-logic2`, which runs the model plant with each case's own corner parameters around the RTL in Icarus. All 209 cases passed (logic.failures = 0, logic.unknown_outputs = 0), with no false lock in any cold start. Every cold start includes the two learning halves, 2.05 us in all.

| Cases | Figure | Result |
|---|---|---|
| cold starts at tt (40) | worst lock time | 3.66 us |
| cold starts at ss (40) | worst lock time | 3.94 us |
| cold starts at ff (40) | worst lock time | 3.78 us |
| cold starts (120) | G against the plant's | -6.0 to +4.2% |
| cold starts with the dither at tt, ss, ff (20 each) | worst lock time | 3.64, 3.87, 3.73 us |
| cold starts with the dither (60) | G against the plant's | -5.7 to +4.1% |
| step_in_band | relock time | 0.38 us |
| outside_low_ff, outside_high_ss | band | 31, calibration failed |
| phase_hit | relock time after the hit | 0.14 us |
| supply_ramp | largest excursion | 0.23 period |
| selftest_divider | self-test result against the plant | 36.0 against 36.0 eighths |
| late_divider_tt, late_divider_ss | G error | -2.5%, +3.7% |
| restart_pairing_1 to 5 | largest excursion | 0.77, 0.77, 0.91, 0.02, 0.16 period |
| feedforward_start_8, 9 | largest excursion | 0.88, 0.62 period |
| word_in_hold, word_while_pending | largest excursion | 0.04, 0.03 period |
| feedforward_on, feedforward_off | largest code change in a cycle, against a step of 8.2 codes | 9, 1 codes |
| dither_trim_short_0, short_15 | last trim (best 13), step error there | 14, +4%; 14, +4% |
| dither_trim_long_0, long_15 | last trim (best 5), step error there | 4, -4%; 5, +2% |
| learn_late_phases_tt | bank 0 and bank 1 counts (codes 0 to 7), chosen bank, corrections, lock time | 53 45 42 62 49 48 43 42; 49 49 49 56 47 46 47 41; 1; +2 +1 +1 -1 -2 -1 -1 +1; 3.51 us |
| learn_lattice_half0_tt | as above | 57 66 11 77 60 16 77 20; 48 48 47 56 48 48 47 42; 1; +1 +1 +1 0 -1 -1 -1 0; 3.50 us |
| learn_spread_ss | as above | 53 24 57 55 52 41 60 42; 52 25 57 56 54 42 59 39; 1; -1 +2 +4 +1 -1 -1 -2 -2; 3.70 us |
| learn_spread_dither_ff | as above | 51 30 56 56 51 42 57 41; 51 31 53 52 52 43 58 44; 1; -2 +1 +3 +1 0 0 -1 -2; 3.86 us |
| learn_missed_code_tt | bank counts, chosen bank, corrections | 47 95 0 50 49 48 48 47; 47 98 0 47 47 52 47 46; 0; all 0, missed set |
| learn_off_tt | lock time, corrections | 1.46 us, all 0 |

In every learning case the bank and the corrections read back equalled the model's choice and corrections of the counted codes. learn_off_tt locked 2.05 us sooner than learn_late_phases_tt on the same plant, which is the length of the two halves. The worst cold start, 3.94 us at ss (cold_ss_11.25_p2), stays within the 4 us limit by 65 ns.

Runs outside the bench, with the same harness, found calibration within 3% for div_clk delays of up to one DCO period at every corner, and G 30% high at tt with 1.25 periods. The supply ramp leaves a steady tracking error of about 0.22 period, which the integral gain of 0.00083 sets for a fine code that must move 0.023 code a cycle.

## 5. Lock times for the model bench

cosim.runner.lock_times(params, runs, folder) runs cold starts and relocks around a plant of the given parameters (model.plant.Parameters) and returns one time in microseconds a run, or nan for a run that never locked. Each run is (kind, word, start_phase), with the kinds listed below.

| Kind | Run | Time from |
|---|---|---|
| cold | cold start from reset with the logic's search and normalisation | the start write |
| relock | cold start, then the largest step within the band with codes held (a lock point 13 codes from the farther end) | the word write |

All runs of one call share one Icarus process, and a cold start takes about 1 s of CPU.

## 6. CPU

The bench runs 209 cases in one Icarus process. In the run above the cases took 2.7 CPU-minutes. Its time-out is 10 minutes. The cold starts take about 0.7 s each, the supply ramp about 13 s and each trim case 20 to 30 s.
