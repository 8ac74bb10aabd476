# Agreement over a short tail misses a 20% gain error

The agreement figure compares the model with the transistor leg from the cycle after the step
lands to the end of the leg, about 20 cycles. The check on a known plant (`python3 -m
model.agreement --corner C`, the model against its own plant, 32 tracked cycles with the step
written on tracked cycle 1) gave the figures below.

| Fine step of the model | tt | ss | ff |
|---|---|---|---|
| as the plant's | 0.011% | 0.013% | 0.002% |
| 0.8 of the plant's | 10.3% | 8.3% | 10.3% |
| 1.2 of the plant's | 10.2% | 6.9% | 10.4% |

Without feed-forward, the 40 MHz step ramps the error by 0.1 period a cycle, and the proportional
path holds it near 0.1 / (Kp g) periods for tens of cycles before the integrator takes over. Over
17 cycles the trajectories differ mainly in the height of that plateau. A loop gain 20% off
reads about 10%, inside the 20% limit. With 72 tracked cycles at tt (57 after the landing,
`python3 -m model.agreement --corner tt --cycles 72`) the same gains read 23.1% and 17.9%.

Nothing in the model was changed. A tail of about 60 cycles after the landing would make a 20% gain
error fail the limit at the low end, and that needs a longer transistor leg.
