# TDC sampler hysteresis

The first offset run of one sampler at tt showed no flip at all over a ramp of plus and minus 3 mV
around vdd/2, and a wider ramp of plus and minus 15 mV gave 17.5 mV of hysteresis (threshold at
+8.75 mV going up and -8.75 mV going down).

Precharging the StrongARM's inner nodes to vdd (two more devices) gave 15.5 mV, and an equalizer
between them gave 16.5 mV, so the memory is not in those nodes. It comes from the set-reset latch.
The latch output that holds the last decision couples back through the gate-drain capacitance of
the NAND input devices onto outn and outp, and loads the two sides unequally during the next
evaluation.

The NAND input devices driven by outn and outp now have one fin instead of two, which gave 9.5 mV
with no added devices. At the differential slope of a ring node pair (about 21 mV/ps at 4.8 GHz)
this moves the sampling instant by under half a picosecond.
