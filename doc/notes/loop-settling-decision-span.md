# Samplers' search span at the slow corner

The samplers' decision search places the ring crossing against the reference source edge, not against the ref_clk crossing, and the whole loop searched from 30 ps before to 60 ps after that edge. A settling run that narrowed the span to -15 to 45 ps found the decision at tt (44.8 ps after the source edge, 9.8 ps after ref_clk) but failed at ss, where the reference buffer alone takes 42 ps and the sampler read high at both ends. The span is now 0 to 90 ps after the source edge, which holds the buffer and the decision at every corner.
