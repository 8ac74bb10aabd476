# Window for the noise-slope figure

A Blackman-Harris window gave 45 to 52 dB/decade over the decade from 0.001 to 0.01 of the clock, where the modulator noise is 60 dB/decade. Its distant sidelobes fall by only 6 dB per octave, so leakage from the strong noise near half the clock filled the lowest bins. The Hann window, whose sidelobes fall by 18 dB per octave, reads 60.0 to 60.2 dB/decade on the same data with 2^14-point segments, and the bench uses it. Differenced white noise of first, second and third order reads 20, 40 and 60 dB/decade within 2 dB in the tests.
