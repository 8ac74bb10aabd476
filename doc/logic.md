# Loop logic

## 1. Design

The loop logic closes the PLL in two clock domains. The reference domain (ref_clk) decodes the TDC, subtracts the accumulated modulator error, filters the result and drives the DCO fine array. It also calibrates the DCO, learns the widths of the eight TDC codes, sequences start-up, detects lock, counts the self-test, drives the reference dither and learns its span, and holds the registers. The divider domain (div_clk) sets the divider modulus from the integer word and the ncmash output, accumulates the error q between the applied ratios and the word, and counts divider cycles in Gray code. Every module is synthesisable SystemVerilog and is read by Icarus 13, Verilator 5 and Yosys read_slang.

The modules are listed below, one a file in rtl/.

| Module | Clock | Function |
|---|---|---|
| adpll_logic | both | logic top |
| tdc_decode | ref_clk, falling edge | bubble-corrected fine code, Gray decode, centred word D with the learnt code correction, reference-edge position |
| code_learning | ref_clk | code counts of the two learning halves, the choice of bank and the eight code corrections |
| loop_filter | ref_clk | e = D + d/8 - 8q, PI filter, feed-forward, band shift, thermometer fine code |
| calibration | ref_clk | band search, DCO gain normalisation, band step measurement |
| sequencer | ref_clk | start-up, divider restart, loop closing, hold, relock, band step in tracking |
| lock_detector | ref_clk | lock and sticky loss of lock |
| selftest | ref_clk | DCO frequency count against the word |
| reference_dither | ref_clk | dither code for the reference delay, learnt span trim |
| registers | ref_clk | register port |
| word_sync | both | frequency word transfer into the divider domain, feed-forward steps |
| gain_scale | ref_clk | G scaled by (N_cal/N)^2 for each word step |
| quotient | ref_clk | sequential restoring divider for calibration and gain scaling |
| product | ref_clk | shift-add multiplier shared by gain scaling and calibration |
| reset_sync | ref_clk, div_clk | reset synchroniser, one a clock domain |
| divider_control | div_clk | modulus, error accumulator q, Gray counts of divider cycles |
| ncmash | div_clk | nested MASH modulator, described in its own section |
| adpll_cosim | none | one input and one output vector for co-simulation |
| adpll_cosim_bytes | none | byte-wide ports of adpll_cosim, the top that Verilator builds |

## 2. Operation

rst_n is asserted asynchronously and reaches no register but those of the two reset synchronisers. Each synchroniser releases its domain's reset on the second rising edge of that domain's clock after rst_n rises, and every register of the domain is cleared by it. The reset structure is listed below.

| Domain | Reset | Released | Registers cleared |
|---|---|---|---|
| reference | ref_rst_n, from reset_sync on ref_clk | second ref_clk edge after rst_n rises | every register on either edge of ref_clk |
| divider | div_rst_n, from reset_sync on div_clk | second div_clk edge of the first run after reset | ncmash, the integer delay, the divider side of word_sync, and with restart the registers that restart clears |

The reference domain takes its first edge two edges after the release, and the first register write must come no earlier. div_clk stays low while restart is high, and restart is high from reset. The divider domain therefore leaves reset during the first run, and because its restart-cleared registers are held by div_rst_n as well, the whole domain starts on the third edge of that run, as if restart had been released two edges later. Calibration counts differences of the divider cycle count and is not moved by it. After a manual start the open-loop run is two edges shorter, and ncmash enters tracking two steps behind.

After reset the sequencer holds restart high, the DCO sits at band 31 (the slowest) and fine code 64, and G is 100. A write of control with enable and start set begins a cold start, which runs band search and normalisation with the loop open and then closes the loop. A start with manual (control bit 7) also set skips both and uses the band, fine code and G written by the host. In both cases the divider runs open loop for 8 reference cycles with the current word so that ncmash (7 divider edges of latency) and the integer delay hold it. Restart is then raised for one cycle and released on a reference edge. The first divider edge lands RESTART_LEAD periods after the release and the ratio after it is shortened by RESTART_LEAD. The first tracked divider edge falls within a period of the next reference edge. The filter takes its first sample at that edge and tracks from then on. A manual start reaches tracking exactly 11 reference cycles after the edge that takes the start write.

In tracking, every reference edge is decoded in the high half of the reference cycle and read on the following falling edge of ref_clk. The reference edge, the valid flag, the divider count and q are captured there. The error is registered on the next rising edge, its products with G Kp and G Ki on the edge after, and the new fine code on the third. The latency from sampling to the fine array is 3.5 reference cycles. A word step's feed-forward and a band shift enter the integrator directly, on the edge that also changes the divider ratio or the band. Hold (control bit 2) freezes the integrator and the fine code, except for the feed-forward of a word step. A start written while tracking repeats the aligned restart without the open-loop cycles and keeps the integrator.

The sequencer states, read in status, are listed below.

| Code | State | Restart | Loop | Next |
|---|---|---|---|---|
| 0 | IDLE | high | open | PREPARE on a cold start, FLUSH on a manual start |
| 1 | SEARCH | low | open, ratio 8 | NORMALISE |
| 2 | NORMALISE | low | open, ratio 8 | LEARN, PREPARE with learning off, or FAILED |
| 3 | FLUSH | low | open | ALIGN after 8 cycles |
| 4 | ALIGN | high | open | ACQUIRE |
| 5 | ACQUIRE | low | open | TRACK |
| 6 | TRACK | low | closed | HOLD, ALIGN on start, relock on lost lock |
| 7 | HOLD | low | held | TRACK when hold clears, ALIGN on start |
| 8 | FAILED | high | open | as IDLE |
| 9 | PREPARE | high | open | SEARCH or FLUSH after 2 cycles |
| 10 | LEARN | high | open, fine code 16 then 24 below the preset, dither held | PREPARE when the corrections are written |

PREPARE holds restart for two cycles while the divider switches between the calibration ratio and the modulator, because divider_control reads that mode (calibrate) without a synchroniser. calibrate changes only at an edge with restart high on both sides. A manual start that finds it still set, in the first cycle of FAILED or the first enabled cycle after enable was cleared, goes through PREPARE as well. With automatic relock (control bit 3) set, a loss of lock in TRACK restarts the loop. After a manual start the relock is an aligned restart with the integrator kept, and after a cold start it is a new calibration.

In TRACK, when the fine code falls below 8 and the band is above the search limit, the band is lowered by one (a faster band) and the integrator is raised by the measured band step in fine codes in the same cycle. A code above 120 steps to the next slower band the same way. After a step no other is taken for 32 cycles. The band step is known only after a cold start. A manual start never steps the band.

## 3. Calibration

Calibration counts the DCO frequency with the loop open. The modulator is held (ncmash enable low) and the divider ratio is 8. The 3-bit count at the divider edge is the same every cycle. The time of each reference edge since the last divider edge is then -D modulo 8 periods, in sixteenths of an eighth, and the divider cycle count (8 bits, Gray, registered on the rising edge of div_clk) supplies the whole cycles. When -D shows the reference edge within 1.5 periods after a divider edge or one period before it (below 12 eighths or at 56 eighths and above), the rising-edge copy may still be settling. The copy registered on the falling edge of div_clk is read instead, plus one below 12 eighths. The falling edge of div_clk must therefore lie 2 to 7 DCO periods after its rising edge, and the divider's lies 2 or 3 periods after it. The difference of two such positions 64 reference cycles apart is the exact number of DCO periods in the window, in sixteenths of an eighth, and the target is 8192 N for a word N.

Band search is a successive approximation from band 16. Each step loads the trial band at fine code 64, waits 6 cycles (4 to settle and 2 for the edge position's registers, which the half cycle after the falling-edge read cannot hold), and counts one window. A band at least as fast as the target keeps its bit. A band faster than the search limit (band register bits 12:8, the fastest band allowed) is passed over as fast enough without being loaded. It is never visited. Band 0 is never a candidate. When band 1 is still too slow and the search limit is 0, band 0 is counted at fine code 64 as a sixth step, because the target can lie between its fine codes 0 and 64. The band whose count lies nearest the target is chosen. The two bands that bracket the target are both among those counted, and their difference, when they are adjacent, is kept as the band step.

Normalisation counts one window at fine code 32 and one at code 96 in the chosen band. With the two counts C32 and C96 in sixteenths of an eighth, G in Q9.3 is 2^22 / (C32 - C96), the fine preset is 32 + (C32 - 8192 N) G / 8192 codes with 8 fractional bits, and the band step in integrator units is the band count difference times G in eighths. Calibration fails when the counts do not fall with the code, when G lies outside 50 to 511, or when the preset lies outside 0 to 128. A failure sets calibration failed in status, leaves the DCO at band 31 and fine code 64 and stops the sequencer in FAILED. A target outside every band ends in such a failure, because the nearest band cannot reach it.

The calibration timing is listed below, in reference cycles.

| Step | Cycles |
|---|---|
| PREPARE before search | 2 |
| band search, 5 steps of 1 + 6 + 64 and a step of 6 + 64 into band 0 | 425 at most |
| normalisation, 2 counts of 6 + 64, 1 load, 15 of division and 6 of the two products | 162 |
| code-width learning (section 3.1) | 821 |
| PREPARE, FLUSH, ALIGN and ACQUIRE | 12 |
| start write to tracking, cold start | 1426 at most, 2 more when a word is written during calibration |

### 3.1 Code-width learning

The eight TDC codes are not equally wide, because the phase spacing and the sampler offsets move their thresholds. The decode places every code at its nominal middle, so the error of a wide or narrow code appears in D as a fixed pattern, which a near-integer word sweeps slowly and turns into a fractional spur. The logic measures the widths from the code density once in each cold start and corrects D with them. The density must be taken with the loop open. A locked loop keeps the decoded phase on the reference, so that every code is hit equally often whatever its width.

The window follows the normalisation while the divider is still held (state LEARN), and runs in two halves. Half 0 loads the fine code 16 codes below the preset (a lower code is faster), so the DCO runs about 16/G periods a reference cycle fast and its phase sweeps the reference period. After 4 cycles for the code to settle, the fine code of each of W = 384 consecutive samples is counted into bank 0. Half 1 then loads the code 24 below the preset, settles for 4 cycles and counts 384 samples into bank 1. A code below 0 is held at 0. The fine code is loaded back to the preset with its fraction as half 1 closes. The reference dither is held at code 0 through the whole of LEARN, whatever control bit 6 says, and the LFSR does not step. Each count n_c has 9 bits.

Two halves are used because the phase step of one half can lie near a simple fraction of the period. Its phase then revisits a few points of a lattice, and some codes are hit far more often than their widths warrant. The two steps differ by 8/G periods, so both rarely sit on a lattice at once. The spread of a bank is the largest of |n_c - 48| over its eight counts, and the bank with the smaller spread is used, bank 0 on a tie.

The corrections are in the units of D, sixteenths of an eighth of a period. With cum_c = n_0 + ... + n_(c-1) of the chosen bank, the middle of code c less its nominal middle c + 1/2 is

    s_c = (2 cum_c + n_c) 64 / W - 16 c - 8

and with m the mean of the eight s_c the correction is corr_c = -floor(s_c - m + 1/2). With W = 384 the logic computes this exactly in integers:

    A_c    = 8 (2 cum_c + n_c) - sum over k of n_k (15 - 2k)
    corr_c = 16 c - 56 - floor(floor((A_c + 24) / 16) / 3)

A_c lies within +-4992, so (A_c + 6168) / 16, an unsigned shift, is the inner floor plus 384. Its product with 683 shifted right by 11 is its exact third for every value below 2048, and the constant 384 / 3 = 128 is folded into 16 c + 72. Because the sum over k of n_k (15 - 2k) equals the sum of the eight values 2 cum_k + n_k, one pass over the codes forms the sum. A second pass writes each correction in three cycles (shift, multiply, subtract), so that the multiply has a cycle to itself. The corrections stayed within +-47 on random counts and at the corners of the count simplex, and each is held in 7 bits. A code never hit in the chosen bank leaves every correction at 0 and sets the missed status bit. The arithmetic and the choice are those of the spur model (Phase-domain model, the section on fractional spurs), which the logic bench calls to check the corrections bit for bit.

The learning timing is listed below, in reference cycles.

| Step | Cycles |
|---|---|
| half 0, settle and count | 4 + 384 |
| half 1, settle and count | 4 + 384 |
| last sample, spread of both banks and the choice | 2 + 8 + 1 |
| sum pass and correction pass | 8 + 24 |
| LEARN to PREPARE | 2 |
| total | 821 |

From the end of the window on, the decode adds corr_c to D for fine code c, and the reference-edge position that the self-test reads moves with it. The corrections, the missed bit and the chosen bank are cleared at the start of every calibration, including the relock of a cold start, and by a write of learn bit 1. A manual start keeps them. With learn bit 0 clear, the sequencer goes from NORMALISE straight to PREPARE and D is the decode alone. The window adds 821 reference cycles (2.05 us) to a cold start.

The decode applies the correction before the falling-edge register, in the high half cycle after the samples settle. The ten-bit offset of each code (the divider offset less the code's nominal position, plus its correction) is formed from registers, so the samples pass only through the code table, an 8-way select of those offsets and a 3-bit subtraction of the whole periods. The filter's half cycle after the falling edge is not lengthened.

## 4. Arithmetic

The TDC word is decoded as follows. The eight phase samples must form a rotated run of four ones. The fine code c is the tap at the leading end of the run (the ring node that rose last). Samples one bit away from a legal run are corrected, and a run of three or five ones takes the tap at its leading end. Any other pattern clears valid, and the filter treats that sample as zero error. The correction is a table of 256 entries, each the fine code and valid flag of one sample word, built at elaboration. It and the count selection below run on s, cr and ch in the high half of the reference cycle, because the samples settle about 300 ps after the rising edge, and the reference-edge position and valid are registered on the falling edge together with cd.

The whole periods come from the counter sample cr when (c - COUNT_DELAY) mod 8 is 2 to 5, from the phase-4 copy ch when it is 6 or 7, and from ch plus one when it is 0 or 1. Each sample is then read at least two eighths from its own change. With n the decoded count and c' = (c - COUNT_DELAY) mod 8, the word is

    D = 8 cd + 4 + DIVIDER_SKEW/16 - (8 n + c' + COUNT_DELAY + 1/2) + corr_c/16    (eighths, modulo 64)

where cd is the Gray-decoded divider capture and corr_c the learnt correction of code c (section 3.1), 0 until it is learnt. The term 4 places the divider edge on the clk4 rise. D is held in ten bits with four fractional bits. It wraps to -32 to +32 eighths by itself.

The divider domain adds y - x_applied/2^24 to q at every divider edge, with 24 fractional bits, for the modulus that set the interval just ended. The integer word travels through a 7-stage delay that shifts with the ncmash word delay and, like it, is kept through a restart. The applied integer always belongs to the fraction applied with it. The lead interval before the first edge after restart is not counted. q is cleared by restart. The divider domain's clear rises with restart and is released on the falling edge of ref_clk before restart falls, while div_clk is still held low, so that its recovery is met half a reference period ahead of the first divider edge. The shortened ratio is selected by a flop of its own (shorten) that holds what the edge count will be, and N + y is kept in a register of its own (ratio_stepped), loaded with the integer and ncmash's y_next of the coming edge, so that the modulus output waits on no adder.

The filter input is e = D + d/8 - 8q, rounded to sixteenths of an eighth and wrapped to -32 to +32 eighths, where d is the dither code that delayed the reference edge of that word (section 6). The falling edge keeps only q[26:16], and e is formed after it as one 10-bit sum of D, the dither term, the complement of 8q and the inverted rounding bit. With phi = e/8 periods and G the applied gain, the integrator I and the fine code are

    I    <- clamp(I - G Ki phi - F + S, 0, 128)
    c     = I - G Kp phi + r
    code <- clamp(round(c), 0, 128)
    r    <- c - code

with Kp = 0.075 and Ki = 0.00083, held as 78643 and 870 in units of 2^-20, and phi the error of the sample three edges back. I carries 16 fractional bits. r is the rounding residue of the last code, within half a code and cleared at either end of the range and by a fine load, so that the codes average to the control. Without it, a proportional term under half a code, as the smallest TDC error (half an eighth) gives wherever G Kp is below 8, often leaves the code unchanged, and the loop at an integer word without dither comes to rest up to half a TDC code off lock (the note on the loop resting off lock). F is the feed-forward of a word step dN, applied once as dN (G_before + G_after)/2, and S is the band shift. Outside tracking the last proportional term is kept. A step applied in hold or during a restart moves the code by F alone. A positive e marks a late divider edge and lowers the code, which raises the frequency. The thermometer output has fine[k] high for k below the code. Code 128 turns on all 128 units. The thermometer bits are registered together with the code, so that no intermediate code reaches the DCO while a carry ripples through a decoder. model/loop_filter.py is a bit-true model of these equations.

Because the fine step grows as the square of the frequency, G is scaled for each word step. The applied gain is loaded from the gain register whenever the codes are set for a word (a band, fine or gain write, the end of a calibration, and every cycle before the loop runs). That word is N_cal. For a step to N, gain_scale computes G N_cal^2 / N^2 from N in 4.8 fixed point in 7 cycles, saturated at 4095, and the filter applies it with the step.

The products G N_cal^2 and N^2 and the calibration's preset and band step change only at a calibration, a rebase or a word step, and they share one shift-add unit (product). It multiplies a signed 25-bit multiplicand by an unsigned 12-bit multiplier, 4 bits of the multiplier a cycle from the least significant, and takes the first 4 bits on its start cycle, so a product is ready 3 cycles after the start. Its jobs are listed below.

| Product | Operands | Cycles | Started by | Waiting on it |
|---|---|---|---|---|
| N^2 | N by N | 3 | the cycle a word step is launched | the division, 3 quotient bits a cycle in the other 4 cycles of the scaling |
| G N_cal^2 | N_cal by G, then that by N_cal | 6 | a change of G or N_cal | the next word launch |
| preset | (C32 - 8192 N) by G | 3 | the cycle G arrives | the end of calibration |
| band step | (count above - count below) by G | 3 | the preset's done cycle | the end of calibration |

N^2 starts on the cycle it is asked for and displaces a calibration job, which then runs again, so the scaling latency never moves. No calibration job starts in the four cycles of the division either, because the division reads the square from the unit's result. The numerator G N_cal^2 is taken again whenever G or N_cal differs from the pair it was made from. This also catches a calibration result, which loads G on the cycle its rebase ends. Each of its two passes waits for a free unit and gives way to a calibration job. A launch waits while the numerator is renewed, up to 8 cycles after such a change, except during a rebase, which launches no step, and word_pending shows the wait. The quotient needs 12 bits only, because a quotient of 4096 or more saturates. The division takes the top 24 bits of G N_cal^2 and the top 12 bits of N^2, the numerator loaded with the launch, and runs 3 restoring steps a cycle from registers alone. A full 24-bit divisor could not fit in the reference cycle at the slow corner, and 4 steps a cycle missed setup there in routed runs once the logic grew (note "Four division steps a cycle miss setup again"). N^2 is at least 81 in 8.16 fixed point, so the cut divisor keeps 10.3 significant bits and the scaled gain lies within 0.08% of the exact quotient, far inside the G tolerance.

A word step launches a feed-forward only while the loop runs (FLUSH to HOLD). It is taken from the word that the codes were last set for. A preset or a calibration launches none for the word it was made for. It is added to the integrator whenever it falls due, in every state from FLUSH to HOLD, with the integrator's clamp. A rebase (a preset, calibration or the loop's release) clears the steps still in the delay line, and a step that falls due on that edge is still applied.

With feed-forward off (control bit 8) a word step still changes the ratio and still scales G, but the step that reaches the filter is zero. The integrator is left alone and the loop corrects the step through its PI terms. The bit is read when the scaled step leaves gain_scale, 7 cycles after the launch.

## 5. Lock detection and self-test

The lock detector runs in TRACK. It sums e over windows of 32 cycles. A window is good when every sample lies within one period (8 eighths) and the magnitude of the sum is at most 16.375 N sixteenths of an eighth. That bound is 10 ps of mean error, because 10 ps is 8 N f_ref 10 ps = 0.032 N eighths at the current period, and 32 samples in sixteenths give 16.384 N. It is computed as (N in 2^-12 times 131) >> 15. Locked is set after 4 good windows in a row and is kept through later bad windows. Lost lock is set, and locked cleared, when one sample of e passes two periods or when the fine code sits at 0 or 128 for a whole window. Lost lock is sticky and is cleared by a start from IDLE or FAILED or by writing 1 to status bit 1. The detector registers e and its active flag before the window arithmetic, so every decision comes one reference cycle after the sample it ends on.

The self-test counts DCO periods from the reference-edge position of the decode alone (Gray count and fine phase, modulo 64 eighths, less the dither delay of d/8 of a code), never from the divider ratios. Each cycle's advance is unwrapped around 8N eighths to within 32 eighths, and the sum of the advances less 8N over the window is the frequency error in eighths. The window is 32 or 256 cycles (control bit 5) and holds the edges from the one after a write of control bit 4. The reference edge and the start are registered first, so busy rises and the result arrives one cycle later. The result reads in register 7, signed, in sixteenths of an eighth (Q11.4 eighths). It is rounded only once, to a sixteenth. Its error is that of the phase read at the two ends of the window, below one eighth, plus at most a thirty-second of an eighth. A result rounded to whole eighths could be 1.5 eighths wrong, because that rounding adds to the end quantisations. The register holds -2048 to +2047.94 eighths and saturates outside, which a 256-cycle window reaches at one period a cycle.

## 6. Reference dither

The reference edge passes through the dither delay (dither_delay) before the reference buffer. Every edge of ref_clk, and with it every TDC sample, is delayed by d steps of the delay. With dither enable (control bit 6) set, d is a new 3-bit code every reference cycle, taken as three fresh bits of the LFSR x^17 + x^14 + 1, which starts from the fixed seed 0x1ACE1 at reset and advances three steps a cycle while the dither is enabled. Its period is 131071 cycles. With dither enable clear, d is 0. The specification's spur row holds only with dither enable set (wilfrac-adpll datasheet, section 5). The code is driven on dither[2:0] from the rising edge of ref_clk. The code set at edge k - 1 delays edge k.

One step is meant to be an eighth of a TDC code (1/64 of a DCO period) so that the eight codes spread the edge over one code and make the TDC quantisation white. The word D of a delayed edge reads d/8 of a code low, and the logic adds d/8 back, aligned to that word. The sum is exact in the filter's units (two sixteenths of an eighth a step). Therefore e, the lock detector and the self-test see no dither when the step is right. Calibration takes the same amount off each counted position, after the choice between the two divider counts, because that choice depends on where the delayed edge fell.

The span of the delay is set by the trim code t on dither_trim[3:0]. The delay step must grow with t so that t = 0 gives the shortest step and t = 15 the longest, and the reset value t = 8 is meant to give an eighth of a code at the middle of the process. The logic learns t by sign-sign correlation in TRACK with the codes not held. Each sample adds sign(e) sign(d - 3.5) to a correlation sum, where an e of exactly 0 counts 0. A step shorter than an eighth of a code leaves d (1/8 - step) codes in e after the correction. Therefore e correlates positively with d - 3.5. A positive sum at the end of a window therefore raises t by one, and a negative sum lowers it, within 0 to 15. The sign product of each sample is registered first, and the correlation runs one cycle behind. A write of the gain register presets t from its bits 15:12 and starts a new window, and a read returns the current t.

The correlation is unbiased only when the reference edge sweeps evenly across the TDC codes. In lock the edge moves 8 |N - N8| codes a cycle, where N8 is the eighth nearest the word N. A window therefore closes after at least 1024 samples and at least 8 codes of sweep. A word within 2^-10 of an eighth takes more than 1024 samples a window (4096 at 2^-12), and a word within 2^-20 of an eighth never closes a window within the limit of 2^20 samples. It keeps its trim. On a word exactly on an eighth the edge stays within one code, e follows d/8 between the code's ends, and an open window would always show short steps, which is why such a word learns nothing. The trim learnt at a nearby word can be kept or preset there, and its step error is then the ratio of the two DCO frequencies less one.

A window of 1024 samples cannot resolve one trim code. The mean correlation is about 4 s W, where s is the step error in codes, against a spread of the square root of W. Near the best code the trim keeps moving by a code or two. In the logic bench (`signoff sim signoff/adpll.toml logic --corner tt`, RTL around the model plant), with the step 20% off at t = 8 and 5% of step a trim code, the trim moved one code a window from either end of its range to the best code and then stayed within 2 codes of it, with a step error of 4% at most at the last read.

## 7. Parameters and latencies

The fixed skews and latencies are parameters of adpll_logic. Their values are listed below.

| Parameter | Value | Meaning |
|---|---|---|
| COUNT_DELAY | 1 | eighths from a ph0 rise to the change of the counter as sampled, from the TDC bench |
| DIVIDER_SKEW | 0 | sixteenths of an eighth added to the divider edge before the wrap |
| DIVIDER_LATENCY | 1 | divider edges from a presented modulus to the interval it sets (L), from the divider bench |
| RESTART_LEAD | 1 | DCO periods from restart release to the first divider edge (P), from the divider bench |

The TDC bench shows the counter changing 0.97 to 2.11 eighths after ph0 and the copy 0.81 to 1.76 eighths after ph4 over the corners. COUNT_DELAY = 1 therefore keeps at least 0.89 eighth of margin. DIVIDER_LATENCY and RESTART_LEAD are the divider bench's L and P at every corner. The value of RESTART_LEAD must not exceed the integer word less 4, because the shortened ratio drops y to stay within the divider range.

The latencies of the logic are listed below, counted in reference cycles from the rising edge that takes the event.

| Path | Latency |
|---|---|
| reference edge sampled to new fine code | 3.5 cycles |
| start written to restart release, manual start | 1 cycle |
| start written to tracking, manual start | 11 cycles |
| word_high written to word launch | 1 cycle |
| word launch to the divider taking the word | 3 divider edges after the launching falling edge |
| word in the divider to x_applied and integer word applied | 7 divider edges |
| word launch to scaled gain | 7 cycles |
| change of G or N_cal to the next launch allowed | 8 cycles at most |
| word_high written to feed-forward on the fine code | 11 + L cycles |
| dither code driven to the reference edge it delays | 1 cycle |

The word is launched by a toggle on the falling edge of ref_clk. While the loop tracks, every divider edge lies within 3 periods of a reference edge (ncmash's phase error stays within 2 and a good window within 1 more), well clear of that falling edge. The reads of q and cd on the falling edge rely on the same margin. With a larger phase error, as during acquisition, the toggle can be taken one divider edge later, so that its feed-forward lands a cycle early, and at the slow corner a read of q or cd can be late for one sample. The transfer takes a fixed number of edges and the feed-forward lands in the reference cycle that first sees the new ratio. word_pending stays set from a launch until the divider domain acknowledges it and the gain scaling is done, and a word_high write in that time is queued and launched afterwards. While restart is high no divider edge runs. The first edge after a release takes the held word directly.

## 8. Registers

The registers are written on the rising edge of ref_clk. The port must change on the falling edge. Reads are combinational from reg_address. The map is as follows.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | control | [0] enable, [1] start, [2] hold codes, [3] automatic relock, [4] self-test start, [5] self-test window (0 is 32, 1 is 256), [6] dither enable, [7] manual, [8] feed-forward off | 0 |
| 1 | word_low | [15:0] fractional bits 15:0 | 0 |
| 2 | word_high | [7:0] fractional bits 23:16, [11:8] integer bits 3:0 (the write applies the whole word) | 0x0A00 |
| 3 | status | [0] locked, [1] lost lock (sticky, write 1 to clear), [2] calibration failed, [3] word_pending, [7:4] sequencer state, [8] self-test busy, [9] a code missed in the last learning window, read only except bit 1 | 0 |
| 4 | band | [4:0] band code, written for a manual start and read after search, [12:8] fastest band that search may visit | 0x001F |
| 5 | fine | [7:0] fine code 0 to 128 (a larger value is taken as 128), [15:8] integrator fraction in 1/256 code. The write loads the integrator and the read returns the current code | 64 |
| 6 | gain | [11:0] G in Q9.3, fine codes per DCO period per reference cycle, 50 to 511, read after normalisation, [15:12] dither trim t, preset by the write and read back as learnt | 0x8320 (t = 8, G = 100) |
| 7 | selftest | [15:0] signed frequency error over the window in eighths of a period with 4 fractional bits (Q11.4), read only | 0 |
| 8 | learn | [0] code-width learning enable, [1] clear the corrections and the missed bit (write only, reads the missed bit), [2] bank chosen in the last learning window (read only) | 1 |
| 9 | correct01 | [7:0] correction of code 0, [15:8] of code 1, signed sixteenths of an eighth, read only | 0 |
| 10 | correct23 | codes 2 and 3 as above | 0 |
| 11 | correct45 | codes 4 and 5 as above | 0 |
| 12 | correct67 | codes 6 and 7 as above | 0 |

Start, self-test start and the learn clear are pulses. The learn enable sits in a register of its own, so that writes of control leave it on. Addresses 8 to 15 are read through a second bank of eight, which adds one select level to the read path and no address decode. Start and self-test start read 0. A band, fine or gain write sets the codes for the current word. It cancels a feed-forward still on its way. A gain write always presets the dither trim. A host that sets G alone must write 8 (or the trim it wants to keep) in bits 15:12. The search limit must be written before a cold start with the highest band at which the divider is shown to work at that corner, because its reset value of 0 allows every band.

## 9. Co-simulation

The library build/logic/adpll_cosim.so is built by `make logic` (mk/logic.mk), which runs `ngspice -- vlnggen` in build/logic with adpll_cosim_bytes as the top. The shim that vlnggen compiles drives and reads each port bit with a 32-bit integer shift. A port wider than 32 bits does not build or loses its upper bits. The top therefore has byte-wide ports with ascending ranges, and all of them share one storage width, because Verilator groups ports by width and keeps the declared order only within a group. The smoke deck benches/cosim_smoke.sp, run by tests/test_cosim_smoke.py, shows that d_cosim input k is din[k] and output k is dout[k].

The shim is a patched copy of ngspice's own Verilator shim. Within one model call d_cosim evaluates the model once for each input time, and when a later evaluation also changes an output, the changes made by the earlier one never reach their nets. Two clock edges a few picoseconds apart lost a modulus change in this way, and the loop slipped by one period. `make logic` therefore copies the shim source from the ngspice installation into build/logic/shim, applies cosim/shim/verilator_shim.patch and puts that folder first in the sourcepath of vlnggen. Whenever an evaluation changes an output, the patched shim reports every bit it reported in the last 100 ps again with the other drive strength, and d_cosim posts them at once. The test tests/test_cosim_lost_change.py requires every rise of two 400 MHz clocks, swept from 15 ps apart in one order to 15 ps in the other, to toggle its flop, and ngspice's own shim fails it.

The vector map is as follows. Bit 7 of the fine code and then the dither outputs close the output vector. Every other bit keeps the place it had with a 7-bit code.

| Bits of din | Signal | Bits of dout | Signal |
|---|---|---|---|
| 0 | ref_clk | 127:0 | fine[127:0] |
| 1 | div_clk | 132:128 | band[4:0] |
| 9:2 | s[7:0] | 138:133 | modulus[5:0] |
| 12:10 | cr[2:0] | 139 | restart |
| 15:13 | ch[2:0] | 155:140 | e_dbg, e in eighths with 4 fractional bits, signed |
| 18:16 | cd[2:0] | 162:156 | fine_code[6:0] |
| 19 | rst_n | 163 | tracking |
| 20 | reg_write | 179:164 | reg_rdata[15:0] |
| 24:21 | reg_address[3:0] | 180 | fine_code[7] |
| 40:25 | reg_wdata[15:0] | 183:181 | dither[2:0] |
| | | 187:184 | dither_trim[3:0] |

## 10. Verification

The tests run Icarus from pytest, with the RTL closed around the behavioural DCO, divider and TDC of tests/cases/loop_tb.sv. Its fine units add delay. The fine step grows as the square of the frequency, and a banded mode places band b at a ratio of 8.5 times 1.041^(31 - b) with 0.121 ps a fine unit. Their results, from `python3 -m pytest -q` on the files named, are listed below.

| Test | Checks | Result |
|---|---|---|
| tests/test_tdc_decode.py | known words in both directions, wrap, bubbles, garbled samples, an unknown input failing the testbench, Python model against RTL, the table decode equal to the earlier serial decode (tests/cases/tdc_decode_serial.sv) in d, valid and the reference edge on all 131,072 inputs at two settings of COUNT_DELAY and DIVIDER_SKEW | pass |
| tests/test_logic_cancellation.py | e constant while D moves at N = 10.375, one ratio lengthened by one moves D by 8 eighths and leaves e unchanged | pass |
| tests/test_logic_loop.py | acquisition sign, word step feed-forward, back-to-back writes, restart 1 to 5 cycles after 10.875 to 11.0, a step due during a restart, a step written in hold, a large start word with no feed-forward, feed-forward off (largest code change in a cycle within 20 cycles of the write 1 against 20 with it on, G still scaled) | pass |
| tests/test_logic_calibration.py | cold start at 9.375, 10.375 and 12.0 picks the nearest band and its preset at the start of tracking, G within 10%, lock in 4 to 10 windows, search limit never crossed, failure above the limit and below every band, band step in tracking | pass |
| tests/test_logic_arith.py | gain scaling and calibration on the shared unit against the parallel products of the previous logic (tests/cases/parallel_arith.sv), seed 7: 3000 scaled steps with random G, N_cal, N, rebases and drops compared every cycle, and 60 calibrations on random banded DCOs compared in band, preset, fraction, G and band step, with 0 mismatches | pass |
| tests/test_logic_fastest_band.py | cold start at 12.0 on the plant with the ss tuning of bands 0 to 2, where band 0 at fine 64 is slower than the target, locks in band 0 with G within 10% | pass |
| tests/test_logic_selftest.py | open-loop counts of 0.05, -0.03 and 1.03 periods a cycle over 32 and 256 cycles within one eighth, a locked loop near zero, at 10.490625 and 0.005 periods a cycle fast within one eighth for 7 window starts where whole eighths read 1.28 wrong | pass |
| tests/test_logic_dither.py | dither codes even over 0 to 7 and uncorrelated from cycle to cycle, 0 when disabled, locked error spread unchanged by the dither, self-test within one eighth with the dither on for 20 window starts, trim rising for a step 20% short and falling for 20% long, held on 10.375, windows of 4096 at 10.375 + 2^-12, trim preset read back | pass |
| tests/test_logic_registers.py | reset values, read-back of every field, fine code 128 turning on all 128 units, G of 511 | pass |
| tests/test_logic_filter_model.py | loop_filter RTL against model/loop_filter.py over 3 seeds of 400 cycles of random e, q, dither codes, steps, loads and shifts with 0 mismatches, a changed model caught, known answers | pass |
| tests/test_logic_learning.py | the two half windows found in a record and a short or missing half refused, the choice and corrections that the bench takes from the spur model on 200 random bank pairs, signed register reads, the learning cases on the RTL with bank 1 chosen at 9.5, and the cases failing on RTL that writes no correction (tests/cases/logic_learning_dead.patch), subtracts it (tests/cases/logic_learning_sign.patch) or always keeps bank 0 (tests/cases/logic_learning_choice.patch) | pass |
| tests/test_logic_reset.py | no unknown output bit in reset with and without clocks, after release, after reset asserted again without a clock and after a release 1 ps after a div_clk edge and 1 ps before a ref_clk edge, each domain released on the second edge of its clock and a held write taken on the third, reset values, the reset bench's count on known and garbled vectors, a missing simulator failing | pass |

The cold starts of tests/test_logic_calibration.py reached tracking 1356 cycles after the start write, 821 of them in the learning window, and lock 225 to 289 cycles later. Lock took the same number of cycles with the corrections held at zero, so the change from the 161 to 225 cycles of the single window of 512 comes from the DCO phase at the release. These figures come from the RTL around the behavioural testbench, not from the model or the transistors. The logic bench (benches/logic.py) also prints logic.unknown_outputs, the unknown output bits summed over the five reset states, and `signoff sim` of it gave 0 bits.
