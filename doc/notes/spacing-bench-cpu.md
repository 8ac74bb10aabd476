# Spacing bench CPU

The spacing bench took 10.9 CPU-minutes at ss and 11.9 at ss with doubled wires. Ten sampler
offset runs took 37 s each and ten spacing runs 30 s each (seed 1 at ss, timed alone), and the
lock search and the nominal runs took the rest. Both decks run at their maximum step, and trtol is
the default 7. No cut that was tried kept the figures. The bench is unchanged.

The offset deck steps its input once a 0.6 ns reference cycle. A 0.3 ns cycle gave the same
offsets for seed 8 and took 20 s instead of 37 s. In the whole bench it moved three of the 80
thresholds at ss by one 10 mV level, and at ss with doubled wires sampler 2 of seed 2 stayed
undecided for 136 ps and was still between levels at the read. The bench stopped. A 0.45 ns
cycle with the old 0.28 ns high time cured the late decision but still moved sampler 2 of seed 1
by a level. The threshold therefore depends on the low time as well, through the latch memory of
the hysteresis note, and the cycle stays at 0.6 ns.

The spacing deck runs at 100 steps a DCO period. At 50 steps a seed run took 16 s instead of
30 s, and the node errors of seed 8 at ss moved by 0.03 ps at most. The nominal run then reads
the ring 0.1% slower. The correction step picks fine code 54 instead of 55 at ss and 48
instead of 49 with doubled wires, and the whole bench moved error_ps from 4.394 to 4.370 ps at ss
and from 4.527 to 4.433 ps with doubled wires. It saved 1.4 and 1.1 CPU-minutes on a shared
machine, too little for a move of 0.09 ps against 5 ps.

A shorter average does not serve either. The ring is still settling at 0.5 ns, and the mean over
three periods instead of eight moved the worst node of a seed by up to 0.13 ps.
