# wilfrac-adpll

wilfrac-adpll is a fractional-N all-digital PLL that clocks the ADC of a wideband receiver. A
four-stage pseudo-differential ring DCO runs from 3.6 to 4.8 GHz and gives eight phases. A TDC of
sense-amplifier flops samples those phases on each edge of the 400 MHz reference, so its word is
counted in eighths of the DCO's own period and needs no gain calibration. A four-level nested
cascaded MASH 1-1-1 with 6-bit clocked adders sets the divider ratio, and its accumulated error,
exact in DCO periods, is subtracted from the TDC word before a PI filter that drives the DCO's
fine array. The IP is pre-layout, on the ASAP7 predictive FinFET kit at 0.7 V. Circuits are
hand-written ngspice subcircuits, the logic is SystemVerilog co-simulated through d_cosim and
Verilator, and the scripts are Python.

## 1. Block diagram

The signal flow is shown below. Each analog block is one file in circuits/, and each logic module
one file in rtl/.

```
 ref_in ──► dither_delay ──► ref_buffer ──► ref_clk ──┬─────────────────────────────┐
 (50 ohm, 20 ps edges)  ▲ dither[2:0], trim[3:0]       ▼                             ▼
                               ┌─────── tdc ◄── ph[7:0] ─────┐     logic, ref_clk domain
                               │ 14 SA flops, Gray counter   │     tdc_decode, loop_filter
                               │ on clk0, copy on clk4,      │     (e = D - 8q, PI),
                               │ capture on div_clk          │     registers, sequencer
                               └─► s, cr, ch, cd ───────────►│
                                                             │
                               dco  ring, 8 phases ◄─────────┴── band[4:0], fine[127:0]
                                │ 5-bit band bank, 128-unit fine array
                                ├─ clk0, clk4 ─► out_buffer ─► clk_out_p, clk_out_n (20 fF)
                                ▼
                               divider  4 TSPC 2/3 cells, 4 to 31, retimed on clk4
                                │ div_clk                          ▲ modulus[5:0], restart
                                ▼                                  │
                               logic, div_clk domain: ncmash, divider_control (q), word_sync
```

## 2. Results

The figures below come from the runs named in the last column, which the datasheet lists
(wilfrac-adpll datasheet, section 8), on the schematic of the blocks with junction geometry on every
device (nothing is drawn yet). Model rows come from the phase-domain model with parameters that its
bench measures on the transistors at the same corner, and the jitter is an estimate from simulated
sensitivities and device noise. The limits are the specification's. The table is written by
scripts/datasheet.py into this file and the datasheet alike.

<!-- results table: written by scripts/datasheet.py from doc/figures.csv -->
| Row | Limit | Unit | tt | ss | ff | Least margin | Source | Run |
|---|---|---|---|---|---|---|---|---|
| range_low | at most 3.6 | GHz | 1.779 | 1.004 | 3.203 | 0.3966 | schematic | ci-c598121 |
| range_high | at least 4.8 | GHz | 7.566 | 5.066 | 10.79 | 0.2665 | schematic | ci-c598121 |
| band_overlap | at least 25 | % | 46.61 | 45.96 | 47.19 | 20.96 | schematic | ci-c598121 |
| cold_start | at most 4 | us | 3.507 | 3.888 | 3.83 | 0.1125 | model, parameters from the schematic | final-549d25b |
| relock | at most 1 | us | 0.52 | 0.5275 | 0.2775 | 0.4725 | model, parameters from the schematic | final-549d25b |
| bandwidth | 6 to 10 | MHz | 6.586 | 6.409 | 6.732 | 0.4088 | model, parameters from the schematic | final-549d25b |
| peaking | at most 1.5 | dB | 1.064 | 1.081 | 1.051 | 0.4193 | model, parameters from the schematic | final-549d25b |
| jitter | at most 5 | ps | 2.155 |  |  | 2.845 | model, parameters from the schematic | final-549d25b |
| spur | at most -30 | dBc | -31.01 | -29.9 | -29.45 | -0.5471 | model, parameters from the schematic | final-549d25b |
| phase_spacing | at most 5 | ps |  | 4.367 |  | 0.6334 | schematic | ci-c598121 |
| power | at most 32 | mW | 12.47 |  |  | 19.53 | schematic | ci-c598121 |
| spur_stretch (stretch) | at most -35 | dBc | -31.01 | -29.9 | -29.45 | -5.547 | model, parameters from the schematic | final-549d25b |
| modulator_1ghz (stretch) | at least 0 | ps | 361.7 |  |  | 361.7 | routed modulator | ci-c598121 |
| lock_typical_phase | at most 10 | ps | 4.465 |  |  | 5.535 | schematic, settling run with fitted stand-ins | final-549d25b |
| lock_typical_count | at most 0.25 | periods | 0.009896 |  |  | 0.2401 | schematic, transistor leg | final-549d25b |
| lock_phase | at most 10 | ps | 4.465 | 4.338 | 3.808 | 5.535 | schematic, settling run with fitted stand-ins | final-549d25b |
| lock_count | at most 0.25 | periods | 0.009896 | 0.01107 | 0.003886 | 0.2389 | schematic, transistor leg | final-549d25b |
| lock_correction | at least 1 | sign | 1 | 1 | 1 | 0 | schematic, transistor leg | final-549d25b |
| model_agreement | at most 20 | % | 4.704 | 6.22 | 3.083 | 13.78 | model against the transistor leg | final-549d25b |
| selftest_count | at most 1 | lsb | 0.1262 | 0.3629 | 0.1192 | 0.6371 | schematic, transistor leg | final-549d25b |
| range_low_ss_cold | at most 3.6 | GHz |  | 1.233 |  | 2.367 | schematic | ci-c598121 |
| range_high_ss_cold | at least 4.8 | GHz |  | 6.372 |  | 1.572 | schematic | ci-c598121 |
| band_overlap_ss_cold | at least 25 | % |  | 46.09 |  | 21.09 | schematic | ci-c598121 |
| tdc_error | at most 1 | lsb | 0.4324 | 0.4615 | 0.4386 | 0.5385 | schematic | ci-c598121 |
| divider_ratios | at most 0 | cycles | 0 | 0 | 0 | 0 | schematic | ci-c598121 |
| output_duty | at most 5 | % | 0.4615 | 0.09711 | 0.4886 | 4.511 | schematic | ci-c598121 |
| logic_bench | at most 0 | cases | 0 |  |  | 0 | RTL around the model | final-549d25b |
| logic_reset | at most 0 | bits | 0 |  |  | 0 | RTL around the model | final-549d25b |
| modulator_exact | at most 0 | samples | 0 |  |  | 0 | RTL | ci-c598121 |
| modulator_mean | at most 0.5 | lsb | 3.454e-06 |  |  | 0.5 | RTL | ci-c598121 |
| modulator_slope | 57 to 63 | dB/decade | 60.17 |  |  | 2.829 | RTL | ci-c598121 |
| flow_setup | at least 0 | ps | 32.14 |  |  | 32.14 | routed logic | flow-47bb1e8 |
| flow_hold | at least 0 | ps | 15.23 |  |  | 15.23 | routed logic | flow-47bb1e8 |
| flow_violations | at most 0 | markers | 0 |  |  | 0 | routed logic | flow-47bb1e8 |
| range_low_wire2 (stretch) | at most 3.6 | GHz |  | 1.003 |  | 2.597 | schematic, doubled wires | ci-c598121 |
| range_high_wire2 (stretch) | at least 4.8 | GHz |  | 5.007 |  | 0.2069 | schematic, doubled wires | ci-c598121 |
| band_overlap_wire2 (stretch) | at least 25 | % |  | 39.13 |  | 14.13 | schematic, doubled wires | ci-c598121 |
| phase_spacing_wire2 (stretch) | at most 5 | ps |  | 4.504 |  | 0.4959 | schematic, doubled wires | ci-c598121 |
| tdc_error_wire2 (stretch) | at most 1 | lsb |  | 0.4427 |  | 0.5573 | schematic, doubled wires | ci-c598121 |
<!-- end of results table -->

The rows ending _wire2 double every estimated wire load at ss. The document "Doubled Wire Loads"
gives how each margin moves from single to doubled wires, and "Crossings of the Specification's
Ranges" the block benches at the slow and cold, fast and hot at low supply, and
passives-against-transistors crossings, where every block met its rows.

Under signoff the loop bench runs the split pair at every corner (Transistor loop). The settling run
closes the logic around stand-ins of the DCO, divider, TDC, reference buffer and dither delay, built
from XSPICE primitives, and gives the lock_phase figure. The DCO's period against the fine code and
every delay of the stand-ins (the samplers' decision and clock-to-output, the counter and its copy,
the clk0 and clk4 taps, the divider, the reference buffer and the dither delay) are measured on the
transistor blocks within the same bench run at that corner. The output buffer has no stand-in, and
its outputs are held low. The transistor leg then runs every block as transistors with the logic in
d_cosim. It starts in lock at the settled codes, with the integrator preset from a short open-loop
run of the six blocks, holds ten cycles for the count, and takes a 40 MHz word step with
feed-forward off for the correction, the self-test and the model's agreement. The leg's figures are
taken at the sampling instant that its own samplers show, and the model runs the step with the
same instant and the settling run's delays. The logic's filter is pipelined, so the fine code
follows the TDC sample by 3.5 reference cycles, with Kp = 0.075 and Ki = 0.00083 chosen in the model
for that latency (note "Filter gains at a latency of 3.5 cycles"). The whole bench took 14.8, 14.1
and 18.8 CPU-minutes at tt, ss and ff on a loaded machine, of which the leg's transient took 10.4,
9.8 and 13.5, where the solver needs a 4 ps step. Each column of the loop rows comes from one run of
`signoff sim signoff/adpll.toml loop --corner C` (schematic, dither off) at commit 549d25b.

`make loop`, the main job, runs the whole transistor loop at tt outside CI (Transistor loop, section 7),
with the dither delay in the reference path and 929 transistors. Its last run, made on the logic
before the filter was pipelined, settled 72 cycles into tracking, with a mean cancelled phase
error of 1.07 ps over the last 32 cycles at the samplers' decision, a count error of 0.0059 period
over those cycles and a correction sign of +1 from a start error of 0.18 period, in 88 CPU-minutes
(`ADPLL_LOOP=whole signoff sim signoff/adpll.toml loop --corner tt`, schematic). It has not been
run on the pipelined logic. The model_agreement and selftest_count rows come from the transistor
leg alone, so under `make loop` signoff prints them as not measured and exits with 1. The lock
transient is doc/plots/lock_transient.png, written by `make loop` from that run, and the DCO's
tuning curves are doc/plots/dco_tuning.png.

The reference dither delay (document "Reference dither delay") sets its step to an eighth of a TDC
code at 3.6 and 4.8 GHz within 2.5% at every corner through its 4-bit trim, which the logic learns
by correlation. The spur row runs with dither enable (control bit 6) set and uses its steps
simulated at the corner, and its figure is the worst of a search over the mismatch seeds, the words
near every integer and eighth inside N = 9.0 to 12.0, start states of the logic's LFSR, lock points
across a code and the gain register within 10% (Phase-domain model, the section on spurs). The logic
learns the TDC's code widths with the loop open in every cold start, in two halves of 384 cycles.
With that learning the row is met at tt (-31.01 dBc) and missed at ss (-29.90) and ff (-29.45), and
it stands in signoff/pending with its three attempts. The stretch spur row misses by 4.0 to 5.5 dB.

Four planted faults run under signoff: a wrong input split of the modulator (modulator_exact), a
fine unit of the wrong size (bandwidth, from the model), a narrow pull-up in the output buffer
(output_duty) and, in the layout, the modulator's clock period written in ns in its flow's SDC
(modulator_hold, a row of the project's own beside the stretch row, because a planted fault
judges only rows that bind).

The logic goes through the kit's stock OpenROAD flow by flow/run.sh (Loop Logic Layout), and the
flow and mash_flow benches run in `signoff run`. The routed logic of about 24,000 cells with the
code-width learning, timed with OpenRCX parasitics, meets setup at both corners (+32.1 ps at slow)
and hold at both corners (+15.2 ps at fast) with no routing, antenna or design-rule violation, and
the bench prints the worst slack of every path group (Loop Logic Layout, section 4.1, run
learn2-flow2). Its flow took 61 CPU-minutes and 62 minutes of wall time on one thread, against an
aim of 30. The modulator alone meets 1 GHz at
the slow corner with 362 ps to spare. Before its
y_next output was added it ran at 1.22 times the highest clock of a conventional MASH 1-1-1 with
24-bit adders through the same flow (Divider controller, section 6). The datasheet
gives the ports, registers, operating sequence, supply requirements and plots.

## 3. Tools

The project needs the following tools, which the chip machine image carries. .ci/run installs the
Debian and Python packages and stops if a tool is missing.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with OSDI and XSPICE | circuits, benches and the whole loop |
| Verilator 5 | the co-simulation library of the logic, built by ngspice's vlnggen |
| Icarus Verilog 13 | RTL tests and the modulator proof |
| Yosys with read_slang | RTL lint |
| Python 3.11 with NumPy, SciPy, matplotlib, pytest and cocotb | benches, model, the logic bench and tests |
| ASAP7 under $PDK_ROOT | BSIM-CMG models through OSDI |
| OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME | the logic's and the modulator's flows, with the kit's ASAP7 platform |
| KLayout's Python module ($PYTHON_EXE) | the plot of the routed logic |

`signoff run signoff/adpll.toml` judges every bench against the locked specification table
(signoff/adpll.limits.toml, a copy of the lock that must not be edited). Its last line is the
verdict. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every
unmet figure and every part not built yet with its reason. Only SIGNOFF PASS is signed off.

## 4. Use

Two commands do all the set-up on a machine with the tools of section 3, including the Python packages of requirements.txt and the build of the logic library from source.

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole transistor loop at the typical corner, locking at 4.15625 GHz from preset codes and a start phase error, printing its lock figures and writing doc/plots/lock_transient.png |
| `make test` | the tests: pytest, then `signoff run signoff/adpll.toml` whole |
| `make flow` | the flow and mash_flow benches alone, writing doc/plots/logic_layout.png from the bench's routed logic |

Other targets are `make logic` (the co-simulation library), `make rtl-lint`, `make pytest` and
`make signoff`. A single bench at one corner runs with
`signoff sim signoff/adpll.toml BENCH --corner tt`.

## 5. Contents

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| circuits/ | dco, tdc, divider, dither_delay, ref_buffer, out_buffer, and the generated top level adpll_top |
| flow/ | the logic's ORFS configuration, constraints, flow script and judge, and the flow benches' configuration |
| rtl/ | loop logic (decode, filter, calibration, sequencer, lock detector, self-test, registers) and ncmash, one module a file |
| benches/ | command benches: dco, dither, divider, output, tdc, spacing, power, model, loop, mash, logic, flow and mash_flow |
| measure/ | the ngspice runner and the measurements that several benches share |
| model/ | the phase-domain model (plant, linear loop, noise), the bit-true loop filter, the nested MASH equations and the TDC decode |
| cosim/ | the cocotb harness that closes the RTL around the plant in Icarus, the register map that the harness and the transistor loop's register plan share, the reset check, and the project's patch to ngspice's Verilator shim |
| behavioural/ | XSPICE behavioural stand-ins of the blocks, and the fitted stand-ins of the settling run |
| scripts/ | generators and plots |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | the IP's datasheet, block datasheets, the design review and design notes |
