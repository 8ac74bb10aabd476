# Output glitch on a code change

With code inverters of 32 fins per unit and no capacitor on the code nets, a change of the code
from 7 to 0 together with a change of the trim from 8 to 15, made while ref_in was high, lifted x
to 0.39 V within 10 ps. The dither delay's output dipped to 0.28 V, which the reference buffer
would pass on as a glitch of ref_clk. A hand run of 24 edges showed it as an extra output rise.
In the loop the logic changes the code just after each rising edge of ref_clk, while ref_in is
high. This would clock the samplers and the logic twice.

The cause is the overlap capacitance of the varactors, which are off while x is low. Each code
net swung rail to rail in about 10 ps and coupled that edge onto x, which only the starved stage
holds down, and that stage is weakest at trim 15.

The capacitors on the code nets, added for even steps, slow each change to about 70 ps to half
supply at tt. In a run of the dither delay and the reference buffer with every code bit and trim
bit changing at once, in both directions and with ref_in high and low, x moved by at most 0.09 V
from its rail at ff and the output by at most 2 mV at tt, ss and ff. A code net settles to
within 1% of the supply 380 ps after a change at ss. A code must be stable 0.5 ns before the
rising edge of ref_in.
