# Phase Spacing

## 1. Bench

The spacing bench runs the DCO with the TDC and the reference buffer at fixed codes near 3.6 GHz
and measures where each of the eight ring nodes rises within the period. The codes come from the
lock search of the DCO bench on the nominal netlist. That search loads the ring with stand-in
devices, so the bench measures the frequency on its own deck and moves the fine code once by the
measured fine step. The same codes are then kept for the nominal run and for all ten mismatch
seeds, and the figure is untrimmed.

Each ring node is loaded as in the loop. The eight sense-amplifier flop inputs are those of the
TDC itself, clocked at 400 MHz through the reference buffer from a 50 ohm source with 20 ps edges.
clk0 and clk4 drive the Gray counter and copy flops of the TDC and an inverter each whose gate fins
equal the clock gates of the rest of the loop (14 fins a side on clk0 for the first divider cell
and the output buffer input, 11 on clk4 for the restart and output retime flops and the other
buffer input). div_clk is held low through 200 ohm, and every TDC output drives a two-fin inverter.
The divider and the output buffer are left out to keep a run near 40 s of CPU. The taps therefore
see the gate load of those blocks but not their switching.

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
| Maximum step             | 1.39 ps (200 a period), trap  |
| Start-up left out        | 0.6 ns from the ring preset   |
| Periods averaged         | 10                            |
| Edge threshold           | vdd/2                         |
| Seeds                    | 1 to 10, plus a nominal run   |

For every period between successive rising edges of ph0, the error of node k is the time of its
nearest rising edge less the ph0 edge plus k/8 of that period. The errors are averaged over the
ten periods. An edge more than 1/16 of a period away from its slot stops the bench. Leaving out
1 ns of start-up instead of 0.6 ns moved the worst error by less than 0.02 ps at every corner.

The bench prints the figures below.

| Figure            | Unit | Meaning                                                   |
|-------------------|------|-----------------------------------------------------------|
| error_ps          | ps   | largest absolute node error over the ten seeds            |
| error_nominal_ps  | ps   | the same without mismatch                                 |
| frequency_ghz     | GHz  | frequency of the nominal run at the codes used            |
| band, fine        |      | codes held for every seed                                 |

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
