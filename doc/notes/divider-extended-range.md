# Divider: first cycle after a change of chain length

Failure. In the behavioural model of the chain, with the usual extension (the modulus input of
cells 1 and 2 ORed with "no higher bit set"), every change of ratio across 8 or 16 (from a short
chain to a longer one) gave one wrong cycle, for example 4 instead of 8 after a 7. All 300
random sequences of 6 to 16 failed this way.

Cause. A cell outside the active chain keeps dividing on its own, so when it joins the chain its
phase is arbitrary and its modulus pulse lands anywhere in the first cycle.

Fix. An inactive cell is parked in the state it has at an output edge in a long chain (t = 0,
mod = 1), through its own D logic. Its mod output of 1 also replaces the OR gates. The model then
gave no wrong cycle over 300 sequences of each of 4 to 31 and 6 to 16, and the transistor bench
confirmed it (see the divider datasheet).
