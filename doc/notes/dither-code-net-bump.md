# Uneven dither steps from the code nets

In the first schematic each varactor's source and drain net (c0 to c2) was driven by a code
inverter of 8 n fins per weight unit and 4 p fins per unit, with nothing else on the net. At tt
and trim 8 the seven steps ran from 4.37 ps down to 4.08 ps, and with a weaker inverter the steps
rose instead, from 1.93 to 2.39 ps at trim 0.

The cause is the channel charge of the varactor. As x falls, that charge leaves through the code
net, which moves by tens of millivolts through the inverter's resistance. The move depends on how
fast x falls, and x falls more slowly with more varactors switched in. Each step saw a
different effective capacitance. The p side matters as much as the n side, because the varactors
that are off still couple x to their code nets through overlap. With ideal sources on the code
nets the steps were even to 1.5%.

Each code net now carries an ideal capacitor of ten times its varactor (100, 200 and 400 fF times
cscale), behind an inverter of 16 fins per unit on both sides. The capacitor holds the net through
the edge of x. The varactor and its capacitor act as a fixed series pair whatever the slope.
The largest differential error at the chosen trims is now 1.6% or less at every corner, near
the resolution of the bench, and the figures are in the dither delay datasheet.
