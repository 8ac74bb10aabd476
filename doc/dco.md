# DCO

## 1. Design

The DCO is a four-stage pseudo-differential ring of inverters. Each stage holds two inverters,
one for each side, and a latch of two inverters between its two outputs. The wiring crosses once
around the ring. Node ph(k) is driven from ph(k+3) and latched against ph(k+4), and the eight
nodes rise T/8 apart in the order ph0 to ph7. Every ring device is drawn at l = 40n because
flicker noise sets the phase noise of a ring.

The ring and its latches run from a virtual supply (vr) behind a PMOS header whose gate is tied
to vss. The header drops about 50 mV, which starves the ring lightly. A 1 pF capacitor
holds vr through the eight edges of a cycle.

The frequency is set by switched capacitance on the ring nodes. Each switched unit is an ideal
capacitor in series with an NMOS switch to vss, and the switch gate is the code bit. A high
bit adds the capacitor. The band bank is binary. Bit b adds 2^b × 33 fF on each of the eight
nodes, in eight equal pieces. The fine array has 128 units of 3.1 fF, and unit k is placed on
node ph(k mod 8). A thermometer code loads the nodes in turn. The full fine range is 1.5 band
steps. A fixed 68 fF on every node places band 0 at ss about 5% above 4.8 GHz. The fine code
runs from 0 to 128, and code 128 switches in all 128 units.

Eight identical tap inverters sit on the eight nodes. The inverter on ph4 gives clk0, which
rises with ph0, and the inverter on ph0 gives clk4. The other six drive 6 fF dummies, the load
that clk0 and clk4 were designed for (three counter flops, three copy flops, the first divider
cell, its retime flop and one output buffer input on the two taps together). At tt near
4.8 GHz, clk0 rises 9 ps after ph0 with 20 to 80% edges of 16 to 18 ps (run in build/dco-taps,
before the junction geometry was added).

## 2. Ports

The ports are listed below in subcircuit order.

| Port | Direction | Function |
|---|---|---|
| b0 to b4 | in | band code, binary, 1 adds capacitance, band 0 is the fastest |
| f0 to f127 | in | fine thermometer, fine code c (0 to 128) drives f0 to f(c-1) high |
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

Every transistor carries its junction geometry, nfin times 5.0e-16 m^2 of area and 5.0e-8 m of
perimeter on each of source and drain (one fin is 27 nm of pitch by 18.5 nm of diffusion).
Without it BSIM-CMG sees no junction capacitance, and band 0 ran 18% faster at ss. Ideal capacitors
are scaled by cscale. Every internal net, the band and fine code inputs included, carries its
0.15 fF wire load scaled by wscale.

## 4. Start-up

The loop bench presets the ring with ph0 to ph3 at vdd and ph4 to ph7 at 0, which is a state
of the running ring. The ring also starts from a supply ramp of 100 ps with no preset, and from
presets of all nodes low, all nodes at vdd/2, alternate nodes high (the latched state of the
single-ended loop) and ph0, ph1, ph4 and ph5 high. Each of these was run at band 0 fine 0 and
at band 31 fine 127 at tt, ss and ff, and every run oscillated at its normal frequency within
2 ns (runs in build/dco-startup). These runs were made before the junction geometry was added
and have not been repeated since. With the latch at 3/8 of the ring inverter, the
alternate-node state did not start (see the design note on the latched state).

## 5. Measured performance

The figures below are schematic figures from the command bench, one run a corner
(`signoff sim -j 1 signoff/adpll.toml dco --corner tt --at wscale=1 --out build/signoff/trim-dco3-tt`,
the same at ff in build/signoff/trim-dco3-ff, and `--corner ss --out build/signoff/trim-dco3-ss`).
The bench runs every (band, fine) point as its own transient from the running-ring preset, with
trap integration at 50 steps a cycle and never more than 4 ps a step, or 8 ps for band-table
points below 2.5 GHz. A band-table point counts two periods of ph0 after one period of settling,
and the power and supply points count them after one and a half periods, as the lock search does.
The power is the DCO supply alone, taps included, at the code nearest 4.8 GHz. The fine step is the mean step over the 128 codes of each band that
reaches into 3.6 to 4.8 GHz.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| Band 31, fine 128 (GHz) | 1.779 | 1.004 | 3.204 | at most 3.42 at ff |
| Band 0, fine 0 (GHz) | 7.572 | 5.071 | 10.796 | at least 5.04 at ss |
| Least band overlap (% of band step) | 46.7 | 46.2 | 47.4 | 50, limit 25 |
| Fine step, 3.6 to 4.8 GHz (MHz) | 2.27 to 4.23 | 3.91 to 5.35 | 1.14 to 2.15 | 2 to 6 |
| Power near 4.8 GHz (mW) | 12.3 | 6.8 | 20.1 | about 12 at tt |
| Supply sensitivity near 3.6 GHz (MHz/mV) | 7.93 | 8.25 | 6.31 | |
| Supply sensitivity near 4.8 GHz (MHz/mV) | 10.26 | 8.66 | 8.41 | |
| Bench CPU (minutes) | 3.5 | 4.1 | 3.5 | |

Band 0 keeps 5.6% over 4.8 GHz at ss, and band 31 at fine 128 lies 11% under 3.6 GHz at ff.
The fine step follows the corner, because the switched capacitance is scaled by cscale and the
ring drive moves by about 2.4 from ss to ff. The loop gain must therefore be normalised at each
corner.
Band 0 runs at 10.8 GHz at ff, which is the highest frequency the divider and the counter can
see.

The bench also runs at the slow process and -40 C and at ss with every wire load doubled
(`signoff sim -j 1 signoff/adpll.toml dco --corner ss --out build/signoff/trim-dco3-ss`, which runs
both points after the ss corner). The figures are listed below.

| Figure | ss, -40 C | ss, wscale = 2 |
|---|---|---|
| Band 31, fine 128 (GHz) | 1.233 | 1.004 |
| Band 0, fine 0 (GHz) | 6.380 | 5.012 |
| Least band overlap (% of band step) | 46.1 | 39.1 |
| Supply sensitivity, larger end (MHz/mV) | 12.48 | 8.63 |
| Bench CPU (minutes) | 3.7 | 4.6 |

Doubling the wire loads moves band 0 at ss from 5.071 to 5.012 GHz. Its margin over 4.8 GHz
falls from 5.6% to 4.4%, and the least overlap falls from 46.1% to 39.1%. The ring at -40 C
runs 26% faster than at 125 C because the kit shows no temperature inversion. The binding points
therefore stay ss at 125 C and ff at -40 C.

The phase spacing was measured before the junction geometry was added, at ss without mismatch
at band 5, fine 42 (3.606 GHz), over a 5 ns transient at 200 steps a cycle (run in
build/dco-spacing). The worst error of a ph(k) rising edge from k T/8 after ph0 was 0.13 ps.

## 6. Supply sensitivity

The ring runs from the supply through its header, with no regulator. Supply noise moves its
frequency directly. The bench measures the frequency at vdd - 10 mV and vdd + 10 mV at the codes
nearest 3.6 and 4.8 GHz, and the larger slope is printed as dco.supply_mhz_per_mv. At tt it is
10.3 MHz/mV near 4.8 GHz.

The allowed supply noise is an estimate from this measured slope, not a simulation of noise.
The loop is taken as an ideal high-pass at its 8 MHz bandwidth, and supply noise is given the
whole DCO share of the jitter budget, 1.4 ps rms at 4.15625 GHz. White noise on the DCO supply
must then stay below about 10 nV/√Hz from 8 to 100 MHz, which is about 0.1 mV rms in that band,
and a single tone at 8 MHz below about 40 µV. Slower supply drift is tracked by the loop. Near
3.6 GHz at ff the fine range of 128 steps of 1.14 MHz covers about 23 mV of supply at
6.31 MHz/mV before a band step is needed.

## 7. Tuning curves

The tuning curves from the runs of section 5 are listed below, in GHz. The plot in
doc/plots/dco_tuning.png is drawn from the same three runs by scripts/plot_tuning.py.

| Band | tt fine 0 | tt fine 128 | ss fine 0 | ss fine 128 | ff fine 0 | ff fine 128 |
|---|---|---|---|---|---|---|
| 0 | 7.572 | 6.713 | 5.071 | 4.386 | 10.796 | 9.854 |
| 1 | 7.160 | 6.343 | 4.754 | 4.105 | 10.323 | 9.421 |
| 2 | 6.751 | 5.984 | 4.437 | 3.833 | 9.852 | 8.997 |
| 3 | 6.355 | 5.643 | 4.130 | 3.576 | 9.399 | 8.592 |
| 4 | 5.971 | 5.317 | 3.833 | 3.333 | 8.954 | 8.199 |
| 5 | 5.612 | 5.015 | 3.558 | 3.111 | 8.535 | 7.829 |
| 6 | 5.274 | 4.733 | 3.303 | 2.907 | 8.131 | 7.476 |
| 7 | 4.962 | 4.473 | 3.072 | 2.718 | 7.754 | 7.147 |
| 8 | 4.669 | 4.229 | 2.860 | 2.549 | 7.390 | 6.830 |
| 9 | 4.405 | 4.009 | 2.669 | 2.399 | 7.056 | 6.540 |
| 10 | 4.162 | 3.806 | 2.501 | 2.263 | 6.743 | 6.266 |
| 11 | 3.942 | 3.620 | 2.352 | 2.140 | 6.450 | 6.011 |
| 12 | 3.738 | 3.448 | 2.216 | 2.028 | 6.175 | 5.769 |
| 13 | 3.555 | 3.292 | 2.096 | 1.927 | 5.922 | 5.547 |
| 14 | 3.386 | 3.147 | 1.987 | 1.835 | 5.684 | 5.338 |
| 15 | 3.233 | 3.015 | 1.888 | 1.752 | 5.464 | 5.143 |
| 16 | 3.089 | 2.890 | 1.797 | 1.673 | 5.254 | 4.958 |
| 17 | 2.959 | 2.777 | 1.716 | 1.603 | 5.063 | 4.788 |
| 18 | 2.839 | 2.671 | 1.641 | 1.538 | 4.884 | 4.627 |
| 19 | 2.728 | 2.569 | 1.573 | 1.478 | 4.717 | 4.477 |
| 20 | 2.625 | 2.478 | 1.509 | 1.422 | 4.558 | 4.335 |
| 21 | 2.526 | 2.393 | 1.451 | 1.370 | 4.411 | 4.202 |
| 22 | 2.437 | 2.314 | 1.397 | 1.322 | 4.272 | 4.076 |
| 23 | 2.355 | 2.240 | 1.347 | 1.277 | 4.142 | 3.957 |
| 24 | 2.277 | 2.169 | 1.299 | 1.235 | 4.018 | 3.844 |
| 25 | 2.204 | 2.103 | 1.256 | 1.196 | 3.902 | 3.738 |
| 26 | 2.136 | 2.041 | 1.215 | 1.159 | 3.792 | 3.637 |
| 27 | 2.072 | 1.983 | 1.177 | 1.124 | 3.688 | 3.542 |
| 28 | 2.012 | 1.928 | 1.141 | 1.091 | 3.589 | 3.450 |
| 29 | 1.955 | 1.876 | 1.107 | 1.060 | 3.496 | 3.364 |
| 30 | 1.901 | 1.826 | 1.075 | 1.031 | 3.407 | 3.282 |
| 31 | 1.850 | 1.779 | 1.045 | 1.004 | 3.322 | 3.204 |

## 8. Simulation

A 10 ns transient of the DCO with its bench loads at 4.158 GHz (tt, band 10, fine 68) took
9.9 s of CPU at a maximum step of 4.8 ps. At 1 ps the same run took 34.6 s and gave a frequency
0.15% higher, and at 2.4 ps it took 15.6 s and came within 0.03% of the 1 ps result. These
runs are in build/dco-timing and were made before the junction geometry was added.

The step of the lock search is capped at 4 ps because points near 1.3 GHz stopped with
"timestep too small" at a step of 16 ps (see the design note on the slow-point step). The band
table takes up to 8 ps below 2.5 GHz, which halved the time points of its slow bands (see the
design note on the DCO bench CPU). The bench's CPU is listed in section 5, and its time-out is 10 minutes.
