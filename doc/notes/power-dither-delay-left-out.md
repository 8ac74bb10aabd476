# Power row without the dither delay

The power bench counted five of the six analog blocks. The dither delay sits between the
reference pad and the reference buffer in the top level, but the deck that the power, tdc and
spacing benches share had no place for it. The power row therefore left out its share, and the
tdc and spacing benches drove the reference buffer straight from the 50 ohm source.

The shared deck now places the dither delay between ref_in and the reference buffer, with its own
supply source and a 0.15 fF wire load on ref_delayed and on each code and trim net, as in the top
level. The tdc and spacing benches hold the dither off at the reset trim of 8. The power bench
changes every dither bit after each reference edge (codes 0 and 7 in turn), which is the most that
the block can draw. It drew 88.7 uW at tt, against 52.3 uW in the dither bench, whose code counts
from 0 to 7 so that its higher bits change less often. The logic's LFSR changes each bit on half of
the cycles on average, so the figure is an upper bound.

The spacing bench draws the dither delay's thresholds after those of the other cells, so the
draws of the DCO, TDC and reference buffer are the same for every seed as before.
