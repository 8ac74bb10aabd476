# Divider tested below the frequencies it can see

The divider bench clocked the divider at fixed frequencies of 5.8, 5.2 and 7.0 GHz at tt, ss
and ff, while band 0 of the DCO reaches 7.6, 5.1 and 10.8 GHz once its junction geometry is in
place. A band search that starts from band 0 would therefore present frequencies that no run had
shown to divide. At 12 GHz the bench's late modulus change, 380 ps after a div_clk edge, also
came after the register had loaded for a ratio of 4, whose cycle is only 333 ps.

The cause of the second fault is the ratio window itself. A change after edge k must reach the
register half a period before edge k+1, so for a ratio N it must come within (N - 0.5) T less
the setup, which for a ratio of 4 falls below 400 ps above 8.5 GHz.

The bench now takes its clock from its own DCO run at the corner, band 0 at fine 0, and moves
the late change to the earlier of 380 ps and 3 DCO periods. The divider needed no change. It
counted every cycle right at 7.58, 5.08 and 10.80 GHz, so the highest band it supports is band 0
at every corner (divider datasheet, section 5). Where a run fails at band 0, the bench bisects
the bands for the fastest one that divides without error and prints it.
