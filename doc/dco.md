# DCO

## 1. Design

The DCO is a four-stage pseudo-differential ring of inverters. Each stage holds two inverters,
one for each side, and a latch of two inverters between its two outputs. The wiring crosses once
around the ring. Node ph(k) is driven from ph(k+3) and latched against ph(k+4), and the eight
nodes rise T/8 apart in the order ph0 to ph7. Every ring device is drawn at l = 40n because
flicker noise sets the phase noise of a ring.

The ring and its latches run from a virtual supply (vr) behind a PMOS header whose gate is tied
to vss. The header drops about 50 mV, which starves the ring lightly, and its on-resistance of
2.8 ohm holds vr. With the 1 pF capacitor on vr it has a time constant of 2.8 ps, a ninth of the
time between edges at 4.8 GHz, so vr follows each edge's current with 6.8 mV of ripple at tt.
The resistance is the drop over the DCO's mean current in the six-block deck at 4.8 GHz and tt
(49 mV and 17.4 mA), and an operating point of the 2600-fin header alone at that drop gives
2.97 ohm small-signal (run loads-15f0540).

The frequency is set by switched capacitance on the ring nodes. Each switched unit is an ideal
capacitor in series with an NMOS switch to vss, and the switch gate is the code bit. A high
bit adds the capacitor. The band bank is binary. Bit b adds 2^b × 33 fF on each of the eight
nodes, in eight equal pieces. The fine array has 128 units of 3.1 fF, and unit k is placed on
node ph(k mod 8). A thermometer code loads the nodes in turn. The full fine range is 1.5 band
steps. A fixed 68 fF on every node places band 0 at ss about 5% above 4.8 GHz. The fine code
runs from 0 to 128, and code 128 switches in all 128 units.

Eight identical tap inverters sit on the eight nodes. The inverter on ph4 gives clk0, which
rises with ph0, and the inverter on ph0 gives clk4. The other six drive dummies of the gate load
that clk0 and clk4 carry, so every ring node sees the same tap. The taps of ph5 to ph7 carry
2.16 fF, as clk0 does from ph4, and the taps of ph1 to ph3 carry 1.92 fF, as clk4 does from ph0.
The loads are listed below. Each net also carries 0.15 fF of wire, which is not counted.

| Net | Gates | Gate fins | Load (fF) |
|---|---|---|---|
| clk0 | Gray counter (3 flops), divider cell 0 (2 flops), output buffer input | 49 | 2.15 |
| clk4 | counter copy (3 flops), divider restart and output retime flops, output buffer input | 43 | 1.91 |

A load is the charge that the tap delivers through a 0 V source in each transition, over the
supply, in the six-block deck at 4.8 GHz and tt (scripts/clock_loads.py, run loads-15f0540,
schematic). The rising and falling charges agree within 0.4%. At that point clk0 rises in 6.7 ps
and falls in 5.8 ps, 20 to 80%.

## 2. Ports

The ports are listed below in subcircuit order.

| Port | Direction | Function |
|---|---|---|
| b0 to b4 | in | band code, binary, 1 adds capacitance, band 0 is the fastest |
| f0 to f127 | in | fine thermometer, fine code c (0 to 128) drives f0 to f(c-1) high |
| ph0 to ph7 | out | ring nodes, ph(k) rises kT/8 after ph0 |
| clk0, clk4 | out | buffered taps rising with ph0 and ph4, for 2.15 and 1.91 fF of gates |
| vdd, vss | supply | 0.7 V |

The net on the vdd port of a dco instance must not be named vdd, or any other parameter name.
On an instance line longer than 99 nodes, ngspice 45 puts the parameter value in place of a
node name that matches it, and the DCO is then left without a supply.

Outside the DCO, each ring node must be loaded only by the TDC's two sampler input gates
(nmos_lvt, l = 20n, nfin = 2, one on each side of a differential sampler), the same on all
eight nodes. The DCO bench loads the ring that way. It loads clk0 and clk4 with inverters of
19 and 17 fins and 0.15 fF of wire each, whose gates measured 2.19 and 1.95 fF.

## 3. Devices

The DCO holds 217 transistors. Their sizes and reasons are listed in the following table.

| Group | Model | l | nfin | Count | Reason |
|---|---|---|---|---|---|
| Ring inverters | nmos_lvt, pmos_lvt | 40n | 448 | 16 | twice minimum length for flicker, width sets the ring power |
| Latch inverters | nmos_lvt, pmos_lvt | 40n | 336 | 16 | 3/4 of the ring inverter, which breaks the latched state of the even single-ended loop |
| Header | pmos_lvt | 20n | 2600 | 1 | 2.8 ohm, drops about 50 mV, under a tenth of the supply |
| Band switches | nmos_lvt | 20n | 16 × 2^b | 40 | RC of about 11 ps at tt |
| Fine switches | nmos_lvt | 20n | 4 | 128 | RC of about 4 ps at tt |
| Tap inverters | nmos_lvt, pmos_lvt | 20n | 16 | 16 | edges of about 7 ps into 2.3 fF at tt |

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
(`signoff sim -j 1 signoff/adpll.toml dco --corner C` for C = tt, ss and ff at commit 764cbc9, run
taps-764cbc9). The bench runs every (band, fine) point as its own transient from the running-ring
preset, with trap integration at 50 steps a cycle and never more than 4 ps a step, or 8 ps for
band-table points below 2.5 GHz. Each point settles for
0.2 ns and then times one period of ph0 from the first rise of ph0 - ph4, and the two half
periods of that period must agree within 5%. The power is the DCO supply alone, taps included,
at the code nearest 4.8 GHz. The fine step is the mean step over the 128 codes of each band that
reaches into 3.6 to 4.8 GHz.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| Band 31, fine 128 (GHz) | 1.779 | 1.004 | 3.203 | at most 3.42 at ff |
| Band 0, fine 0 (GHz) | 7.566 | 5.067 | 10.789 | at least 5.04 at ss |
| Least band overlap (% of band step) | 46.6 | 46.0 | 47.2 | 50, limit 25 |
| Fine step, 3.6 to 4.8 GHz (MHz) | 2.27 to 4.23 | 3.90 to 5.34 | 1.14 to 2.15 | 2 to 6 |
| Power near 4.8 GHz (mW) | 12.2 | 6.7 | 20.0 | about 12 at tt |
| Supply sensitivity near 3.6 GHz (MHz/mV) | 7.97 | 8.36 | 6.32 | |
| Supply sensitivity near 4.8 GHz (MHz/mV) | 10.38 | 8.69 | 8.47 | |
| Bench CPU (minutes) | 1.06 | 1.11 | 1.34 | |

Band 0 keeps 5.6% over 4.8 GHz at ss, and band 31 at fine 128 lies 11% under 3.6 GHz at ff.
The band step at the top of each corner, from band 0 to band 1, is 5.4% of band 0 at tt, 6.3%
at ss and 4.4% at ff. Over the bands that reach into 3.6 to 4.8 GHz it is 4.9 to 5.9% at tt,
6.3 to 7.2% at ss and 2.7 to 3.5% at ff.
The fine step follows the corner, because the switched capacitance is scaled by cscale and the
ring drive moves by about 2.4 from ss to ff. The loop gain must therefore be normalised at each
corner.
Band 0 runs at 10.8 GHz at ff, which is the highest frequency the divider and the counter can
see.

Against the runs with 6 fF dummies and 110-fin tap loads (the clean-clone CI of commit 50a3678),
band 0 at ss moved from 5.068 to 5.067 GHz, a move of 2 MHz towards the range_high limit, and
band 31 at ff from 3.204 to 3.203 GHz. The power near 4.8 GHz fell by 0.1 mW at tt and ss. A tap
whose output switches during its input edge puts more Miller charge on the ring node, so the
lighter taps slowed the ring slightly.

The bench also runs at the slow process and -40 C and at ss with every wire load doubled, as
points of the ss run. The figures are listed below.

| Figure | ss, -40 C | ss, wscale = 2 |
|---|---|---|
| Band 31, fine 128 (GHz) | 1.233 | 1.003 |
| Band 0, fine 0 (GHz) | 6.372 | 5.007 |
| Least band overlap (% of band step) | 46.1 | 39.1 |
| Supply sensitivity, larger end (MHz/mV) | 12.62 | 8.66 |
| Bench CPU (minutes) | 1.13 | 1.13 |

Doubling the wire loads moves band 0 at ss from 5.067 to 5.007 GHz. Its margin over 4.8 GHz
falls from 5.6% to 4.3%, and the least overlap falls from 46.0% to 39.1%. The ring at -40 C
runs 26% faster than at 125 C because the kit shows no temperature inversion. The binding points
therefore stay ss at 125 C and ff at -40 C.

The phase spacing was measured before the junction geometry was added, at ss without mismatch
at band 5, fine 42 (3.606 GHz), over a 5 ns transient at 200 steps a cycle (run in
build/dco-spacing). The worst error of a ph(k) rising edge from k T/8 after ph0 was 0.13 ps.

## 6. Supply sensitivity

The ring runs from the supply through its header, with no regulator. Supply noise moves its
frequency directly. The bench measures the frequency at vdd - 10 mV and vdd + 10 mV at the codes
nearest 3.6 and 4.8 GHz, and the larger slope is printed as dco.supply_mhz_per_mv (section 5).
The model bench repeats the two runs at the codes of the jitter target, band 9 and fine 77 at
tt, where it measured 9.11 MHz/mV.

The supply noise allowed is an estimate from that simulated sensitivity and the model's loop
response, not a simulation of noise. White noise on the DCO supply gives a frequency noise that
the loop passes through its own error transfer, with the logic's filter gains and its latency of
3.5 reference cycles (Phase-domain model, sections 3 and 4). That transfer is no ideal high-pass
at 8 MHz. It leaves 61.7% of the supply's phase power from 10 kHz to 100 MHz below 8 MHz and
peaks at 2.1 dB near 16 MHz, and an ideal high-pass would allow about twice the density. Two
white densities are given. The allowance takes the DCO line of the jitter budget, 1.4 ps rms at
4.15625 GHz (Architecture, section 5), on its own. The ceiling brings the total jitter from
10 kHz to 100 MHz to the specification's 5 ps, with the device and TDC sources at their
estimate of 2.15 ps, and leaves nothing for any other source. A tone is allowed up to the
amplitude whose sidebands reach the specification's -30 dBc. The jitter row's own figure is the
device-noise estimate and leaves supply noise out.

The allowance at tt is given in the following table, from the run final-model-tt
(`signoff sim signoff/adpll.toml model --corner tt` at commit 549d25b, model with parameters
from the schematic).

| Supply noise on the DCO, 4.15625 GHz, tt | Allowed |
|---|---|
| White density, 10 kHz to 100 MHz, within the budget's 1.4 ps | 6.1 nV/√Hz (61 µV rms over the band) |
| White density, 10 kHz to 100 MHz, ceiling at 5 ps in all | 19.6 nV/√Hz (196 µV rms over the band) |
| Tone at 100 kHz | 235 µV |
| Tone at 1 MHz | 36.8 µV |
| Tone at 2.18 MHz, the least from 10 kHz to 100 MHz | 31.8 µV |
| Tone at 3 MHz | 32.5 µV |
| Tone at 8 MHz | 48.3 µV |
| Tone at 30 MHz | 175 µV |
| Tone at 100 MHz | 721 µV |

Each allowance falls in proportion to the sensitivity. The spur row holds across the range, and
near 4.8 GHz at tt, where the DCO bench measured 10.38 MHz/mV, a tone is allowed 0.88 of the
amplitudes above. Slower supply drift is tracked by the loop. Near 3.6 GHz at ff the fine range
of 128 steps of 1.14 MHz covers about 23 mV of supply at 6.32 MHz/mV before a band step is
needed.

## 7. Tuning curves

The tuning curves from the runs of section 5 are listed below, in GHz. The plot in
doc/plots/dco_tuning.png is drawn from the same three runs by scripts/plot_tuning.py.

| Band | tt fine 0 | tt fine 128 | ss fine 0 | ss fine 128 | ff fine 0 | ff fine 128 |
|---|---|---|---|---|---|---|
| 0 | 7.566 | 6.709 | 5.067 | 4.384 | 10.789 | 9.847 |
| 1 | 7.154 | 6.339 | 4.749 | 4.103 | 10.311 | 9.415 |
| 2 | 6.745 | 5.981 | 4.433 | 3.831 | 9.848 | 8.989 |
| 3 | 6.351 | 5.641 | 4.128 | 3.575 | 9.392 | 8.588 |
| 4 | 5.970 | 5.315 | 3.832 | 3.332 | 8.946 | 8.194 |
| 5 | 5.609 | 5.015 | 3.557 | 3.108 | 8.529 | 7.829 |
| 6 | 5.273 | 4.732 | 3.301 | 2.905 | 8.132 | 7.474 |
| 7 | 4.962 | 4.472 | 3.070 | 2.717 | 7.752 | 7.143 |
| 8 | 4.667 | 4.229 | 2.858 | 2.548 | 7.389 | 6.832 |
| 9 | 4.404 | 4.009 | 2.668 | 2.397 | 7.056 | 6.540 |
| 10 | 4.162 | 3.805 | 2.500 | 2.261 | 6.742 | 6.265 |
| 11 | 3.941 | 3.620 | 2.351 | 2.139 | 6.450 | 6.008 |
| 12 | 3.738 | 3.448 | 2.216 | 2.027 | 6.172 | 5.769 |
| 13 | 3.555 | 3.292 | 2.095 | 1.926 | 5.921 | 5.546 |
| 14 | 3.386 | 3.147 | 1.986 | 1.834 | 5.684 | 5.336 |
| 15 | 3.233 | 3.015 | 1.887 | 1.750 | 5.464 | 5.142 |
| 16 | 3.088 | 2.888 | 1.796 | 1.672 | 5.254 | 4.958 |
| 17 | 2.959 | 2.775 | 1.715 | 1.602 | 5.063 | 4.788 |
| 18 | 2.838 | 2.669 | 1.640 | 1.537 | 4.884 | 4.627 |
| 19 | 2.727 | 2.568 | 1.572 | 1.477 | 4.717 | 4.477 |
| 20 | 2.624 | 2.477 | 1.508 | 1.421 | 4.559 | 4.334 |
| 21 | 2.525 | 2.393 | 1.450 | 1.370 | 4.411 | 4.202 |
| 22 | 2.436 | 2.313 | 1.396 | 1.322 | 4.272 | 4.076 |
| 23 | 2.354 | 2.239 | 1.346 | 1.277 | 4.142 | 3.957 |
| 24 | 2.276 | 2.169 | 1.299 | 1.235 | 4.017 | 3.844 |
| 25 | 2.204 | 2.103 | 1.256 | 1.195 | 3.902 | 3.738 |
| 26 | 2.136 | 2.041 | 1.215 | 1.158 | 3.792 | 3.637 |
| 27 | 2.072 | 1.983 | 1.177 | 1.124 | 3.688 | 3.542 |
| 28 | 2.011 | 1.927 | 1.141 | 1.091 | 3.589 | 3.450 |
| 29 | 1.955 | 1.875 | 1.107 | 1.060 | 3.496 | 3.364 |
| 30 | 1.901 | 1.826 | 1.075 | 1.031 | 3.407 | 3.282 |
| 31 | 1.850 | 1.779 | 1.045 | 1.004 | 3.322 | 3.203 |

## 8. Simulation

A 10 ns transient of the DCO with its bench loads at 4.158 GHz (tt, band 10, fine 68) took
9.9 s of CPU at a maximum step of 4.8 ps. At 1 ps the same run took 34.6 s and gave a frequency
0.15% higher, and at 2.4 ps it took 15.6 s and came within 0.03% of the 1 ps result. These
runs are in build/dco-timing and were made before the junction geometry was added.

The step of the lock search is capped at 4 ps because points near 1.3 GHz stopped with
"timestep too small" at a step of 16 ps (see the design note on the slow-point step). The band
table takes up to 8 ps below 2.5 GHz, which halved the time points of its slow bands. Every point
counts one period of ph0 from its first rise after 0.2 ns, because a period that starts on a ph4
rise reads long while the half periods ring after the preset (see the design notes on the DCO
bench CPU and on periods that start on a ph4 rise). The bench's CPU is listed in section 5, and
its time-out is 8 minutes.
