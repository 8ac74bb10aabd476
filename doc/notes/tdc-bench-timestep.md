# TDC bench stopped by "Timestep too small"

The sweep deck stopped with "Timestep too small" at `ph0` after a few tens of picoseconds, while a
sine source with a resistor and capacitor alone ran cleanly.

The bench nets between the stand-in sources and the gates carried only device capacitance. Through
500 ohm that is a time constant far below a picosecond, which trapezoidal integration cannot follow.
Every bench net now carries the 0.15 fF wire load, and each ring node carries 5 fF for the ring's own
load.

The 3.6 GHz sweep still stopped at the first reference edge with a maximum step of T/50 (5.6 ps),
while 4.8 GHz ran at 4.2 ps. With a maximum step of 1 ps both frequencies complete, so every sweep
deck uses 1 ps. Pulse sources for the ring also cost a breakpoint at each corner of each of the eight
waveforms, so the stand-in phases are sine sources, whose slope at the crossing (10.6 V/ns at
4.8 GHz) is close to a ring node's.
