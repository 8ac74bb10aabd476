# DCO

## 1. Design

The DCO is a four-stage pseudo-differential ring of inverters. Each stage holds two inverters,
one for each side, and a latch of two inverters between its two outputs. The wiring crosses once
around the ring, so node ph(k) is driven from ph(k+3) and latched against ph(k+4), and the eight
nodes rise T/8 apart in the order ph0 to ph7. Every ring device is drawn at l = 40n because
flicker noise sets the phase noise of a ring.

The ring and its latches run from a virtual supply (vr) behind a PMOS header whose gate is tied
to vss. The header drops about 50 mV, which starves the ring lightly. A 1 pF capacitor
holds vr through the eight edges of a cycle.

The frequency is set by switched capacitance on the ring nodes. Each switched unit is an ideal
capacitor in series with an NMOS switch to vss, and the switch gate is the code bit, so a high
bit adds the capacitor. The band bank is binary. Bit b adds 2^b × 33 fF on each of the eight
nodes, in eight equal pieces. The fine array has 128 units of 3.1 fF, and unit k is placed on
node ph(k mod 8), so a thermometer code loads the nodes in turn. The full fine range is 1.5 band
steps. A fixed 90 fF on every node sets the top of band 0 at ss. Note that a 7-bit fine code
never asserts f127, so the slowest code in use is fine 127 with f127 low.

Eight identical tap inverters sit on the eight nodes. The inverter on ph4 gives clk0, which
rises with ph0, and the inverter on ph0 gives clk4. The other six drive 6 fF dummies, the load
that clk0 and clk4 were designed for (three counter flops, three copy flops, the first divider
cell, its retime flop and one output buffer input on the two taps together). At tt near
4.8 GHz, clk0 rises 9 ps after ph0 with 20 to 80% edges of 16 to 18 ps (run in build/dco-taps).

## 2. Ports

The ports are listed below in subcircuit order.

| Port | Direction | Function |
|---|---|---|
| b0 to b4 | in | band code, binary, 1 adds capacitance, band 0 is the fastest |
| f0 to f127 | in | fine thermometer, fine code c drives f0 to f(c-1) high |
| ph0 to ph7 | out | ring nodes, ph(k) rises kT/8 after ph0 |
| clk0, clk4 | out | buffered taps rising with ph0 and ph4, 6 fF each |
| vdd, vss | supply | 0.7 V |

The net on the vdd port of a dco instance must not be named vdd, or any other parameter name.
On an instance line longer than 99 nodes, ngspice 45 puts the parameter value in place of a
node name that matches it, and the DCO is then left without a supply.

Outside the DCO, each ring node must be loaded only by the TDC's two sampler input gates
(nmos_lvt, l = 20n, nfin = 2, one on each side of a differential sampler), the same on all
eight nodes. The DCO bench loads the ring that way.

## 3. Devices

The DCO holds 217 transistors. Their sizes and reasons are listed in the following table.

| Group | Model | l | nfin | Count | Reason |
|---|---|---|---|---|---|
| Ring inverters | nmos_lvt, pmos_lvt | 40n | 448 | 16 | twice minimum length for flicker, width sets the ring power |
| Latch inverters | nmos_lvt, pmos_lvt | 40n | 336 | 16 | 3/4 of the ring inverter, which breaks the latched state of the even single-ended loop |
| Header | pmos_lvt | 20n | 2600 | 1 | drops about 50 mV, under a tenth of the supply |
| Band switches | nmos_lvt | 20n | 16 × 2^b | 40 | RC of about 11 ps at tt |
| Fine switches | nmos_lvt | 20n | 4 | 128 | RC of about 4 ps at tt |
| Tap inverters | nmos_lvt, pmos_lvt | 20n | 16 | 16 | edges of about 17 ps into 6 fF at tt |

Ideal capacitors are scaled by cscale, and every internal net carries its 0.15 fF wire load.

## 4. Start-up

The loop bench presets the ring with ph0 to ph3 at vdd and ph4 to ph7 at 0, which is a state
of the running ring. The ring also starts from a supply ramp of 100 ps with no preset, and from
presets of all nodes low, all nodes at vdd/2, alternate nodes high (the latched state of the
single-ended loop) and ph0, ph1, ph4 and ph5 high. Each of these was run at band 0 fine 0 and
at band 31 fine 127 at tt, ss and ff, and every run oscillated at its normal frequency within
2 ns (runs in build/dco-startup). With the latch at 3/8 of the ring inverter, the alternate-node
state did not start (see the design note on the latched state).

## 5. Measured performance

The figures below are from the command bench benches/dco.py on the schematic, one run a corner
in build/dco-tt, build/dco-ss and build/dco-ff. The bench steps every (band, fine) point at 50
steps a cycle with trap integration and counts six periods of ph0 after 0.5 ns. The power is
the DCO supply alone, taps included, at the code nearest 4.8 GHz. The fine step is the mean
step over the full fine range of each band that reaches into 3.6 to 4.8 GHz.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| Band 31, fine 127 (GHz) | 1.799 | 1.010 | 3.261 | at most 3.42 at ff |
| Band 0, fine 0 (GHz) | 8.333 | 5.505 | 11.966 | at least 5.04 at ss |
| Least band overlap (% of band step) | 47.9 | 46.5 | 49.5 | 50, limit 25 |
| Fine step, 3.6 to 4.8 GHz (MHz) | 2.3 to 4.6 | 4.1 to 6.3 | 1.2 to 2.3 | 2 to 6 |
| Power near 4.8 GHz (mW) | 12.4 | 7.1 | 20.2 | about 12 at tt |

The fine step follows the corner, because the switched capacitance is scaled by cscale and the
ring drive moves by about 2.4 from ss to ff. It is 6.3 MHz near 4.8 GHz at ss and 1.2 MHz near
3.6 GHz at ff, so the loop gain must be normalised at each corner. Band 0 runs at 12 GHz at ff,
which a band search that starts from band 0 will present to the divider.

With doubled wire loads at ss (wscale = 2, run in build/dco-ss-wire2), band 0 fine 0 ran at
5.432 GHz, band 31 fine 127 at 1.009 GHz, and the least band overlap was 39.8%.

The phase spacing was measured at ss without mismatch at band 5, fine 42 (3.606 GHz), over a
5 ns transient at 200 steps a cycle (run in build/dco-spacing). The worst error of a ph(k)
rising edge from k T/8 after ph0 was 0.13 ps.

## 6. Tuning curves

The tuning curves from the bench runs of section 5 are listed below, in GHz.

| Band | tt fine 0 | tt fine 127 | ss fine 0 | ss fine 127 | ff fine 0 | ff fine 127 |
|---|---|---|---|---|---|---|
| 0 | 8.333 | 7.299 | 5.505 | 4.701 | 11.966 | 10.806 |
| 1 | 7.866 | 6.878 | 5.150 | 4.386 | 11.417 | 10.305 |
| 2 | 7.395 | 6.467 | 4.791 | 4.080 | 10.870 | 9.812 |
| 3 | 6.938 | 6.075 | 4.441 | 3.791 | 10.336 | 9.331 |
| 4 | 6.490 | 5.699 | 4.102 | 3.517 | 9.811 | 8.879 |
| 5 | 6.069 | 5.351 | 3.788 | 3.270 | 9.313 | 8.447 |
| 6 | 5.673 | 5.028 | 3.497 | 3.042 | 8.836 | 8.036 |
| 7 | 5.310 | 4.731 | 3.236 | 2.838 | 8.388 | 7.651 |
| 8 | 4.969 | 4.454 | 2.998 | 2.651 | 7.960 | 7.285 |
| 9 | 4.665 | 4.205 | 2.789 | 2.486 | 7.568 | 6.950 |
| 10 | 4.388 | 3.978 | 2.602 | 2.338 | 7.201 | 6.636 |
| 11 | 4.138 | 3.772 | 2.438 | 2.205 | 6.863 | 6.345 |
| 12 | 3.909 | 3.582 | 2.290 | 2.084 | 6.545 | 6.071 |
| 13 | 3.705 | 3.410 | 2.159 | 1.976 | 6.255 | 5.821 |
| 14 | 3.518 | 3.252 | 2.041 | 1.878 | 5.984 | 5.586 |
| 15 | 3.349 | 3.108 | 1.936 | 1.789 | 5.735 | 5.369 |
| 16 | 3.191 | 2.973 | 1.838 | 1.706 | 5.500 | 5.162 |
| 17 | 3.051 | 2.852 | 1.752 | 1.632 | 5.286 | 4.974 |
| 18 | 2.921 | 2.738 | 1.673 | 1.563 | 5.086 | 4.797 |
| 19 | 2.802 | 2.633 | 1.601 | 1.501 | 4.901 | 4.632 |
| 20 | 2.690 | 2.535 | 1.534 | 1.442 | 4.726 | 4.476 |
| 21 | 2.589 | 2.445 | 1.473 | 1.388 | 4.564 | 4.331 |
| 22 | 2.494 | 2.361 | 1.416 | 1.338 | 4.412 | 4.195 |
| 23 | 2.406 | 2.282 | 1.364 | 1.292 | 4.270 | 4.067 |
| 24 | 2.323 | 2.208 | 1.315 | 1.248 | 4.135 | 3.944 |
| 25 | 2.246 | 2.139 | 1.270 | 1.207 | 4.010 | 3.830 |
| 26 | 2.174 | 2.073 | 1.228 | 1.169 | 3.891 | 3.722 |
| 27 | 2.107 | 2.012 | 1.188 | 1.133 | 3.780 | 3.620 |
| 28 | 2.043 | 1.954 | 1.150 | 1.100 | 3.674 | 3.523 |
| 29 | 1.984 | 1.900 | 1.116 | 1.068 | 3.573 | 3.431 |
| 30 | 1.927 | 1.848 | 1.083 | 1.038 | 3.478 | 3.344 |
| 31 | 1.874 | 1.799 | 1.053 | 1.010 | 3.389 | 3.261 |

## 7. Simulation

A 10 ns transient of the DCO with its bench loads at 4.158 GHz (tt, band 10, fine 68) took
9.9 s of CPU at a maximum step of 4.8 ps. At 1 ps the same run took 34.6 s and gave a frequency
0.15% higher, and at 2.4 ps it took 15.6 s and came within 0.03% of the 1 ps result. These
runs are in build/dco-timing. The bench of section 5 took 185 to 215 s of CPU a corner.
