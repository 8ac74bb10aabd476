# Reference and output buffers

## 1. Reference buffer

The reference buffer is a chain of four inverters that turns the 400 MHz reference, from a
50 ohm source with 20 ps edges, into ref_clk. The stages taper by about three, from 2 fins at the
input, which keeps the load on the source small, to 40 fins at the output. The output drives the
clock inputs of the 14 sense-amplifier flops of the TDC, 4 n fins and 2 p fins of gate each (56
and 28 fins in all), and the logic clock root of 5 fF. The block has 8 devices. The even
number of stages keeps ref_clk in phase with ref_in. The reference dither delay is a leaf circuit of
its own ahead of this buffer, and its steps and span are given in its datasheet (document "Reference dither delay").

The devices are listed below. All are LVT at 20 nm length. Every device carries junction geometry
of 5.0e-16 m^2 of area and 5.0e-8 m of perimeter per fin on each of its source and drain.

| Stage | n fins | p fins | Reason |
|---|---|---|---|
| 1 | 2 | 2 | small load on the 50 ohm source |
| 2 | 5 | 5 | taper of about three |
| 3 | 14 | 14 | taper of about three |
| 4 | 40 | 40 | 14 sampler clocks of 4.5 fF and the 5 fF logic root |

The load on ref_clk was measured in the six-block deck at 4.8 GHz and tt, as the charge that the
buffer delivers through a 0 V source in each transition over the supply (scripts/clock_loads.py,
run loads-15f0540, schematic). The following table gives it.

| Load on ref_clk | fF |
|---|---|
| Whole net, rising and falling | 9.68 |
| Logic clock root, a capacitor | 5.00 |
| Wire | 0.15 |
| Gates of the 14 samplers | 4.53 |

At that load ref_clk rises in 5.8 ps and falls in 5.0 ps, 20 to 80%.

The benches that run the reference path (tdc, spacing, power and loop) place 20 fF at ref_in for
the pad and its wiring, and drive the buffer through the dither delay, as in the top level.

The figures below come from a hand run of one deck a corner on the schematic (folder
build/div-ref, decks ref_tt.sp, ref_ss.sp and ref_ff.sp), with the load above made of transistor
gates and a 5 fF capacitor scaled by cscale. Edges are 20 to 80 percent, and the delay is from
ref_in to ref_clk at half the supply. These runs predate the junction geometry and were not
repeated with it.

| Corner | Rise (ps) | Fall (ps) | Delay, rising (ps) | Delay, falling (ps) | Power (mW) |
|---|---|---|---|---|---|
| tt | 5.7 | 4.9 | 23.6 | 24.6 | 0.004 |
| ss | 8.5 | 6.9 | 30.8 | 31.9 | 0.004 |
| ff | 4.1 | 3.7 | 18.8 | 19.8 | 0.005 |

There is no command bench for this block alone. These figures are not checked by signoff. The
tdc bench drives the block from its 50 ohm source and reports the delay from the ref_clk crossing
to the samplers' decision (aperture_ps_4g8 and aperture_ps_3g6).

## 2. Output buffer

The output buffer has two matched chains of four inverters, from clk0 to out_p and from clk4 to
out_n, tapering by two from 2 fins to an output stage of 16 n fins and 20 p fins. Inverter pairs
tie the two chains together at the second, third and output stages. Because the two sides are
alike, holding them complementary leaves one half as the only duty cycle both can have. The p
devices of the output stage are wider than the n devices to centre the duty cycle at ss, where
the p devices are relatively weakest.

The devices are listed below. All are LVT at 20 nm length, and each chain has the same sizes.

| Stage | n fins | p fins | Reason |
|---|---|---|---|
| 1 | 2 | 2 | one tap-buffer load on the DCO |
| 2 | 4 | 4 | taper of two |
| 3 | 8 | 8 | taper of two |
| 4 | 16 | 20 | 20 fF with edges near 20 ps |
| Cross-coupling, stage 2 | 2 | 2 | half the stage drive |
| Cross-coupling, stage 3 | 4 | 4 | half the stage drive |
| Cross-coupling, output | 4 | 4 | a quarter of the stage drive |

The block has 28 devices.

The figures below are schematic figures from the output bench, one run a corner
(`signoff sim signoff/adpll.toml output --corner tt`, and the same with `ss` and `ff`), with
junction geometry of nfin times 5.0e-16 m^2 and 5.0e-8 m on every device. The bench clocks the
buffer at 4.8 GHz through 50 ohm and two inverters each way, loads each output with 20 fF scaled
by cscale, and measures 40 periods after 10 periods of settling with 200 steps a period.

| Corner | out_p duty (%) | out_n duty (%) | Duty error (%) | Power (mW) | CPU (minutes) |
|---|---|---|---|---|---|
| tt | 50.46 | 50.46 | 0.46 | 0.152 | 0.22 |
| ss | 50.10 | 50.10 | 0.10 | 0.155 | 0.24 |
| ff | 50.49 | 50.49 | 0.49 | 0.151 | 0.21 |

Note that the cross-coupling corrects only what the buffer itself adds. A duty error already
present on complementary inputs passes through. In a hand run at tt with clk0 high for 44.8% of
the period and clk4 its complement, out_p was high for 45.4%.
