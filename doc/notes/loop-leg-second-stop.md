# Second stop of the leg not taken at ff

The first leg at ff under signoff (`signoff sim -j 1 signoff/adpll.toml loop --corner ff`, 3 ps step) took the first stop at 41.5 ns and centred the release (0.494 period before its clk4 edge), but ran through the second stop at 44 ns to the end of the run. The second shift's measures were then taken at 131 ns and asked for a shift of -363 periods, and the bench failed on its range check. Both stops had been set at the start of the run with `stop when time=T`, and the tt and ss legs had taken both. The deck now sets each stop only after the previous one has been taken (`stop when time > T`), deletes each once taken, and the bench checks that the second shift was measured between the two stops. A small deck with the same control lines took both stops, with shifts of either sign. The ff leg's transient took 2280 s at 3 ps (46,626 time points).
