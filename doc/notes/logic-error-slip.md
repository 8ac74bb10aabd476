# Modulus change lost in co-simulation

The one-period slip of the logic's e in the settling run at tt is not a fault of the RTL. The logic presented a modulus of 11 that never reached the divider. The change was made at a div_clk rise that came 1.09 ps before a ref_clk rise, and d_cosim dropped it. The divider then divided by 10, q counted the 11 that the logic had presented, and e fell by exactly one period (from +2 to -124 sixteenths of an eighth, where +4 was due) while the waveform error stayed near zero.

## Evidence

The saved deck of the settling run of the loop bench (`signoff sim signoff/adpll.toml loop --corner tt`, stand-ins fitted at the corner, RTL through d_cosim) was replayed in Icarus. The logic's input nets from its VCD (ref_clk, div_clk, samples and counts, after the input bridges) and its register file drove adpll_logic. The replay gave the same e and fine code as the co-simulation at all 138 reference edges and follows the co-simulated logic. Verilator's ordering of the two clocks is not involved, because the two edges were 1.09 ps apart and the Icarus replay agrees. The modulus net agreed with the RTL at 130 of the 131 divider edges. At the div_clk rise of 313.686 ns the RTL changed the modulus from 10 to 11, and the net stayed at 10 until the next change to 12 at 320.914 ns. The interval that followed was 10 periods long. The ref_clk rise 1.09 ps later changed the fine code, and that change did reach the net.

## Cause

d_cosim collects the input changes of an accepted time step and evaluates the model once for each distinct input time. When an evaluation changes outputs within the model's delay of the step's end, those outputs are posted at once, and d_cosim records them as driven. A second evaluation in the same call that also changes outputs posts them the same way, but it also resets the change flag of every other output to false. The first evaluation's outputs are therefore never driven, although d_cosim and the Verilator shim both record them as driven. The net stays wrong until that bit changes again. Whichever clock edge comes first loses its outputs when the other clock's edge follows within a few picoseconds and also changes an output.

A two-flop model built with vlnggen (one output toggled by each of two clocks) shows the loss alone. Its clocks ran at 400 MHz, with the gap between them swept across the range listed below, through the same input bridges and output delay as the loop deck.

| Logic delay | Input bridge delay | Edges lost of each clock | Gaps that lost the first clock's output |
|---|---|---|---|
| 10 ps | 10 ps | 32 of 199 | every gap from 0 to 4.8 ps |
| 3 ps | 10 ps | 13 of 199 | -0.9 to 2.4 ps |
| 1 ps | 10 ps | 20 of 599 (gap swept over ±1.5 ps) | -0.33 to 0.67 ps |
| 10 ps | 1 ps | 4 and 12 of 599 (gap swept over ±1.5 ps) | 0.30 to 0.46 ps |
| 30 ps | 10 ps | 32 of 199 | spread over -15 to +15 ps |

Shorter delays narrow the window but never close it, and no deck timing removes the fault. In lock the divider edge sweeps about 600 ps around the reference edge, and the run above had six divider edges within 6 ps of a reference edge in 131 divider cycles. A pair loses a change only when both edges change an output, and only a lost modulus change moves q. The slip therefore follows the start phase and not the cycle count. A lost fine code change is corrected by the loop. The whole-loop deck uses the same model and bridges and is exposed in the same way.

## Fix

The fault lies in the co-simulation code model and must be fixed there or worked around in the shim that is linked into the logic library. The settling stand-ins and the RTL need no change.

The library is now built with such a shim. `make logic` copies the shim source from the ngspice installation into build/logic/shim, applies cosim/shim/verilator_shim.patch and writes a .spiceinit that puts that folder first in the sourcepath of vlnggen. The build fails when the source is missing, when the patch does not apply or when the vlnggen log shows another shim. Whenever an evaluation changes any output, the patched shim reports every bit it reported in the last 100 ps again with the other of the two strengths strong and resistive. d_cosim then posts those bits again in the same call, and a lost change reaches its net late by the gap between the two edges. A change that was not lost is posted again at the same level, which the output bridges ignore. The two-flop sweep is kept as tests/test_cosim_lost_change.py with 10 ps bridges and logic delay and the gap swept from -15 to +15 ps over 200 cycles. With ngspice's own shim 30 of the 200 rises of one clock and 32 of the other lost their change, and with the patched shim none did. The saved settling deck, rerun with the library from `make logic`, tracked 120 reference cycles with e within half an eighth from cycle 20 on and no step larger than 0.9 eighths. The same deck with the library built by the standard shim lost the same modulus change and e reached 7.75 eighths at cycle 109.
