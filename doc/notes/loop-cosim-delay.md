# Logic outputs one nanosecond late

The first behavioural loop never settled: the filter input jumped by up to four periods from cycle to cycle. The divider restart and every other logic output changed 1.0 ns after the reference edge, so the aligned restart started the divider more than four periods late, beyond the counter's range. d_cosim, like the XSPICE gates and bridges, defaults to a delay of 1 ns. The loop deck now gives the logic model `delay=1e-12`.
