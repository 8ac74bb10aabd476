# Stand-in edges placed by the analog solver

The first fitted stand-ins passed every edge between blocks through dac and adc bridges, as the bring-up stand-ins do. clk0, clk4, ref_clk and div_clk carry wire capacitors at the top level and are therefore analog nets. An adc bridge sees a crossing only at the first time point after it. With a maximum step of 100 to 200 ps, the clk4 to div_clk delay of the stand-in read 25.0 to 34.5 ps in the waveform against a fitted 24.0 ps, and the samplers' clock, taken from ref_clk through a bridge, moved by up to a step in the same way.

The stand-ins now time one another on digital nets of their own, declared global (fit_clk0, fit_clk4, fit_ref_delayed, fit_ref_clk and fit_div_clk). The analog outputs only drive the top level's loads and the logic's input bridges. The settling figures take every edge from these nets in the VCD, ref_clk and div_clk half an output edge (0.5 ps) later, where the analog copy crosses half supply.
