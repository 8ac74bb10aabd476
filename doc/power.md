# Analog Power

## 1. Bench

The power bench runs the six analog blocks together at 4.8 GHz and reports the mean power drawn
from the supply of each block. The DCO codes come from the lock search of the DCO bench for
4.8 GHz. The reference is a 400 MHz source of 0 to vdd with 20 ps edges behind 50 ohm, with 20 fF
at ref_in for the pad, and it reaches the TDC through the dither delay and the reference buffer,
as in the top level. The divider runs at a static ratio of 12 with restart low, and the output
buffer drives 20 fF on each side. The band, fine, modulus, restart and trim inputs are driven
through 200 ohm from logic levels, to stand for logic outputs, and the trim is 8, its reset value.
The dither code changes from 0 to 7 and back 200 ps after each reference source edge, through
200 ohm with 20 ps edges, so every dither bit changes in every cycle. This is the most that the
dither delay can draw. The logic's LFSR changes each bit on half of the cycles on average, and the
dither bench, whose code counts from 0 to 7, measured 52.3 uW at tt.

Every block has its own supply source at vdd, so its share is read apart from the others. A
two-fin inverter on div_clk and on each TDC output stands for a logic input, and these inverters
have a separate supply, which is not counted. The 5 fF on ref_clk for the logic clock root is
charged by the reference buffer and counts in its share.

## 2. Measurement

The run settings are listed below.

| Setting                  | Value                                  |
|--------------------------|----------------------------------------|
| DCO frequency            | 4.8 GHz (codes from the lock search)   |
| Maximum step             | 4.17 ps (50 a period), trap            |
| Start-up left out        | 1 reference cycle                      |
| Averaging window         | 4 reference cycles (10 ns)             |

The dither delay starts from its state with the reference low. Started from 0 V, its output rose
before its internal node charged and clocked a false ref_clk edge 7 ps into the run, which moved the
averaging window one reference cycle earlier.

Pulse sources on nets of their own cut the step to 2 ps or less across each sampling window, as in
the note on nan solutions at the reference edge. The window starts at a rising edge of the buffered
reference and spans whole reference cycles, so the sampling of the TDC is counted the same number of
times in every run. Each supply current is averaged over the window by the trapezoid rule on the
solver's time points. The bench also counts DCO periods between divider edges in the window and
stops when the ratio is not 12.

The bench prints the figures below.

| Figure          | Unit | Meaning                                            |
|-----------------|------|----------------------------------------------------|
| analog_mw       | mW   | sum of the six blocks                              |
| dco_mw          | mW   | DCO, taps included                                 |
| tdc_mw          | mW   | TDC, samplers and Gray counter                     |
| divider_mw      | mW   | divider                                            |
| ref_buffer_mw   | mW   | reference buffer                                   |
| out_buffer_mw   | mW   | output buffer into 20 fF each side                 |
| dither_delay_mw | mW   | dither delay, every code bit changing each cycle   |
| frequency_ghz   | GHz  | DCO frequency in the window                        |
| divider_ratio   |      | DCO periods per divider period in the window       |
| band, fine      |      | codes used                                         |

## 3. Results

The figures below are schematic results of `signoff sim -j 1 signoff/adpll.toml power --corner tt`
at commit 0fb7cde (run six-0fb7cde, band 7, fine 39, 4.798 GHz,
divider ratio 12), with junction geometry on every transistor. The bench took 1.76 minutes of CPU,
lock search included. The figures before the dither delay was counted and the dummy taps were set
to the measured clock loads come from the clean-clone CI of commit 50a3678.

| Figure          | Before  | tt      |
|-----------------|---------|---------|
| analog_mw       | 12.438  | 12.472  |
| dco_mw          | 12.231  | 12.176  |
| tdc_mw          | 0.0235  | 0.0238  |
| divider_mw      | 0.0233  | 0.0233  |
| ref_buffer_mw   | 0.0045  | 0.0045  |
| out_buffer_mw   | 0.155   | 0.155   |
| dither_delay_mw |         | 0.0886  |

The DCO takes nearly all of the power. Its tap buffers drive the clock inputs of the TDC, the
divider and the output buffer, so the clock load of those blocks is counted in dco_mw. The dummy
taps now carry the measured clock loads of 2.16 and 1.92 fF instead of 6 fF, which took 0.055 mW
off the DCO, and the dither delay added 0.089 mW. The row moved 0.034 mW towards its limit.
The specification row (32 mW at most) is met at tt with 19.5 mW to spare. It is judged at tt only,
and the ss and ff corners were not run.
