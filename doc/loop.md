# Whole loop

## 1. Bench

The loop bench (benches/loop.py) simulates the whole PLL in ngspice: the five analog blocks as
transistors, joined by the generated top level circuits/adpll_top.sp, and the loop logic
co-simulated through d_cosim from the Verilator library build/logic/adpll_cosim.so. The XSPICE
bridges stand for the logic's input and output cells, and every sensed net also carries a minimum
inverter as the logic input's load. The reference comes from a 0-to-vdd pulse with 20 ps edges
through 50 ohm, with 20 fF of pad and wiring at ref_in, and each output drives 20 fF.

A run goes as follows.

1. The DCO search of measure/dco.py finds the band and fine code nearest 4.15625 GHz, and two
   more points 16 codes either side of it give the local fine step, which sets G in Q9.3.
2. The register port, driven from an XSPICE d_source, resets the logic at 0.2 ns and writes G,
   the band, the fine code, the word (N = 10.390625) and control with manual, start and enable,
   one register a reference cycle.
3. The sequencer runs the divider open loop for 8 cycles, restarts it on a reference edge and
   closes the loop 11 cycles after the start write.
4. A preset run of the same deck stops a few cycles into tracking. From it the bench reads the
   first tracked error, the wait from the restart release to the clk4 edge that takes it, and the
   DCO frequency at the preset code over the 8 open-loop cycles before the divider starts. It then
   rotates the ring's initial state by whole eighths so that the main run starts near 0.15 period
   of phase error, and writes the integrator preset with its fraction (register 5) as tracking
   begins.
5. The main run tracks for 80 cycles, within the 200-cycle limit.

## 2. Figures from the waveform

The lock figures are measured in the waveform, not taken from the logic. The divider's count
begins at the clk4 edge that takes the restart release. The ideal DCO phase at the k-th reference
edge after it is the ring's phase at that edge plus k N, because the applied ratios less N add up
to the divider's own drift. The cancelled phase error is that ideal phase less the DCO phase at
the reference edge, from interpolated ph0 and ph4 edges and the ref_clk crossings at half supply.
A positive error is a late divider edge. An offset in the decode, such as a wrong COUNT_DELAY or
centring, moves the logic's e but not this error, and shows as the spread between the two.

The figures are listed below.

| Figure | Meaning |
|---|---|
| phase_error_ps | magnitude of the mean cancelled phase error over the last 32 cycles, in ps |
| count_error_periods | magnitude of the DCO periods between the reference edges that bound the last 32 cycles, less 32 N |
| settle_cycles | first tracked cycle at which two 32-cycle windows are both within 10 ps; the bench fails if none is |
| correction_sign | +1 when the start error shrinks over the first 8 tracked cycles, -1 when it grows |
| start_error_periods | first judged error of the main run |
| logic_error_ps, logic_spread_ps | the logic's own e over the last 32 cycles, and the waveform's mean less it |
| main_cpu_minutes, cpu_ms_per_step | CPU of the main transient from getrusage, and per solver time point |
| cpu_minutes | CPU of every simulation of the bench |
| devices | transistors in the five blocks and the top level |

The bench exits non-zero when ngspice fails or stops early, when a measure is missing, when the
loop is not tracking through the measured cycles, or when it has not settled. Under signoff it runs
at the typical corner only. The slow and fast corners run outside CI with `make loop-corners`.

## 3. Simulation settings

The transient uses trapezoidal integration with a maximum step of 4.8 ps, 50 steps a DCO period.
Three pulse sources on nets of their own put step corners every 5 ps from 20 to 75 ps after each
reference edge, so that the sense-amplifier flops regenerate within steps of 2 ps or less. Without
them, and without junction geometry on every device, the trapezoidal update of a regenerating
latch became nearly singular and the run stopped with nan solutions (TDC notes).

## 4. Results

The figures of the typical run are listed below. The simulation is that of
`signoff sim signoff/adpll.toml loop --corner tt` on the committed deck (schematic, junction
geometry on every device); its figures were then taken again from the same run folder with the
committed measurement code (`--measure-only`), which added the samplers' delay.

| Figure | Value | Limit |
|---|---|---|
| phase_error_ps, at the samplers' decision | 1.41 | at most 10 |
| previous 32-cycle window | 5.27 ps | |
| error at the ref_clk crossing, last window | 11.25 ps | |
| sampling_delay_ps | 9.84 | |
| count_error_periods | 0.0009 | at most 0.25 |
| settle_cycles | 73 of 80 tracked | |
| correction_sign | +1 | +1 |
| start_error_periods | +0.231 | |
| logic_error_ps, logic_spread_ps | -7.52, 8.93 | |
| preset run | 4.15779 GHz at fine 77, step 3.014 MHz, preset 77 + 130/256, rotation 4 | |
| devices | 895 | |
| main transient | 90,825 time points, 63 minutes of wall time on one core | |
| whole bench | about 80 minutes of wall time on one core, with the DCO search and preset run | |

The samplers decide 9.8 ps after ref_clk crosses half supply, measured by the bench's own runs
of the reference buffer and the fourteen samplers, with one sampler's pair crossing at the ring's
slope in this run (19.4 mV/ps) and the crossing halved nine times between a late and an early
reading. The loop aligns the ring with that instant, so at the ref_clk crossing the same window
reads 11.25 ps. Taking the error at the crossing would count a fixed delay of the reference path
as phase error, in the same way as the reference buffer's delay would be if the error were taken
at ref_in.

The logic's own e over the last window is -7.5 ps, a sawtooth of one TDC step that repeats every
8 cycles, because the reference edge walks through the eighths by 25/64 of a period a cycle. Its
mean is 8.9 ps below the waveform's, the sum of the quantisation's window mean and the decode's
offset, and the loop's integrator was still removing a frequency error of about 0.4 fine codes
from the preset, which the PI zero's 90-cycle time constant leaves at the end of the run.

The plot doc/plots/lock_transient.png shows the DCO frequency from the ph0 edges and both errors
over the tracked cycles. It was written by scripts/plot_lock.py from this run.
