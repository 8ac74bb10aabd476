# TDC bench: false reference edge from the dither delay at start

Once the dither delay was placed ahead of the reference buffer, the tdc bench stopped at tt with
"2 ref_clk rises in the probe run, not 1". The decks start from 0 V on every node that has no
preset. The dither delay's output inverter then sees x at 0 V and drives its output high until
the pull-up charges x, so ref_clk rose 7 ps into the run. The power bench ran on, but the false
edge moved its averaging window one reference cycle earlier.

The system deck now presets the dither delay to its state with the reference low and the dither
off (a and x at vdd, b and the output at 0, the code nets at vdd). ref_clk then first rises at
0.37 ns, on the first reference edge, and the tdc bench ran at tt. The power row moved from
12.471 to 12.472 mW.
