# Reference shift before the aligned restart

The transistor leg was first planned to shift the reference during the open-loop flush, before the aligned restart, by the predicted first tracked error. That cannot start the leg in lock. The first tracked error equals the wait from the restart release to the clk4 edge that takes it plus the fixed delay from the reference edge to the release (25 ps, 0.10 period at tt). In the whole loop's preset run at tt the first error was +0.773 period and the wait 0.678. A shift before the restart moves both by the same amount, and where the clk4 edge passes the release the error jumps back by one period. With the retiming flop kept 0.1 period clear of its own edge, the first error can only be brought to between about 0.2 and 1.1 periods.

The leg now shifts the reference twice. The first shift, in the cycle before the release, only centres the release between two clk4 edges (see the note on the release margin). The second comes 0.5 ns after the reference edge that releases the restart, when the divider's count has begun. The control block measures the release, the anchor (the ph4 rise after it) and the ring's period over its last eight periods, predicts the first tracked error at the samplers' decision on the next reference edge, and delays the reference and the step-corner sources by that error. The divider's start no longer moves. The error falls one for one with the shift. The same prediction, applied to the waveforms of the whole loop's preset run cut at the stop, gave +0.7731 period against the +0.7729 that run measured.
