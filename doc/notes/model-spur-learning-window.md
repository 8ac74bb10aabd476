# Code-width learning window

The logic is to learn the eight TDC code widths in a window of 512 reference cycles in the cold
start, with the loop open, the fine code 5 codes below the normalised code and the reference
dither running (Phase-domain model, the section on fractional spurs). The model follows that
window and its integer arithmetic exactly. With it the worst spur is higher than without
learning at every corner.

The dither delays each sample by up to 7/64 of a period, about one code, at random. A sample
near a code edge then falls on either side, so each count scatters like a random draw. Over 64
start states of the LFSR at the worst tt case (seed 6, 11 + 2^-9), the counts of the window erred
by 4.8 rms against W times the true widths, and the corrections by 0.69 sixteenths rms and up
to 1.9, as much as the threshold errors that they should take out. With the dither held at code
0 the phase visits a near-even lattice, but 5 codes give only 7 to 35 sweeps of the period in
512 cycles. The last, partial sweep adds one hit to some codes, and the count error at ff
(seed 6, 9 + 2^-9) was still 4.1 rms. Held 20 codes below, it fell to 0.5 to 0.7, and the
corrections erred by 0.25 sixteenths rms, no more than their own rounding to a sixteenth.

Each window below was tried in the model with the staged search of the spur row, on the
thresholds, dither steps and fine steps of runs spur-model-tt, spur-model-ss and spur-model-ff
(thresholds as written to thresholds.txt, to 0.1 mV and 0.001 ps), by
`scripts/spur_window_study.py RUN/spec/model/C/model --cycles W [--held] --codes K` as it then stood (the script now takes --dithered in place of --held and puts 4 settle cycles before each window). The first
two rows are the bench's own figures, and the script gave the ff figure of the second again from
the same files. The limit is -30 dBc.

| Window (cycles) | Dither in the window | Fine codes below | tt (dBc) | ss (dBc) | ff (dBc) |
|---|---|---|---|---|---|
| no learning | | | -27.61 | -28.32 | -28.38 |
| 512 | on | 5 | -26.98 | -27.79 | -25.00 |
| 512 | on | 20 | -28.27 | -28.54 | -28.77 |
| 512 | held at 0 | 5 | -28.24 | -30.08 | -27.52 |
| 512 | held at 0 | 20 | -29.38 | -32.25 | -31.02 |
| 512 | held at 0 | G/16, rounded | -27.87 | -30.08 | -31.72 |
| 768 | held at 0 | 20 | -32.53 | -32.64 | -31.23 |
| 4096 | on | 5 | -31.57 | -32.15 | -31.12 |
| 4096 | held at 0 | 5 | -32.53 | -32.85 | -33.00 |

A window of 4096 cycles (10.2 us) does not fit in the cold start's 4 us. With 512 cycles and 20
codes the worst tt case lies at 9.5 - 2^-9, where the phase steps by about 5/8 of a period a
cycle and comes back near its start every 8 cycles, so it sweeps each code only a few times.
G/16 codes fare no better at tt. At 12 - 2^-9 the phase then steps 0.058 of a period a cycle and
comes back near its start every 17 cycles, and the counts still scatter by up to 6. With the
dither held, the even spread of the window depends on how near the phase step lies to a simple
fraction, which the word and G set. The window of 768 cycles with the dither held and 20 codes
meets the row at every corner, by 1.2 dB at ff. It takes 1.92 us, which with the 1.83 us of
cold start at ss leaves 0.25 us of the 4 us row, and 64/W is then not a power of two, so the
logic needs a division by 3. No window met the stretch row of -35 dBc.

The contract stands until the logic agrees to a change. The proposal is a window of 768 cycles
with the dither held at code 0 and the fine code held 20 codes below the normalised code, for
-31.2 dBc at worst in the model.

A later attempt learns in two halves of 384 cycles with the dither held, 16 and 24 codes below,
and keeps the bank whose counts lie nearer even. It gave -30.93, -29.65 and -30.88 dBc at tt,
ss and ff (note "Code-width learning in two halves").
