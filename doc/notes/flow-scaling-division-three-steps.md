# Four division steps a cycle miss setup again

The gain scaling's division ran four restoring steps a cycle from registers alone, which the
routed logic met at the slow corner with +37.3 ps in its worst group (note "Division of the gain
scaling misses its cycle"). With the code-width learning in the logic the routed layout grew,
and the same path set the worst setup slack of the slow corner: from multiplier.high, the square
in the product unit, through four compare-and-subtract steps to scaling.ratio.remainder. The
flow bench gave -11.7 ps with the single learning window (run learn-flow-a, 23,285 cells) and
-20.8 ps with the two learning halves (run learn2-flow, tree 04cf5eb, 24,391 cells), both
routed logic judged at the slow corner with the 5% derate. The learning unit itself was not on
either path.

The division now takes three steps a cycle over four cycles, so the gain scaling takes 7 cycles
from a word launch in place of 6. The feed-forward line in the loop filter is one cycle shorter
(FEEDFORWARD_DELAY = 9 + L - 7), so the step still reaches the integrator 11 + L cycles after
the write of word_high, on the cycle that the divider ratio changes. tests/test_logic_arith.py
compares the scaling every cycle with the parallel reference, whose quotient was widened to 18
bits so that it takes the same 7 cycles, and the logic bench passed all 209 cases on the changed
logic (run learn2-logic2).

The flow bench on that logic (run learn2-flow2, tree 47bb1e8) met setup at the slow corner with
+78.0 ps in ref_ref and +32.1 ps at worst (the register read), and hold at the fast corner with
+15.2 ps, with no violation (Loop Logic Layout, section 4.1).
