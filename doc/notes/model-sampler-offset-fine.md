# Sampler offsets known only to 10 mV

The model bench found each sampler's two thresholds on a ramp of 20 mV steps, so every offset
was a multiple of 10 mV (0.35 ps at 3.6 GHz at tt) and could be off by 10 mV. The spur row had
0.09 dB to spare at the time, well inside what such an error can move.

A second run now steps each 20 mV bracket in 2 mV steps, approached from the side that the
first ramp came from, so the latch holds the same state before each decision as it did there.
Samplers k and k + 4 share their input nets, so each pair gets its own source, which rises
through one bracket of each sampler and then falls through the other two. Each threshold is then
known within 1 mV and each offset within 1 mV. The fine run takes 38 decisions against the
coarse run's 18.

At tt (run spur-model-tt, schematic) the 80 offsets moved by up to 6 mV and by 3.4 mV rms, every
one within its bracket, and no threshold failed to flip exactly once. The rms offset went from
21.5 to 20.7 mV. The fine run of a seed took 8 to 15 s against 3 to 4 s for the coarse one
(file times of that run), which adds about 1.7 CPU-minutes to the bench at each corner.
