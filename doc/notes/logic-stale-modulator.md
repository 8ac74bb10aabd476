# Stale modulator state after restart

While restart is high no divider edge runs, so ncmash keeps the word of its last run in its input delays. A word written before start would then reach y only after 7 divider edges, and for those edges the divider would divide by the old fraction against a DCO preset for the new one. The phase would drift by up to 7 periods times the change of fraction, past the counter's range of 4 periods.

Start therefore releases the divider for 12 reference cycles of open loop before the aligned restart. The integer word is delayed through 7 registers like the fraction, and the first edge after restart fills that delay line with the current integer word, so a stale integer cannot set a ratio below the divider's range.
