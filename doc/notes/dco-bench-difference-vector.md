# DCO bench: no vector v(ph0,ph4) in a control-block measure

The first deck that timed the ring on the difference of ph0 and ph4 wrote
`meas tran p0_c1 when v(ph0,ph4)=0 cross=1`. Every such measure failed with "no such vector as
'v(ph0,ph4)'", and the run ended at both ends of the range without a frequency. The bench failed
as it should.

The cause is that `meas` inside .control looks its variable up as a vector of the plot, and the
plot holds v(ph0) and v(ph4) but no vector of their difference. A .meas line outside .control
takes v(a,b), which is why the form looked safe.

The fix is to make the vector after each transient with `let ph0_ph4 = v(ph0) - v(ph4)` and to
measure `when ph0_ph4=0`. The deck saves ph4 only when a point counts on the difference.
