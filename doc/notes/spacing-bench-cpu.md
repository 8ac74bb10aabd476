# Spacing bench CPU

The spacing bench took 13.8 CPU-minutes at ss and 12.2 at ss with doubled wires in the last CI
run. Each seed ran two decks side by side. The ring with the TDC ran 3.28 ns at 100 steps a
period (1286 time points, about 30 s), and the eight samplers of the seed on a stepped input ran
25.45 ns at 4.8 ps (about 37 s). The lock search (about 5900 time points of the DCO alone) and the
two nominal runs took the rest, about 1.5 minutes.

Two cuts were made.

1. The sampler offset runs are left out. The model bench draws the same threshold offsets on the
   DCO and TDC devices of seeds 1 to 10 and measures the eight samplers of each seed at every
   corner. The mismatch rewrite draws the devices in netlist order, DCO and TDC first, and the
   reference buffer devices that only the spacing bench adds come after them. The 238 sampler
   device lines of seed 3 carry the same values in both netlists. No row takes the offsets from
   the spacing bench. The deck and its read are now shared TDC measurement code, for the model
   bench.
2. The seed runs take 50 steps a period (702 time points). The nominal runs keep 100 steps,
   because they set the fine code.

The table below compares `signoff sim -j 1 signoff/adpll.toml spacing --corner ss` on the bench
before the cuts (`--out build/signoff/base-spacing-ss`) and after them (`after-spacing-ss`), on
the schematic, one after the other on a shared machine.

| Point | CPU before (min) | CPU after (min) | error_ps before | error_ps after | Codes before, after |
|---|---|---|---|---|---|
| ss | 16.06 | 5.41 | 4.394 | 4.361 | 4/55, 4/55 |
| ss, wscale 2 | 14.47 | 5.46 | 4.527 | 4.500 | 4/49, 4/49 |

The figure moved by -0.033 ps at ss and -0.027 ps with doubled wires, against margins of 0.606 and
0.473 ps. The worst node stayed ph6 of seed 8.

## Cuts that failed

A 50-step nominal run reads the ring 0.1% slower. The correction step then picked fine code 54
instead of 55 at ss and 48 instead of 49 with doubled wires, and error_ps moved from 4.394 to
4.370 ps at ss and from 4.527 to 4.433 ps with doubled wires, a fifth of that margin.
The nominal runs therefore keep 100 steps.

A shorter average does not serve either. The ring is still settling at 0.5 ns, and the mean over
three periods instead of eight moved the worst node of a seed by up to 0.13 ps.

The offset deck steps its input once a 0.6 ns reference cycle. A 0.3 ns cycle took 20 s instead
of 37 s but moved three of the 80 thresholds at ss by one 10 mV level, and at ss with doubled wires
sampler 2 of seed 2 stayed undecided for 136 ps and was still between levels at the read. A 0.45
ns cycle with the old 0.28 ns high time cured the late decision but still moved sampler 2 of seed
1 by a level. The threshold depends on the low time as well, through the latch memory of the
hysteresis note, and the shared deck keeps 0.6 ns unless its caller asks for another cycle.
