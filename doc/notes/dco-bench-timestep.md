# DCO bench stopped with "timestep too small"

After the tap inverters were raised from 6 to 16 fins, 22 to 31 of the 64 tuning points at tt
and ss stopped with "Timestep too small" (ngspice named xdco.vr as the trouble node). The same
points passed with taps of 6 to 14 fins, and a 5 pF capacitor on vr did not help.

The cause was the bench load. Each tap drives an inverter of 110 fins that stands for about
6 fF of flop inputs, and its output carried only 1 fF. With faster tap edges, that output
switched in well under a picosecond, and trap integration cut the step without end.

The fix was to give each load inverter output 20 fF, a fanout load. Every point then passed at
all corners with the 16-fin taps. The DCO netlist did not change. Note that the loop bench
drives real flops from clk0 and clk4 and does not carry this load inverter.
