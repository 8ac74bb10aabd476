# A gain outside the register stopped the model bench

Under the planted fine_unit_capacitor fault the fine step shrinks until G would be 2750, far
beyond the register's 511. The spur sweep raised an error for that gain, the model bench exited
non-zero, and signoff judged none of its rows. The bandwidth row, which the fault must fail, then
read as not measured, so the fault counted as not caught in the clean-clone CI run of this stage
(`signoff run signoff/adpll.toml`, faults group).

A gain that the register cannot hold is a result of the design, because calibration then fails,
and not a failed simulation. The spur sweep now raises its own error for it, and the bench leaves
the spur figures out, prints spur_gain_outside = 1 and keeps every other row, as it already does
for a run that never locks.

The figure is now gain_outside. The bench checks the gain register at every sweep word and
target before the seed runs, and with G outside it also leaves out the jitter, the seed, dither
and kick runs, which feed only the spur and jitter rows.
