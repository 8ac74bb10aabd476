# Spacing bench: mismatch shared by every instance of a subcircuit

A threshold offset written on a device line inside a subcircuit is taken by every instance of that
subcircuit. Written that way, the four `dco_stage` instances would carry the same draws, the ring
would stay evenly spaced for any seed, and the bench would report the nominal spacing.

The bench now gives every subcircuit instance below a top cell its own renamed copy before it adds
`delvtrand`, so each transistor of the flattened circuit gets its own draw. Top cells keep their
names, so the bench deck instantiates them unchanged.
