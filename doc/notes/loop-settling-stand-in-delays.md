# Stand-in delays written as literals

The settling run's DCO and divider were fitted at the corner, but the rest of its stand-ins used
fixed delays: 30 ps from the samplers' clock to their outputs, 10 ps for the reference buffer,
10 ps for the clk0 and clk4 taps, 20 ps for the dither delay, and a counter that changed one eighth
after ph0, against 0.76 to 2.03 eighths in the TDC bench. The model's run of the leg's step was not
given the divider delay that the settling fit measured, so it used the plant's tt figures scaled
for ss and ff.

Every stand-in delay is now measured in the same bench run at the corner, and the stand-ins and
the model's run take the same figures. Two short transistor runs are added to the settling fit.

1. The DCO, TDC and reference buffer at the lock code, with the divider and output buffer
   replaced by their clock loads, take 24 reference edges spread over the ring period by a
   golden-ratio step. The run gives the samplers' decision after the ref_clk crossing (the delay
   at which the eight samples best match the ring phase read from ph0's own crossings), the
   samples' clock-to-output, the counter's change after ph0, the copy's change after ph4, and the
   clk0 and clk4 taps.
2. The dither delay at the loop's trim and code (0 and 0) and the reference buffer, loaded by the
   fourteen samplers, give the pad-to-dither and dither-to-ref_clk delays.

The divider's clk4 to div_clk delay comes from its own run as before. The model gets the counter,
copy, clk4 tap and ph4 to div_clk delays, with the samplers' decision as its aperture.

At tt the first run measured the samplers' decision 19.35 ps after ref_clk, against 9.87 ps from
the earlier aperture deck, and the counter 30.7 ps (1.02 eighths) after ph0. The taps read 1.8 and
1.5 ps, the buffer 22.1 ps and the dither delay 35.2 ps. The two runs add about 1.8 CPU-minutes at
tt, and the aperture deck's 0.6 CPU-minutes are gone.
