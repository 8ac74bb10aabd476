# Whole loop

## 1. Bench

The loop bench (benches/loop.py) simulates the whole PLL in ngspice: the five analog blocks as
transistors, joined by the generated top level circuits/adpll_top.sp, and the loop logic
co-simulated through d_cosim from the Verilator library build/logic/adpll_cosim.so. The XSPICE
bridges stand for the logic's input and output cells. Every sensed net also carries a minimum
inverter as the logic input's load. The reference comes from a 0-to-vdd pulse with 20 ps edges
through 50 ohm, with 20 fF of source wiring at ref_in, and each output drives 20 fF.

A run goes as follows.

1. The DCO bench's own search (benches/dco.py) finds the band and fine code nearest the start
   frequency, 4.14625 GHz, and the local fine step, which sets the gain register G.
2. The register port, driven from an XSPICE d_source, resets the logic at 0.2 ns and writes G,
   the band, the fine code, the word and start, one register a reference cycle.
3. The sequencer runs the divider open loop for 8 cycles, restarts it on a reference edge and
   closes the loop.
4. A short preset run of the same deck stops a few cycles into tracking. From it the bench reads
   the first tracked error, the wait from the restart release to the next clk4 edge and the DCO
   frequency at the preset code over cycles 12 to 20. It then rotates the ring's initial state by
   whole eighths so that the main run starts within a quarter period, and writes the integrator
   preset with its fraction (register 5) at the first tracked edge.
5. The main run tracks for 4 cycles, steps the word by +10 MHz to 4.15625 GHz (N = 10.390625) at
   cycle 0, and runs 80 cycles more, within the 200-cycle limit.

The figures are listed below.

| Figure | Meaning |
|---|---|
| phase_error_ps | magnitude of the mean cancelled phase error (the filter input e, from the logic) over the last 32 cycles, in ps at the final period |
| count_error_periods | magnitude of the DCO periods between the reference edges that bound the last 32 cycles, from interpolated ph0 and ref_clk edges in the waveform, less 32 N |
| settle_cycles | first cycle after the step at which two 32-cycle windows are both within 10 ps |
| start_error_periods | first tracked error of the main run |
| seconds_per_step, run_minutes | CPU of the main run's transient |
| devices | transistors in the five blocks and the top level |

The bench exits non-zero when ngspice fails or stops early, when a measure is missing, or when the
loop is not tracking through the measured cycles. Under signoff it runs the whole transistor loop at
the typical corner only, because a run takes about 55 minutes. The slow and fast
corners run outside CI with `make loop-corners`, and their lock rows stand in signoff/pending.

## 2. Simulation settings

The transient uses trapezoidal integration with a maximum step of 3 ps, about 80 steps a DCO
period. A 4.8 ps step, 50 a period, stopped every whole-loop deck with "timestep too small" within
a few nanoseconds, and so did 3 ps until the source wiring capacitance was added at ref_in. Both
findings are described in the notes on the loop.

## 3. Results

The figures of the typical run are listed below. They come from
`signoff sim signoff/adpll.toml loop --corner tt` (build/signoff/adpll.sim.loop), on the
schematic of the five blocks.

| Figure | Value | Limit |
|---|---|---|
| phase_error_ps | 6.58 | at most 10 |
| count_error_periods | 0.019 | at most 0.25 |
| previous 32-cycle window | 10.34 ps | |
| settle_cycles | not reached in 80 cycles | |
| start_error_periods | +0.172 | within 0.25 |
| preset run | 4.15290 GHz at fine 71, preset 73 + 25/256, rotation 2 | |
| devices | 895 | |
| main transient | 44.7 min, 30 ms a step | |
| whole bench | 55 min | |

The cancelled phase error after the step is a sawtooth of one TDC step that repeats every 7 to 8
cycles, because the reference edge walks through the eighths at this word (its fraction is 25/64,
so the edge moves one sixty-fourth of a period each cycle against the TDC's eighths). Its mean
still falls with the PI tail of the 0.17-period start error, so the window before the last one is
10.34 ps and the two-window criterion of the run was not reached within its 80 cycles. The row
judges the last window only. Starting nearer zero needs a finer rotation than the eighths of the
ring's preset, or a run past 80 cycles, which costs about 30 s of CPU a cycle.

The plot doc/plots/lock_transient.png shows the DCO frequency from the ph0 edges and the cancelled
phase error after the step.
