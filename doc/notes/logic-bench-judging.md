# Judging windows at the edges of a run

Three faults of the first judging code made passing runs read as misses.

A run ends on a rising edge of ref_clk, so its last cycle had no falling edge yet and no error. Every window that held it was invalid, and no run could end locked. The judge now drops that cycle.

False lock was first counted on windows cut at the start of the judged span, so the first cycle of a span that began with the lock bit set counted as a bit raised on a bad window. It was also counted on every cycle of a designed transient, such as the aligned restart of a start written in lock, where the lock detector keeps its bit until the error passes two periods. A false lock is now a lock bit that rises on a bad window, or one that stays set on bad windows for longer than the four windows that the detector needs to lock.

The lost-lock bit is sticky and can be set during acquisition, so the phase-hit and supply cases clear it through the status register before their event.
