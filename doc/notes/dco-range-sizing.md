# DCO range missed at both ends with switched capacitors only

The first sized DCO had no fixed node capacitance, and its band LSB was 31 fF on each node.
Band 0 ran at 17.1 GHz at tt, and band 31 at fine 127 ran at 4.1 GHz at ff, which is above the
3.42 GHz limit.

The cause is the intrinsic delay of the ring, which is a large share of the period near band 0
and changes less between corners than the switched capacitance does. The period is close to
a + s C for node capacitance C, and at ss the slope s is 3.6 times the ff slope (drive spread 2.4
and cscale 1.5), while a changes only by 1.7 times.

The fix was to fit a and s at each corner from band 0 and band 31, then add a fixed 130 fF on
each node so that band 0 at ss lands near 5.5 GHz, and to raise the band LSB to 35.7 fF so that
band 31 at ff lands near 3.2 GHz. The stronger latch of the latched-state fix later moved these
to 90 fF and 33 fF. Note that band 0 at ff runs at about 12 GHz.
