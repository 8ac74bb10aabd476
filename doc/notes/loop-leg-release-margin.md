# Restart release at the clk4 edge

The first transistor leg at tt (`python3 benches/loop.py` with the tt corner files, a single reference shift after the release) started with a waveform error of +0.001 period, while the logic's own e read +0.95 period. The restart release reached the divider 2.8 ps before the clk4 edge that the waveform measurement took as the divider's start, and the retiming flop took the next edge instead. The divider ran one period late, the loop pulled the fine code from 76 to 64 to remove a phase error that the waveform did not show, and the ten held cycles drifted by 0.62 period (leg_phase_error_ps 67). Which clk4 edge takes a release that lands within a few picoseconds of it cannot be told from the analog waveform, and the whole loop's measurement makes the same assumption.

The leg now stops once more in the cycle before the release. From the restart's rise, one reference cycle earlier and with the same delay from its reference edge, and the ring's measured phase and period, it predicts the wait from the release to the next clk4 edge and shifts the reference so that the wait is half a period. The second run at tt measured a wait of 0.499 period. Applied to the whole loop's preset run cut at the first stop, the same prediction gave a wait of 0.674 period against the 0.673 measured to the ph4 rise. The bench fails when the wait it measures in the waveform lies outside 0.25 to 0.75 period.
