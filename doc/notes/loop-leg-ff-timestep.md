# Transistor leg at ff with a 4.8 ps step

The first transistor leg at ff (`python3 benches/loop.py` with the ff corner files, 4.8 ps maximum
step, `set xtrtol=7`) stopped with "timestep too small" at 21.56 ns, half a nanosecond after the
open-loop flush released the divider, and the step fell to 6e-24 s. The leg and its open-loop run
were then moved to 3 ps at ff.

That leg ran with a scratch stand-in for the dither delay, a 1 ohm resistor from ref_in to
ref_delayed. Its deck, cut at 22.5 ns and run again with the committed logic library and top
level, stopped at 21.5606 ns as before. The same deck with the transistor dither delay in place of
the stand-in, at the codes of the last ff leg under signoff (band 22, fine code 74), ran through
23 ns at 4.8 ps. The first stop did not recur once the dither delay was placed.

With the dither delay in place, the leg at 4.8 ps (`signoff sim -j 1 signoff/adpll.toml loop
--corner ff`, schematic) stopped again, at 28.49 ns, with "cause unrecorded". The leg's deck, its
control block cut to `set xtrtol=7`, `set ngdebug` and `tran 4.8e-12 28.6e-9 0 4.8e-12 uic`,
stopped at 25.36 ns in 7 minutes and printed "non-convergence, node ref_in is nan" from the failing
step on. ref_in is the first node that ngspice checks, and the whole solution was nan. The three
stops have the following in common.

1. Each fell in the step after clk4 had risen through 0.70 V, while clk0 finished its fall and the
   divider's restart and output retime flops (xrst and xout, TSPC on clk4) discharged their y
   nodes.
2. The accepted points before each stop showed no growing oscillation on any node.
3. The divider held a different state at each stop, and the state of the 25.36 ns stop had passed
   at 22.95 ns in the same run.

The stop depends on where the steps fall across that edge, and no single device could be named,
so no change to a circuit is proposed. The cut deck with `set xtrtol=1` ran through 28.6 ns at
4.8 ps, but took 12,079 time points (2,993 of them rejected) where the deck at `set xtrtol=7` had
taken 5,882 to 25.36 ns. A tighter truncation test avoids the stop only at about twice the cost.
With `.option method=gear` the same deck stopped at 1.22 ns, just after the first reference edge.

The leg, its open-loop run and the whole loop now take a maximum step of 4 ps at ff, 60 steps a DCO
period. The ff leg ran through at 4 ps in 29,796 time points, against 46,669 at 3 ps in the last
ff leg under signoff, which was also 9 reference cycles longer. The tdc bench keeps 3 ps at ff,
because no ff run of its deck at a longer step was made.
