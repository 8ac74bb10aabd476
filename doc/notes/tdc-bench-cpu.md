# TDC word bench CPU

The word bench took 12.2 to 19.1 CPU-minutes a point, 59.5 over tt, ss, ss with doubled wires and
ff, against a budget of about 30. Nearly all of it is the deck of the five blocks, whose time
points follow the maximum step. The sweeps of the last tt run held 5260 and 6843 time points for
22.9 and 30.5 ns at 4.8 ps, and the ff sweeps 8117 and 10657 at 3 ps. trtol is the
default 7, because the decks hold no XSPICE device, and the logs carry no trtol message. The
truncation error never shortens a step. The deck holds 893 transistors (DCO 217, divider 227,
TDC 377, output buffer 28, reference buffer 8, bench loads 36) and costs about 41 ms a time point
at tt with four Newton iterations each. The DCO-only decks of the lock searches cost about 8 ms a
time point.

At tt the bench spent its time as listed below, in time points.

| Run | Deck | Before | After |
|---|---|---|---|
| Range ends of the lock search | DCO | 2630 twice | 2630 once |
| Rest of the two lock searches | DCO | 5854 | 5854 |
| Ring run of the counter at band 0 | DCO | 1239 | none |
| Probes | five blocks | 683 twice | 683 twice |
| Sweeps at 4.8 and 3.6 GHz | five blocks | 5260 and 6843 | 3989 and 5182 |
| Counter run at band 0 | five blocks | 2364 | 2365 |

The bench now changes five things.

1. One run of the tuning-range ends serves both lock searches and the counter run. Band 0 at fine
   code 0 is the first end, run with the same probe step. The counter run takes its frequency
   from it instead of running the same point again.
2. The output buffer only loads the taps in this bench. Its first-stage inverter (two fins on
   each of clk0 and clk4) stands in for it. The divider stays, because the word needs div_clk.
3. The divider runs evenly from its second edge (0.26 ns at 4.8 GHz and 0.33 ns at 3.6 GHz at tt,
   nine ring periods before the next). The sweep starts on the earliest divider edge that puts
   its first reference edge after 1 ns, instead of three periods after the probe's last divider
   edge near 3 ns. That saves about 2.5 ns of start-up a sweep.
4. The ten evenly stepped edges visited every fine code, two of them twice, but only four
   positions within a code (about 0.12, 0.37, 0.62 and 0.88 of an eighth). Eight edges placed
   from a PWL source now visit every fine code and every whole-period offset from 3 to -4 once,
   at eight positions within a code, and the ends lie at ±3.79 periods.
5. ss runs at 6 ps. At ss the samplers regenerate 2.3 times slower than at ff, where 3 ps is
   safe and 4.8 ps is not.

A tighter truncation test does not make 4.8 ps safe at ff at less cost. The ff sweep that stopped
with the nan at 17.74 ns ran to the end with trtol = 1, but took 8430 time points against 8117 at
3 ps, and with trtol = 3 it stopped with the nan at 9.19 ns. ff therefore keeps its 3 ps step,
and it stays the costliest point.

The table below compares the last runs before the change (the CPU of the last CI run, and the
figures of build/signoff/h8-tt, h8-ss and h8-ff and, for doubled wires, of the run before the
counter run was added) with
`signoff sim -j 1 signoff/adpll.toml tdc --corner tt --at wscale=1 --out build/signoff/trim-tdc-tt8`,
the same at ff (trim-tdc-ff) and `--corner ss --out build/signoff/trim-tdc-ss`, on the schematic.

| Point | CPU before (min) | CPU after (min) | error_lsb before, 4.8 / 3.6 GHz | error_lsb after, 4.8 / 3.6 GHz |
|---|---|---|---|---|
| tt | 12.7 | 9.3 | 0.50 / 0.42 | 0.46 / 0.42 |
| ss | 12.2 | 8.0 | 0.42 / 0.47 | 0.39 / 0.45 |
| ss, wscale 2 | 15.5 | 8.4 | 0.43 / 0.41 | 0.43 / 0.42 |
| ff | 19.1 | 15.7 | 0.42 / 0.41 | 0.42 / 0.43 |

The word error moved by up to 0.05 eighths. A word error near half an eighth belongs to an edge
near a code boundary, and the judged positions moved by a few hundredths of a period. This is
the tolerance to expect of any change of the sweep. The counter delays stayed within 0.01 eighths
and the counter runs gave the same counts. The sampling delay moved by up to 2.3 ps (18.75 to
16.5 ps at ss and 4.8 GHz), because eight edges bound the widest agreeing range of delays less
tightly than ten. No run stopped and no word was invalid. With the whole bench at 41.4
CPU-minutes, ff alone stays over 10 minutes at 3 ps.

## Second cut

The last CI run gave 10.3 CPU-minutes at tt, 8.7 at ss, 9.4 at ss with doubled wires and 16.1 at
ff. The five-block decks still take nearly all of it, and the two sweeps most of those. The table
below gives the time points of each deck at tt, before and after the cut.

| Run | Deck | Before | After |
|---|---|---|---|
| Range ends of the lock search | DCO | 2630 | 2630 |
| Two lock searches | DCO | 5854 | 5854 |
| Probes | five blocks | 683 twice | 475 twice |
| Sweeps at 4.8 and 3.6 GHz | five blocks | 3989 and 5182 | 3993 and 5182 |
| Counter run at band 0 | five blocks | 2365 | 1573 |

Three things changed.

1. The probe runs 2 ns instead of 3 ns, with its reference edge at 0.6 ns. The divider's second
   edge (0.26 ns at 4.8 GHz and 0.33 ns at 3.6 GHz at tt) is already on the nine-period grid and
   places the sweep. The ring period read from 1 to 2 ns lies within 0.04 ps of the period read
   from 1.5 to 3 ns, which moves the last sweep edge by under 3 ps.
2. The counter run judges four reference cycles instead of eight. Its reference period is now
   8k + 2.625 or 8k + 5.625 ring periods. The edges step by five eighths of a period, and the
   five judged edges fall in five different eighths. With 8k + 2.5 the edges came back to two
   phases of the ring, and eight cycles spread them only through the drift of a ring that ran
   0.5 to 0.7% slower than on the deck of the lock search.
3. The sweep may start at 0.7 ns instead of 1 ns. Its first edge lies 3.79 periods before a divider
   edge, and those fall every nine periods. At tt and ss no divider edge moved the first edge into
   the earlier window, and the sweeps kept their length.

The table below compares the bench before the cut (run from the previous revision with `signoff sim
-j 1 signoff/adpll.toml tdc --corner tt --at wscale=1`, the same at ff, and `--corner ss` for ss and
ss with doubled wires) with the same runs after it (folders after-tdc-tt, after-tdc-ff and
after2-tdc-ss under build/signoff), on the schematic. The runs went one after the other on a machine
shared with other work, and the same bench gave 8.5 and 10.2 CPU-minutes at ss in two runs an hour
apart. The time points of the five-block decks are the steadier measure.

| Point | CPU before (min) | CPU after (min) | Five-block points before, after | error_lsb before, after |
|---|---|---|---|---|
| tt | 11.95 | 10.57 | 12902, 11698 | 0.460, 0.447 |
| ss | 10.25 | 10.20 | 11388, 10160 | 0.448, 0.444 |
| ss, wscale 2 | 9.57 | 9.63 | 11411, 10174 | 0.429, 0.436 |
| ff | 19.67 | 17.34 | 20667, 18529 | 0.426, 0.445 |

The five-block time points fell by 9 to 11%, about 1 CPU-minute a point and 2 at ff. The word
error moved by 0.02 eighths at most, against a margin of 0.55. The counter delays stayed within
0.01 eighths, every counter run at band 0 counted right, and no word was invalid.

The sweeps were then 78% of the five-block time points at tt. A longer step at tt was not tried,
because the step table is shared with the work on the ff step.

## Third cut

Eight edges on successive divider cycles of nine periods, with the offset falling from edge to
edge, span 70.6 periods. An edge needs only the high time of the edge before (4.92 periods) and
some low time after it, and each read still falls between the divider edge that its offset names
and the next one. Each edge now takes the earliest divider cycle that leaves at least one period
of low reference, and two edges can share a divider cycle. Of the orders of the same eight offsets,
the shortest span 46.44 periods with 1.02 periods of low time at least. The order 0.727, 2.445,
-3.789, -1.008, 1.008, 3.789, -2.445, -0.727 spans 46.45 periods and keeps 1.30 periods of low time
at least, and the bench uses it. Averaged over the divider phase, the first offset of an order does
not move the end of the sweep.

The sweeps fell from 17.2 to 12.8 ns at 4.8 GHz and from 23.0 to 17.1 ns at 3.6 GHz at tt. The
table below compares the runs of the second cut with
`signoff sim -j 1 signoff/adpll.toml tdc --corner tt --at wscale=1 --out build/signoff/tdc2-tt`,
the same at ff (tdc2-ff) and `--corner ss --out build/signoff/tdc2-ss`, on the schematic. The
runs went one after the other, each with its two ngspice processes, on a machine shared with other
work.

| Point | CPU before (min) | CPU after (min) | Five-block points before, after | error_lsb before, after |
|---|---|---|---|---|
| tt | 10.57 | 10.16 | 11698, 9556 | 0.447, 0.446 |
| ss | 10.20 | 8.39 | 10160, 8451 | 0.444, 0.455 |
| ss, wscale 2 | 9.63 | 8.08 | 10174, 8465 | 0.436, 0.427 |
| ff | 17.34 | 13.54 | 18529, 15115 | 0.445, 0.435 |

The five-block time points fell by 17 to 18% at every point, as the shorter sweeps predict. The CPU
fell by 1.6 to 3.8 minutes at ss and ff but by only 0.4 at tt, where a five-block time point cost
about 57 ms against 48 ms in the earlier run. At the earlier cost, the tt point would take about 8.8
CPU-minutes. The word error moved by 0.011 eighths at most, against a margin of 0.55. Within a
frequency it moved by up to 0.055 (ss, 4.8 GHz, 0.40 to 0.46), the tolerance of any change of the
sweep, because the largest error belongs to an edge placed 1/16 of an eighth from a code boundary
and the judged positions move by a few hundredths of a period. The counter delays stayed within 0.01
eighths, every counter run at band 0 counted right, and no word was invalid. The sampling delay
moved by up to 3.5 ps (14.4 to 10.9 ps at ff and 3.6 GHz), because eight edges bound the widest
agreeing range of delays loosely and the edges now sit at other positions of the ring. The bench's
`minutes` is 28, twice the 13.5 CPU-minutes of ff.
