# DCO line anchored at the wrong code

The transistor leg measures the open-loop frequency at the settled whole code, which its register
plan writes before the start, and then writes the integrator preset as a whole code and a fraction
in 1/256. Its record for the agreement run gave the preset's whole code alone. Taking the open-loop
frequency as the frequency at that code puts the model's DCO off by up to one fine step (3 MHz at
tt, 0.0075 period a cycle), because the preset's whole code is one below the settled code whenever
the DCO runs slow of the word.

The agreement run now takes settled_fine from the record, and without it recovers the settled code
from the preset (the preset code less the frequency's offset from the word over the fine step),
which must come out within 0.02 of a whole code or the run fails. The model also writes the
settled code in its register plan, as the leg does.
