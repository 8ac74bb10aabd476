# Phase Spacing

## 1. Bench

The spacing bench runs the DCO with the TDC and the reference buffer at fixed codes near 3.6 GHz
and measures where each of the eight ring nodes rises within the period. The codes come from the
lock search of the DCO bench on the nominal netlist. That search loads the ring with stand-in
devices, so the bench measures the frequency on its own deck and moves the fine code once by the
measured fine step. The same codes are then kept for the nominal run and for all ten mismatch
seeds, and the figure is untrimmed.

Each ring node is loaded as in the loop. The eight sense-amplifier flop inputs are those of the
TDC itself, clocked at 400 MHz through the reference buffer from a 50 ohm source with 20 ps edges
and 20 fF at ref_in. clk0 and clk4 drive the Gray counter and copy flops of the TDC and an
inverter each whose gate fins equal the clock gates of the rest of the loop (14 fins a side on
clk0 for the first divider cell and the output buffer input, 11 on clk4 for the restart and
output retime flops and the other buffer input). div_clk is held low through 200 ohm, and every
TDC output drives a two-fin inverter. Every transistor of the bench carries junction geometry as
the circuits do. The divider and the output buffer are left out to keep a run short. The taps
therefore see the gate load of those blocks but not their switching.

## 2. Mismatch

Every transistor instance receives a threshold offset through the BSIM-CMG instance parameter
`delvtrand`. The values are drawn from numpy's `default_rng(seed).normal(0, 0.015)` for seeds 1
to 10. A value written inside a subcircuit would be shared by all its instances, so every
subcircuit instance below a top cell is first given its own renamed copy. Each transistor of the
flattened circuit then has its own draw, taken in the order of the device lines of the rewritten
netlist (`netlist_seed<k>.sp` in the run folder). The draws cover the DCO, the TDC and the
reference buffer, in that order (602 transistors), and the load devices of the bench have none.
One draw of 15 mV sigma is used for every instance whatever its width, which is pessimistic for
the 448-fin ring devices.

In the BSIM-CMG build used here, a positive `delvtrand` lowers the threshold magnitude of both
n and p devices by the same amount. An `nmos_lvt` with `delvtrand=0.015` draws the drain current of
the plain device at a gate voltage 15 mV lower, and a test keeps this check.

## 3. Measurement

The run settings are listed below.

| Setting                  | Value                         |
|--------------------------|-------------------------------|
| Target frequency         | 3.6 GHz                       |
| Maximum step             | 2.78 ps (100 a period), trap  |
| Start-up left out        | 0.5 ns from the ring preset   |
| Periods averaged         | 8                             |
| Edge threshold           | vdd/2                         |
| Seeds                    | 1 to 10, plus a nominal run   |

For every period between successive rising edges of ph0, the error of node k is the time of its
nearest rising edge less the ph0 edge plus k/8 of that period. The errors are averaged over the
eight periods. An edge more than 1/16 of a period away from its slot stops the bench.

The input offsets of the eight phase samplers are measured on the same mismatch netlist of each
seed, in a second run beside the spacing run. The eight sampler cells of that seed's TDC are
clocked at 1 GHz through the reference buffer, and their inputs come from two stepped sources
through 500 ohm onto 5 fF, so that ph(k) less ph(k+4) is the same input d for every pair. d steps
once a reference cycle, between the decisions, from -120 to +120 mV in 6 mV steps and back down.
The threshold of each direction is the middle of the two levels between which the decision flips,
and the offset is the mean of the two thresholds, which takes out the hysteresis. Samplers 4 to 7
see -d. An offset is converted to time with the differential slope of ph0 less ph4 at its rising
crossings in the nominal spacing run.

The bench prints the figures below.

| Figure                 | Unit  | Meaning                                                 |
|------------------------|-------|---------------------------------------------------------|
| error_ps               | ps    | largest absolute node error over the ten seeds          |
| error_nominal_ps       | ps    | the same without mismatch                               |
| frequency_ghz          | GHz   | frequency of the nominal run at the codes used          |
| band, fine             |       | codes held for every seed                               |
| sampler_offset_rms_mv  | mV    | rms input offset of the 80 phase samplers of ten seeds  |
| sampler_offset_max_mv  | mV    | largest absolute offset among them                      |
| sampler_offset_rms_ps  | ps    | the rms offset divided by the ring's slope              |
| ring_slope_mv_per_ps   | mV/ps | slope of ph0 less ph4 at its rising crossings, nominal  |

The offsets of each seed are written to sampler_offsets_mv.txt in the run folder.

## 4. Results

The figures below are schematic results of transistor runs of the bench with hand-made corner
headers, one run folder a corner under build/hand (for example build/hand/ss/spacing). CPU covers
the whole bench (the lock search, one or two nominal runs and ten seed runs) on a shared machine.

| Corner            | Band | Fine | Frequency (GHz) | error_nominal_ps | error_ps | CPU (s) |
|-------------------|------|------|-----------------|------------------|----------|---------|
| ss                | 5    | 43   | 3.602           | 0.13             | 4.70     | 551     |
| ss, wscale 2      | 5    | 37   | 3.601           | 0.18             | 4.73     | 472     |
| tt                | 13   | 45   | 3.599           | 0.06             | 4.72     | 505     |
| ff                | 28   | 66   | 3.600           | 0.03             | 4.17     | 585     |

The specification row (5 ps at most) is judged at ss, where the worst node is ph6 with seed 8 and
the margin is 0.3 ps. The doubled-wire row has the same limit and passes by 0.27 ps. The tt and ff
runs are reported for reference. The whole bench stays under 10 minutes of CPU at every corner,
with little to spare at ff.
