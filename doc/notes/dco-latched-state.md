# DCO held a latched state with weak latches

With the latch inverters at 3/8 of the ring inverters, the ring did not start at band 0 from a
preset with alternate nodes high (ph0, ph2, ph4, ph6 at vdd), nor at tt from all nodes low or
from a supply ramp. The nodes settled at 0.50 V and 0.08 V, and the virtual supply stayed up.

The cause is the single-ended loop inside the ring. Node ph(k) is driven from ph(k+3), so the
eight ring inverters form one loop of even length, which has two stable states with alternate
nodes high. In that state ph(k) and ph(k+4) are equal and every latch fights its ring inverters,
but a weak latch cannot pull a node through the threshold. At 1/2 the state broke only after
more than 2 ns at tt, so it sits near the edge of stability.

The fix was to raise the latch to 3/4 of the ring inverter (336 fins against 448). Every preset
tried then started within 2 ns at tt, ss and ff. The stronger latch slowed band 0 by about 17%,
so the fixed node capacitance was cut from 130 fF to 90 fF and the band LSB set to 33 fF.
