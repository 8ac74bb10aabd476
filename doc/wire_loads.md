# Doubled Wire Loads

## 1. Runs

Nothing in the IP is drawn. Every local net carries an estimated wire load of 0.15 fF times
cscale times wscale. An extracted ring runs well below its schematic. The DCO, phase-spacing
and TDC benches are repeated at the slow corner with wscale = 2, which doubles every wire load.
Each bench was run once at ss, and signoff ran the doubled-wire point after the ss point in the
same run.

| Bench | Run | Folder |
|---|---|---|
| dco | `signoff sim -j 1 signoff/adpll.toml dco --corner ss` | build/signoff/cross-dco-ss |
| spacing | `signoff sim -j 1 signoff/adpll.toml spacing --corner ss` | build/signoff/cross-spacing-ss |
| tdc | `signoff sim -j 1 signoff/adpll.toml tdc --corner ss` | build/signoff/cross-tdc-ss |

These runs went through a configuration that includes signoff/adpll.toml and adds only patience =
3, which triples every time-out, because they shared two ngspice processes with the crossing runs
and waited for them. Every figure is a schematic figure with junction geometry on every device. The
tdc runs used the bench's sweep of ten reference edges 0.844 periods apart with a 4.8 ps step at
ss, which has since been replaced by eight edges at one code each.

## 2. Margins

The table below gives each binding row at ss with wscale 1 and 2. The margin is the distance from
the value to the specification's limit, in the row's unit, and a positive margin meets the row.

| Row | Figure | wscale 1 | wscale 2 | Change | Limit | Margin, wscale 1 | Margin, wscale 2 |
|---|---|---|---|---|---|---|---|
| range_low | band 31, fine 128 (GHz) | 1.0036 | 1.0035 | -0.0001 | at most 3.6 | 2.596 | 2.597 |
| range_high | band 0, fine 0 (GHz) | 5.0713 | 5.0116 | -0.0597 | at least 4.8 | 0.271 | 0.212 |
| band_overlap | least overlap of adjacent bands (% of a band step) | 46.19 | 39.10 | -7.09 | at least 25 | 21.19 | 14.10 |
| phase_spacing | worst spacing error at 3.6 GHz, seeds 1 to 10 (ps) | 4.370 | 4.433 | +0.063 | at most 5 | 0.630 | 0.567 |
| tdc_error | largest centred-word error (LSB) | 0.474 | 0.425 | -0.049 | at most 1 | 0.526 | 0.575 |

range_high loses the most. Band 0 at ss falls by 1.2%, and its margin over 4.8 GHz shrinks from
5.6% to 4.4%. Band 31 barely moves, because its band capacitance dwarfs the wires. The doubled
wires shrink the fine range of every band by about 5% and the band steps by 2% or less. The
least band overlap falls by 7 points (band 23 against band 24) and keeps 14 points over the limit.
The spacing error grows by 0.06 ps, which takes a tenth of its margin. The TDC word error is set by
where the ten reference edges fall against the code boundaries, and at both settings every judged
word lies within half an eighth of the true phase. Its change of -0.05 LSB is not a trend.

The spacing bench itself stopped at wscale 2, at seed 2, in the sampler-offset run that it makes
beside each seed's spacing run (see the note on the sampler offset read). The row
phase_spacing_wire2 is not measured by the bench. Its value of 4.433 ps comes from the bench's own
lock search, nominal run and ten seed spacing runs, driven without the offset runs by a script
outside signoff with the header and netlist of that ss_wscale_2 point (folder
build/cross/spacing-w2-only, 4.7 CPU-minutes). The codes were band 4, fine 48 (3.598 GHz), against
band 4, fine 54 (3.599 GHz) at wscale 1. The worst node is ph6 of seed 8 at both.

## 3. Other Figures

The figures below come from the same runs and show where the doubled wires act.

| Figure | wscale 1 | wscale 2 |
|---|---|---|
| Fine step, 3.6 to 4.8 GHz (MHz) | 3.90 to 5.37 | 3.66 to 5.02 |
| Supply sensitivity, larger end (MHz/mV) | 8.66 | 8.62 |
| DCO power near 4.8 GHz (mW) | 6.84 | 6.84 |
| Sampling delay after ref_clk at 4.8 GHz, 3.6 GHz (ps) | 19.6, 23.1 | 25.0, 27.3 |
| Counter change after ph0 at 4.8 GHz, 3.6 GHz (eighths) | 1.69, 1.28 | 2.02, 1.53 |
| Reference source edge to ref_clk (ps) | 34.6 | 37.5 |
| Counter at band 0, wrong reference cycles of 8 | 0 (5.063 GHz) | 2 (5.004 GHz) |
| Fastest band that counts right (highest_band) | 0 | 1 |
| Nominal spacing error, no mismatch (ps) | 0.15 | 0.17 |
| DCO bench CPU (minutes) | 3.2 | 3.7 |
| TDC bench CPU (minutes) | 10.9 | 13.0 |

The delay from the reference source edge to ref_clk is read from the probe run of the tdc bench,
between the 50% point of the 20 ps source edge and the ref_clk crossing at half supply.

The counter change at 4.8 GHz moves from 1.69 to 2.02 eighths, which leaves about one eighth
before the decoder's choice between cr and ch stops covering it. The counter run at band 0 found
2 wrong cycles of 8 with doubled wires. Both came from a sample of the copy that the decoder does
not take at that edge, resolved late because the reference edge fell as its bit changed, and the
decoder's word was right (see the note on the late copy sample). As printed, highest_band = 1
would keep band search below 4.8 GHz at this point. It needs the judgement fix of that note
before it can be read as a limit of the counter.
