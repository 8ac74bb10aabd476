# Code-width learning in two halves

The single learning window made the spur worse than no learning (note "Code-width learning
window"). With the dither held at code 0, the phase of an open-loop window advances by a fixed
step each cycle. When that step lies near a simple fraction of the period, the phase revisits a
few points of a lattice, and the counts say more about the lattice than about the code widths.
The step is set by the word and by G, so no single offset of the fine code avoids every lattice.

The logic therefore learns in two halves of W = 384 samples each, with the dither held. Half 0
holds the fine code 16 codes below the normalised code and half 1 24 codes below, each after 4
settle cycles. The two phase steps differ by 8/G periods a cycle, so they rarely sit near a
lattice together. The spread of each bank is the largest of |n_c - 48|, and the bank with the
smaller spread is used, bank 0 on a tie. The corrections follow from the chosen bank in the
integer arithmetic of W = 384 (Loop logic, section 3.1), which equals the rational form
-floor(s_c - mean(s) + 1/2) on every count set tried. A code never hit in the chosen bank leaves
every correction at zero and sets the status bit.

The contract was chosen on a study of the count errors over words 9 to 12 and G of 100 to 174.
That study was repeated by `scripts/learning_count_study.py`, on the ten threshold sets of run
learn2-model-tt, with words in steps of 1/256, every integer G from 100 to 174 and the model's
open-loop start phase (576,750 cases a window). Each case gives the rms error of the eight
corrections against the unrounded corrections of the exact widths, in sixteenths. The results
are given in the following table (model, run learn2-study).

| Window | Cases over 1 sixteenth rms | A code never hit | Worst of the rest | Median |
|---|---|---|---|---|
| one window of 768 at 20 codes | 3.41 % | 3,808 | 8.85 | 0.312 |
| two halves of 384 at 16 and 24 codes | 0.90 % | 0 | 6.09 | 0.329 |

The figures that the contract was first chosen on (3.2 % and 0.7 % over 1, worst 30 and 2.8)
were not reproduced, and the settings of that first study are not recorded here. The ranking of
the two windows is the same.

The model bench with the two halves gave the figures below (runs learn2-model-tt, learn2-model-ss
and learn2-model-ff, model with parameters from the schematic, tree 04cf5eb, and the same again
in learn2-model2-C on 47bb1e8). The limit is -30 dBc.

| Figure | tt | ss | ff |
|---|---|---|---|
| spur_dbc, with learning | -30.93 | -29.65 | -30.88 |
| spur_long_dbc, spur_long_mean_dbc | -33.80, -34.48 | -32.06, -32.41 | -33.99, -34.53 |
| spur_unlearnt_dbc | -27.61 | -28.32 | -28.38 |
| coldstart_us | 3.58 | 3.90 | 3.81 |

The row is met at tt and ff and missed at ss by 0.35 dB. The worst ss case (seed 1, 9 + 2^-9,
G = 102) has a spread of 5 in both banks. Bank 0 is kept on the tie, and its corrections err by
0.75 sixteenth rms, so the learnt tone over 2^17 cycles sits at -32.1 dBc and the noise in its
lobe over the 8192-cycle record adds the rest. G at ss runs from 74 to 102, below the range of
the study. The learning halves add 2.05 us to the cold start, which leaves 0.10 us of the 4 us
row at ss.

With the DCO's dummy taps at the measured clock loads, the same search at commit 549d25b read
-31.01, -29.90 and -29.45 dBc at tt, ss and ff (runs final-model-C), and the row stays pending at
ss and ff. At the ff case the learnt and unlearnt tones over 2^17 cycles are alike (-31.42 and
-31.48 dBc), so neither half learnt that case's widths better than none.
