# Feed-forward lost outside tracking

The feed-forward of a word step was added only while the loop was live. A step that fell due during an aligned restart or during hold was dropped, so 10.875 to 10.5 with start written 8 to 9 cycles after the word gave 3.6 periods of excursion, and a word written during hold gave 30.5 eighths. The step is now added whenever it falls due, from FLUSH to HOLD, with the integrator's clamp.

The first version of that fix set the code to the integrator alone when a step fell due outside tracking. That dropped the proportional term of the last tracked cycle, about 1.6 codes in the loop testbench, and the phase then drifted through the hold. The filter now keeps the last proportional term while the loop is not live, so a step moves the code by the feed-forward alone.
