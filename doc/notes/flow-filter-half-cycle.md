# Filter path of the logic misses its half cycle

The logic cannot meet setup at either corner. The failing path starts at the TDC samples that tdc_decode registers on the falling edge of ref_clk, runs through the decode, e = D + d/8 - 8q, the products error_used * gain * KP and * KI in 48 bits, the integrator sum and its clamp, the rounding and the code clamp, and ends at filter.fine_code on the next rising edge. That leaves 1,250 ps. The synthesised netlist at the slow corner gives the path about 180 cells and 9.5 ns with ideal clocks before any buffering. After the clock tree the flow's worst setup slack was -8,077 ps over 446 failing endpoints, and after global routing -8,505 ps over 448. The fast corner alone, with placement parasitics and the 5% derate, still gave -3,239 ps.

The flow's setup repair was tried after the tree on 5% of the failing endpoints (TNS_END_PERCENT = 5). Forty iterations moved the worst slack from -8,077 ps to -7,595 ps, and the step was stopped before it ended. Mapping with the flow's speed script of ABC instead of its area script left -7,053 ps with ideal clocks and no buffering. No setting of the flow closes a path that is several times too long, so the logic's flow now repairs hold alone, and flow_setup stays open.

The fix belongs in the RTL of loop_filter. The products need a register stage, or the full cycle from the rising edge, and their operands should be declared at their real widths (10-bit e, 12-bit G and the 17-bit gains) instead of 48 bits. The logic bench and the loop benches fix the cycle in which the fine code changes, so such a change must be made together with the bit-true model and the loop latency that the benches expect.
