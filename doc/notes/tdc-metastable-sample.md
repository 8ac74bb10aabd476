# TDC counter sample late near a counter change

At ss and 3.6 GHz one counter sample (cr1) was still at 0.51 V, below the 80% level, 150 ps after
the reference edge. Its input had changed 15 ps before the sampling instant, so the sampler saw a
small difference and went metastable. It settled to a full level later in the cycle.

A sampler cannot bound its resolution time for an input at its threshold, so the bench counts an
output that is late inside the guard band (an eighth of a period for the counter, a sixteenth for
the phases) as late instead of wrong, and reports the count. The decoder does not use that sample,
because the counter is then near its change and the copy is read instead. The logic reads the
samples at the falling edge of ref_clk, more than a nanosecond later.

The final runs count one late output at ss (3.6 GHz) and none at tt or ff.
