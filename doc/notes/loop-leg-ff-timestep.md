# Transistor leg at ff with a 4.8 ps step

The first transistor leg at ff (`python3 benches/loop.py` with the ff corner files, 4.8 ps maximum step, `set xtrtol=7`) stopped with "timestep too small" at 21.56 ns, half a nanosecond after the open-loop flush released the divider, and the step fell to 6e-24 s. The whole-loop notes had already found 4.8 ps not safe at ff for the five blocks together. The leg and its open-loop run now use a 3 ps maximum step at ff and keep 4.8 ps at tt and ss, and the bench fails for a corner that has no step of its own.
