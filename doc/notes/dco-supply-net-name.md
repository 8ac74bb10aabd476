# DCO ring collapsed when its supply net was named vdd

The first DCO bench runs gave no ph0 crossings at all. The virtual supply fell from 0.63 V to
0.2 V within a few nanoseconds and the supply source delivered no current. An expanded listing
(`listing e`) showed the header and tap sources connected to a node literally named `{vdd}`.

The cause is in ngspice 45. On an instance line with more than 99 nodes, a node name that also
names a `.param` is replaced by the parameter when it sits at node position 100 or later. The dco
instance has 145 nodes and its supply is node 144, so the header `.param vdd` captured it and the
DCO was left floating. Short instance lines are not affected, and the formal name `vdd` inside
the subcircuit is not affected either. This was checked with a deck of 96 to 120 plain ports.

The fix is to name the net on the dco instance anything but a parameter name. The DCO bench uses
`vdco`, and the top level must do the same. A comment above `.subckt dco` repeats the rule.
