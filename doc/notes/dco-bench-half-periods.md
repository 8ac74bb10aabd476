# DCO bench: periods that start on a ph4 rise read long

To shorten the DCO bench, each point was timed over one period between the first and third
zero crossings of ph0 - ph4 instead of over two periods of ph0, with the two half periods
checked against each other. Three versions were run before the one kept.

1. With one guessed period of settling, the tt run stopped with "periods differ within one
   point, the ring has not settled". Band 0 read 7.530 GHz against 7.572 GHz, with half periods
   of 67.1 and 65.7 ps. The error fell with the band, from -0.55% at band 0 to under 0.01% at
   band 31.
2. With a floor of 0.35 ns on the settling time, tt passed with every table point within 0.12%.
   At ss band 0 read 5.059 GHz against 5.071 GHz, 0.24% low, which is 4.5% of the margin of
   range_high there, and bands 6 to 12 read 0.1% to 0.27% low.
3. Averaging the two whole periods that start at the first and second crossings (four crossings)
   left band 0 at ss with doubled wires 0.15% low and took 3.6 CPU-minutes.

The cause was found in runs of 1.5 to 5 ns from the preset, with the step at 1.5 ps at band 0
(`ngspice -b` on decks written by measure/dco.py, schematic, at tt and ss). After the preset the
half periods ring, long and short in turn, and the ringing decays over about 0.5 ns at tt and
0.8 ns at ss. A whole period that starts on a ph4 rise carries it. At ss band 0 such a period
read 0.72% long at 233 ps, 0.17% at 431 ps and 0.06% at 628 ps. A period that starts on a ph0
rise read 0.15% long at 136 ps and within 0.03% from 333 ps on, at tt within 0.02% from 222 ps
on. Band 20 at ss was within 0.04% and band 31 within 0.002% from their first ph0 rise. The
bench before the change started on a ph0 rise, which is why it never saw this.

The fix is to start every point on the first rise of ph0 - ph4 after settling, and to take the
half-period check from the fall between. The first run of that version at ss, with half a guessed
period of settling and at least 0.2 ns, stopped at band 6 with half periods of 149.9 and
153.0 ps (2.05%) from 204 ps, although its whole period was within 0.04% of the two-period
reading. The ringing of the half periods does not reach the whole period that starts on a ph0
rise, so the half periods are now held within 5%, which still catches a missing or doubled
crossing, and the whole periods keep the 2% of the lock search. Every point settles for 0.2 ns,
and the stop allows for two guessed periods after it. Every table point then came within 0.1%
of the two-period reading at all five points (see the note on the DCO bench CPU).
