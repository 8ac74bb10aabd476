# Divider bench CPU

The divider bench took 7.4 to 8.7 CPU-minutes a corner in the last CI run, against an aim of 4.
Almost all of it is one transient of 798 DCO periods (490 for the ratio sweep, 272 for the
modulator sequence, the rest restart holds), and the ring run that sets the clock takes about
0.2 minutes. The divider and its drivers hold about 260 transistors, and each time point took
about 3.7 Newton iterations at 40 steps a period. The run has to stay one deck, because the
sequence follows a restart from the running state.

The first 25 ns of the tt deck (190 periods) were run with each setting below, to compare Newton
iterations, which the load on the machine does not move. The div_clk edges of each run were
compared with those of the 40-step run.

| Setting | Time points | Newton iterations | Result |
|---|---|---|---|
| Pulse clocks, 40 steps a period (before) | 10004 | 37324 | |
| Pulse clocks, 30 steps | 8119 | 32060 | |
| Pulse clocks, 25 steps | 7349 | 29287 | div_clk within 0.09 ps |
| Pulse clocks, 25 steps, trtol = 20 | 7349 | 29287 | no change |
| Pulse clocks, 25 steps, reltol = 2e-3 | 7349 | 28865 | 1.5% fewer |
| Pulse clocks, 20 steps | 7557 | 63663 | iterations more than doubled |
| Sine clocks, 30 steps | 5814 | 24531 | |
| Sine clocks, 25 steps (kept) | 4858 | 22127 | div_clk 1.9 ps later at tt, 4.4 ps at ss |
| Sine clocks, 20 steps | | | stopped with "timestep too small" at ca1 |

At 25 steps a period with pulse clocks the run still held 39 time points a period. The extra
points come from the breakpoints of the two pulse sources, four a period, after each of which
ngspice restarts with a short step. The truncation error did not limit the step, as trtol
showed. The bench therefore drives its tap buffers from sine sources of the same frequency
that cross half supply where the pulses did, through the same 50 ohm and two inverters each way.
The buffers square the edges up, so the divider still sees real edges. The tap edges come
about 2 ps later at tt and 4 ps later at ss, because the first inverter sees a slower input. The
early modulus change therefore lands closer to the div_clk edge than before (9.7 ps against
11.4 ps at tt), which still lies inside the window and tests its early end harder.

With 20 steps a period and sine clocks the run stopped at 7.0 ns with "timestep too small" at
ca1, the input of the first tap inverter. With pulse clocks at 20 steps the same deck ran, but
each step took 8.4 iterations. The step stays at 25 a period, which ran at ss over 40 ns and
over the whole deck at tt, ss and ff.

The whole bench then ran as listed below (`signoff sim -j 1 signoff/adpll.toml divider --corner
tt`, and the same at ss and ff, schematic). The runs before the change were made from the
previous commit, and those after are in build/signoff/new7-div-CORNER. Both shared a machine loaded with about ten processes on eight
cores, and the same tt deck took 4.8 CPU-minutes in an earlier run with less load.

| Corner | CPU before (min) | CPU after (min) | Time points | Wrong cycles | Early change (ps) | Late change (ps) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 7.7 | 5.9 | 41933 to 20309 | 0, unchanged | 11.4 to 9.7 | 393.0 to 390.9 | 0.0358 to 0.0360 |
| ss | 7.2 | 4.7 | 41877 to 20340 | 0, unchanged | 12.5 to 8.4 | 393.8 to 389.4 | 0.0238 to 0.0239 |
| ff | 8.2 | 5.8 | 45012 to 20308 | 0, unchanged | 14.5 to 13.8 | 294.0 to 293.0 | 0.0550 to 0.0552 |

The restart lead and the latency stayed at 1, and the clock moved by 0.02% at most, because the
ring run that sets it now times one period from a ph0 rise instead of two. The bench stays above
the aim of 4 CPU-minutes a corner. What is left is 798 periods of a deck of about 260
transistors at 25 steps and 4.5 Newton iterations a step. Shortening the modulator sequence or
the sweep would cut it further, but both are part of the row.
