# Spacing bench: ff start stops with a timestep too small

With a maximum step of 150 points a DCO period, the nominal ff run stopped 18 ps after its `uic`
start with "timestep too small" on ref_in. That node is the 50 ohm source driving the gate of the
reference buffer, and its time constant is of the order of 10 fs. The same deck runs to the end
with 200 points a period, which is what the bench uses at every corner. At ss the two step sizes
gave the same node errors within 0.01 ps.
