# Transistor loop

## 1. Bench

The loop bench (benches/loop.py) closes the PLL in ngspice with the loop logic co-simulated through
d_cosim from the Verilator library build/logic/adpll_cosim.so. The deck, the register plan and the
waveform figures are shared in measure/loopdeck.py. The five analog blocks are joined by the
generated top level circuits/adpll_top.sp, the XSPICE bridges stand for the logic's input and output
cells, and every sensed net carries a minimum inverter as the logic input's load. The reference
comes from a 0-to-vdd pulse with 20 ps edges through 50 ohm, with 20 fF of pad and wiring at ref_in,
and each output drives 20 fF.

A whole transistor loop of 100 tracked cycles takes about 80 CPU-minutes. At every corner under
signoff the bench runs the split pair instead, in the order below.

1. The DCO search of measure/dco.py finds the band and fine code nearest 4.15625 GHz, and two
   more points 16 codes either side of it give the local fine step, which sets G in Q9.3.
2. The settling run (measure/settling.py) closes the same logic around stand-ins of the DCO,
   divider, TDC, reference buffer and dither delay, each fitted at the corner to the transistor
   block (section 3), and runs until two 32-cycle windows are within 10 ps. It gives
   phase_error_ps, the settled band and fine code, and every stand-in delay.
3. The open-loop run holds the five transistor blocks of measure/system.py, with their loop loads,
   at the settled code for two reference cycles. The DCO frequency over the last 4 ns sets the
   integrator preset.
4. The transistor leg runs every block as transistors in one transient of 44 reference cycles,
   started in lock (section 2).
5. The model closes the same logic around the phase-domain plant (model/agreement.py), set from
   what the leg and the settling run measured, and runs the same word step from the same first
   error.

With ADPLL_LOOP=whole in the environment the bench runs the whole transistor loop of section 7
instead (`make loop` at tt, `make loop-corners` at ss and ff).

## 2. Transistor leg

The register port is driven from an XSPICE d_source, one write a reference cycle. It resets the
logic at 0.2 ns and releases the reset at 0.6 ns, ahead of the first reference edge at 1 ns. The
reference domain's reset synchroniser takes the edges of cycles 0 and 1, so the first write is
taken at cycle 2. The settling run and the whole loop use the same release. The writes and the
events of the sequence fall on the reference cycles below, counted from the first reference edge.

| Cycle | Event |
|---|---|
| 2 to 6 | G, band, settled fine code, WORD_LOW and WORD_HIGH (N = 10.390625) |
| 7 | CONTROL: manual, start, enable, the 32-cycle self-test (bit 4) and feed-forward off (bit 8) |
| 8 | restart released for the open-loop run, the divider domain leaving reset on its second edge |
| 16 | restart asserted, first stop of the transient (0.5 ns after the edge) |
| 17 | restart released on the aligned reference edge, integrator preset written to FINE, second stop |
| 18 | tracked cycle 0: tracking rises, WORD_LOW of the word step |
| 19 | tracked cycle 1: WORD_HIGH of the word step |
| 39 | end of the self-test window |
| 41 to 44 | SELFTEST (address 7) held on the register port, read on reg_rdata at the edge of cycle 42 |

The run ends after 26 tracked cycles. The divider runs on the new word from tracked cycle 13,
three cycles after the ten held cycles, and 13 cycles follow for the correction and the model's
agreement.

The divider domain's registers leave reset on the second div_clk edge of the open-loop run, so
ncmash and the integer delay take the word from its third edge. The open-loop run of 8 reference
cycles held 9 divider edges at every corner, the last about 1 ns (4 DCO periods) before restart
rose again, which gives ncmash the 7 edges it needs before the aligned release. Below about
N = 9.85 the same run holds 8 divider edges, the first tracked ratio is counted in q against the
reset word, and the waveform error would sit that far from the logic's own e (loop notes).

The logic reads each sample on the falling edge after it, registers the error on the next rising
edge and the products with G on the edge after, and the fine code follows on the third (logic
document, section 2). The preset written on the release edge is loaded at tracked cycle 0, and
the sample of tracked cycle 0 reaches the fine array on the edge of tracked cycle 3. e_dbg is
registered with the filter's error, on the rising edge one cycle after the sample.

The leg starts in lock without a preset run. At the first stop, the control block of the deck
measures the restart's rise and the ring's period over its last eight ph4 periods, predicts the wait
from the coming release to the clk4 edge that takes it, and delays the reference and the step-corner
sources so that this wait is half a period. At the second stop, after the divider's count has begun
on the ph4 rise that follows the release, it predicts the waveform error at the samplers' decision
on the next reference edge and delays the reference by that error. The divider's start no longer
moves with the reference. The first tracked error falls to about zero. The bench fails when the
first tracked error is more than 0.05 period from zero or the release lies outside 0.25 to 0.75
period before its clk4 edge.

The preset is the settled code moved by the open-loop frequency's distance from 4.15625 GHz in fine
steps, written with its fraction in 1/256 of a code. The word step is 40 MHz (0.1 in N) in the
direction that moves the fine code towards code 64, shrunk where G says the code would come within
12 codes of an end. With the feed-forward off the step reaches the phase error only through the
divider, twelve cycles after the WORD_HIGH write, and the error then grows by 0.1 period a cycle
until the loop's frequency catches up. The fine code answers a sample
three cycles after it, so the first four of the ten increments that judge the correction follow
the open-loop ramp and the other six carry the correction. Both the open-loop run and the leg use
`set xtrtol=7` (section 5).

## 3. Stand-ins of the settling run

The stand-ins are XSPICE primitives written by behavioural/gen_blocks.py into fitted_blocks.sp of
the run folder, with the measured delays listed at its head. No delay in them is a literal except
the 1 ps of each gate and bridge. The output buffer is left out, its outputs held low, because no
figure of the settling run reads them. The figures come from short transistor runs of the same
bench at the same corner, as listed below.

| Stand-in | Figure | Run |
|---|---|---|
| DCO | period as a quadratic in the fine code, from five codes of the band | DCO search deck at codes 0, 32, 64, 96 and 128 |
| DCO taps | clk0 after the rise of ph0, clk4 after the rise of ph4 | delay run |
| TDC samplers | decision after the ref_clk crossing, and clock to output | delay run |
| TDC counter and copy | Gray count change after the rise of ph0, copy change after the rise of ph4 | delay run |
| divider | div_clk after clk4, and whole periods from a restart release to the first div_clk | divider deck at a ratio of 6 |
| reference buffer, dither delay | dither delay output after ref_in, ref_clk after the dither delay output, at trim 0 and code 0 | reference path run |

The delay run holds the DCO, the TDC and the reference buffer as transistors at the lock code, with
the clock loads of the divider and output buffer, and takes 24 reference edges spaced about 1 ns
apart, each a golden-ratio fraction of a ring period later than whole periods. The samplers'
decision is the delay after the ref_clk crossing at which the eight samples, read 300 ps after it,
best match the ring phase read from ph0's own half-supply crossings, with tap k high from k/8 to
k/8 + 1/2 of a period. The settling run's waveform error takes the DCO phase at that instant. The
deck places step corners every 5 ps across each decision. The reference path run is the dither
bench's deck of the dither delay and the reference buffer loaded by the fourteen samplers.

The model's run of the leg's step gets the counter, copy and clk4 tap delays, the ph4 to div_clk
delay (tap and divider) and, as its aperture, the leg's own sampling instant (section 4).

## 4. Figures from the waveform

The error is measured in the waveform. The divider's count begins at the clk4 edge that takes the
restart release. The ideal DCO phase at the k-th reference edge after it is the ring's phase there
plus the sum of the words of the cycles in between, because the applied ratios less the word add up
to the divider's own drift. The cancelled phase error is that ideal phase less the DCO phase at the
samplers' decision, from interpolated ph0 and ph4 edges. A positive error is a late divider edge.
In the leg the samplers' decision is the one that the leg's own eight samples show, from the
start write to the end of the run, found as in the delay run (section 3). At ss it lay 5.9 ps
before the delay run's, because the leg has no step corners across the decision at ss (note
"Transistor decode read behind the waveform"). The cycle at which the divider starts on the new
word is the one at which the logic's own e gains 0.1 period a cycle against the waveform error
taken with the old word. The figures of the leg are
listed below.

| Figure | Meaning |
|---|---|
| count_error_periods | largest magnitude over the ten held tracked cycles of the DCO periods between the samplers' decisions on adjacent reference edges, less N |
| count_error_hold_periods | the same over the ten cycles together, less 10 N |
| correction_sign | +1 when the error ten cycles after the step lands has fallen below the open-loop ramp of 0.1 period a cycle, -1 when it has risen above it, 0 when it lies within the floor of the ramp |
| correction_excess_periods, correction_floor_periods | that error less the ramp, and the floor, five times the rms count error of the ten held cycles (at least 0.005 period) |
| selftest_error_lsb | magnitude of the SELFTEST read-back (Q11.4 eighths) less the DCO periods counted between the samplers' decisions at the window's ends, less the word of each cycle, in eighths |
| leg_phase_error_ps | magnitude of the mean error over the ten held cycles |
| start_error_periods | error at tracked cycle 0 |
| step_landing_cycle | tracked cycle from which the divider runs on the new word |
| agreement_pct | rms of the model's error less the leg's from the cycle after the landing to the end, as a share of the rms of the leg's error there less the open-loop ramp, the error still to be corrected |
| sampling_delay_ps, planned_sampling_delay_ps | the leg's own sampling instant after the ref_clk crossing, and the delay run's, which placed the leg's start |
| phase_error_ps, settle_cycles | the settling run's mean error over its last 32 cycles, and the cycle at which two windows are within 10 ps |
| main_cpu_minutes, cpu_ms_per_step | CPU of the leg's transient from getrusage, and per solver time point |
| dco_, settling_, open_loop_, agreement_cpu_minutes | CPU of the other parts |
| cpu_minutes | CPU of every simulation of the bench |

The self-test counts from the reference edge whose rising edge takes its CONTROL write to the 32nd
edge after it, and judges each cycle against the word the logic held for it. The word step inside
the window is counted alike on both sides. Where the correction of a step is judged by the sign of
the error, as the whole loop's correction_sign does with its start error, a correct loop reads -1,
because the error keeps growing for about 25 cycles after a step whichever way the fine code moves.
A loop that never moves its fine code stays on the ramp and reads 0, which fails the row (note
"Dead loop read a correction of +1"). The whole loop and the settling run take the floor of their
start-error sign from the count errors of their last 32 cycles.

The bench exits non-zero when ngspice fails or stops early, when a measure is missing, when the loop
is not tracking through the leg, when a part of the split pair is not built, or when the leg does
not start in lock. The settling run's other figures are printed with the prefix settling_.

## 5. Simulation settings

The transient uses trapezoidal integration with a maximum step of 4.8 ps, 50 steps a DCO period, at
tt and ss. At ff a 4.8 ps step stopped the five blocks on a nan solution in the step in which clk4
finished a rise, and the leg, its open-loop run and the whole loop use 4 ps there, 60 steps a
period (loop notes).

At ff three pulse sources on nets of their own put step corners every 5 ps from 40 to 95 ps after
each reference source edge, so that the sense-amplifier flops regenerate within steps of 2 ps or
less. The leg moves them with the reference at each shift. Because the dither delay sits ahead of
the reference buffer, ref_clk crosses half supply 55 to 59 ps after the source edge at ff and the
samplers decide about 7 ps later, at the end of the 20 to 75 ps that the block decks cover. At tt
and ss the samplers regenerate over several 4.8 ps steps, and the deck has no corners there.
Without corners at ff, and without junction geometry on every device, the trapezoidal update of a
regenerating latch became nearly singular and the run stopped with nan solutions (TDC notes).

ngspice pins the truncation tolerance to 1 in a deck with XSPICE devices. The leg sets
`set xtrtol=7`, which saves CPU, and the open-loop run, which has no XSPICE device, keeps the
default of 7 so that both see the same DCO frequency. At tt the open-loop run at band 9 and
fine code 77 ran at 4.15339 GHz with trtol 7 and at 4.15797 GHz with trtol 1, against the
4.15779 GHz of the whole loop's preset run at trtol 1, which is 0.06 fine step. The leg's own
open-loop flush at the settled code ran within 0.2 fine step of the open-loop run.

## 6. Results

The figures of the split pair are listed below. Each column comes from one run of
`signoff sim signoff/adpll.toml loop --corner C` at commit 549d25b (runs final-loop-C), on the schematic of the blocks
with junction geometry on every device, the dither off and the logic at its latency of 3.5 cycles
with the reset synchronisers and the registered readers of e. The settling run's figures are from
the stand-ins, the leg's from the transistors, and the agreement compares the model with the leg.
The self-test reads the phase at each end of its window to an eighth, so it can differ from the
waveform count by up to one eighth.

| Figure | tt | ss | ff |
|---|---|---|---|
| settling run: mean error, last 32 cycles (ps) | -4.46 | -4.34 | -3.81 |
| settling run: mean error, the 32 cycles before (ps) | -1.27 | -1.06 | -1.27 |
| settling run: settle cycle | 67 | 67 | 66 |
| settling run: mean waveform error less e, last 32 cycles (ps) | -0.71 | 0.36 | -0.99 |
| delay run: samplers' decision after ref_clk (ps) | 19.05 | 27.15 | 13.65 |
| delay run: samples' clock to output (ps) | 33.8 | 48.9 | 23.9 |
| delay run: counter after ph0 (ps) | 30.7 | 41.2 | 23.8 |
| delay run: counter after ph0 (eighths) | 1.02 | 1.37 | 0.79 |
| delay run: copy after ph4 (ps) | 22.8 | 31.2 | 17.0 |
| delay run: clk0 after ph0, clk4 after ph4 (ps) | 1.78, 1.55 | 2.15, 1.81 | 1.39, 1.11 |
| divider run: div_clk after clk4 (ps) | 24.0 | 36.3 | 16.5 |
| reference path run: buffer, dither delay (ps) | 22.1, 35.2 | 29.9, 45.7 | 17.0, 27.6 |
| leg: own samplers' decision after ref_clk (ps) | 19.50 | 24.20 | 14.75 |
| leg: error at tracked cycle 0 (periods) | +0.0003 | +0.0135 | -0.0043 |
| leg: release to its clk4 edge (periods) | 0.501 | 0.500 | 0.500 |
| leg: worst held cycle, periods less N | 0.0099 | 0.0111 | 0.0039 |
| leg: mean error over the held cycles (ps) | 2.63 | 2.66 | 2.45 |
| leg: worst held error (ps) | 4.62 | 4.62 | 3.67 |
| leg: error less the open-loop ramp ten cycles after the landing (period) | -0.148 | +0.161 | -0.158 |
| leg: floor of the correction sign (period) | 0.0277 | 0.0301 | 0.0155 |
| leg: correction of the word step | +1 | +1 | +1 |
| leg: self-test less waveform count (eighths) | 0.13 | 0.36 | 0.12 |
| leg: SELFTEST read-back (eighths) | -13 | +20 | -8 |
| leg: step landing (tracked cycle) | 13 | 13 | 13 |
| model against the leg after the step (%) | 4.7 | 6.2 | 3.1 |
| band | 9 | 2 | 22 |
| open-loop DCO at the settled code (GHz) | 4.15291 | 4.15102 | 4.15773 |
| fine step (MHz) | 2.982 | 4.784 | 1.528 |
| word step (MHz) | +40 | -40 | +40 |
| CPU: DCO search (min) | 0.6 | 0.6 | 0.7 |
| CPU: settling run, of which the delay run (min) | 3.3, 2.1 | 3.3, 2.1 | 3.9, 2.7 |
| CPU: open-loop run (min) | 0.5 | 0.4 | 0.6 |
| CPU: leg transient (min) | 10.4 | 9.8 | 13.5 |
| CPU: model run (min) | 0.03 | 0.04 | 0.04 |
| CPU: whole bench (min) | 14.8 | 14.1 | 18.8 |

The three runs shared the machine's eight cores with about eleven other processes, which makes
every CPU figure larger than on an idle machine (11.6, 11.0 and 14.6 CPU-minutes for the whole
bench at commit 423ace4 under a lighter load).

Every row is met at every corner. The error less the open-loop ramp has the opposite sign to the
step at every corner, and 5.3 to 10.2 times the floor, so a loop that corrects reads +1 with room.
At ss the leg started 0.014 period (3.3 ps) from lock at its own samplers' decision, because the
start was placed with the delay run's decision, 3.0 ps later. The first error is taken at the
leg's own instant and the model starts from it.

The settling run ends 3.8 to 4.5 ps below lock at every corner. The run starts 0.15 period from
lock, the error overshoots, and it returns on the filter's slow pole, about Ki/Kp = 0.011 a cycle,
so the last window lies on that tail. The window before it reads -1.1 to -1.3 ps. The logic's own
e over the last window is -2 sixteenths of an eighth (-3.76 ps) at every corner, a sawtooth of one
TDC code in steps of 2 sixteenths, because the reference edge walks through the eighths by 25/64 of
a period a cycle. With the stand-ins at the measured delays instead of the earlier literals, the
settling run moved by +0.12, -0.32 and +0.77 ps at tt, ss and ff (runs of commit a5e05dd against
these).

The model's agreement with the open-loop ramp taken off both runs reads 7.1, 3.9 and 3.9%. The
runs of commit a5e05dd, scored the same way, read 41.2, 25.9 and 21.8% (note "Agreement after the
ramp is taken off"). These runs shared the machine with up to four other simulations, and a time
point of the leg cost 20 to 21 ms of CPU, against 31 to 33 ms in the runs of commit a5e05dd, so a
bench's CPU varies with the machine's load and not only with the deck.

## 7. Whole loop

With ADPLL_LOOP=whole the bench runs every cycle on transistors. After the DCO search and the
register plan of the leg (without the feed-forward, self-test and step writes), a preset run of the
same deck stops a few cycles into tracking. From it the bench reads the first tracked error, the
wait from the restart release to the clk4 edge that takes it, and the DCO frequency at the preset
code over the 8 open-loop cycles before the divider starts. It then rotates the ring's initial state
by whole eighths so that the main run starts near 0.15 period of phase error, and writes the
integrator preset with its fraction as tracking begins. The main run tracks for 80 cycles. Its
figures are taken over the last 32 cycles: phase_error_ps is the magnitude of the mean cancelled
phase error, count_error_periods the DCO periods between the reference edges that bound the window
less 32 N, settle_cycles the first tracked cycle at which two 32-cycle windows are both within 10
ps, and correction_sign is +1 when the start error shrinks over the first 8 tracked cycles. The
whole loop runs at tt by `make loop` and at ss and ff by `make loop-corners`, outside CI.

The figures of the whole loop at tt are listed below. They come from one run of
`ADPLL_LOOP=whole signoff sim signoff/adpll.toml loop --corner tt` (`make loop`) on the deck of
this stage (schematic, junction geometry on every device, the dither delay in the reference path
with the dither off). That deck still had step corners from 20 to 75 ps at tt, which section 5 no
longer places there.

| Figure | Value | Limit |
|---|---|---|
| phase_error_ps, at the samplers' decision | 1.07 | at most 10 |
| previous 32-cycle window | 5.71 ps | |
| error at the ref_clk crossing, last window | 11.03 ps | |
| sampling_delay_ps | 9.96 | |
| count_error_periods | 0.0059 | at most 0.25 |
| settle_cycles | 72 of 80 tracked | |
| correction_sign | +1 | +1 |
| start_error_periods | +0.178 | |
| logic_error_ps, logic_spread_ps | -5.64, 6.71 | |
| preset run | 4.15781 GHz at band 9 and fine 77, step 3.014 MHz, preset 77 + 133/256, rotation 4 | |
| devices | 929 | |
| main transient | 90,758 time points, 69.1 CPU-minutes | |
| whole bench | 88.1 CPU-minutes | |

In that run the samplers' delay, 10.0 ps after ref_clk crosses half supply, came from an aperture
deck of the reference buffer and the fourteen samplers, with one sampler's pair crossing at the
ring's slope (19.4 mV/ps). The whole loop now takes its instant from the delay run of section 3,
which reads about 19.4 ps at tt, and it has not been run since. The loop aligns the ring
with that instant, so at the ref_clk crossing the same window reads 11.03 ps. The logic's own e
over the last window is -5.6 ps, a sawtooth of one TDC step that repeats every 8 cycles, because
the reference edge walks through the eighths by 25/64 of a period a cycle. The plot
doc/plots/lock_transient.png shows the DCO frequency and both errors over the tracked cycles. It
was written by scripts/plot_lock.py from this run.
