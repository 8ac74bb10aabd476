# Phase-domain model

## 1. Design

The model stands for the loop wherever a transistor run would be too long: cold start, relock,
bandwidth, peaking, jitter and fractional spurs. It has four parts, all in Python under model/. The plant
(model/plant.py) gives the loop logic, in time, exactly the signals that the DCO, TDC and divider
give it. The linear loop (model/loop.py) gives the transfers in z at the reference rate. The noise
model (model/noise.py) turns the simulated impulse sensitivity and device noise into phase noise
and jitter. The spur model (model/spur.py) runs the bit-true loop filter against a TDC whose
thresholds carry the mismatch of simulated seeds. Every parameter is measured by the model bench (benches/model.py) at the same corner,
through the corner header and netlist that signoff prepares. Jitter and phase noise are estimates
from simulated sensitivities and device noise, because ngspice devices are silent in transient.

## 2. Plant

The DCO phase is kept in periods, with ph0 rising at every integer and ph(k) at k/8 past it. Its
period is linear in the fine code between band b at fine 0 and at fine 128 (all units on),
because every unit adds the same capacitance. The fine step in hertz grows as f^2:

    T(b, c, v) = [T0(b) + c (T128(b) - T0(b)) / 128] / [1 + k_v (v - v_nom)]

The TDC outputs follow the transistor TDC. Sampler k gives 1 while the phase lies between its
rising threshold k/8 + (e_k + o_k) f and its falling threshold (k+4)/8 + (e_(k+4) - o_k) f, where
e_k is the spacing error of node k and o_k the sampler's offset as a time. The samplers decide an
aperture after the reference edge. cr is the Gray count of ph0 rises, which changes a counter
delay after each rise, and ch is its copy registered on ph4. A divider edge comes a retime delay
after a ph4 rise, the modulus of periods after the previous one, with a latency of one edge, and
captures the count as cd. After a restart the first edge comes one period after the clk4 edge
that samples the release. The counter starts from a state drawn from the seed, and a sample
within 0.05 ps of its threshold resolves at random from the seed. The decode of these outputs by
model/tdc_decode.py is tested against the true phase to within half an eighth over ±3.9 periods
at every corner.

The reference dither delays the reference edge ahead of the reference buffer. The cocotb
harness moves the samplers' decision and the logic's code launch alike by the delay of the code
that the logic held before the edge. The true phase error stays at the undelayed edge. The
agreement run of the loop bench (model/agreement.py) sets the release delay so that the model
starts from the transistor leg's first tracked error.

The calls of the plant are listed below. Times are in seconds, and calls must come in time order.

| Call | Returns | Use |
|---|---|---|
| Plant(params, start_phase, seed, band, fine, vdd) | | DCO phase at time 0 in periods, seed for the counter state and metastable samples |
| set_codes(time, band, fine) | | codes from time on, fine 0 to 128 (the caller adds params.code_delay_s) |
| set_vdd(time, vdd) | | DCO supply from time on |
| reference_sample(time) | (s, cr, ch) | TDC outputs at a rising edge of ref_clk, s with bit k for ph(k) |
| restart(time) | | release of restart, which drops a pending edge |
| next_divider_edge(modulus) | (time, cd) | next div_clk edge for the ratio presented after the latest edge (modulus) |
| pending_divider_edge() | (time, cd) | that edge again, moved by any change of codes or supply since |
| phase(time), frequency(time) | | DCO phase in periods and frequency |

The parameters are a frozen dataclass, Parameters, with a default per corner and a refit to
measured points (Parameters.with_points). Their sources are listed below.

| Parameter | Default source | Refit by the model bench |
|---|---|---|
| band table at fine 0 and 128 | DCO datasheet, section 6 (fine 128 extrapolated in period) | fine 0, 64 and 127 of the bands around 3.6, 4.15625 and 4.8 GHz and their neighbours, with the other bands scaled |
| supply sensitivity k_v | 9.6, 8.8 and 6.1 MHz/mV at tt, ss and ff from the DCO runs, as a share of the frequency | |
| aperture, counter and copy delays | TDC datasheet, section 4, mean of 3.6 and 4.8 GHz | |
| clk4 and retime delays | 9 ps and 22 ps at tt, 15 ps retime at ff, with the rest scaled by the copy delay | |
| spacing and sampler offsets | zero | |
| divider latency, restart lead | 1 edge, 1 period (divider datasheet, section 3) | |
| release delay, from the edge that releases restart | zero | |
| reference dither step | 1/64 of the DCO period at trim 8, growing by 5% of it a trim code | |

## 3. Linear loop

The TDC word is the reference phase less the DCO phase, in periods. The PI filter gives a fine
code of G (Kp e + Ki Σe), the sum including the present sample, and G codes move the DCO by one
period over a reference cycle. The error is registered on the rising edge after its sample, the
products with G on the next, and the code on the third, where it is held for a cycle. That gives
the latency of 3.5 reference cycles. The open-loop gain L and the closed-loop response H are
therefore

    L(z) = g (Kp + Ki / (1 - z^-1)) z^-3 · z^-1 / (1 - z^-1),    H = L / (1 + L)

with g the logic's G over the true one. Kp = 78643 / 2^20 (0.075) and Ki = 870 / 2^20 (0.00083)
are read from the bit-true filter model (model/loop_filter.py), and a test holds them equal to the
RTL's. The step response of L agrees with the bit-true filter closed around an ideal DCO within
0.14% rms of the step, because the filter feeds each code's rounding residue into the next. The gains are those of the earlier latency of 1.5 cycles (0.09 and 0.001)
times 0.833 and 0.829, chosen so that the low and high gains of the slow corner lie equally far
inside the bandwidth window. The following table gives the model's figures over the gain.

| g | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 |
|---|---|---|---|---|---|
| Bandwidth (MHz) | 5.86 | 6.77 | 7.76 | 8.86 | 10.06 |
| Peaking (dB) | 1.14 | 1.05 | 0.97 | 0.91 | 0.86 |

The bench judges two gains. Calibration leaves G within 10% either way, clipped to the register's
50 to 511, and the logic's (N_cal/N)^2 scaling leaves the departure of the band from the f^2 law,
taken as the ratio of the fine steps of the band's two halves. The low gain is 0.9 over the
largest such ratio of the three target bands, and the high gain 1.1 times it. The bandwidth
printed is whichever of the two lies farther from 8 MHz as a ratio, and the peaking the larger.

## 4. Noise model

Spectra are one-sided phase PSDs S(f) in rad^2/Hz of the DCO output, and L(f) = S(f) / 2. The
sources are listed below with their transfers to the output.

| Source | Spectrum at its input | Transfer |
|---|---|---|
| TDC quantisation, made white by the dither | (2π)^2 (1/8)^2 / 12 · 2 / f_ref | abs(H)^2 |
| DCO device noise | 8 [mean(Γ^2 S_w) + mean(Γ sqrt(S_fl(f)))^2] / (2πf)^2 | abs(1 - H)^2 |
| TDC thresholds (spacing and sampler offsets) | (2π)^2 t_rms^2 · 2 / f_ref | abs(H)^2 |
| Dither steps against the 64ths subtracted | (2π)^2 r_rms^2 · 2 / f_ref | abs(H)^2 |
| Fine-code quantisation | (2π)^2 (1/G)^2 / 12 · 2 / f_ref, as phase a cycle | z^-1 · (1 - H), the residue fed back |

Γ(x) is the impulse sensitivity of ph0 over the cycle, kept as Γ / q_max in rad per coulomb, which
is what a kick of known charge measures. S_w(x) is the current noise of the four devices that
drive ph0 (ring and latch inverters) at the bias of cycle position x, taken at 10 GHz, and
S_fl(x, f) its excess below. White noise reaches the phase through the rms of Γ S_w^(1/2) and slow
noise through the mean, and the eight nodes add. Jitter is the root of the integral of S(f) from
10 kHz to 100 MHz over 2π f_DCO.

t_rms is the rms of the code thresholds against k/8, in periods, over the eight codes of the ten
mismatch seeds (section 5). r_rms is the rms, in periods, of the dither delay of each code less
the d/64 of a period that the loop filter subtracts for code d, at the trim that the logic
learns. The dither and the fractional word spread the reference edge over the period. Both
are taken as white. The quantisation source keeps its step of an eighth, because a subtractive
dither of eight steps leaves the rms of the error at a step over √12.

## 5. Fractional spur

The divider moves its edge by whole periods. Only the dither delay spreads the reference edge
within an eighth. Any error of the TDC thresholds then repeats with the fractional word and
shows as a spur. The spur model (model/spur.py) runs the loop at the reference rate, in DCO
periods of phase.

- The TDC has eight thresholds a period. Code c begins where sampler c turns to 1, at
  c/8 + (e_c + o_c) f, with e_c the spacing error of ph(c) and o_c the offset of sampler c as a
  time. The bubble-corrected decode moves from code c - 1 to c at that instant whichever of
  samplers c and c - 4 switches first. The falling thresholds play no part.
- The reference edge n comes late by the delay of dither code d_n, and the loop filter adds
  2 d_n sixteenths of an eighth to the word, which stands for d_n/64 of a period. The codes are
  the logic's own (rtl/reference_dither.sv): an LFSR of x^17 + x^14 + 1 stepped three times a
  cycle, whose code is bits 2 to 0 of the stepped state, from 17'h1ACE1 at reset. The code
  sequence repeats after 131071 cycles. The state at lock is arbitrary, so a run starts from
  a given number of cycles after reset (its dither offset). A test runs the module in Icarus
  and compares 300 codes and states. The delays are those of the trim whose least-squares slope
  over the codes lies nearest a 64th of the period at the word, which is where the logic's
  correlation settles.
- The divider edges and q come from the MASH model (model/mash.py), and e = D - 8q
  therefore holds the TDC's own error alone.
- The bit-true loop filter (model/loop_filter.py) sets the fine code at each edge, held until
  the next. The DCO moves by one true fine step a code, slower as the code rises, with the lock
  point a given fraction of a code above fine 64. The step at each word follows the bench's
  fine steps at 3.6, 4.15625 and 4.8 GHz, as f^2 times a share interpolated linearly in
  frequency. The gain register holds the exact G times a gain error, because calibration leaves
  G within 10% either way, held at the register's ends of 50 and 511.

Each run settles for 1024 reference cycles and records 8192. The DCO phase less the ideal is
taken four times a reference period (1.6 GHz), windowed by a 4-term Blackman-Harris window and
transformed. A spur is the power in the main lobe of its peak bin, four bins either side of it,
and a tone of peak phase deviation β gives (β/2)^2 in each sideband. The bin is 48.8 kHz, the
five bins nearest DC are left out, and the floor, the median power of a bin, is printed beside
the spur. A word 2^-9 from an integer sweeps the thresholds at 781 kHz, well inside the loop
bandwidth, and sets the worst spur.

The words are every integer and every eighth from N = 9 to 12, each 2^-9 to both sides where
the word lies inside the range, which gives 48 words (9 - 2^-9 and 12 + 2^-9 are left out). The
figure is the worst spur of a staged search over the words, the ten mismatch seeds, the dither
offset, the lock point and the gain error. The search is as follows.

| Stage | Seeds and words | Dither offset (cycles after reset) | Lock point | Gain error | Runs |
|---|---|---|---|---|---|
| 1 | all 480 pairs | 0 | 0.1 | 0.9 | 480 |
| 1 | all 480 pairs | 32767 | 0.4 | 1.0 | 480 |
| 1 | all 480 pairs | 65535 | 0.7 | 1.1 | 480 |
| 1 | all 480 pairs | 98303 | 0.95 | 1.0 | 480 |
| 2 | the 6 pairs whose worst stage-1 figure is highest | 16 offsets, k 131071 / 16 for k = 0 to 15 | 0.05, 0.4, 0.75 | 0.9, 1.0, 1.1 | 6 times 144, less those already run |

That is 2,778 runs for each of spur_dbc and spur_unlearnt_dbc, which search alike and apart. The
dither offset moves one run's figure most, by up to 3 dB either way at a fixed seed and word
(5 ps of error on half the codes gives -27.5 to -29.7 dBc over eight offsets), against about
0.5 dB for the lock point and the gain. A worst case that lies at a seed and word whose four
stage-1 runs all read low is not found, and a test of the search keeps that as a listed miss.

The dither offset moves the figure because the phase carries noise near the spur, about -40 dBc
in a main lobe below 1 MHz with a record of 8192 cycles, which adds to the tone or takes from
it. A one-cycle change of offset moved the worst tt case by 0.7 dB. The worst of many offsets
is therefore the tone with the noise in phase. The worst case's seed, word, lock point and gain
error are run again from 32 offsets spread over the period with a record of 2^17 cycles
(bin 3 kHz), which narrows the lobe and shows the tone nearer its own level. The worst and the
mean of those runs are printed as spur_long_dbc and spur_long_mean_dbc. The row is judged on
spur_dbc.

The logic learns the code widths of the TDC and takes them out of the word. They cannot be
learnt from the code density of the locked loop, because the loop follows the threshold error at
a near-integer word and the decoded codes come out evenly. The widths are therefore learnt with
the loop open in the cold start, after the gain normalisation, in two halves with the reference
dither held at code 0. In half 0 the fine code is held 16 codes below the normalised code and
W = 384 samples are counted into bank 0. Half 1 holds it 24 codes below and counts 384 samples
into bank 1. Each half starts after 4 settle cycles, and the phase runs on through them. The
spread of a bank is the largest of |n_c - 48| over its counts, and the bank with the smaller
spread is used, bank 0 on a tie. n_c, the hits of fine code c in the chosen bank, give the
correction in sixteenths added to D for code c from then on:

    A_c    = 8 (2 cum_c + n_c) - sum over k of n_k (15 - 2k),   cum_c = n_0 + ... + n_(c-1)
    corr_c = 16 c - 56 - floor(floor((A_c + 24) / 16) / 3)

This equals -floor(s_c - m + 1/2), with s_c = (2 cum_c + n_c) 64 / W - 16 c - 8, the middle of
code c less c + 1/2 in sixteenths, and m the mean of the eight. A code never hit in the chosen
bank leaves every correction at zero and sets a status bit. model/spur.py gives the logic's
arithmetic as code_corrections, the spread and the choice as code_spread and chosen_bank, all
three together as learnt_corrections (two banks in, the chosen bank, eight corrections and the
missed flag out), and the banks of a threshold set as learning_counts. The logic bench calls
learnt_corrections to check the logic bit for bit. In the model the halves run just before
tracking starts. spur_dbc is the worst spur with this learning, as the logic ships with learning
enabled after reset, and spur_unlearnt_dbc with its case fields is the plain loop without it.
The reasons for two halves and the figures of the single windows that were tried before are in
the notes "Code-width learning window" and "Code-width learning in two halves".

The following table gives the model's figure for simple threshold patterns at N = 9 + 2^-9,
3.6 GHz and G = 174, the worst over eight dither offsets, with the lock point 0.3 and G exact.

| Thresholds | Dither steps | Widths learnt | Worst spur (dBc) |
|---|---|---|---|
| ideal | zero delay | no | -23.7 |
| ideal | 64ths of a period | no | -39.0 |
| phases 4 to 7 5 ps late | 64ths of a period | no | -27.2 |
| phases 4 to 7 5 ps late | 64ths of a period | yes | -35.9 |

## 6. Bench

benches/model.py measures the blocks at its corner and then runs the model. Its steps are:

1. The DCO deck of the DCO bench (measure/dco.py) measures the two ends of the range, and the
   line in period through them plans every other point. Fine 64 of the bands either side of the
   guess for each of 3.6, 4.15625 and 4.8 GHz runs in one deck, and the search moves on for all
   three targets together until the band whose fine-mid frequency lies nearest each target has
   both neighbours measured. One more deck measures fine 0 and 127 of those bands and their
   neighbours, whose fine-64 points the search already gave. The points refit the plant, whose
   parameters are written to plant_parameters.json.
2. The gain register must hold G at every word of the spur sweep and at every target. If it
   cannot, calibration fails. The bench then prints gain_outside = 1, leaves out steps 3 to 7 with
   the spur and jitter figures, and goes on to step 8.
3. At tt only, one transient of the DCO at 4.15625 GHz, with its bench loads, gives 20 charge
   kicks of 10 fC into ph0 (triangles of 4 ps, one every 5 periods) at 60 steps a period. The
   line through the three ph0 edges before a kick predicts the edges after it, two edges are
   left out, and the mean shift of the next three gives Γ / q_max. A Fourier fit of four
   harmonics gives Γ over the cycle. The same run gives the nominal spacing of the eight nodes
   and the node voltages at 16 points of the last period before the kicks.
4. At every corner, each mismatch seed 1 to 10 draws one netlist with a threshold offset of
   15 mV sigma on every DCO and TDC transistor (measure/mismatch.py), and two runs of it go side
   by side, each in its own folder. The DCO alone, with its bench loads at the 3.6 GHz codes of
   step 1, runs for 0.5 ns and three periods at 60 steps a period, and gives the spacing error
   of each node against k/8 of the period, the period, and the slope of ph0 less ph4 at its
   crossings. The seed's eight phase samplers, clocked at 2.5 GHz through the nominal reference
   buffer, see one input ph(k) less ph(k+4) stepped between decisions from -80 to +80 mV in
   20 mV steps and back. Each decision is read 50 ps before the next clock rise, because one near
   threshold can regenerate past the clock's fall. The two levels at which a sampler flips
   bracket its threshold in each direction. A second run of the same samplers steps each
   bracket in 2 mV steps, approached from the same side as in the first run, after a decision
   at the far end of the ramp that sets the latch. Each pair of samplers k and k + 4 has its own
   input there, which rises through one bracket of each and then falls through the other two.
   The middle of the two fine levels at which a sampler flips is its threshold, within 1 mV,
   and the mean of the two thresholds is its offset, which the slope turns into a time. A
   threshold whose fine decisions do not flip exactly once keeps its coarse value and is counted
   in sampler_offset_misses. The code thresholds of section 5, as shares of the run's
   own period, feed the spur sweep at every word and the threshold source of the jitter at tt.
5. The dither delay with the reference buffer and the TDC's sampler load (measure/dither.py)
   gives the delay of codes 0 and 7 at trims 0 and 15 in one run. The mean step at each end sets
   the trim law, whose inverse step is a straight line in the trim, and the step is kept even
   across the codes, as the dither bench finds it.
6. The staged spur search of section 5 runs with and without learnt code widths. The worst case
   with learning then runs again with one error source at a time, each run learning from its
   own thresholds (section 7).
7. At tt only, at each of the 16 bias points of step 3, a .noise run (`.option sparse`) of the
   four devices that drive ph0, taken from the corner's netlist and biased at the node voltages,
   gives their current noise from 1 kHz to 10 GHz through a 0 V sense source.
8. The logic's own RTL, in cocotb on Icarus around the plant with this corner's parameters
   (cosim.runner.lock_times), runs 16 cold starts at N = 10.0 and 12.0 with eight start phases
   across the reference period, and relocks after the largest in-band step with codes held at
   N = 9.0, 10.390625 and 12.0, with a lock point 13 codes from an end.

A DCO point starts counting a guessed 1.5 periods after its preset, while the ring still
settles, so its figure depends on its plan. Every point therefore keeps the plan that the line
through the two ends gives it, and a fine-64 point of band search serves the band table
unchanged. The seeds' runs are the cheapest transistor runs that give their thresholds. A run
of the DCO alone costs about 4.5 CPU-seconds at tt, against about 30 s for the spacing bench's
run of the DCO with the TDC and the reference buffer, and 60 steps a period move the spacing by
under 0.02 ps from 120. The coarse sampler run needs 18 decisions and the fine one 38, with each
threshold known within 1 mV (about 0.03 ps). One deck for all ten seeds cost the same as ten
decks. The sampler deck
has no breakpoint sources, and most of its time points lie at the 4.8 ps maximum step. The
spacing is measured at 3.6 GHz only and kept as a share of the period at every word, because
the stage delays and their mismatch scale together with the band. The spur sweep runs the loop
filter's tracking path (LoopFilter.track), which gives the same codes as its full clock, and
it computes the modulator once for each word. Section 7 gives the CPU of each step.

The bench prints the figures below, and writes targets.json, isf.txt, phase_noise.txt,
thresholds.txt (every seed's spacing and offsets), spurs.txt (every run of the spur search),
spur_sources.txt (the worst case by source), dither_steps.txt (the dither step at each trim) and
lock_times.txt in its folder.

| Figure | Meaning |
|---|---|
| bandwidth_mhz, peaking_db | closed loop at the low and high gains of section 3 |
| gain_low, gain_high | those gains |
| fine_step_3p60_mhz and the like, gain_g_3p60 and the like | fine step and exact G at each target code |
| coldstart_us, relock_us | worst time to a 32-cycle mean true phase error within 10 ps, left out when a run never locks |
| coldstart_unlocked_runs, relock_unlocked_runs | runs that never locked |
| gain_outside | 1 when the gain register cannot hold G, printed in place of the spur and jitter figures |
| jitter_ps and jitter_SOURCE_ps (tt) | integrated jitter, total and by source |
| dco_noise_1mhz_dbc, dco_noise_10mhz_dbc (tt) | free-running DCO phase noise |
| isf_rms_per_fc, isf_mean_per_fc (tt) | rms and mean of Γ / q_max, in rad per fC |
| spur_dbc, spur_offset_mhz, spur_floor_dbc | worst spur of the search, its offset, and the floor a bin of that run |
| spur_seed, spur_word, spur_dither_offset, spur_dither_state, spur_lock_fraction, spur_gain_error | the case that gives it, with the LFSR state at the first tracked edge in decimal |
| spur_runs | runs of the search |
| spur_long_dbc, spur_long_mean_dbc, spur_long_dither_offset | worst and mean of the long-record runs of the worst case, and the offset of the worst |
| spur_bank | bank chosen at the worst case |
| spur_unlearnt_dbc and the like | the same without learning |
| spur_cpu_minutes | CPU of both spur searches and the source runs, in the bench's own process |
| process_cpu_minutes, cpu_minutes | CPU of the bench's own process, and of its child runs (ngspice and Icarus) |
| dither_step_3p60_ps | dither step at the trim learnt for 3.6 GHz |
| spacing_error_ps, spacing_rms_ps | largest and rms node spacing error over the ten seeds at 3.6 GHz |
| sampler_offset_rms_mv, sampler_offset_max_mv, sampler_offset_rms_ps | rms and largest sampler offset over the ten seeds, and the rms as a time |
| sampler_offset_step_mv, sampler_offset_misses | step of the fine run, and thresholds left at their coarse value |
| spacing_carrier_ghz | mean frequency of the seeds' DCO runs |
| threshold_rms_ps (tt) | rms code threshold error at the jitter frequency |
| spacing_nominal_ps, carrier_ghz (tt) | largest spacing error without mismatch, and the DCO frequency in the kick run |

## 7. Results

The figures below come from the model, with parameters from the schematic of every block and the
logic in Icarus for the lock times, in the runs `signoff sim -j 1 signoff/adpll.toml model
--corner C` for C = tt, ss and ff at commit a5e05dd. Jitter and phase noise are estimates from
simulated sensitivities and device noise.

| Figure | tt | ss | ff |
|---|---|---|---|
| coldstart_us | 1.49 | 1.83 | 1.74 |
| relock_us | 0.53 | 0.79 | 0.33 |
| bandwidth_mhz | 6.58 | 6.41 | 6.57 |
| peaking_db | 1.06 | 1.08 | 1.07 |
| gain_low, gain_high | 0.880, 1.125 | 0.861, 1.149 | 0.879, 1.126 |
| fine step at 3.6, 4.15625, 4.8 GHz (MHz) | 2.30, 3.00, 3.98 | 3.93, 4.73, 5.42 | 1.13, 1.52, 1.97 |
| G at 3.6, 4.15625, 4.8 GHz | 174, 134, 101 | 102, 84, 74 | 353, 263, 204 |
| jitter_ps | 2.15 | | |
| spur_dbc, the sweep before the staged search | -30.25 | -30.09 | -30.63 |

At ss, 4.8 GHz lies in band 0 above that band's fine-64 frequency (4.70 GHz). Band search
counts band 0 after band 1, and the cold starts at N = 12.0 lock in band 0 near fine 47.

The CPU of each step at tt is given below, for the bench as it was and as it is. Each child
process was timed by a wrapper around the bench in two runs at tt on the same machine, with
about eight processes on its eight cores. Such a load makes every run slower. The dither and
lock runs did not change, and their spread is that of the load. The ss and ff runs of an earlier
stage met a load of ten, and the bench as it was took 5.75 and 6.80 CPU-minutes there on a lighter load.

| Step at tt | Before (CPU-s) | After (CPU-s) |
|---|---|---|
| ends of the range | 28 | 25 |
| fine-mid points of band search | 57 (15 points in 9 runs) | 37 (10 points in 3 runs) |
| band table | 100 (24 points) | 53 (16 points) |
| seed ring and sampler runs | 182 | 149 |
| dither delay | 21 | 30 |
| kick transient | 165 | 92 |
| lock runs (Icarus) | 16 | 22 |
| total of ngspice and Icarus | 570 | 408 |
| spur sweep, the bench's own process | 102 | 64 |

The figures of every row are those of the bench before at every corner, apart from the jitter,
whose kick run now takes 20 kicks one every 5 periods at 60 steps a period in place of 24
kicks one every 6 periods at 120. It moved jitter_ps from 2.495 to 2.497, Γ / q_max from 0.916
to 0.918 rad/fC rms, and the DCO noise at 1 MHz from -100.57 to -100.54 dBc/Hz. At ff one
sampler offset of the 80 moved by 10 mV (section 6), and the spur stayed at -31.28 dBc.

The jitter at tt, an estimate from device noise with the dither in place, splits as follows
(model, with parameters from the schematic of every block, `signoff sim -j 1 signoff/adpll.toml
model --corner tt` at commit fd4d02c, with the filter at 3.5 cycles of latency and the rounding
residue of each fine code carried into the next).

| Source | Jitter (ps rms) |
|---|---|
| TDC quantisation | 2.06 |
| Fine-code quantisation | 0.39 |
| TDC thresholds, ten seeds | 0.38 |
| DCO device noise | 0.34 |
| Dither steps against the 64ths subtracted | 0.005 |
| Total | 2.15 |

The free-running DCO gives -100.5 dBc/Hz at 1 MHz and -120.6 dBc/Hz at 10 MHz, with Γ / q_max of
0.92 rad/fC rms and 0.13 rad/fC mean. The spacing error without mismatch is 0.07 ps.
doc/plots/phase_noise.png shows the spectra by source, drawn by
`python3 scripts/plot_phase_noise.py build/signoff/model-tt/spec/model/tt/model
doc/plots/phase_noise.png` from an earlier tt run, before the dither and the sampler offsets.

The spur figures below come from the model bench at each corner (runs learn2-model-tt,
learn2-model-ss and learn2-model-ff, `signoff sim signoff/adpll.toml model --corner C` on the
tree committed as 04cf5eb), with thresholds, dither steps and fine steps from the schematic of
every block. The runs learn2-model2-C on 47bb1e8, whose gain scaling divides over one more cycle,
gave the same spur, cold-start and relock figures. The cold-start figure comes from the RTL of that tree around the model plant, and
includes the two learning halves.

| Figure | tt | ss | ff |
|---|---|---|---|
| spacing_error_ps, spacing_rms_ps (3.6 GHz) | 4.58, 1.76 | 4.45, 1.75 | 4.12, 1.55 |
| sampler_offset_rms_mv, sampler_offset_max_mv | 20.7, 60 | 20.7, 60 | 20.7, 59 |
| sampler_offset_rms_ps | 0.64 | 0.70 | 0.61 |
| dither_step_3p60_ps | 4.39 | 4.37 | 4.36 |
| spur_dbc, with learning | -30.93 | -29.65 | -30.88 |
| seed, word | 5, 11 - 2^-9 | 1, 9 + 2^-9 | 1, 10 + 2^-9 |
| dither offset, lock point, gain error | 90111, 0.75, 1.1 | 0, 0.4, 0.9 | 0, 0.05, 1.0 |
| spur_bank | 0 | 0 | 0 |
| spur_long_dbc, spur_long_mean_dbc | -33.80, -34.48 | -32.06, -32.41 | -33.99, -34.53 |
| spur_unlearnt_dbc | -27.61 | -28.32 | -28.38 |
| seed, word without learning | 6, 11 + 2^-9 | 4, 11 + 2^-9 | 6, 10 + 2^-9 |
| dither offset, lock point, gain error without learning | 0, 0.75, 1.1 | 106495, 0.05, 1.1 | 0, 0.4, 0.9 |
| spur_unlearnt_long_dbc, spur_unlearnt_long_mean_dbc | -29.91, -31.09 | -30.42, -30.78 | -31.35, -31.68 |
| coldstart_us | 3.58 | 3.90 | 3.81 |
| spur_cpu_minutes | 1.92 | 1.92 | 1.71 |
| process_cpu_minutes plus cpu_minutes | 1.94 + 3.89 | 1.94 + 3.15 | 1.73 + 3.70 |

Every worst spur lies 2^-9 from an integer at 781 kHz, the fundamental of the threshold pattern
swept by the word. With learning the spur row is met at tt and ff, by 0.9 dB, and missed at ss
by 0.35 dB. The stretch row is missed by 4.1 to 5.4 dB. Without learning the row is missed at
every corner, by 1.6 to 2.4 dB, as before. Over a record of 2^17 cycles the learnt worst cases
give -32.1 to -34.0 dBc at worst, so the learnt tone lies 2 to 4 dB under the limit and the
noise in its lobe over 8192 cycles brings the ss case over it. At the worst ss case (G = 102)
both banks have a spread of 5, bank 0 is kept on the tie, and its corrections err by 0.75
sixteenth rms against the exact widths. The cold start takes 3.58 to 3.90 us against the
4 us row, 2.05 us of it in the learning halves. The bench took 5.1 to 5.8 CPU-minutes a corner,
its own process and its child runs together. The spur by source at the worst case of tt is given
below, from spur_sources.txt of run learn2-model-tt. Every run keeps the integer fine code and
learns the widths from its own thresholds. The dither steps lie within 1% of a 64th of the
period at the learnt trim, so their error changes no TDC decision of that run.

| Source | Worst spur (dBc) |
|---|---|
| ring spacing alone | -33.69 |
| sampler offsets alone | -34.97 |
| dither step error alone | -37.77 |
| fine-code quantisation alone, ideal thresholds | -39.73 |
| all together | -30.93 |

doc/plots/spur_sources.png shows these spectra, drawn by `python3 scripts/plot_spur_sources.py
RUN/spec/model/tt/model doc/plots/spur_sources.png tt` from run learn2-model-tt.

## 8. Planted fault

tests/faults/fine_unit_capacitor.patch writes the fine unit capacitor as 0.31 fF in place of
3.1 fF. The fine step falls tenfold, the G that normalisation needs passes 511, and the loop gain
stays far below one. signoff reruns the bench under the fault at tt, ss and ff. Calibration
fails at every corner, so the bench leaves out the seed, dither and kick runs (section 6, step
2), and the lock runs never lock. The runs `signoff sim -j 1 signoff/adpll.toml model --corner
C` on a patched copy of the tree (model, schematic) gave the figures below, and the bandwidth
row fails at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth_mhz | 1.65 | 2.74 | 0.99 |
| peaking_db | 2.73 | 1.72 | 4.44 |
| G at 3.6 GHz | 2750 | 1480 | 6310 |
| CPU of ngspice and Icarus (minutes) | 2.58 | 2.32 | 2.76 |

## 9. Not covered

The model leaves out the following, and its jitter is the lower for it:

- the plant's thresholds, which stay nominal in the lock runs,
- the differential errors of the dither steps, which the bench takes as even between codes 0
  and 7,
- noise of the reference buffer, the header, the band and fine switches and the tap inverters.

The spur search leaves out the DCO's noise, which would spread the threshold error further. It
runs each case for 8192 cycles, and a longer record would average over more of the LFSR
sequence.
