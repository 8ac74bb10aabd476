# CPU of the settling deck

The first settling deck drove clk0 and clk4 from the DCO stand-in through dac bridges so that every DCO edge restarted the analog time step. At tt it took 275 time points and 0.6 s of CPU a reference cycle, 87% of it in loading the matrix. Digital events that reach no analog net add no time point. The ring phases and taps are now digital, clk0 and clk4 are held low and the divider stand-in counts the digital taps. The deck then takes about 100 time points a reference cycle, set by the reference path, the TDC outputs and the logic's outputs.

The samplers' decision search is the largest part of a settling run after that, about 10 runs of the reference buffer and fourteen samplers (0.85 CPU-minutes at tt and 1.2 at ss). The settling run halves its span eight times (0.35 ps) where the whole loop halves it nine times.
