# Transistor decode read behind the waveform

Over whole 8-cycle sawtooth periods of the leg's held cycles, the waveform error less the logic's e
read 7.0 to 7.6 ps at tt, 13.4 to 14.5 ps at ss and 6.0 ps at ff on transistors, against -0.94,
-0.81 and -1.06 ps in the settling run (runs of commit a5e05dd). A loop that drives e to zero would
then lock that far from the waveform's lock, and lock_phase (10 ps) could fail at ss once the
stand-ins carried the transistor delays.

The offset was not in the decode. The reference path, the clk0 and clk4 taps and the divider enter
D only in whole periods, and the measured taps (1.5 to 2.2 ps) and counter delay (0.79 to 1.37
eighths) keep the decode's count selection right. The offset was in the instant at which the
waveform took the DCO phase, ref_clk plus the samplers' delay from an aperture deck. That deck
drove one sampler from ideal ramps through 500 ohm into 5 fF and found 9.87, 13.47 and 7.28 ps.
Two things moved the samplers on the ring away from it.

1. Each sampler compares ph(k) with ph(k+4), and in the loop ph4 falls 6.4, 7.0 and 5.7 ps ahead of
   the rise of ph0 at tt, ss and ff. The pair therefore crosses about half that ahead of ph0's
   own half-supply crossing, which the waveform uses.
2. On the ring the samplers decide later than on the ideal pair. The delay run on the transistor
   DCO and TDC (note "Stand-in delays written as literals") found 19.35, 30.15 and 14.10 ps
   against ph0's own crossings, with the deck's step corners across each decision. The TDC
   bench's sampling delay against the pair's crossing, 16.3 and 15.8 ps at tt, agrees with the
   tt figure less item 1.

At ss the decision also moves with the solver's step across it. Without step corners the same
delay run read 23.9 ps, and the leg, which runs at ss without corners, decided at 24.25 ps in its
own samples (commit 423ace4). The leg's figures are therefore taken at the instant that its own eight samples show
(the delay that best matches them to the ring phase read from ph0), and the delay run's figure
only places its start and sets the settling run's stand-ins.

With the stand-ins at the measured delays the settling run locked at -4.58, -4.89 and -4.05 ps at
tt, ss and ff (runs of commit 423ace4), against -4.70, -4.57 and -4.82 ps before, so lock_phase
holds. The offset moved with the measurement, not with the lock point, and nothing in the design
was changed. DIVIDER_SKEW stays 0 in rtl/tdc_decode.sv and model/tdc_decode.py. In the same runs
the leg's own samplers decided 19.90, 24.25 and 14.20 ps after ref_clk, and the means of the
waveform error less e over whole 8-cycle periods of the leg read -0.3 to -1.0 ps at tt, +1.4 to
+2.8 ps at ss and -1.5 to -2.0 ps at ff. These means carry up to 1.9 ps of bias of their own,
because eight cycles place the reference edge at only eight points of a code. The whole loop under
`make loop` now takes its instant from the same delay run and has not been rerun.
