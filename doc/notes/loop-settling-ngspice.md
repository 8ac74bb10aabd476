# ngspice limits met by the settling run

The oscillator of the DCO stand-in is an XSPICE d_osc whose control is the frequency in GHz. Before the control source has a solution, at time zero, d_osc reads a control of 0 and prints "Error: frequency 0 is not positive", which fails the run. Its table now has a flat first segment at 1 GHz below a control of 1, and the mapping stays exact above it.

A control-block `meas ... deriv` is not supported in ngspice 45 ("function 'deriv' currently not supported"). The ring's slope for the samplers' search is taken from the crossings of 40% and 60% of the supply on one rising edge instead.

A second transient of the stand-in DCO in the same control block, after `alter` of its code sources, gave no ph0 crossing to measure, while the first ran normally. The stand-in check steps its codes with PWL sources within a single transient.
