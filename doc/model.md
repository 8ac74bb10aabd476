# Phase-domain model

## 1. Design

The model stands for the loop wherever a transistor run would be too long: cold start, relock,
bandwidth, peaking and jitter. It has three parts, all in Python under model/. The plant
(model/plant.py) gives the loop logic, in time, exactly the signals that the DCO, TDC and divider
give it. The linear loop (model/loop.py) gives the transfers in z at the reference rate. The noise
model (model/noise.py) turns the simulated impulse sensitivity and device noise into phase noise
and jitter. Every parameter is measured by the model bench (benches/model.py) at the same corner,
through the corner header and netlist that signoff prepares. Jitter and phase noise are estimates
from simulated sensitivities and device noise, because ngspice devices are silent in transient.

## 2. Plant

The DCO phase is kept in periods, with ph0 rising at every integer and ph(k) at k/8 past it. Its
period is linear in the fine code between band b at fine 0 and at fine 128 (all units on),
because every unit adds the same capacitance, so the fine step in hertz grows as f^2:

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

The calls of the plant are listed below. Times are in seconds, and calls must come in time order.

| Call | Returns | Use |
|---|---|---|
| Plant(params, start_phase, seed, band, fine, vdd) | | DCO phase at time 0 in periods, seed for the counter state and metastable samples |
| set_codes(time, band, fine) | | codes from time on, fine 0 to 128; the caller adds params.code_delay_s |
| set_vdd(time, vdd) | | DCO supply from time on |
| reference_sample(time) | (s, cr, ch) | TDC outputs at a rising edge of ref_clk, s with bit k for ph(k) |
| restart(time) | | release of restart; an edge pending is dropped |
| next_divider_edge(modulus) | (time, cd) | next div_clk edge; modulus is the ratio presented after the latest edge |
| pending_divider_edge() | (time, cd) | that edge again, moved by any change of codes or supply since |
| phase(time), frequency(time) | | DCO phase in periods and frequency |

The parameters are a frozen dataclass, Parameters, with a default per corner and a refit to
measured points (Parameters.with_points). Their sources are listed below.

| Parameter | Default source | Refit by the model bench |
|---|---|---|
| band table at fine 0 and 128 | DCO datasheet, section 6 (fine 128 extrapolated in period) | fine 0, 64 and 127 of the bands around 3.6, 4.15625 and 4.8 GHz and their neighbours; other bands scaled |
| supply sensitivity k_v | 9.6, 8.8 and 6.1 MHz/mV at tt, ss and ff from the DCO runs, as a share of the frequency | |
| aperture, counter and copy delays | TDC datasheet, section 4, mean of 3.6 and 4.8 GHz | |
| clk4 and retime delays | 9 ps and 22 ps at tt, 15 ps retime at ff; the rest scaled by the copy delay | |
| spacing and sampler offsets | zero | |
| divider latency, restart lead | 1 edge, 1 period (divider datasheet, section 3) | |

## 3. Linear loop

The TDC word is the reference phase less the DCO phase, in periods. The PI filter gives a fine
code of G (Kp e + Ki Σe), the sum including the present sample, and G codes move the DCO by one
period over a reference cycle. The code is registered one cycle after its sample and held for a
cycle, which gives the latency of 1.5 reference cycles, so

    L(z) = g (Kp + Ki / (1 - z^-1)) z^-1 · z^-1 / (1 - z^-1),    H = L / (1 + L)

with g the logic's G over the true one. Kp = 94372 / 2^20 and Ki = 1049 / 2^20 are read from the
bit-true filter model (model/loop_filter.py), and a test holds them equal to the RTL's. The step
response of L agrees with the bit-true filter closed around an ideal DCO within 0.34% rms of the
step. Note that the exact transfer gives 7.54 MHz and 0.76 dB at g = 1, against the 8.0 MHz that
the architecture document (section 4) gives for these gains. The following table gives the model's figures over the gain.

| g | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 |
|---|---|---|---|---|---|
| Bandwidth (MHz) | 5.98 | 6.74 | 7.54 | 8.37 | 9.23 |
| Peaking (dB) | 0.90 | 0.83 | 0.76 | 0.71 | 0.66 |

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
| Phase spacing | (2π)^2 e_rms^2 f_DCO^2 · 2 / f_ref | abs(H)^2 |
| Fine-code quantisation | (2π)^2 (1/G)^2 / 12 · 2 / f_ref, as phase a cycle | z^-1 / (1 - z^-1) · (1 - H) |

Γ(x) is the impulse sensitivity of ph0 over the cycle, kept as Γ / q_max in rad per coulomb, which
is what a kick of known charge measures. S_w(x) is the current noise of the four devices that
drive ph0 (ring and latch inverters) at the bias of cycle position x, taken at 10 GHz, and
S_fl(x, f) its excess below. White noise reaches the phase through the rms of Γ S_w^(1/2) and slow
noise through the mean, and the eight nodes add. Jitter is the root of the integral of S(f) from
10 kHz to 100 MHz over 2π f_DCO.

## 5. Bench

benches/model.py measures the blocks at its corner and then runs the model. Its steps are:

1. The DCO deck of the DCO bench (measure/dco.py) finds the band nearest each of 3.6, 4.15625 and
   4.8 GHz by its fine-mid frequency and measures fine 0, 64 and 127 of those bands and their
   neighbours. The points refit the plant, whose parameters are written to
   plant_parameters.json.
2. At tt only, one transient of the DCO at 4.15625 GHz, with its bench loads, gives 24 charge
   kicks of 10 fC into ph0 (triangles of 4 ps, one every 6 periods) at 120 steps a period. The
   line through the three ph0 edges before a kick predicts the edges after it, two edges are
   left out, and the mean shift of the next three gives Γ / q_max. A Fourier fit of four
   harmonics gives Γ over the cycle. The same run gives the nominal spacing of the eight nodes and
   the node voltages at 16 points of the last period before the kicks.
3. At tt only, the same DCO deck without kicks runs once for each mismatch seed 1 to 10, with a
   threshold offset of 15 mV sigma on every DCO transistor (measure/mismatch.py), and gives the
   spacing error of each node against k/8 of the period after 1 ns of settling, averaged over
   five periods. The rms over nodes and seeds is the phase-spacing source of the jitter.
4. At each of the 16 bias points of step 2, a .noise run (`.option sparse`) of the four devices that drive
   ph0, taken from the corner's netlist and biased at the node voltages, gives their current noise
   from 1 kHz to 10 GHz through a 0 V sense source.
5. The logic's own RTL, in cocotb on Icarus around the plant with this corner's parameters
   (cosim.runner.lock_times), runs 16 cold starts at N = 10.0 and 12.0 with eight start phases
   across the reference period, and relocks after the largest in-band step with codes held at
   N = 9.0, 10.390625 and 12.0, with a lock point 13 codes from an end.

The bench prints the figures below, and writes targets.json, isf.txt, phase_noise.txt and
lock_times.txt in its folder.

| Figure | Meaning |
|---|---|
| bandwidth_mhz, peaking_db | closed loop at the low and high gains of section 3 |
| gain_low, gain_high | those gains |
| fine_step_3p60_mhz and the like, gain_g_3p60 and the like | fine step and exact G at each target code |
| coldstart_us, relock_us | worst time to a 32-cycle mean true phase error within 10 ps, left out when a run never locks |
| coldstart_unlocked_runs, relock_unlocked_runs | runs that never locked |
| jitter_ps and jitter_SOURCE_ps (tt) | integrated jitter, total and by source |
| dco_noise_1mhz_dbc, dco_noise_10mhz_dbc (tt) | free-running DCO phase noise |
| isf_rms_per_fc, isf_mean_per_fc (tt) | rms and mean of Γ / q_max, in rad per fC |
| spacing_error_ps, spacing_rms_ps (tt) | largest and rms node spacing error over the ten seeds |
| spacing_nominal_ps, carrier_ghz (tt) | largest spacing error without mismatch, and the DCO frequency in the kick run |

## 6. Results

The figures below come from the model, with parameters from the schematic of every block, in
the runs `signoff sim signoff/adpll.toml model --corner C --out build/signoff/h9-C` for C = tt,
ss and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth_mhz | 6.59 | 6.44 | 6.58 |
| peaking_db | 0.84 | 0.85 | 0.84 |
| gain_low, gain_high | 0.880, 1.125 | 0.861, 1.149 | 0.879, 1.126 |
| fine step at 3.6, 4.15625, 4.8 GHz (MHz) | 2.30, 3.00, 3.98 | 3.93, 4.73, 5.42 | 1.13, 1.52, 1.97 |
| G at 3.6, 4.15625, 4.8 GHz | 174, 134, 101 | 102, 84, 74 | 353, 263, 204 |
| coldstart_us | 1.58 | 1.77 | 1.55 |
| relock_us | 0.50 | 0.74 | 0.34 |
| jitter_ps | 2.49 | | |
| CPU (minutes) | 6.59 | 1.96 | 2.03 |

At ss, 4.8 GHz lies in band 0 above that band's fine-64 frequency (4.70 GHz), so band search
counts band 0 after band 1, and the cold starts at N = 12.0 lock in band 0 near fine 47.

The jitter at tt, an estimate from device noise, splits as follows.

| Source | Jitter (ps rms) |
|---|---|
| TDC quantisation | 2.07 |
| Fine-code quantisation | 1.30 |
| DCO device noise | 0.28 |
| Phase spacing, ten seeds | 0.36 |
| Total | 2.49 |

The free-running DCO gives -100.6 dBc/Hz at 1 MHz and -120.6 dBc/Hz at 10 MHz, with Γ / q_max of
0.92 rad/fC rms and 0.11 rad/fC mean. Over the ten mismatch seeds the node spacing error is
1.51 ps rms and 3.97 ps at worst, against 0.06 ps without mismatch. doc/plots/phase_noise.png shows the spectra by source, drawn
by `python3 scripts/plot_phase_noise.py build/signoff/model-tt/spec/model/tt/model
doc/plots/phase_noise.png` from the tt run above.

## 7. Planted fault

tests/faults/fine_unit_capacitor.patch writes the fine unit capacitor as 0.31 fF in place of
3.1 fF. The fine step falls tenfold, the G that normalisation needs passes 511, and the loop gain
stays far below one. The fault was checked on a patched copy of the tree with the bench at ss
(bandwidth 2.74 MHz, peaking 1.72 dB) and at ff (0.98 MHz, 4.47 dB), and it fails the bandwidth
row at both.

## 8. Not covered

The model leaves out the following, and its jitter is the lower for it:

- the sampler offsets, which this bench does not yet measure, so the phase-spacing source holds
  the ring's mismatch alone and the plant's thresholds are nominal,
- the reference buffer, the dither delay (not yet built) and its gain error,
- noise of the header, the band and fine switches and the tap inverters,
- the spur row, which needs the mismatched thresholds.
