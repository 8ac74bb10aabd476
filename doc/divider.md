# Divider

## 1. Design

The divider is an extended-range chain of four 2/3 cells (after Vaucher) built from true
single-phase clock (TSPC) flops. Cell 0 is clocked by clk0, and each later cell is clocked by the
rising edge of the previous cell's state output. Every cell holds a state t, which toggles and so
halves its clock, and a modulus pulse mod. On each rising edge of its clock a cell computes

    t   <- not t and not (mod and p) and active
    mod <- (mod_in and t) or not active

where p is its ratio bit and mod_in is the mod output of the next cell (1 for cell 3). A cell
whose mod is high with p set holds t low for one more clock period, so it divides by 3 once in
an output cycle, and the cycle lasts 16 + 8 p3 + 4 p2 + 2 p1 + p0 DCO periods.

The range is extended down to 4 by parking cells that are not needed. Cell 3 is active when m4 is
set and cell 2 when m3 or m4 is set. A parked cell holds t = 0 and mod = 1, so the cell below it
sees a constant modulus input and becomes the end of the chain. This is also the state a cell has
at an output edge in a longer chain, so a cell that joins the chain starts in step. The ratio is
therefore m[4:0] for every value from 4 to 31, and m5 is not used.

The modulus bits are taken into a five-flop register on the rising edge of mod1, which comes
once per output cycle, two flop delays after a clk0 edge. No cell reads the register within two
DCO periods after that edge, so its update never races a read. The output is mod1 retimed by a
flop on clk4. div_clk rises 22 ps after clk4 at tt (15 ps at ff) and stays high for one clock
period of cell 1, which is 2 DCO periods, or 3 when cell 0 swallows within it.

## 2. Ports

The ports are those of the block interface and are listed below.

| Port | Direction | Description |
|---|---|---|
| clk0, clk4 | input | DCO taps, clk4 the complement of clk0 (1.1 fF and 0.8 fF of gate at tt) |
| m0 ... m4 | input | ratio, 4 to 31 |
| m5 | input | not used, loaded by a 0.15 fF capacitor only |
| restart | input | active high, holds the chain with div_clk low |
| div_clk | output | divided clock, retimed on clk4 |
| vdd, vss | supply | |

## 3. Timing

The ratio presented after div_clk edge k sets the interval from edge k+1 to edge k+2, so the
latency L is 1. The register takes the ratio half a DCO period before edge k+1, so a change after
edge k must arrive within (N - 0.5) T of it, less about 10 ps of setup, where N is the ratio
running from edge k. For the shortest ratio of 4 this is 400 ps up to 8.5 GHz, and 3 periods
above it (250 ps at 12 GHz). The modulator's shortest ratio of 6 leaves 400 ps up to 13 GHz.

Restart is sampled by one flop on clk4. While it is high, cell 0 is held through its own logic,
and the other cells are forced to the state they have just before an output edge
(t = 0 1 0 0, mod = 0 0 1 1). Cells 1 and 3 have their clocks low in that state and are forced
at their qb nodes, and cell 2, whose clock t1 is high, is forced at its y nodes. After release,
the first div_clk rising edge follows the clk4 edge that samples restart low by exactly one DCO
period plus the clk4-to-div_clk delay, so the restart lead P is 1. The ratio held at the inputs
when that first edge comes sets the interval to the second edge. A release that falls within a few
picoseconds of a clk4 edge is taken by that edge or the next one, which is part of the
sub-period wait. The retiming flop then has half a DCO period to settle before cell 0 reads it.

The contract with the logic is summarised below.

| Quantity | Value |
|---|---|
| Latency L | 1 |
| Restart lead P | 1 DCO period after the clk4 edge that samples the release |
| Ratio change window | 0 to 400 ps after a div_clk rising edge, and at most 3 DCO periods |
| div_clk high time | 2 or 3 DCO periods |
| Restart hold tested | 12 DCO periods |

## 4. Devices

All devices are LVT at 20 nm length. The table gives the building blocks and their sizes.

| Block | Count | Devices each | Sizes and reason |
|---|---|---|---|
| TSPC flop (div_tspc) | 15 | 11 | n fins w, doubled in the series pairs; output inverter wo for its fan-out. w = 2 for cell 0 and the output flop, which run at the DCO rate |
| AOI211 | 3 | 8 | three p in series at 3 fins |
| AOI21 | 2 | 6 | two p in series at 2 fins |
| NOR2 | 4 | 4 | two p in series at 2 fins |
| Inverter | 2 | 2 | restart complement at 2 fins, act3 at 1 fin |
| Restart forcing | 6 | 1 | 2 fins, to win over one fin of the flop's own output stage |

The divider has 227 devices. The register (55 devices) and the restart forcing are what a plain
Vaucher chain lacks, and both are needed for the fixed L and P. Every device carries junction
geometry of nfin times 5.0e-16 m^2 and 5.0e-8 m on source and drain, and every internal net its
0.15 fF wire load.

## 5. Results

The figures below are schematic figures from the command bench, one run a corner
(`signoff sim -j 1 signoff/adpll.toml divider --corner tt --out build/signoff/new7-div-tt`, and
the same with `ss` and `ff`). The bench first runs the corner's own DCO schematic at band 0,
fine 0, with a 1.5 ps step, and clocks the divider at that frequency, the highest the ring
reaches. The clock comes from sine sources through 50 ohm and two inverters each way, which
give the divider real edges. The bench sweeps every ratio from 4 to 31 once in rising order,
forces a restart from a running state, and then applies 28 ratios of 6 to 16 from a fixed seed,
starting with 6, 16, 6, 16. Ratio changes alternate between early and late in the window, the
late change being the earlier of 380 ps and 3 DCO periods, and the measured extremes at the
divider's pins are given. A run takes 798 DCO periods at 25 steps a period.

| Corner | Clock (GHz) | Highest band | Wrong cycles | P | L | Ratio change after div_clk (ps) | Power (mW) | CPU (minutes) |
|---|---|---|---|---|---|---|---|---|
| tt | 7.582 | 0 | 0 | 1 | 1 | 9.7 to 391 | 0.036 | 5.9 |
| ss | 5.080 | 0 | 0 | 1 | 1 | 8.4 to 389 | 0.024 | 4.7 |
| ff | 10.797 | 0 | 0 | 1 | 1 | 13.8 to 293 | 0.055 | 5.8 |

The bench took 7.2 to 8.2 CPU-minutes a corner with pulse sources and 40 steps a period, on the
same loaded machine. The sine sources set no breakpoints, and the tap edges come 2 to 4 ps later
than with pulses, which moves the early ratio change that much closer to div_clk (see the design
note on the divider bench CPU). The late change moved by at most 4.4 ps, the power by at most
0.6% and the clock by 0.02%, and the counts, P and L did not change. The CPU depends on the load
of the machine, and the same tt deck took 4.8 minutes in an earlier run.

The power is the divider's own supply at the bench's ratio mix and excludes the clock drivers.
The highest band is printed as divider.highest_band and its frequency as divider.top_ghz. Band
search must visit no band faster than it, and the Gray counter must be shown to count at the
same frequency.

Earlier runs before the junction geometry was added, at fixed clocks, also divided without error
at ss at 6.5 and 3.0 GHz and at ff at 8.5 GHz (folders build/div-margin-ss-6.5,
build/div-margin-ss-3.0 and build/div-margin-ff-8.5). They have not been repeated since.

## 6. Limits

The flops are dynamic. A node held by an off device keeps its level for up to one output cycle
of 31 periods, and LVT leakage at ss and 125 C is a few nanoamperes a fin. The run at 3.0 GHz at
ss, below the DCO's range, divided without error, so the hold time is not a limit in the range.

The divider has no DC operating point, so a transient must start with `uic` and restart held
(12 DCO periods were used in every run).
