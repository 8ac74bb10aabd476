# CI over its CPU budget

The whole CI is meant to stay within 200 CPU-minutes, so that it finishes in about 100 minutes on
a 2-core machine. Adding up the cpu_minutes that each bench printed in its `signoff sim` runs at
the corners and crossings that its rows name gives about 240 CPU-minutes.

| Bench | Runs | CPU-minutes |
|---|---|---|
| loop | tt, with its DCO search, preset run and sampler-delay runs | about 81 |
| tdc | tt, ss, ss with doubled wires, ff (3 ps step) | about 48, before the counter run at the DCO's top |
| dco | tt, ss, ss at -40 C, ss with doubled wires, ff | 25.7 |
| spacing | ss, ss with doubled wires | 23.3 |
| model | tt, ss, ff, and again under the fine_unit_capacitor fault | about 21 |
| divider | tt, ss, ff | 20.3 |
| power, output, logic, mash and its fault, pytest | | about 15 |

The whole transistor loop is the one bench past the 15 minutes a corner that a bench may take,
and it alone is 81 CPU-minutes, because junction geometry on every device raised its cost from 30
to about 43 ms a solver time point. The split pair of the plan (a settling run with behavioural
blocks and a short transistor leg at each corner) replaces it under CI, and the tdc bench's sweep
is the next largest cost. Until then CI fits in its 120 minutes only on a machine with more than two
cores, where the loop bench is the longest run at about 80 minutes.
