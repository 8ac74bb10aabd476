# Stale modulator state after restart

While restart is high no divider edge runs, so ncmash keeps the word of its last run in its input delays. A word written before start would then reach y only after 7 divider edges, and for those edges the divider would divide by the old fraction against a DCO preset for the new one. Start therefore releases the divider for 8 reference cycles of open loop before the aligned restart.

The first fix filled the integer delay line with the current integer on the first edge after every restart. That paired a new integer with the old fraction still in ncmash. Tracking at 10.875, with 11.0 written and start taken 1 to 5 cycles later, the applied ratio was 11.875 for up to 7 cycles, e wrapped and the loop did not relock in 1,080 cycles. The integer line now shifts exactly like the ncmash word delay, is reset only by rst_n (to the integer of the reset word) and is kept through a restart, so the applied integer always belongs to the fraction applied with it. tests/test_logic_loop.py repeats the case for each delay.
