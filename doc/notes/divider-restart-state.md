# Divider: forcing the restart state

Failure. The restart state that gives one fixed lead for every ratio (t = 0 1 0 0,
mod = 0 0 1 1) leaves cell 2 with its clock (t1) high. In a TSPC flop with a high clock the
output stage drives qb, so a device forcing qb would fight it. A search of the model over all
states with every cell clock low found none with the same first edge at every ratio.

Cause. In that state cell 2 has just been clocked, and the flop only floats qb before its edge.

Fix. Cell 2 is forced at its y node, which is undriven while the clock is high (the precharge
device is off and the state stored in it is a 0). The stage after y then drives qb to the wanted
value. Cells 1 and 3 are forced at qb with their clocks low, and cell 0 through its D logic.
