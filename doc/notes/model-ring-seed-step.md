# Seed ring runs at 40 steps a period move the spur

Each mismatch seed's ring run takes about 4.5 CPU-seconds at 60 steps a period, 45 s a corner
over the ten seeds. At 40 steps a period the runs took about 255 time points instead of some
350. The spacing error of a node moved by up to 0.09 ps, the period by 0.12 to 0.21%, and the
slope of ph0 less ph4 at its crossings, which turns the sampler offsets into times, by up to
12% (seed 6 at ff). The spur sweep on those thresholds moved spur_dbc from -30.68 to
-30.48 dBc at tt and from -30.56 to -30.44 dBc at ss, a fifth to a quarter of the 0.56 to
0.68 dB that the spur row has to spare. The ring runs of the seeds were taken from the runs
`signoff sim -j 1 signoff/adpll.toml model --corner C` at tt, ss and ff (schematic) and rerun
one by one.

The seed ring runs keep 60 steps a period.
