# Loop Logic Layout

## 1. Design

The loop logic (top adpll_logic, every module of rtl/ except the co-simulation wrappers adpll_cosim.sv and adpll_cosim_bytes.sv) is taken through the stock OpenROAD-flow-scripts of the ASAP7 kit from synthesis to a routed and filled layout. The design configuration is flow/config.mk, the constraints are flow/adpll_logic.sdc, and flow/run.sh runs the flow into a folder and then times the routed design one corner at a time with flow/judge.tcl. Yosys reads the SystemVerilog with its built-in read_slang. Every step runs with the flow's fixed seeds, on one thread.

The floorplan is listed below.

| Item | Value |
|---|---|
| Core utilisation | 45% |
| Aspect ratio | 1 |
| Core margin | 1 um |
| Placement density | 0.60 |
| Routing layers | M2 to M7, the platform's default |
| Die | 76.9 um square, 5,919 um2 |
| Cells of the routed layout | 24,041 instances, 2,942.8 um2, fill, taps and decaps aside (run learn2-flow2) |

The pins are placed by side in flow/pins.tcl, each group facing the block it connects to.

| Side | Pins |
|---|---|
| Left | ref_clk, rst_n, s, cr, ch, cd, dither, dither_trim (TDC and reference path) |
| Right | fine, band, fine_code (DCO codes) |
| Bottom | div_clk, modulus, restart, tracking, e_dbg (divider) |
| Top | reg_write, reg_address, reg_wdata, reg_rdata (host port) |

scripts/plot_layout.py draws the metal layers of the final GDS with the klayout module into doc/plots/logic_layout.png, and `make flow` runs the benches and then the plot. The committed plot comes from the routed run learn2-flow2 of section 4.1.

## 2. Constraints

The SDC is written in ps and fF, the units of the kit's Liberty. ref_clk has a period of 2,500 ps. div_clk has 1,500 ps, the period of the modulator's fastest clock, 667 MHz at the shortest ratio of 6. Both clocks carry 20 ps of uncertainty, and the SDC sets the 5% derate, early and late, that the judge also sets. Every input is driven by a BUFx2 cell and every output carries 2 fF.

The port budgets count from the mean clock arrival at the registers, through the signoff helper that the SDC sources. Before the tree they are plain -clock budgets. After it, the SDC is read again and each budget takes a reference pin. The budgets are listed below.

| Ports | Clock | Budget |
|---|---|---|
| s, cr, ch | ref_clk | valid 0 to 300 ps after the edge |
| cd | ref_clk | changes from 1,111 ps before to 872 ps after the edge |
| reg_write, reg_address, reg_wdata | ref_clk | change 1,250 to 1,450 ps after the rising edge (the host changes them on the falling edge) |
| fine, band, fine_code, restart, tracking, dither, dither_trim, e_dbg, reg_rdata | ref_clk | required 500 ps before the next edge |
| modulus | div_clk | required within 400 ps of the edge, the divider's timing contract |

div_clk comes from the DCO through the divider and ref_clk from the reference. Their phase is set
by the loop and is not known to the timer. The paths between them therefore take exceptions that bound
each path by the time that the loop's phase leaves it, with the latency of both clock trees
counted. The exceptions are listed below.

| Exception | Paths | Bound | Reason |
|---|---|---|---|
| Word crossing | ref_clk to div_clk | set_max_delay 200 ps, no hold check | the first divider edge comes one to two DCO periods (208 ps at 4.8 GHz) after the reference edge that releases restart, and a register that the divider domain reads may change on that edge. |
| Divider clear | control.release_early to div_clk | set_max_delay 1,450 ps | the divider domain's clear is released on the falling edge before restart falls, half a reference period ahead of the edge above. |
| Restart | control.restart to div_clk | false path | restart reaches the divider domain only through the clear, and its own edge only asserts it. |
| Held word | word_transfer.word_hold to div_clk | set_max_delay 2,000 ps | word_hold never changes on the reference edge that releases restart, so the first divider edge, which takes it directly, comes at least a reference period after its last change. Later edges take word_loaded two divider edges after the falling-edge toggle. The bound is the reference period less 500 ps. |
| Status crossing | div_clk to ref_clk | set_max_delay 400 ps, set_min_delay -139 ps | q is read on the falling edge of ref_clk. While the loop tracks, the divider edge lies within three DCO periods of the reference edge, so q changed at least 417 ps before that edge at 3.6 GHz. A larger phase error, up to the TDC's range of four periods, can leave a read late at the slow corner. |
| Word toggle | word_transfer.toggle to div_clk | set_max_delay 400 ps | the toggle changes on the falling edge, at least 417 ps from the next divider edge while the loop tracks. With a larger phase error it can be taken one divider edge later, and that word's feed-forward lands a cycle early. |
| Acknowledge | word_transfer.ack_source to ref_clk | set_max_delay 1,250 ps | it passes a two-flop synchroniser, and the edge that takes it was never fixed, because divider edges lie next to reference edges. A cycle either way moves only the clearing of word_pending. |
| Count copies | div_clk to frequency_count.rise_sample and fall_sample | set_max_delay 220 ps and 500 ps, fall_sample's hold -60 ps | calibration reads the rising-edge copy at least 1.5 DCO periods after its edge (229 ps at 6.0 GHz with the TDC's error) and the falling-edge copy at least four periods after its edge, which next changes at least 63 ps after the read. |
| cd input | port to ref_clk, falling edge | input delay -1,111 to 872 ps | cd is the counter captured on the divider edge, within three DCO periods of the reference edge while the loop tracks and four over the TDC's range. |
| Reset | rst_n | false path | rst_n reaches only the clear pins of the two reset synchronisers, which release through two flops of their own clock. The synchronised resets are timed in their domains (recovery and removal). |
| Calibrate | control.calibrate to div_clk, modulus included | false path | calibrate changes only in the sequencer's PREPARE state, while restart holds the divider and div_clk stands still. |

The fastest band counted comes from the search stepped over targets of 3.6 to 4.8 GHz on the DCO
bench's tuning tables at the three corners and the four crossings of the specification's ranges
(note "Status crossing budget from the wrong band"). The search keeps every band that is fast enough, so
the fastest band it counts is the highest power of two at or below the band it ends on.

## 3. Flow Settings

The flow's default corner for ASAP7 is the fast one. Synthesis therefore maps with CORNER = WC, and every later step sees CORNERS = slow fast, with the kit's WC and BC NLDM Liberty lists as SLOW_LIB_FILES and FAST_LIB_FILES. The settings that differ from the flow's defaults are listed below.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog read by Yosys's built-in read_slang |
| SYNTH_ARGS | -noabc | the generic ABC pass inside Yosys's synth took over six CPU minutes on the multipliers |
| GPL_TIMING_DRIVEN | 0 | global_placement took 189 s timing-driven and 28 s without it |
| REMOVE_ABC_BUFFERS | 1 | no setup repair at floorplan, before the port budgets count from the tree |
| SKIP_CTS_REPAIR_TIMING | 1 | repair after the SDC is read again with the built tree, in flow/post_cts.tcl |
| SETUP_SLACK_MARGIN | 20 ps | setup repaired at both corners with margin for the routed parasitics |
| HOLD_SLACK_MARGIN | 20 ps | hold repaired at both corners with margin for the routed parasitics |
| DETAILED_ROUTE_ARGS | -no_pin_access and the flow's defaults | the detailed router takes the pin access points that global routing computed |
| ADPLL_REPAIR_ITERATIONS | 300 | iteration bound of every setup and hold repair, passed by flow/post_cts.tcl and flow/pre_global_route.tcl |
| NUM_CORES | 1 | the least CPU of the bench, which counts against CI's budget (section 4.2) |

After the tree, flow/post_cts.tcl sets clock_tree_built, reads the SDC again, repairs setup and
hold at both corners, and legalises the placement. Every repair stops after 300 iterations,
because on a path that no sizing can close it would otherwise run into the bench's time-out.
repair_timing's -max_passes does not bound it, as it counts the passes on each endpoint
(note "Setup repair not bounded by its pass count"). flow/pre_global_route.tcl gives the flow's repair
after global routing the same bound. After global routing the flow repairs the
design and then setup and hold again with the global routes' parasitics, and routes the changed
nets again. SKIP_INCREMENTAL_REPAIR is left at 0, because it also skips that hold repair (a
routed fast hold slack fell from +20.0 ps with placement parasitics to +2.5 ps without it). The
modulator's flow (flow/ncmash.mk) takes the same repair and routing settings.

The judge loads the final database with one corner's Liberty at a time (slow, then fast), extracts the parasitics with the platform's OpenRCX rules, reads the SDC with the built tree, propagates the clocks and sets set_timing_derate -early 0.95 and -late 1.05. It writes the worst setup and hold slack and the violators of max slew, capacitance and fanout. check_antennas runs once, in the slow session. The routing violations are the DRC markers of the last iteration of detailed routing, read from its log.

The judge also writes the worst setup and hold slack of every path group, and the bench prints
them beside the row figures, so that one group's miss cannot hide another's. A group is named
launch then capture, and the groups of the logic are listed below. The bench fails when a corner's
report lacks one of them, or when the corner's worst setup or hold slack lies outside all of them.

| Group | Paths | Setup | Hold |
|---|---|---|---|
| ref_ref | ref_clk registers to ref_clk registers, recovery and removal included | yes | yes |
| div_div | div_clk registers to div_clk registers, recovery and removal included | yes | yes |
| ref_div | word crossing | yes | no check |
| div_ref | status crossing | yes | yes |
| in_ref | inputs to ref_clk registers | yes | yes |
| ref_out | ref_clk registers to outputs | yes | yes |
| div_out | div_clk registers to modulus | yes | yes |
| in_out | inputs to outputs, the register read port | yes | yes |

The bench prints each as CORNER_CHECK_GROUP_ps (slow_setup_ref_div_ps, for example), and the CPU
of each flow step from the ORFS logs as cpu_STEP_minutes.

## 4. Results

The figures of this section come from the bench as configured, `signoff sim signoff/adpll.toml
flow`, whose judge reads the OpenRCX extraction back into the timer (note "Judge timed the routed
layout without its wires"). The bench ran at commit a5e05dd on four threads and at commit fc7d29f
on one, and both routed the same layout (the same cells and the same extraction). The run on one
thread stopped in the bench's reader, because the worst hold slack at the slow corner lay outside
every path group (note "Path groups that missed the worst path"). Its layout was judged again by
the judge as landed, and the figures below are those. Each corner was judged on its own with the
5% derate.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack (ps) | +37.3 | +154.2 |
| Worst hold slack (ps) | +57.4 | +17.2 |
| Max slew, capacitance and fanout violators | 0 | 0 |
| Antenna violations | 0 | |
| Detailed-route DRC markers | 0 | |
| Cells, fill, taps and decaps aside | 21,286, 2601.1 um2 | |

The worst slack of each path group is listed below in ps.

| Group | Setup, slow | Setup, fast | Hold, slow | Hold, fast |
|---|---|---|---|---|
| ref_ref | +66.9 | +739.0 | +59.0 | +17.8 |
| ref_div | +99.4 | +244.3 | no check | no check |
| div_ref | +84.5 | +154.2 | +57.4 | +38.0 |
| div_div | +461.8 | +597.6 | +60.8 | +17.2 |
| in_ref | +87.2 | +307.3 | +83.5 | +97.9 |
| ref_out | +1261.7 | +1642.4 | +90.0 | +31.7 |
| div_out | +47.4 | +219.9 | +138.4 | +56.0 |
| in_out | +37.3 | +298.4 | +1390.2 | +1304.8 |

The logic meets setup and hold at both corners and has no violation. The least setup margin,
+37.3 ps at the slow corner, is the register read from reg_address to reg_rdata, a path through
the port budgets alone. The modulus output follows with +47.4 ps. e_dbg, which missed its budget
by 5.1 ps at commit 6673175 while it came from the falling-edge samples, is now registered on the
rising edge and leaves +1,262 ps (note "e_dbg output misses its budget from the falling edge").
The least hold margin is +17.2 ps at the fast corner, in the modulator's word delay.

The routed logic of commit da21a56 missed setup at the slow corner in five groups. The changes
made for them are listed below with their notes.

| Group | Miss at da21a56 | Change | Note |
|---|---|---|---|
| ref_ref | -438.6 ps, the gain scaling's division | 13-bit divisor from registers, four steps a cycle | Division of the gain scaling misses its cycle |
| ref_div | -118.8 ps, restart into the divider domain's clear pins | clear released on the falling edge before restart falls | restart release into the divider domain misses the word-crossing bound |
| div_out | -95.6 ps, the modulus output | shorten and N + y in registers of their own | modulus output misses its 400 ps budget |
| ref_out | -56.4 ps, e_dbg from the falling edge | e as one 10-bit sum, D from an offset register, then e_dbg registered on the rising edge | e_dbg output misses its budget from the falling edge |
| div_ref | -44.0 ps, the falling-edge count copy | the copies' own bounds, the rising copy read from 1.5 periods | Rising count copy under the status bound |

Closing them uncovered the readers of e in the half cycle after the falling edge (note "Readers
of e in the half cycle after the falling edge") and crossing bounds taken at the edge of the
TDC's range (note "Crossing bounds taken at the edge of the TDC's range").

### 4.1 Runs with the code-width learning

With the code-width learning in two halves (Loop Logic, section 3.1) the logic was routed twice
by the bench, `signoff sim signoff/adpll.toml flow` on one thread. At commit 04cf5eb (run
learn2-flow) the gain scaling's division missed setup at the slow corner, and one net in the loop
filter's gain line missed its slew limit there. At commit 47bb1e8 (run learn2-flow2) the division
takes three steps a cycle over four cycles (note "Four division steps a cycle miss setup again"),
and the layout meets every check. The figures of both runs are listed below.

| Figure | learn2-flow, 04cf5eb | learn2-flow2, 47bb1e8 |
|---|---|---|
| Worst setup slack, slow (ps) | -20.8, ref_ref, multiplier.high to scaling.ratio.remainder | +32.1, in_out, the register read |
| Worst setup slack of ref_ref, slow (ps) | -20.8 | +78.0 |
| Worst hold slack, fast (ps) | +17.3 | +15.2, div_div |
| Max slew violators, slow | 13, the B pins of 13 NOR2 cells on one XNOR2 output of 30 loads | 0 |
| Routing, antenna and capacitance violations | 0 | 0 |
| Cells, fill, taps and decaps aside | 24,391, 2989.0 um2 | 24,041, 2942.8 um2 |
| CPU of the flow (minutes) | 60.1 | 61.4 |
| Wall time (minutes) | 60 | 62 |

The worst slack of each path group of learn2-flow2 is listed below in ps.

| Group | Setup, slow | Setup, fast | Hold, slow | Hold, fast |
|---|---|---|---|---|
| ref_ref | +78.0 | +685.9 | +58.3 | +17.0 |
| ref_div | +93.0 | +236.8 | no check | no check |
| div_ref | +90.6 | +155.9 | +48.8 | +35.5 |
| div_div | +417.5 | +578.3 | +62.7 | +15.2 |
| in_ref | +53.2 | +314.0 | +76.1 | +92.3 |
| ref_out | +1184.2 | +1594.2 | +94.1 | +34.3 |
| div_out | +47.1 | +223.5 | +143.0 | +56.9 |
| in_out | +32.1 | +277.3 | +1361.0 | +1292.8 |

The slew violators of learn2-flow were traced only as far as their net, which the filter's
gain_due and gain_line bits drive through a half adder and a full adder. learn2-flow2, whose gain
line is one stage shorter, had none after global routing or at the end. Whether the shorter line
or a different placement removed them was not checked.

### 4.2 Run time

The CPU of each step of the two runs, from the ORFS logs, is listed below in minutes. Both ran
beside other benches on the eight cores.

| Step | Four threads, a5e05dd | One thread, fc7d29f |
|---|---|---|
| Synthesis | 1.3 | 1.2 |
| Floorplan | 0.7 | 0.8 |
| Placement | 3.3 | 2.6 |
| Clock tree and repair | 2.8 | 1.8 |
| Global routing, pin access and repair | 10.2 | 8.1 |
| Detailed routing | 49.2 | 44.5 |
| Fill | 0.1 | 0.1 |
| Final report | 2.1 | 1.2 |
| Whole flow | 71.8 | 60.4 |
| Wall time | 33 | 64 |

The bench now runs on one thread, which spends the least CPU for CI's budget, against an aim of
30 CPU minutes. In the clean-clone CI run of commit 3d31d99 it took 48.8 CPU minutes. Pin access, at the start of global routing, and the detailed router's first two
iterations, which rip up and route every net, take most of it. Both follow the instance count
(notes "Pin access time of the logic flow" and "Detailed routing time of the flow"). The same
flow at commit 6673175 took 117.0 CPU minutes on four threads beside three loop benches, so its
CPU also varies with the load of the machine. The layout fault therefore sits on the modulator's
flow (section 6).

## 5. Modulator at 1 GHz

The modulator alone (ncmash, flow/ncmash.mk and flow/ncmash.sdc) goes through the same flow with
a 1,000 ps clock, mapped and repaired at the slow corner alone, with setup and hold repair after
the tree and after global routing. Its ports are budgeted 100 ps at each end, as for registers
of the divider domain around it. The routed layout of `signoff sim signoff/adpll.toml mash_flow`
at commit e2b1008, judged with OpenRCX parasitics at the slow corner with the 5% derate, gave
the figures below. They equal those of the layout of commit 56225f3, whose flow inputs were the
same.

| Figure | Value |
|---|---|
| Worst setup slack (mash_flow.slack_ps, row modulator_1ghz, at least 0) | +361.7 ps |
| Worst hold slack (mash_flow.hold_slack_ps, row modulator_hold, at least 0) | +26.3 ps |
| Worst setup slack, register to register, inputs, outputs | +468.4, +465.2, +361.7 ps |
| Cells, fill, taps and decaps aside | 1,782, 243.3 um2 |
| Routing, antenna and design-rule violations | 0, 0, 0 |
| CPU of the bench | 6.0 minutes |

The worst setup path now ends at y_next, the output that divider_control registers as N + y.
The modulator meets the stretch goal of 1 GHz at the slow corner with 362 ps to spare, well
beyond the 667 MHz that the divider needs. The comparison with a conventional MASH 1-1-1
(Divider controller, section 6) was run before y_next was added.

## 6. Layout Fault

tests/faults/mash_clock_units.patch writes the modulator's clock period in nanoseconds (set
period 1) in flow/ncmash.sdc, whose times are in ps. Every repair of the flow then works against
a 1 ps clock. Every setup path fails, and the hold repair, which inserts no buffer that would
worsen a setup path, leaves hold unrepaired. Its [[fault]] entry is aimed at modulator_hold,
because a planted fault judges only rows that bind, and modulator_1ghz is a stretch row. Run as
signoff runs the bench on a copy of commit 4a41061, the routed modulator had -12.6 ps of hold
slack and, judged again by the judge of commit d594c33, -16.2 ps (x[2] into the word delay),
against +26.3 ps in the correct flow. `signoff run` plants it in every CI run. The clean-clone CI
of commit 50a3678, with the judge that asks every endpoint's worst path, read -19.461 ps.

An earlier candidate, the fast corner left out of the logic flow's repair, was judged only with
placement parasitics (-3.3 ps of fast hold after global routing, against +16.8 ps), and was
dropped, because its rerun of the whole logic flow after the other benches would take CI past
its 120 minutes.
