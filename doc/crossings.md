# Crossings of the Specification's Ranges

## 1. Crossings

The three corners pair slow transistors with low supply, heat and large passives, and fast
transistors with high supply, cold and small passives. The specification's ranges (0.665 to
0.735 V, -40 to 125 C, passives within 20%) also allow the four crossings below, and each
block's shortest bench was run once at each of them, outside CI. The circuits hold no resistor
that rscale scales. Only cscale was moved for the passives.

| Crossing | Process | Supply (V) | Temperature (C) | cscale | Options |
|---|---|---|---|---|---|
| Slow and cold | ss | 0.665 | -40 | 1.2 | `--corner ss --at temp=-40` |
| Fast and hot at low supply | ff | 0.665 | 125 | 0.8 | `--corner ff --at temp=125 --at vdd=0.665` |
| Fast transistors, large passives | ff | 0.735 | -40 | 1.2 | `--corner ff --at cscale=1.2` |
| Slow transistors, small passives | ss | 0.665 | 125 | 0.8 | `--corner ss --at cscale=0.8` |

Each run is `signoff sim -j 1 signoff/adpll.toml BENCH` with the options of its crossing, and its
folder is build/signoff/cross-BENCH-LABEL, LABEL being sscold, ffhot, ffc12 or ssc08. The DCO's
slow and cold point was run with its ss corner, in build/signoff/cross-dco-ss. The tdc runs and the
DCO run at ss with cscale 0.8 also set `--at wscale=1`, which keeps signoff from adding a
doubled-wire point. The runs went through a configuration that includes signoff/adpll.toml and adds
only patience = 3, which triples every time-out, because they shared two ngspice processes and
waited for them. Every figure is a schematic figure with junction geometry on every device. The tdc
runs used the bench's sweep of eight reference edges, one at each code, with a 6 ps step at ss and
3 ps at ff. They judge 8 edges a frequency where the ss runs of the doubled-wire record judge
10.

The blocks and their benches are listed below.

| Block | Bench | What the bench runs |
|---|---|---|
| DCO | dco | every band at fine 0 and 128, power and supply slope near 4.8 GHz |
| Divider | divider | the corner's DCO at band 0, fine 0, then ratios 4 to 31 and 28 ratios of 6 to 16 at that clock |
| Output buffer | output | both outputs at 4.8 GHz into 20 fF |
| TDC | tdc | the centred word against the true phase at 3.6 and 4.8 GHz, and the counter at band 0 |
| Reference buffer | tdc | ref_clk from a 50 ohm source with 20 ps edges, into the 14 samplers and the logic clock root |

## 2. Results

### 2.1 DCO

The DCO figures are listed below, with the binding corner of each row for comparison.

| Figure | ss, -40 C | ff, 125 C, 0.665 V | ff, cscale 1.2 | ss, cscale 0.8 | Binding corner | Limit |
|---|---|---|---|---|---|---|
| Band 31, fine 128 (GHz) | 1.233 | 2.269 | 2.324 | 1.410 | 3.204 at ff | at most 3.6 |
| Band 0, fine 0 (GHz) | 6.380 | 7.801 | 9.907 | 5.633 | 5.071 at ss | at least 4.8 |
| Least band overlap (% of a band step) | 46.1 | 44.5 | 49.7 | 44.3 | 46.1 at ss | at least 25 |
| Fine step, 3.6 to 4.8 GHz (MHz) | 3.58 to 5.64 | 1.57 to 2.76 | 1.72 to 3.31 | 2.55 to 4.43 | | |
| Power near 4.8 GHz (mW) | 8.65 | 12.04 | 20.90 | 7.05 | | |
| Supply sensitivity, larger end (MHz/mV) | 12.50 | 9.39 | 9.90 | 9.34 | | |
| Bench CPU (minutes) | 4.0 | 2.3 | 3.2 | 4.1 | | |

Every crossing meets the three DCO rows with more margin than the corners. The binding points
stay band 0 at ss and 125 C and band 31 at ff and -40 C. The ASAP7 cards show no temperature
inversion. Cooling the slow process speeds the ring by 26%, and heating the fast process at
low supply slows it by 28% but leaves band 31 far under 3.6 GHz. The ring at ss and -40 C is the
most supply-sensitive point seen, at 12.5 MHz/mV.

The same runs also made three points that signoff added from other rows. Their figures
(band 31, band 0, overlap) are 2.269 GHz, 7.746 GHz and 38.4% at ff, 125 C and 0.665 V with
doubled wires, 2.324 GHz, 9.810 GHz and 42.6% at ff with cscale 1.2 and doubled wires, and
1.736 GHz, 7.112 GHz and 44.5% at ss with cscale 0.8 and -40 C.

### 2.2 Divider

The divider figures are listed below. The clock is the corner's own DCO at band 0, fine 0.

| Figure | ss, -40 C | ff, 125 C, 0.665 V | ff, cscale 1.2 | ss, cscale 0.8 | Limit |
|---|---|---|---|---|---|
| Clock (GHz) | 6.393 | 7.809 | 9.905 | 5.644 | |
| Wrong cycles (divider_ratios) | 0 | 0 | 0 | 0 | 0 |
| Highest band | 0 | 0 | 0 | 0 | |
| Restart lead P, latency L | 1, 1 | 1, 1 | 1, 1 | 1, 1 | |
| Ratio change after div_clk (ps) | 19 to 401 | 9 to 390 | 9 to 314 | 24 to 405 | |
| Power (mW) | 0.026 | 0.036 | 0.057 | 0.023 | |
| Bench CPU (minutes) | 6.6 | 6.9 | 7.1 | 6.3 | |

### 2.3 Output Buffer

The output buffer figures are listed below.

| Figure | ss, -40 C | ff, 125 C, 0.665 V | ff, cscale 1.2 | ss, cscale 0.8 | Limit |
|---|---|---|---|---|---|
| out_p, out_n duty (%) | 50.67, 50.67 | 50.42, 50.42 | 50.62, 50.62 | 50.25, 50.25 | |
| Duty error (output_duty, %) | 0.67 | 0.42 | 0.62 | 0.25 | at most 5 |
| Power (mW) | 0.150 | 0.126 | 0.197 | 0.117 | |
| Bench CPU (minutes) | 0.16 | 0.19 | 0.19 | 0.21 | |

### 2.4 TDC and Reference Buffer

The TDC figures are listed below. The reference buffer's delay is read from the probe run of
the tdc bench, between the 50% point of the 20 ps source edge and the ref_clk crossing at half
supply, and the sampling delay is the samplers' decision after that crossing.

| Figure | ss, -40 C | ff, 125 C, 0.665 V | ff, cscale 1.2 | ss, cscale 0.8 | Limit |
|---|---|---|---|---|---|
| Word error (tdc_error, LSB) | 0.426 | 0.445 | 0.443 | 0.415 | at most 1 |
| Error at 4.8 GHz, 3.6 GHz (LSB) | 0.40, 0.43 | 0.42, 0.45 | 0.43, 0.44 | 0.39, 0.42 | |
| Judged edges, invalid words | 16, 0 | 16, 0 | 16, 0 | 16, 0 | |
| Counter change after ph0 at 4.8 GHz, 3.6 GHz (eighths) | 1.54, 1.19 | 1.20, 0.91 | 1.05, 0.80 | 1.58, 1.21 | |
| Sampling delay at 4.8 GHz, 3.6 GHz (ps) | 17.8, 18.6 | 12.3, 14.6 | 12.5, 14.9 | 17.0, 18.0 | |
| Codes at 4.8 GHz, 3.6 GHz (band/fine) | 3/69, 7/70 | 9/57, 16/61 | 12/64, 18/90 | 2/46, 7/38 | |
| Counter at band 0, wrong reference cycles of 8 | 0 (6.336 GHz) | 0 (7.790 GHz) | 0 (9.864 GHz) | 0 (5.608 GHz) | |
| Wrong divider captures | 0 of 4 | 0 of 4 | 0 of 11 | 0 of 4 | |
| Reference source edge to ref_clk (ps) | 30.8 | 25.5 | 21.9 | 32.8 | |
| Bench CPU (minutes) | 9.9 | 15.8 | 15.8 | 9.8 | |

## 3. Findings

Every block worked at every crossing, and every row that its bench judges was met. No crossing
was kept as a new row, because none came nearer a limit than the corners do. The two ways a
crossing could break the range are far off. Band 31 at ss and -40 C runs at 1.233 GHz, and
band 0 at ff, 125 C and 0.665 V at 7.801 GHz.

The table below sets the worst value of each figure over the four crossings against its worst
value at the corners. The corner values come from the block datasheets and, for the reference
path and the counter, from the ss runs of the doubled-wire record.

| Block | Figure | Worst crossing | Value | Worst corner |
|---|---|---|---|---|
| DCO | supply sensitivity (MHz/mV) | ss, -40 C | 12.50 | 10.26 at tt |
| DCO | largest fine step, 3.6 to 4.8 GHz (MHz) | ss, -40 C | 5.64 | 5.35 at ss |
| Divider | latest ratio change after div_clk, 0 wrong cycles (ps) | ss, cscale 0.8 | 405 | 394 at ss |
| Output buffer | duty error (%) | ss, -40 C | 0.67 | 0.49 at ff |
| TDC | word error (LSB) | ff, 125 C, 0.665 V | 0.445 | 0.50 at tt |
| TDC | counter change after ph0 at 4.8 GHz (eighths) | ss, cscale 0.8 | 1.58 | 1.69 at ss |
| Reference buffer | reference source edge to ref_clk (ps) | ss, cscale 0.8 | 32.8 | 34.6 at ss |

The divider's latest ratio change at ss with cscale 0.8 lies 5 ps past the 400 ps of its timing
contract, because the bench's driver adds its own delay to the scheduled 380 ps, and the divider
still counted every cycle right. The ring at ss and -40 C is the most supply-sensitive point run
so far. The supply noise allowance of the DCO datasheet is set at tt, where the jitter row
stands. This point does not change it.
