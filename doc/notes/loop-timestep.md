# Maximum time step of the whole loop

Whole-loop decks with the transistor divider stopped within a few nanoseconds with "Timestep too small" (at 1.0 to 5.5 ns, moving with the logic's output delays), at a 4.8 ps maximum step, which is 50 steps a DCO period at 4.15625 GHz. The run with the transistor DCO and divider and the other blocks behavioural was repeated to 12 ns with other settings: gear integration, gmin and rshunt, and trtol = 1 all stopped at the same place, while a maximum step of 3, 2.4, 2 or 1 ps ran through. The loop bench now uses a 3 ps maximum step, about 80 steps a period. Fifty steps a period is not an accuracy limit of ASAP7. The stops with the transistor TDC were nan solutions in the step that spans the samplers' decision after a reference edge, and in nodes without junction capacitance, as the TDC note on nan solutions at the reference edge describes. With junction geometry on every device and step-limiting breakpoints across each sampling window, the DCO, TDC and reference buffer ran at 4.8 ps at tt, ss and ff, but the five blocks together still stopped at ff at 4.8 ps, 243 ps after a reference edge, so 4.8 ps is not shown safe at ff. The deck with the TDC behavioural was not run again with junction geometry on the divider.

The first whole run at the typical corner with the 3 ps step then stopped at 47.25 ns, on a falling edge of the reference, and the fast corner stopped at its first reference edge. The bench fed ref_in from 50 ohm into the buffer's two-fin input alone, a time constant of about 0.01 ps, which the trapezoidal rule could not follow through a 20 ps edge. With 20 fF of source wiring and pad at ref_in (a 1 ps time constant, small against the edge) the fast corner ran through at 3 ps, as it did at 2 and 1.5 ps without the capacitance. At 4.8 ps the typical deck still stopped, at 3.5 ns.
