# Phase Spacing

## 1. Bench

The spacing bench runs the DCO with the TDC, the dither delay and the reference buffer at fixed
codes near 3.6 GHz
and measures where each of the eight ring nodes rises within the period. The codes come from the
lock search of the DCO bench on the nominal netlist. That search loads the ring with stand-in
devices, so the bench measures the frequency on its own deck and moves the fine code once by the
measured fine step. The same codes are then kept for the nominal run and for all ten mismatch
seeds, and the figure is untrimmed.

Each ring node is loaded as in the loop. The eight sense-amplifier flop inputs are those of the
TDC itself, clocked at 400 MHz through the dither delay (dither off, trim 8) and the reference
buffer from a 50 ohm source with 20 ps edges and 20 fF at ref_in, as in the top level. clk0 and clk4 drive the Gray counter and copy flops of the TDC and an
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
netlist (`netlist_seed<k>.sp` in the run folder). The draws cover the DCO, the TDC, the
reference buffer and the dither delay, in that order (636 transistors), and the load devices of
the bench have none. The dither delay comes last, so the other cells keep the draws that they
had before it was added.
One draw of 15 mV sigma is used for every instance whatever its width, which is pessimistic for
the 448-fin ring devices.

In the BSIM-CMG build used here, a positive `delvtrand` lowers the threshold magnitude of both
n and p devices by the same amount. An `nmos_lvt` with `delvtrand=0.015` draws the drain current of
the plain device at a gate voltage 15 mV lower, and a test keeps this check.

## 3. Measurement

The run settings are listed below.

| Setting                  | Value                                          |
|--------------------------|------------------------------------------------|
| Target frequency         | 3.6 GHz                                        |
| Maximum step, nominal    | 2.78 ps (100 a period), trap                   |
| Maximum step, seeds      | 5.56 ps (50 a period), trap                    |
| Start-up left out        | 0.5 ns from the ring preset                    |
| Periods averaged         | 8                                              |
| Edge threshold           | vdd/2                                          |
| Seeds                    | 1 to 10, two side by side, plus a nominal run  |

For every period between successive rising edges of ph0, the error of node k is the time of its
nearest rising edge less the ph0 edge plus k/8 of that period. The errors are averaged over the
eight periods. An edge more than 1/16 of a period away from its slot stops the bench.

The nominal runs keep the finer step because their frequency sets the fine code. At 50 steps a
period the ring reads about 0.1% slow, which moved the correction by one fine code. The seed runs
take the codes as set and measure each node against the ring's own period, where the coarser step
moved a node error by 0.03 ps at most.

The input offsets of the phase samplers are not measured here. The model bench draws the same
threshold offsets on the DCO and TDC devices of seeds 1 to 10 and measures the eight samplers of
each seed at every corner (the phase-domain model datasheet, sections 6 and 7).

The bench prints the figures below.

| Figure                 | Unit  | Meaning                                                 |
|------------------------|-------|---------------------------------------------------------|
| error_ps               | ps    | largest absolute node error over the ten seeds          |
| error_nominal_ps       | ps    | the same without mismatch                               |
| frequency_ghz          | GHz   | frequency of the nominal run at the codes used          |
| band, fine             |       | codes held for every seed                               |

The node errors of each seed are written to errors_ps.txt in the run folder.

## 4. Results

The figures below are schematic results of the bench under signoff, from
`signoff sim -j 1 signoff/adpll.toml spacing --corner C` for C = ss and tt at commit 0fb7cde (run
six-0fb7cde), each of which also runs its point with every wire load doubled. Every transistor
carries junction geometry. CPU covers the whole bench (the lock search, the nominal runs and ten
seed runs, two at a time).

| Corner       | Band | Fine | Frequency (GHz) | error_nominal_ps | error_ps | CPU (min) |
|--------------|------|------|-----------------|------------------|----------|-----------|
| ss           | 4    | 55   | 3.600           | 0.17             | 4.37     | 2.1       |
| ss, wscale 2 | 4    | 49   | 3.599           | 0.25             | 4.50     | 2.2       |
| tt           | 12   | 58   | 3.601           | 0.06             | 4.55     | 2.3       |
| tt, wscale 2 | 12   | 53   | 3.601           | 0.05             | 4.57     | 2.3       |

The specification row (5 ps at most, judged at ss) is met with 0.63 ps to spare, and the
doubled-wire row with 0.50 ps. Before the dither delay was placed in the deck and the DCO's dummy
taps were set to the measured clock loads, the clean-clone CI of commit 50a3678 read 4.361 ps and
4.500 ps at ss, against 4.367 and 4.504 ps now. The row moved 0.006 ps towards its limit and the
doubled-wire row 0.004 ps. The
tt point, which no row judges, reads 4.55 ps, closer to the limit than ss. The ff corner was not
run.

The rms of the node errors over the ten seeds is 1.83 ps at ss (1.86 ps with doubled wires). With
the sampler offsets of the model bench at ss (0.72 ps rms as a time), that gives about 2.0 ps rms of
static error per phase decision. The plan budgets 1.0 ps rms of output jitter for this line. How
much of the static error reaches the output depends on the dither and the loop, and the model bench
carries both into its spur figure. No circuit change was made for it.
