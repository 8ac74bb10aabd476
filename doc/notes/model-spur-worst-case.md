# Spur sweep that passed on its settings

The spur row read -30.25, -30.09 and -30.63 dBc at tt, ss and ff, at most 0.09 dB inside its
limit. The sweep behind it ran each seed and word once, with one fixed draw of random dither
codes, a lock point 0.3 of a code above fine 64 and the exact G. Its 32 words lay near 9 to
9.875 and 12 down to 11.125, so 10.x and 11.0 were never run. Each of these settings left
worse cases out:

- The words near 10 and 11 set the worst spur at every corner once they are run.
- The logic's dither is an LFSR whose state at lock is arbitrary. The segment of its sequence
  that a run sees moves the spur by up to 3 dB either way at a fixed seed and word.
- The lock point between two fine codes and a gain register up to 10% off the exact G each
  move it by about 0.5 dB.
- The sampler offsets were known only to 10 mV.

The model now runs the logic's own LFSR from a start state given as cycles after reset, the
gain register at 0.9, 1.0 and 1.1 of the exact G with the plant's true fine step, and a lock
point anywhere across a code. The bench sweeps 48 words, every integer and eighth from 9 to 12
at 2^-9 on each side that lies inside, and searches in two stages: every seed and word at four
settings, then the six worst pairs at 16 start states, three lock points and three gains. The
offsets are found to 1 mV. The row is now missed at every corner (runs spur-model2-C at commit
de62bc0, model with parameters from the schematic).

| Corner | spur_dbc | Seed | Word | Dither offset | Lock point | Gain error |
|---|---|---|---|---|---|---|
| tt | -27.61 | 6 | 11 + 2^-9 | 0 | 0.75 | 1.1 |
| ss | -28.32 | 4 | 11 + 2^-9 | 106495 | 0.05 | 1.1 |
| ff | -28.38 | 6 | 10 + 2^-9 | 0 | 0.4 | 0.9 |

At tt the worst of the old sweep's words is now -28.24 dBc (9 + 2^-9), so the added words cost
0.6 dB and the dither, lock point and gain the rest. The ring spacing sets the spur. With the
spacing of the worst seed alone the spur is -27.98, -29.27 and -28.90 dBc at tt, ss and ff, against
-37.5 to -39.4 dBc for the sampler offsets alone. The code-width learning that the logic is to
carry does not bring the row back (note "Code-width learning window").

The spread over start states comes from noise near the tone, about -40 dBc in a main lobe below
1 MHz over a record of 8192 cycles, which adds to the tone in some runs. A one-cycle change of
start state moved the tt case by 0.7 dB. Run again from 32 start states with a record of 2^17
cycles, the worst cases give -29.91, -30.42 and -31.35 dBc at worst and -31.09, -30.78 and
-31.68 dBc on the mean at tt, ss and ff. The bench prints these as spur_long_dbc and
spur_long_mean_dbc beside the judged figure.
