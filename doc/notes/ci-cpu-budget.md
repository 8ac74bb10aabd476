# CI over its CPU budget

The whole CI is meant to stay within 200 CPU-minutes, so that it finishes in about 100 minutes on
a 2-core machine. The split pair now runs the loop at every corner, and adding up the cpu_minutes
that each bench printed in its last `signoff sim` runs at the corners and points that its rows name
gives about 290 CPU-minutes. The table lists them, with the runs of the previous stage beside them.

| Bench | Runs | Previous stage | This stage |
|---|---|---|---|
| loop | tt only (whole loop), now tt, ss and ff (split pair) | 81 | 32.2, 31.1 and 45.1 |
| tdc | tt, ss, ss with doubled wires, ff | 10.3, 8.7, 9.4, 16.1 | 10.2, 8.4, 8.1, 13.5 on a loaded machine, with two sweep edges sharing a divider cycle (the note on the TDC word bench CPU) |
| model | tt, ss, ff, and again under the fine_unit_capacitor fault | 22 | 8.1, 5.3, 6.0, twice, and about 1.6 a corner of Python |
| spacing | ss, ss with doubled wires | 13.8, 12.2 | 5.4, 5.5 |
| dco | tt, ss, ss at -40 C, ss with doubled wires, ff | 22.5 | 3.4, 3.0, 3.5, 3.1, 2.9 on a loaded machine, 2.6 to 2.8 scaled by time-step slots (doc/notes/dco-bench-cpu.md) |
| divider | tt, ss, ff | 23.7 | 5.9, 4.7, 5.8 on a loaded machine (doc/notes/divider-bench-cpu.md) |
| dither | tt, ss, ff | | 1.7, 2.0, 1.8 |
| power, output and its fault, logic, mash and its fault, pytest | | about 15 | about 17 |

The tdc and dco benches were cut by sharing one DCO run among their searches, starting the sweep
once the divider runs evenly, fewer but sufficient sweep edges, and a coarser step where the figure
does not move (doc/notes/tdc-bench-cpu.md, doc/notes/dco-bench-cpu.md). They fell from 86 to about
66 CPU-minutes. The spacing bench no longer measures the sampler offsets, which the model bench
measures for the same seeds at every corner, and its seed runs take 50 steps a period. Its two
points fell from 30.5 to 10.9 CPU-minutes in runs one after the other here (26.0 in the last CI run,
the note on the spacing bench CPU). The tdc bench runs a shorter probe and a counter run of four
cycles. Its five-block time points fell by about a tenth. Its two sweeps, about three quarters of
them, keep one reference edge a divider cycle, as the plan tests of the sweep require (the note on
the TDC word bench CPU).

The largest part is now the transistor leg at ff. The five blocks stop with "timestep too small" at
a 4.8 ps step there, so the leg runs at 3 ps and its transient takes about 38 CPU-minutes, against
the 25 that the leg is allowed. Finding the device behind that stop and running ff at 4.8 ps would
bring the loop to about 90. The model bench is run twice because its planted fault reruns every
corner, and its spur runs (ten mismatch seeds of the ring and samplers at each corner) doubled its
cost. CI therefore needs about 145 minutes on 2 cores and does not meet the 120 that it is allowed
there. On this machine's 8 cores the loop at ff, about 50 minutes, is the longest run.
