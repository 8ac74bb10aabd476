# Step corners of the loop deck after the dither delay

The loop deck took its step corners from the block decks, every 5 ps from 20 to 75 ps after each
reference source edge, where the samplers decided before the dither delay was placed ahead of the
reference buffer. In the last legs under signoff (`signoff sim -j 1 signoff/adpll.toml loop
--corner C`, schematic) ref_clk crossed half supply 68.5 to 72.2 ps after the source edge at tt,
87.0 to 92.2 ps at ss and 55.5 to 59.0 ps at ff, and the samplers decided 9.9, 13.5 and 7.3 ps
after that. The corners ended at the ff decision and missed the tt and ss decisions altogether.
tt and ss still ran at 4.8 ps, because their samplers regenerate over several steps, but paid for
corners that guarded nothing.

The loop deck now puts its corners 20 ps later, from 40 to 95 ps, and only at ff. The leg moves
them with the reference at each shift as before, and the deck fails for a corner that has no
setting of its own. A tt leg with the moved corners took 25,756 time points over 44 reference
cycles, 3,608 of them shorter than 4.8 ps and most of those within 200 ps of a reference edge. The
tt leg without corners took 23,425 time points over 43 cycles, 7% fewer a cycle.
