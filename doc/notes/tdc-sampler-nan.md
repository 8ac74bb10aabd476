# Nan solutions at the reference edge with a 4.8 ps step

Whole-loop runs at a 4.8 ps maximum step stopped with "timestep too small", and `set ngdebug`
printed "node ref_in is nan" 1 to 2 ps after ref_clk crossed half supply. The same stop was
reproduced in a smaller deck (DCO at band 16, fine 64, the TDC, the reference buffer and the
inverters that load clk0 and clk4 in place of the divider and output buffer, all transistors,
trap, 4.8 ps) and every node was saved up to the last accepted point.

ref_in is not the cause. It is the first node after the sources in the solution vector, and the
whole solution was nan when it was reported. ref_in itself was steady at the supply. Two causes
were found.

1. Nodes without junction capacitance. At tt the deck stopped at 0.385 ns. The output of the
   11-fin inverter on clk4, which had no junction geometry and only 0.15 fF of wire, grew by a
   factor of about five each step with alternating sign over the last four steps. With junction
   geometry on every transistor, those of the bench included, the tt deck ran 12 ns without any
   capacitance at ref_in.
2. The samplers' decision at ff. With the junctions in place the ff deck still stopped at
   5.332 ns, in the step after ref_clk passed 0.43 V. ref_clk, the last buffer node and the tails
   of all fourteen samplers grew with alternating sign by up to nine times a step. The samplers
   regenerate with a time constant of about 2.6 ps at ff, close to half the step, where the
   trapezoidal update of a regenerating latch is nearly singular. Newton then left the range of
   the model, and the nan stayed in the state, so cutting the step to 6e-24 s did not recover.
   The failure depends on where the steps fall. With the reference delayed by 1.3 ps the same deck
   stopped at the first edge (0.333 ns), and with 20 fF at ref_in it ran 40 ns at one alignment
   and stopped at 5.333 ns at another. The capacitance at ref_in does not remove the stop.

The circuits now carry junction geometry on every device, and the benches' own inverters carry it
too. Decks that run with a step above 2 ps add three pulse sources on nets of their own, with
corners every 5 ps from 20 to 75 ps after each reference source edge. ngspice cuts the step at
each corner, so the samplers' decision is taken in steps of 2 ps or less. With these corners the
ff deck ran 40 ns (16 reference edges) at 4.8 ps at two alignments that had stopped without them,
and tt and ss ran 12 ns. The 20 fF at ref_in stays as the pad and its wiring, for agreement with
the loop deck, and does not take part in the fix.

The corners cover decisions that resolve within 75 ps of the source edge. The sampler offset deck
of the spacing bench steps its input through each sampler's threshold, where a decision can take
100 ps. At a 20 ps step it stopped with the same nan at ss, 100 ps after an edge, so that deck
keeps its step at 4.8 ps.

The corners are not enough at ff. The tdc bench, with all five blocks at 4.8 ps, stopped with the
same nan at ff at 17.74 ns, 243 ps after a reference source edge and outside the window, at
4.8 GHz. The cause there was not traced. A step of 4.8 ps is therefore not shown safe at ff, and
the tdc bench fails at ff until its step is reduced there and the run repeated.
