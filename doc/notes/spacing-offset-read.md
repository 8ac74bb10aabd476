# Spacing bench: sampler offset read before a slow decision

At ss with every wire load doubled, the spacing bench stopped at seed 2 with "sampler decision
not a level during the ramp" (`signoff sim -j 1 signoff/adpll.toml spacing --corner ss`, run
folder build/signoff/cross-spacing-ss, point ss_wscale_2). The spacing runs of seeds 1 and 2 had
finished, and the ss point without doubled wires passed.

The failing decision is sampler s2 of seed 2 on the falling half of the ramp, at +10 mV after
+20 mV. That input lay within a fraction of a millivolt of the sampler's threshold. The latch
regenerated slowly. Its output stayed at vdd for 130 ps after the ref_clk rise and crossed half
supply 153 ps after it. The offset deck reads every decision at the ref_clk fall, 151 ps after
the rise, and found 0.38 V there. The other 41 decisions of that sampler were full levels.

The read instant assumes that a decision resolves within 100 ps. A latch takes longer the nearer
its input is to threshold. A fixed read can always be passed, and a ramp of fixed 10 mV steps
lands that near a threshold for some seed. Doubled wires slow the regeneration at ss, which made
this seed the first to show it.

The fix is in the measurement, not in the sampler. The offset deck now reads each decision 50 ps
before the next ref_clk rise, which gives it about 550 ps, and runs to the last of those reads.
The same bench then gave 4.394 ps at ss and 4.527 ps at ss with doubled wires, with every decision
a level (`signoff sim -j 2 signoff/adpll.toml spacing --corner ss`, run folder
build/signoff/lead-spacing-ss), the figures of the runs before the change.
