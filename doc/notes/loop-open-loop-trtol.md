# Truncation tolerance and the open-loop frequency

The open-loop run of the five blocks at band 9 and fine code 77 at tt, 4.8 ps maximum step, ran at 4.15797 GHz with trtol = 1 and at 4.15339 GHz with the default trtol of 7, a difference of 1.5 fine steps. With trtol = 1 it agreed with the whole loop's preset run (4.15779 GHz), which ran at trtol = 1 because ngspice pins it there for XSPICE devices. The leg uses `set xtrtol=7` to save about a fifth of its CPU. The open-loop run that sets the integrator preset runs at the same tolerance (`set xtrtol=7` in its .spiceinit, which leaves trtol at 7 in a deck without XSPICE devices). The integrator preset is then right for the leg, while the leg's DCO runs about 0.11% slower than at trtol = 1, an error of the simulation and not of the ring, which the loop removes like any frequency offset.
