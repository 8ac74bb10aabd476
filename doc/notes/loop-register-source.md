# Register source and the first reset

The loop bench drives the register port from an XSPICE d_source. With rst_n low from time zero, the logic only reset at the first reference edge, 1 ns in, and until then its outputs held Verilator's initial zeros: restart low and a modulus of 0, then 63. The transistor divider ran from its all-zero initial state with those ratios and, in a bring-up run with a behavioural DCO, the simulation stopped with "timestep too small" a few nanoseconds later.

A falling edge on rst_n resets the logic at once, but d_source silently dropped every change of its file when the first one came earlier than about 0.1 ns (tried at 2, 10 and 50 ps; 200 ps works): rst_n then never fell and no register was written. The bench now starts rst_n high and pulls it low at 0.2 ns, which resets the logic 0.8 ns before the first reference edge.
