# Divider bench: inverted modulus drivers

Failure. The first full run of the divider bench at tt reported 203 wrong cycles, with counts
of 27, 24, 23 and so on for ratios of 4, 4, 5.

Cause. The modulus bits reach the divider through inverters standing for the logic's drivers,
and the source waveforms were written without inversion, so the divider saw 31 - r plus m5 high.
The counts were exactly right for that word.

Fix. The bench writes the modulus sources inverted, as it already did for restart.
