# Start phase after the aligned restart

With the behavioural blocks the loop locked, but the mean phase error of the last 32 cycles was 10.3 ps, just over the limit, after 96 cycles. The first tracked error was -0.48 period. The aligned restart starts the divider on the first clk4 edge after the release, so the first divider edge lands anywhere within one period of its nominal place, set by the ring's phase at that moment. The PI tail then takes about a hundred cycles to remove such an offset (design review fault 4).

The loop bench now makes a short preset run to the first tracked cycles, reads the first error and the wait from the release to the next clk4 edge, and rotates the ring's initial state by whole eighths so that the main run starts within a quarter period. The main run prints the start error it reached (start_error_periods).

A first-order noise-shaped fine code was tried as well, to remove the offset that rounding of the fine code leaves. It did not change the behavioural run, whose remaining ripple is the quantisation of the TDC itself (a sawtooth of one eighth that repeats every eight cycles at this word), and it was taken out again.
