# CPU cost of the first whole transistor loop

The first whole transistor loop at the typical corner (`signoff sim signoff/adpll.toml loop --corner tt`) holds 895 transistors: DCO 217, TDC 377, divider 227, output buffer 28, reference buffer 8 and 38 in the logic-input loads of the top level. Its main transient of 258 ns took 44.7 minutes of CPU, 30 ms a time step at about 3.9 Newton iterations a step, and the whole bench, with its DCO code search (1 minute) and preset run (9 minutes), took 55 minutes. Device evaluation is about nine tenths of the time.

ASAP7 did not need a 1 ps step here, but 50 steps a DCO period (4.8 ps) stopped every whole-loop deck with "timestep too small". The bench uses 3 ps. The plan's budget was 25 minutes a corner, and the run is over the 30 minutes a corner that CI aims at, so under signoff the whole loop runs at the typical corner only, and the slow and fast corners run by `make loop-corners` until the split runs of the plan (behavioural DCO and divider fitted to their benches, and ten transistor cycles from lock) are built.
