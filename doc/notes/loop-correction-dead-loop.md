# Dead loop read a correction of +1

The leg's correction sign compared the mean increment of the error over the ten cycles after the
word step lands with the open-loop ramp, and returned +1 whenever the mean excess was below zero.
It had no floor. A loop that never moves its fine code (the tests' `loop_after_step(step, 0)`)
read +1 for steps of both signs, because an excess of exactly zero fell to the +1 branch. With
0.002 period of noise on the error, the same dead loop read +1 in 91 of 200 draws. The whole loop's
start-error sign had the same fault.

A sign is now counted only where the error leaves the open-loop ramp by more than five times the
rms count error of the ten held cycles (with 0.001 period as the least rms, the waveform's own
resolution). Otherwise the figure is 0, which fails the lock_correction row. The whole loop and
the settling run take the floor from the count errors of their last 32-cycle window. The excess
and the floor are printed as correction_excess_periods and correction_floor_periods.

On the runs of commit a5e05dd the leg's excess after ten cycles was 0.144, 0.173 and 0.157 period
at tt, ss and ff. The held cycles' rms count error was 0.0035, 0.0057 and 0.0018 period, so the
floor would be 0.018, 0.029 and 0.009 period. The dead-loop case, the noisy dead loop (0 in all 200
draws, and the correcting loop with the same noise +1 in all 200) and a held start error are in
tests/test_waveform.py and tests/test_loop_measure.py.
