# Sampler offset deck without breakpoints

The sampler offset deck of a seed took about 13.6 CPU-seconds at tt, 18 decisions of eight
samplers with 2526 time points and 7700 Newton iterations. Matrix load, that is BSIM-CMG
evaluation, took 92% of it. The breakpoint sources of the system deck, one every 20 ps across
each sampling window, hold the step near 0.5 ps there. Without them a seed took 1860 time
points and about 5900 iterations, 24% fewer. Over the ten seeds at tt, ss and ff, 239 of the
240 sampler offsets stayed the same. Sampler 4 of seed 3 at ff moved by 10 mV (one of its two
thresholds by one level), and the spur at ff stayed at -31.28 dBc because seed 6 sets it.
The deck now has no breakpoint sources.

Without the breakpoints most time points lie at the 4.8 ps maximum step, so a larger one was
tried. At 6 ps the run of seed 4 at ff stopped after 399 time points, and at 8 ps seeds 1 to 4
at ff stopped, where the regeneration of a near-threshold decision diverges. At tt and ss both
ran and kept the offsets. The maximum step stays at 4.8 ps. The decks were those of the runs
`signoff sim -j 1 signoff/adpll.toml model --corner C` at tt, ss and ff (schematic), rerun one
by one.
