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
copy, clk4 tap and ph4 to div_clk delays, with the leg's own samplers' decision as its aperture.

The runs of commit 423ace4 measured the figures below. The two runs took 1.4, 1.2 and 1.9
CPU-minutes at tt, ss and ff, and the aperture deck's 0.6 CPU-minutes are gone.

| Delay (ps) | tt | ss | ff |
|---|---|---|---|
| samplers' decision after ref_clk, earlier aperture deck | 9.87 | 13.47 | 7.28 |
| samplers' decision after ref_clk, delay run | 19.35 | 30.15 | 14.10 |
| samples' clock to output (literal 30) | 33.5 | 49.1 | 24.2 |
| counter after ph0 (literal one eighth, 30.1) | 30.7 | 41.2 | 23.8 |
| copy after ph4 (literal one eighth) | 22.8 | 31.1 | 17.0 |
| clk0 after ph0, clk4 after ph4 (literal 10) | 1.8, 1.5 | 2.2, 1.8 | 1.4, 1.1 |
| reference buffer (literal 10) | 22.1 | 29.9 | 17.0 |
| dither delay at code 0 (literal 20) | 35.2 | 45.7 | 27.6 |
| div_clk after clk4, divider run | 24.0 | 36.3 | 16.5 |

The samplers' decision moved most, and the waveform error takes the DCO phase at it (note
"Transistor decode read behind the waveform"). The settling run's lock moved by +0.12, -0.32 and
+0.77 ps at tt, ss and ff.
