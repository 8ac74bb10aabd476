# Supply ramp beyond one band step

The supply case ramps the DCO supply from 0.735 to 0.665 V in 20 us at 4.15625 GHz, tt. At the plant's sensitivity of 2.0 per volt this lowers the frequency by 14%, while one band step is about 6% and the fine range about 9%, so the loop must step the band more than once.

The first run, with a manual start, never stepped the band, because a manual start skips calibration and so never measures the band step that tracking needs. The case now starts cold.

With calibration, the sequencer of that run stepped once, from band 11 to 10 at code 12, and then ran the fine code to 0 in band 10, because it allowed one band step in tracking. The integrator sat at its end for a window, lost lock was set and the loop went back to band search. With the sequencer that re-arms its band step, the case passes with two band steps and no loss of lock.

The ramp leaves a steady tracking error of 0.17 to 0.18 period (42 ps), which is what the integral gain of 0.001 leaves for a fine code that must move 0.023 code a cycle. The case therefore judges the lock window only after the ramp.
