# Agreement after the ramp is taken off

With the open-loop ramp taken off both trajectories (note "Agreement scaled by the forced ramp"),
the runs of commit a5e05dd, scored again from their agreement.txt, read 41.2, 25.9 and 21.8% at
tt, ss and ff, over the 20% limit at every corner. The attempts that followed are listed below,
each with the runs that scored it.

| Attempt | tt | ss | ff | Runs |
|---|---|---|---|---|
| none, the earlier runs scored again | 41.2% | 25.9% | 21.8% | commit a5e05dd |
| stand-ins and model at the delays measured in the bench run, waveform at the delay run's decision | 7.2% | 22.5% | 3.9% | commit e6a7404 |
| ss trajectory taken 3.6 ps earlier and the model started from it, offline | | 5.6% | | model only, on the ss leg of commit e6a7404 |
| leg's figures at its own samplers' decision | failed | 3.9% | 3.9% | commit 21f9a11 |
| the same, from the start write on | 7.1% | 3.9% | 3.9% | commit 423ace4 |

In the runs of commit a5e05dd the transistor leg drifted by 6 to 8 ps during its ten held cycles,
before the step, while the model held still. The leg had been started in lock at ref_clk plus the
aperture deck's delay, so the logic saw an error of 7 to 14 ps (note "Transistor decode read
behind the waveform") and began to correct it. The model, whose samplers decide at its own
aperture, saw none.

Measuring the samplers' decision on the transistor DCO and TDC removed the drift at tt and ff.
At ss the leg still read 3.6 ps off over whole sawtooth periods, and the model's code steps fell
on other cycles than the leg's. The delay run's decision at ss moves with the step control, 30.15
ps with step corners across it and 23.9 ps without. Taking the ss leg's error 3.6 ps earlier and
starting the model there gave 5.6% in a model run alone, so the leg's figures are now taken at
the decision that its own eight samples show. The first such run failed at tt, because two
samples during the band and fine writes, where the ring's frequency changes within a period, sat
an eighth from the interpolated phase. From the start write on, the leg's own decision read 19.90,
24.25 and 14.20 ps with no sample off the ring, and the agreement read 7.1, 3.9 and 3.9%.

Nothing in the model itself was changed.
