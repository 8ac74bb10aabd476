# TDC

## 1. Design

The TDC measures where the reference edge falls against the DCO phase. At each rising edge of
ref_clk, eight sense-amplifier flops sample the ring nodes ph0 to ph7, and six more sample a 3-bit
Gray counter of DCO periods and its half-period copy. Three ordinary flops capture the same counter
on the rising edge of div_clk. Every output is a static CMOS level that holds until the next edge of
its own clock.

Each sampler is a StrongARM latch followed by a NAND set-reset latch. Phase sampler k compares
ph(k) with the opposite node ph((k+4) mod 8). The sample s(k) is high when ph(k) is above its
complement. Every ring node therefore carries two input gates (`nmos_lvt`, l = 20 nm, two fins),
one on each side of a pair, and all eight nodes carry the same load. The counter samplers are
identical flops whose inputs are the true and complement nodes of the counter.

The Gray counter is built from three true single-phase flops on clk0, with the next-state logic
merged into the first stage of each flop. It steps through the reflected sequence 000, 001, 011,
010, 110, 111, 101, 100. All eight states lie on that cycle. No reset is needed. Three more
flops on clk4 register the copy. Every flop output drives an inverter with a weak keeper back onto
the flop node, which keeps the node static while the clock is low and gives the circuit a defined
state at any clock level.

The capture flops are the same flop with the keeper. div_clk rises shortly after a clk4 edge.
The counter, which changes shortly after clk0, is about half a period from changing when it is
captured.

## 2. Ports

The ports are those of the block interface, in this order.

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | sampling clock, rising edge |
| ph0 to ph7 | in | ring nodes, each sampled against the opposite node |
| clk0, clk4 | in | counter clock and copy clock |
| div_clk | in | divider capture clock, rising edge |
| s0 to s7 | out | phase samples, s(k) = ph(k) at the reference edge |
| cr0 to cr2 | out | counter sampled at the reference edge |
| ch0 to ch2 | out | copy sampled at the reference edge |
| cd0 to cd2 | out | counter captured at the rising edge of div_clk |
| vdd, vss | supply | 0.7 V nominal |

## 3. Devices

The block contains 377 transistors, listed by function in the following table.

| Cell | Count | Sizes | Reason |
|---|---|---|---|
| StrongARM input pair | 14 x 2 | nmos_lvt, 2 fins | the ring is sized for this load |
| StrongARM tail | 14 x 1 | 4 fins | twice the pair, to keep the tail from limiting regeneration |
| StrongARM cross pair and precharge | 14 x 6 | 2 fins, precharge 1 fin | equal to the pair, and precharge has half a reference period |
| NAND set-reset latch | 14 x 8 | 1 fin on outn and outp, 2 fins elsewhere | one fin halves the hysteresis from q coupling back |
| Gray counter flops | 49 | 1 and 2 fins | pull-ups of three and four devices in series are doubled |
| Copy and capture flops | 6 x 9 | 1 and 2 fins | the same flop without logic |
| Output inverters with keeper | 9 x 4 | 2 fins forward, 1 fin at 40 nm back | the keeper must yield to the flop output stage |

Every device carries junction geometry of 5.0e-16 m^2 of area and 5.0e-8 m of perimeter per fin
on each of its source and drain, because the BSIM-CMG cards see no junction capacitance without
it. Every internal net carries 0.15 fF times cscale times wscale. The fourteen samplers load
ref_clk with 4.53 fF, about 0.32 fF each, measured as the charge of each ref_clk edge in the
six-block deck at 4.8 GHz and tt (run loads-15f0540, schematic).
clk0, clk4 and div_clk each drive the clock gates of three flops (21 fins, under 1 fF).

## 4. Timing

The samplers decide on their inputs as they stand a fixed aperture after the 50% crossing of
ref_clk. The aperture is common to all fourteen samplers. It delays the effective reference edge
and does not change the word. The counter changes a fixed delay after the rising crossing of ph0
(against ph4), and the copy a fixed delay after the rising crossing of ph4. Both delays include the
tap buffer, which in the bench is a copy of the DCO tap (one 16-fin inverter on the opposite node
into 6 fF).

The following table gives these figures from the runs of section 5. An eighth is one TDC step at
the stated frequency.

| Figure | tt 4.8 GHz | tt 3.6 GHz | ss 4.8 GHz | ss 3.6 GHz | ff 4.8 GHz | ff 3.6 GHz |
|---|---|---|---|---|---|---|
| Aperture after ref_clk (ps) | 11.6 | 10.8 | 16.0 | 16.8 | 7.7 | 8.6 |
| Counter change after ph0 (ps) | 41.3 | 43.7 | 54.9 | 57.7 | 31.8 | 33.9 |
| Counter change after ph0 (eighths) | 1.58 | 1.26 | 2.11 | 1.66 | 1.22 | 0.97 |
| Copy change after ph4 (ps) | 34.3 | 36.8 | 45.8 | 48.7 | 26.0 | 28.1 |
| Copy change after ph4 (eighths) | 1.32 | 1.06 | 1.76 | 1.40 | 1.00 | 0.81 |
| Largest sample clock-to-output (ps) | 42.1 | 37.2 | 80.2 | 63.0 | 25.5 | 31.4 |

Let p be the reference position in eighths after the rising crossing of ph0, as the fine code gives
it. A counter sample is safe when p is clear of its word's change, and the two changes lie half a
period apart. One of cr and ch is always safe. For p from 0 up to the copy change (4 plus the
copy delay), ch holds the count from before the latest ph0 edge. The count at the reference edge
is its Gray successor. cd holds the count of ph0 edges up to the clk4 edge that launched div_clk.
The divider edge lies at p = 4 of the period that cd counts, plus the delay of the tap and the
divider retime flop.

## 5. Measured figures

The bench (`benches/tdc_block.py`) drives the schematic netlist from a stand-in ring of eight sine
sources through 500 ohm onto 5 fF, with the tap buffers above on every node. ref_clk comes from a
0 to vdd source with 20 ps edges through 50 ohm and two inverters, loaded with 5 fF for the logic
clock root. div_clk comes from a flop on clk4. Every output drives an inverter. The supply ramps up
from zero. Each run also powers the counter up from an arbitrary state.

The reference period is 12 + 1/16 DCO periods at 4.8 GHz and 9 + 1/16 at 3.6 GHz. Sixteen
reference edges step once across a period in sixteenths. A phase sample is judged against the
phase at the sampling instant (reference crossing plus aperture) and counts as wrong if it differs
while its crossing lies more than 1/16 period away, or if it is not a full level 150 ps after the
edge and held to the next edge. A counter sample is judged when its word is more than an eighth of
a period from a change. An output that is late while its input was inside these guard bands is
counted as late, not wrong. A shorter run at the ring's top frequency (four reference edges) checks
the counter, the copy and the captures. Separate decks find the aperture by walking the reference
edge through a crossing in steps of 1/128 period, and the offset, hysteresis and regeneration time
constant of one sampler from differential inputs around vdd/2, each step preceded by a large
opposite input.

The following table gives the results of `python3 benches/tdc_block.py --corner tt` (and ss, ff)
on the schematic, with the corner headers of the block interface.

| Figure | tt | ss | ff |
|---|---|---|---|
| Wrong decisions, all runs | 0 | 0 | 0 |
| Late outputs inside the guard band, 4.8 and 3.6 GHz | 0, 0 | 0, 1 | 0, 0 |
| Top frequency of the counter run (GHz) | 6.0 | 5.1 | 7.0 |
| Wrong decisions at the top frequency | 0 | 0 | 0 |
| Sampler offset (mV) | 0.0 | 0.0 | 0.0 |
| Sampler hysteresis (mV) | 9.5 | 6.5 | 14.5 |
| Regeneration time constant (ps) | 3.76 | 6.00 | 2.60 |
| Clock-to-output at 100 mV input (ps) | 33.1 | 47.3 | 23.3 |
| CPU time of the bench (s) | 1115 | 1191 | 1106 |

The offset is zero because no mismatch is applied. The hysteresis comes from the latch output
coupling back onto the StrongARM outputs. At the differential slope of the stand-in ring (about
21 mV/ps at 4.8 GHz) it moves the sampling instant by less than a picosecond.

The figures of this section predate the junction geometry. The sweep was not run again with it.

## 6. Word bench

The word bench (`benches/tdc.py`, bench tdc in signoff/adpll.toml) checks the centred word of the
decoder against the true phase with every block as transistors. The DCO runs at fixed codes from
the lock search of the DCO bench near 4.8 GHz and near 3.6 GHz, the divider at a static ratio of
9, and the reference comes through the dither delay (dither off, trim 8) and the reference buffer,
as in the top level, from a 50 ohm source with 20 ps edges and 20 fF at ref_in. The output buffer is replaced by its first-stage inverters (two fins on each of
clk0 and clk4), because it only loads the taps here, and every TDC output and div_clk drives a
two-fin inverter. The maximum step is 4.8 ps at tt, 6 ps at ss and 3 ps at ff, with the
step-limiting corners of the nan note across each sampling window.

A first run of 2 ns with a single reference edge at 0.6 ns gives the ring period (from the ph0 rises
after 1 ns), the delay of the reference path and the ph4 rise that clocked the divider's second
edge. The divider runs evenly from that edge, and the ring period read after 1 ns lies within 0.04
ps of the period read from 1.5 to 3 ns. The second run places its reference edges on the divider
edges that follow, the first edge at 0.7 ns or later. The eight edges come from a PWL source, and
the divider edge less the reference edge is set as listed below, in DCO periods. Each edge falls in
its own whole period from 3 to -4, at its own eighth of the period and at its own sixteenth within
that eighth. Every fine code, every count difference and eight positions within a code are judged
once at each frequency. The high time of the reference is 4.92 DCO periods. Each edge takes the
earliest divider cycle that leaves at least one period of low reference after the high time of
the edge before. Two edges can therefore share a divider cycle, one before its divider edge and
one after it. The order below leaves 1.30 periods of low time at least, and the eight edges span 46.5
periods (70.6 with one edge a divider cycle).

| Edge | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Offset (periods) | 0.727 | 2.445 | -3.789 | -1.008 | 1.008 | 3.789 | -2.445 | -0.727 |
| Divider cycle | 0 | 1 | 1 | 2 | 3 | 4 | 4 | 5 |
| Time after edge 1 (periods) | 0 | 7.28 | 13.52 | 19.73 | 26.72 | 32.94 | 39.17 | 46.45 |

Every read lies 4.92 periods after its edge, between the divider edge that the offset names and
the next one. An edge that shares a divider cycle is judged against the same divider edge as it
would be alone. The shortest low time (1.30 periods, 270 ps at 4.8 GHz) is far below the 1.25 ns
of the loop, and the samplers' precharge is judged at a harder point than the loop asks of it.

At each falling edge of ref_clk the bench reads s0 to s7, cr, ch and cd as the decoder does, and
decodes them with the Python model of the decoder (COUNT_DELAY = 1, DIVIDER_SKEW = 0). The true
phase is the ph4 rise that clocked the last div_clk edge before the read, less the sampling
instant, in eighths of the local DCO period. The sampling instant is the ref_clk crossing plus a
sampling delay that is found from the run itself as the middle of the widest range of delays at
which the eight phase samples of every edge agree best with the sign of ph(k) less ph(k+4).
Edges whose true phase lies beyond 3.9 periods either side are not judged, and the bench stops
when the judged edges do not reach 3.5 periods each way. An output that is not a logic
level at the read counts as an error of 32 eighths.

The bench prints the figures below.

| Figure | Unit | Meaning |
|---|---|---|
| error_lsb | eighths | largest error of the centred word at 4.8 and 3.6 GHz |
| counter_delay_eighths | eighths | larger mean delay from a ph0 rise to the counter change |
| invalid_words | | judged words that failed bubble correction or could not be read |
| error_lsb_4g8, error_lsb_3g6 | eighths | largest error at each frequency |
| counter_delay_eighths_4g8, _3g6 | eighths | counter delay at each frequency |
| aperture_ps_4g8, aperture_ps_3g6 | ps | sampling delay after the ref_clk crossing |
| offset_min_4g8, offset_max_4g8 (and 3g6) | periods | judged range of true phases |
| judged_4g8, judged_3g6 | | judged edges |
| band_4g8, fine_4g8 (and 3g6) | | DCO codes |

The following table gives the schematic results of the bench under signoff, one run a column:
`signoff sim -j 1 signoff/adpll.toml tdc --corner tt --at wscale=1 --out build/signoff/tdc2-tt`,
the same at ff (build/signoff/tdc2-ff), and
`signoff sim -j 1 signoff/adpll.toml tdc --corner ss --out build/signoff/tdc2-ss`, which runs
ss and ss with doubled wires. The decoder used COUNT_DELAY = 1.

| Figure | tt | ss | ff | ss, wscale 2 |
|---|---|---|---|---|
| error_lsb (eighths) | 0.45 | 0.46 | 0.43 | 0.43 |
| error at 4.8 GHz, 3.6 GHz (eighths) | 0.45, 0.43 | 0.46, 0.44 | 0.43, 0.43 | 0.41, 0.43 |
| Counter delay at 4.8 GHz, 3.6 GHz (eighths) | 1.28, 0.97 | 1.70, 1.29 | 1.01, 0.76 | 2.03, 1.54 |
| Sampling delay at 4.8 GHz, 3.6 GHz (ps) | 16.3, 15.8 | 19.3, 21.4 | 12.9, 10.9 | 23.4, 26.1 |
| Judged range at 4.8 GHz (periods) | -3.77 to 3.80 | -3.78 to 3.78 | -3.76 to 3.82 | -3.80 to 3.76 |
| Judged range at 3.6 GHz (periods) | -3.77 to 3.81 | -3.79 to 3.79 | -3.76 to 3.82 | -3.81 to 3.77 |
| Judged edges, invalid words | 16, 0 | 16, 0 | 16, 0 | 16, 0 |
| Codes at 4.8 GHz, 3.6 GHz (band/fine) | 7/39, 12/58 | 0/48, 4/55 | 18/40, 27/76 | 0/40, 4/49 |
| CPU of the bench (min) | 10.2 | 8.4 | 13.5 | 8.1 |

The ff point runs at 3 ps, because a 4.8 ps step stopped with a nan solution at 17.74 ns in the
4.8 GHz sweep (see the note on nan solutions at the reference edge). Every judged word lies
within half an eighth of the true phase, as a centred word should. The
row (one eighth at most) is met with half an eighth to spare. The counter changes 0.76 to 2.03
eighths after a ph0 rise against the decoder's COUNT_DELAY of 1. The decoder takes the reference
count (cr) only for fine codes 3 to 6 and the copy (ch) elsewhere. The sample it takes stays
clear of the change while both delays are below 3 eighths less the samplers' setup time. No word
missed, and the largest delay (2.03 eighths at ss with doubled wires, 4.8 GHz) leaves about one
eighth.

The table above was run before the dither delay was placed in the bench deck and before the DCO's
dummy taps were set to the measured clock loads. The bench was run again with both in place
(`signoff sim -j 1 signoff/adpll.toml tdc --corner C` for C = tt, ss and ff, run six-0fb7cde,
schematic), and each run also covers its corner with doubled wires. The figures are listed below.

| Figure | tt | ss | ff | ss, wscale 2 |
|---|---|---|---|---|
| error_lsb (eighths) | 0.43 | 0.46 | 0.44 | 0.44 |
| error at 4.8 GHz, 3.6 GHz (eighths) | 0.43, 0.43 | 0.46, 0.44 | 0.44, 0.44 | 0.42, 0.44 |
| Counter delay at 4.8 GHz, 3.6 GHz (eighths) | 1.28, 0.97 | 1.70, 1.29 | 1.01, 0.76 | 2.02, 1.54 |
| Sampling delay at 4.8 GHz, 3.6 GHz (ps) | 16.8, 15.8 | 18.5, 21.9 | 9.9, 11.0 | 23.8, 25.6 |
| Judged edges, invalid words | 16, 0 | 16, 0 | 16, 0 | 16, 0 |
| Codes at 4.8 GHz, 3.6 GHz (band/fine) | 7/39, 12/58 | 0/47, 4/55 | 18/39, 27/75 | 0/40, 4/48 |
| CPU of the corner's point (min) | 3.6 | 3.3 | 5.3 | 2.9 |

Against the table above, the row moved from 0.446 to 0.432 eighths at tt, away from its limit,
and from 0.455 to 0.461 at ss and 0.435 to 0.439 at ff, towards it. The doubled-wire row at ss
moved from 0.427 to 0.443. Every judged word still lies within half an eighth of the true phase.

The dither delay has its own bench, and the document "Reference dither delay" gives its steps and
span at each corner.

## 7. Counter at the top of the range

The word bench also runs the counter at band 0 and fine code 0, the highest frequency the logic can
ask of the DCO. The first end of the lock search's tuning range, which is that code run with the
probe step of the DCO search, gives the ring frequency, and the reference period of the counter
run is set to the shortest 8k + 2.625 or 8k + 5.625 ring periods that is at least 0.7 ns.
Every reference cycle then holds a count of 2, 3, 5 or 6 periods modulo 8, which a stopped,
doubled or reversed counter cannot match. The faster reference only shortens the run, because the
counter does not depend on it. The run uses the deck, divider ratio (9) and maximum step of the
word bench and lasts two settling edges and four judged reference cycles. The reference edges
step by five eighths of a ring period, and the five judged edges fall in five different eighths
of it.

Each step of a sampled word is compared with the ring periods between its two sampling instants.
An instant is the ref_clk crossing plus 20 ps of aperture less the measured delay from the phase
pair to the counter change. Because both ends of a step share that delay, a step may hold any
count reached by shifting both ends together by up to an eighth of a period. The table below lists
the samples and the ring edges they are judged against.

| Sample | Clock | Counted edges |
|---|---|---|
| cr | ref_clk | rising ph0 against ph4 |
| ch | ref_clk | rising ph4 against ph0, the edges that clock the copy |
| cd | div_clk | rising ph0 against ph4 |

A reference cycle is judged by the copy the decoder takes at each of its two edges. The phase
samples, read at the falling edge of ref_clk as the decoder reads them, give the fine code, and the
decoder takes cr for fine codes 3 to 6 and ch for the others. A phase sample that is not a level at
the read is tried both ways, and an edge with more than two such samples is wrong. The cycle is
wrong when the taken copy is not a held level at either edge, when both edges take the same copy
and its step is wrong, or when the decoded reference position (the decoder's word with cd at 0)
steps more than 4 eighths away from the ring phase that elapsed between the two sampling
instants. A count error moves that step by 8 eighths, while a fine code error moves it by one.
The copy that the decoder does not take may be unresolved or wrong, because the decoder never
reads it near its change. When band 0 miscounts,
the bench tries bands 1, 2, 4, 8, 16 and 31 at fine code 0 and reports the first that counts
right. The bench prints the figures below.

| Figure | Unit | Meaning |
|---|---|---|
| counter_errors | | wrong reference cycles at band 0 |
| counter_cycles | | judged reference cycles at band 0 |
| capture_errors | | wrong divider cycles of cd at band 0 |
| capture_cycles | | judged divider cycles at band 0 |
| top_ghz | GHz | ring frequency of the counter run at band 0, fine 0 |
| highest_band | | fastest band tried that counts right, -1 for none |

The following table gives the schematic results of the runs of section 6 (build/signoff/tdc2-tt,
tdc2-ss and tdc2-ff).

| Figure | tt | ss | ff | ss, wscale 2 |
|---|---|---|---|---|
| top_ghz | 7.53 | 5.05 | 10.75 | 4.99 |
| counter_errors, counter_cycles | 0, 4 | 0, 4 | 0, 4 | 0, 4 |
| capture_errors, capture_cycles | 0, 2 | 0, 2 | 0, 6 | 0, 2 |
| highest_band | 0 | 0 | 0 | 0 |

At ff the counter run at band 0 ran at 10.75 GHz and counted right. No slower band was tried
(see the note on the top-band sample for the cr sample that an earlier run counted wrong). The ring runs 0.2% slower at ss than in the runs before the 6 ps step (top_ghz
5.063 GHz then), which the trap integration of a 33-step cycle explains.

## 8. Not covered

The sweep bench was not run with doubled wire loads or with mismatch, and it drives the phases from
stand-in sources. The word bench judges eight reference positions a frequency, one in each fine code, which is
coarser than the sixteen positions a period of the sweep bench.
