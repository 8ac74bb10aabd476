# TDC counter sample at the top band

At ff and band 0, fine 0 (10.75 GHz), the counter run of the word bench
(`signoff sim -j 1 signoff/adpll.toml tdc --corner ff --at wscale=1`, schematic) found two wrong
reference cycles out of eight. The counter and its copy stepped once per period throughout, and
ch and cd matched the ring in every cycle. The two wrong cycles are the steps into and out of one
cr sample that was not a held level. Its ref_clk crossing lay 17.9 ps after a counter change.
With about 20 ps of aperture the sense-amplifier flop sampled a bit in transition and resolved
late.

The decoder takes ch whenever cr is this close to a change. The word is not affected, but the
measurement counted the unheld cr sample as wrong and the bench went on to band 1. The check now judges each cycle by the copy that the decoder takes at its fine code, as the note on
the late sample of the copy the decoder does not take describes. Judged again from the saved waves of
that run, band 0 at ff gives 0 wrong reference cycles.
