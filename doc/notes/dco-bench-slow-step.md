# DCO bench stopped at slow points with a long step

At ss and -40 C, the points (30, 127) and (31, 127), which run near 1.24 to 1.33 GHz, stopped
with "timestep too small" at xdco.vr. The step plan gave each point 50 steps a cycle, so these
slow points ran with a maximum step near 16 ps. The same points passed with a 4 ps step.

The cause is that the step was planned from the ring period alone. The tap buffers and the load
inverters switch with edges near 17 ps whatever the ring frequency, and a 16 ps step is as long
as those edges.

The step plan now keeps 50 steps a cycle but never exceeds 4 ps. Every point below 5 GHz
therefore runs at 4 ps, which costs CPU at the slow bands. To pay for it, each point now starts
counting after one and a half guessed periods instead of 0.5 ns and counts two periods instead
of six. From its preset the ring's second period is within 0.1% of its final value at band 0 and
the first at band 31, and a noiseless run needs no averaging. The guesses, interpolated in period
between the two ends, ran 0 to 12% slow at ss, so the plan allows for 8%.
