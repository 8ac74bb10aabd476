# TDC operating point with floating flop outputs

The first bench deck had no operating point. Gmin stepping and source stepping both failed and every
node came back as NaN. A deck without the counter flops converged, so the fault was in them.

The cause is the true single-phase flop. With its clock low, the output stage has neither device on,
so its output node is held only by leakage and the operating point has no defined solution. The
counter loop then feeds that node back into the first stage of the other Gray bits.

Each flop output now drives its inverter through a weak keeper (a second inverter of 40 nm length and
one fin back onto the flop node). The node is then static in every clock state and the operating point
converges. A global shunt resistance (`rshunt`) also converged, but at 1 Gohm it drains a dynamic node
in under a nanosecond, so it was not kept.

At ss the operating point failed again in the sweep deck. The stand-in ring sources started at their
crossing, so ph0 and clk0 sat at mid-level. That leaves every stage of the counter flops partly on,
and the counter loop becomes a ring oscillator with no stable operating point. The ring sources now
start with ph0 at its trough, so clk0 is low and clk4 high at time zero. A loop bench that presets
the ring with `.ic` must do the same and keep ph0 and ph4 away from mid-level.

At ff (-40 C) the sweep decks again had no operating point, and neither did the stand-in sources,
taps and reference inverters without the TDC, while each part converged alone. A shunt of 1 Tohm on
every node did not help. The bench decks now ramp the supply from zero in 50 ps and start the
transient with `uic`, which runs at every corner and also powers the counter up from an arbitrary
state.
