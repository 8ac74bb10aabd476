# Agreement scaled by the forced ramp

The agreement figure divided the rms difference of the two trajectories by the rms of the leg's
error after the landing. Without feed-forward that error is mostly the ramp of 0.1 period a cycle
that the word step forces on every loop alike, so a model with the wrong gain still read small.
Against its own plant at tt, a model fine step of 0.5, 0.7, 0.8, 1.2, 1.5 and 2 times the plant's
read 22.5, 11.2, 7.4, 7.7, 17.7 and 27.3%.

The open-loop ramp of the step is now taken off both trajectories before the rms. The scale is
then the error that the transistor loop still has to correct, and the difference is unchanged.
The known-plant check (known_check in model/agreement.py, 32 tracked cycles, run with the
gains below) gives the figures below.

| Fine step of the model | tt | ss | ff |
|---|---|---|---|
| as the plant's | 0.0% | 0.0% | 0.0% |
| 0.5 of the plant's | 57.6% | 36.1% | 42.8% |
| 0.7 of the plant's | 32.0% | 21.9% | 26.2% |
| 0.8 of the plant's | 21.3% | 16.4% | 16.3% |
| 1.2 of the plant's | 17.6% | 18.1% | 15.7% |
| 1.3 of the plant's | 25.8% | 24.9% | 23.3% |
| 1.5 of the plant's | 42.8% | 41.2% | 42.6% |
| 2 of the plant's | 75.8% | 76.6% | 76.3% |

A gain 30% off either way now fails the 20% limit at every corner, which
tests/test_model_agreement.py holds. A gain 20% off still passes at some corners. The figures of
the runs of commit a5e05dd, scored again from their agreement.txt, read 41.2, 25.9 and 21.8% at
tt, ss and ff, against the 5.5, 6.5 and 3.4% printed then.
