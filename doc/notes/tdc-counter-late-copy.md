# TDC bench: late sample of the copy the decoder does not take

At ss with every wire load doubled, the counter run of the tdc bench at band 0 and fine code 0
(5.004 GHz) found 2 wrong reference cycles of 8. The bench went on to band 1 and printed
highest_band = 1 (`signoff sim -j 1 signoff/adpll.toml tdc --corner ss`, run folder
build/signoff/cross-tdc-ss, point ss_wscale_2). The same run without doubled wires counted right
at band 0 (5.063 GHz). Band 1 at fine code 0 runs at 4.694 GHz with doubled wires, below 4.8 GHz.
The figure as printed would therefore keep band search from the top of the range at that point.

Both wrong cycles come from one sample each that resolved late, and in both cycles the decoder
takes the other copy.

| Reference edge | Late sample | Its counter bit changed | Sample became a level | Decoder's fine code | Copy taken, its value |
|---|---|---|---|---|---|
| 2.538 ns | cr0 | 38 ps after the edge | 215 ps after the edge | 0 | ch, held 6 |
| 3.634 ns | ch1 | 33 ps after the edge | 397 ps after the edge | 4 | cr, held 3 |

The phase samplers of the same run decide 25 ps after the ref_clk crossing at 4.8 GHz. Each
late sample was taken as its counter bit changed. This is the case the two copies exist for, and
the decoder's word is right in both cycles. The judgement excuses an unresolved sample only within
3 ps of its counter's change, and it places the change from the 20 ps aperture guess and the mean
counter delay. That estimate put these two samples 30 ps and 22 ps from the change. Neither was
excused.

The counter and the samplers need no change. The judgement of the counter run now follows the
decoder. At each reference edge the phase samples, read at the falling edge of ref_clk, give the
fine code and with it the copy that the decoder takes. A cycle is wrong when the taken copy is not a
held level at either edge, when both edges take the same copy and its step is wrong, or when the
decoded reference position steps more than 4 eighths away from the ring phase between the two
sampling instants. An unresolved or wrong sample of the other copy is excused. Judged again from
the saved waveforms of the run above, band 0 with doubled wires gives 0 wrong cycles of 8, with one
wrong cr step and two wrong ch steps, none of them in a copy that the decoder takes. The rerun
`signoff sim -j 1 signoff/adpll.toml tdc --corner ss` (run folder build/signoff/tdcjudge-ss,
schematic) printed highest_band = 0 at both points, with 0 wrong cycles of 8 at band 0. In that
rerun every counter sample resolved in time, at 4.994 GHz with doubled wires and 5.053 GHz without.
