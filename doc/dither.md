# Reference dither delay

## 1. Design

The dither delay is placed between the reference pad and the reference buffer so that ref_in
reaches the buffer through it. It delays the rising reference edge by d steps for the 3-bit code d
from the logic, and the 4-bit trim t sets the step. Eight steps must make one TDC code, an eighth
of a DCO period T. The step is T/64, which is 3.26 ps at 4.8 GHz and 4.34 ps at 3.6 GHz. The
logic learns the trim by correlation and raises t when the measured steps are short, because the
step grows with t.

ref_in first passes two inverters of 3 and 10 fins, which keep the load on the pad small and give
the next stage a sharp edge. A starved inverter then discharges node x, which carries three
binary-weighted varactors. Each varactor is an n device with its gate on x and its source and
drain on a code net (c0 to c2), driven by an inverter from its code bit. With the bit high the
code net is low, and the channel stays inverted while x falls from the supply to the threshold of
the output inverter. The varactor adds its gate capacitance to x. With the bit low the code net
is high and the device stays off, leaving only its overlap. The output inverter restores the edge
for the reference buffer. The four inversions keep the output in phase with ref_in.

x is discharged through stacked pairs of n devices: a base pair of 22 fins and trim pairs of 1, 2,
4 and 8 fins, each switched by the complement of its trim bit. The stage current is therefore
37 - t units, and the step, the varactor charge over that current, grows as 1/(37 - t). It spans
a ratio of 1.68 from trim 0 to trim 15, and one trim code moves it by 2.8% at trim 0 and by 4.4% at
trim 15. The nearest trim always lies within 2.2% of the target. The varactor's inverted charge
falls with a higher threshold and a lower supply much as the stage current does. The step
moves by only about 10% from ff to ss with doubled wires. The span then covers both frequencies
at every corner.

Each code net carries a capacitor of ten times its varactor. It holds the net while x falls so
that the varactor and its capacitor act as a fixed series pair whatever the slope of x, and the
steps stay even. It also slows a code change so that the change does not couple onto x.

The falling edge is not dithered. The 24-fin pull-up restores x with the varactors in place, and
the falling edge of ref_clk moves by about 0.8 ps a code, against 3.6 ps for the rising edge.

## 2. Ports

The ports are listed below in their order on the subcircuit.

| Port | Direction | Function |
|---|---|---|
| in | in | reference from the pad (ref_in) |
| out | out | delayed reference, to the reference buffer input |
| d0 to d2 | in | dither code, each code adds one step to the rising edge |
| t0 to t3 | in | step trim, the step grows with the trim |
| vdd, vss | supply | 0.7 V nominal |

## 3. Devices

The block contains 34 transistors, all LVT at 20 nm length, and three ideal capacitors that scale
with cscale. They are listed by function in the following table.

| Cell | Count | Sizes | Reason |
|---|---|---|---|
| Input pair | 2 x 2 | 3 fins, then 10 fins | small load on the pad, then a sharp edge so that the steps do not follow the pad edge |
| x pull-up | 1 | p, 24 fins | restores x well inside the low half period |
| Base pair | 2 | n, 22 fins each, stacked | 22 current units at trim 15 |
| Trim pairs | 4 x 2 | n, 1, 2, 4 and 8 fins, stacked | one unit a trim code, on while the bit is low |
| Trim inverters | 4 x 2 | 1 fin | static |
| Code inverters | 3 x 2 | 16, 32 and 64 fins on each side | restore the code nets between edges |
| Varactors | 3 | n, 175, 350 and 700 fins | about 3.6 ps a code at trim 8 and tt |
| Code net capacitors | 3 | 100, 200 and 400 fF times cscale | ten times the varactor |
| Output inverter | 2 | 4 fins | drives the reference buffer's 2-fin input |

Every device carries junction geometry of 5.0e-16 m^2 of area and 5.0e-8 m of perimeter per fin on
each of its source and drain. Every internal net carries 0.15 fF times cscale times wscale.

## 4. Use

The code and the trim are static levels. A code change must be complete 0.5 ns before the rising
edge of ref_in, because a code net settles to within 1% of the supply 380 ps after a change at ss.
The logic changes both just after the rising edge of ref_clk, about 2.3 ns before the next one.

A change at any other time does not disturb the output. In a hand run of the dither delay and the
reference buffer at tt, ss and ff, every code and trim bit was switched at once, from code 7 and
trim 0 to code 0 and trim 15 and back, with ref_in held high and held low. x moved by at most
0.09 V from its rail (ff, ref_in high) and the output by at most 2 mV.

At reset the trim is 8, which gives a step of 3.64 ps at tt. The trims that tt needs are 4.5 for
4.8 GHz and 12.7 for 3.6 GHz, read between codes from the run of section 5. Trim 8 lies near the
middle.

## 5. Measured figures

The bench (`benches/dither.py`, bench dither in signoff/adpll.toml) drives the schematic from a 0
to vdd source with 20 ps edges at 400 MHz, through 50 ohm with 20 fF at ref_in. The dither delay
feeds the reference buffer, whose output clocks fourteen sense-amplifier flops with their inputs
tied to the rails, and a 1-fin inverter stands for the logic clock root. The code and trim come
from 0 or vdd through 200 ohm each and change 200 ps after each rising source edge. A warm-up
period comes first, and every period must hold exactly one rise of ref_clk in its first half and
one fall in its second. The delay is taken from the middle of the source edge to the crossing of
ref_clk at half the supply. Breakpoints every 2 ps over the 130 ps after each rising source edge
hold the time step there.

The search measures the mean step (code 0 to code 7, over seven) at trims 0 and 15 and takes the
inverse of the step as a straight line in the trim. It then sweeps all eight codes at the trim
that this line places nearest T/64 for each frequency, with the mean of the neighbouring trim on
the side of the target, and repeats until the chosen trim is the nearest measured trim and the
target lies between its mean and a neighbour's. The step error is the largest difference of any
of the seven steps from T/64, and the differential error the largest difference from their mean,
both in percent. Power is the mean of the dither delay's supply over the trim 0 and trim 15
periods, in which every code bit changes each cycle.

The following table gives the schematic figures of `signoff sim signoff/adpll.toml dither
--corner tt` (and ss, ff, and ss with `--at wscale=2`). The smallest step is taken over the
sweeps of both chosen trims.

| Figure | tt | ss | ff | ss, wscale 2 |
|---|---|---|---|---|
| Trim at 4.8 GHz | 5 | 2 | 5 | 2 |
| Step at 4.8 GHz (ps, target 3.255) | 3.304 | 3.246 | 3.261 | 3.282 |
| Step error at 4.8 GHz (%) | 2.50 | 0.64 | 1.54 | 1.00 |
| Differential error at 4.8 GHz (%) | 0.97 | 0.35 | 1.57 | 0.19 |
| Trim at 3.6 GHz | 13 | 11 | 13 | 11 |
| Step at 3.6 GHz (ps, target 4.340) | 4.388 | 4.348 | 4.359 | 4.391 |
| Step error at 3.6 GHz (%) | 1.60 | 0.41 | 1.32 | 1.30 |
| Differential error at 3.6 GHz (%) | 0.82 | 0.23 | 1.45 | 0.14 |
| Step at trim 0 (ps) | 2.857 | 3.076 | 2.818 | 3.110 |
| Step at trim 15 (ps) | 4.787 | 5.158 | 4.759 | 5.288 |
| Smallest step (ps) | 3.292 | 3.234 | 3.210 | 3.276 |
| Power at 400 MHz (uW) | 52.3 | 52.3 | 52.7 | 52.4 |
| CPU of the bench (minutes) | 1.74 | 1.96 | 1.77 | 2.69 |

The span has at least 4.6% to spare at each end. The step at trim 0 is 3.110 ps with doubled
wires at ss, against 3.26 ps, and the step at trim 15 is 4.759 ps at ff, against 4.34 ps. A 2 ps
breakpoint spacing moves single steps by up to about 0.025 ps against a 0.5 ps spacing, which
puts differential errors under 1% at the resolution of the bench.

At ss and -40 C (`signoff sim signoff/adpll.toml dither --corner ss --at temp=-40`) the bench chose
trim 4 at 4.8 GHz and trim 12 at 3.6 GHz, with step errors of 0.53% and 1.66% and differential
errors of 0.63% and 0.31%.

Steps were checked at every trim in a hand run at tt, with the deck of the bench and all sixteen
trims over codes 0 to 7 in one run of 128 periods (measure.dither.run_settings, 557 s of CPU).
Every step of every trim was positive, the smallest being 2.840 ps at trim 0. The mean steps are
given below.

| Trim | Mean step (ps) | Trim | Mean step (ps) |
|---|---|---|---|
| 0 | 2.859 | 8 | 3.643 |
| 1 | 2.940 | 9 | 3.770 |
| 2 | 3.019 | 10 | 3.905 |
| 3 | 3.105 | 11 | 4.056 |
| 4 | 3.200 | 12 | 4.216 |
| 5 | 3.303 | 13 | 4.389 |
| 6 | 3.406 | 14 | 4.581 |
| 7 | 3.519 | 15 | 4.784 |
