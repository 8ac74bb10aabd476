# Divider: no DC operating point

Failure. `op` on the divider with static clocks fails (gmin and source stepping both fail, and
nodes go to nan). Adding `rshunt = 1e12` did not help.

Cause. Not traced. The TSPC flops leave their qb and y nodes held only by off devices when the
clock is static, and the chain closes loops through them, so the DC solution is weakly defined.

Fix (workaround). Every bench runs the transient with `uic` from the restart state, with restart
held high from time zero for 12 DCO periods. A bench that needs an operating point of the whole
top level must do the same or preset the divider nodes with `.ic`.
