# Step control of the dither bench

The bench measures steps of about 3 ps to a few tens of femtoseconds, with the fourteen samplers
on ref_clk, over a whole 400 MHz period per code.

1. Without breakpoints and with a 20 ps maximum step, ngspice stopped at the first reference
   edge with "timestep too small" at ref_in, the nan of the samplers' decision met before in the
   TDC. With a 2 ps maximum step it ran, but the truncation error control never cut the step
   below 2 ps across the edge, and the seven steps scattered by 0.1 ps.
2. Breakpoints every 0.5 ps over the 150 ps after each rising source edge gave steps even to
   0.01 ps, but cost 1 400 time points a period. ngspice cuts the step after every breakpoint.
   A 0.5 ps spacing gives about four points each. One period took 8 CPU-seconds.
3. A PWL source on a net of its own now sets breakpoints every 2 ps over 130 ps after each rising
   source edge and every 5 ps over 120 ps after each falling edge, with a 25 ps step elsewhere.
   The steps agree with those of the 0.5 ps spacing within 0.025 ps (under 1%), at about
   3.7 CPU-seconds a period.
