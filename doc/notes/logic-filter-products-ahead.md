# Filter products registered a cycle ahead

The routed logic missed setup by about 7.6 ns on the path from the TDC samples, captured on the
falling edge of ref_clk, to the fine code on the next rising edge (the note on the filter's half
cycle gives the first two attempts). This third attempt moved every product that does not need
the new sample out of that half cycle. G Kp and G Ki are registered with G, from the gain that the
next edge makes current, and the feed-forward product of the step and the two gains is registered
on the edge before the step falls due. The half cycle then holds the decode, e, the two products
of e with registered constants, the integrator sum and its clamp, the rounding and the code clamp.
The thermometer array of the fine code is registered at the same edge.

The new loop_filter was compared with the old one in Icarus over 200,000 cycles of random inputs,
gain loads, fine loads, word steps, step clears and band shifts (seed 7). e, G, the fine code and
the 128 fine bits agreed in every cycle. The logic tests (77) and the logic bench (203 cases,
`signoff sim -j 1 signoff/adpll.toml logic`) passed.

Synthesised by the flow's own Yosys step at the slow corner and timed with ideal clocks in
OpenSTA, the worst setup slack moved from about -7,050 ps to -6,459 ps. The path still runs
through about 150 cells at about 52 ps each (7,675 ps from the falling edge), through the decode,
the product of e and the 48-bit sums and clamps, against about 24 such cells in the 1,250 ps of
the half cycle.

The half cycle cannot hold this arithmetic. A second register stage between e and the code closes
the path, but it adds a reference cycle to the loop's latency, which moves the bandwidth and the
peaking, and the filter's gains would have to be chosen again against the model and rerun through
every loop bench. That change is not made here, and flow_setup stays open with its best figure.
