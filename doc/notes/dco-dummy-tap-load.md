# DCO dummy taps sized for a stale clock load

The six dummy taps of the DCO carried 6 fF each, the load first estimated for clk0 and clk4, and
the DCO bench loaded clk0 and clk4 with inverters of 110 fins, said to be about 6 fF. Measured in
the six-block deck at 4.8 GHz and tt, the gates on clk0 take 2.15 fF of charge each edge and those
on clk4 1.91 fF, while a 110-fin inverter takes 12.8 fF. The taps on ph0 and ph4 therefore drove a
third of the load of the other six, and the DCO bench drove its taps into six times the real load.

The load was measured with a 0 V source between each tap and its net. The charge of each
transition, from halfway after the crossing before to halfway before the crossing after, over the
supply gives the load, less the 0.15 fF of wire (scripts/clock_loads.py).

The dummies on the taps of ph5 to ph7 are now 2.16 fF, like clk0 from ph4, and those on ph1 to ph3
1.92 fF, like clk4 from ph0. Each keeps its 0.15 fF of wire. The DCO bench loads clk0 and clk4 with
inverters of 19 and 17 fins and 0.15 fF of wire, which measured 2.19 and 1.95 fF of gate.

The lighter taps slowed the ring slightly. Band 0 at ss fell from 5.068 to 5.067 GHz, because a
tap whose output switches during its input edge puts more Miller charge on the ring node. The DCO
power near 4.8 GHz at tt fell from 12.28 to 12.18 mW.
