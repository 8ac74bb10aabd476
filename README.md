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
 ref_in ──► ref_buffer ──► ref_clk ─────────────┬──────────────────────────────────┐
 (50 ohm, 20 ps edges)                          ▼                                  ▼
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

The figures below are schematic figures (nothing is drawn yet), each from the run named in its
row. `signoff sim signoff/adpll.toml BENCH` runs a bench at every corner that its rows name, in
build/signoff/adpll.sim.BENCH. The limits are the specification's.

| Row | Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|---|
| lock_typical_phase, lock_phase | mean cancelled phase error, last 32 cycles (ps) | 6.58 | not run | not run | at most 10 | loop |
| lock_typical_count, lock_count | DCO periods over the last 32 cycles less 32 N | 0.019 | not run | not run | at most 0.25 | loop |
| range_low | band 31, fine 127 (GHz) | 1.799 | 1.010 | 3.261 | at most 3.6 | dco |
| range_high | band 0, fine 0 (GHz) | 8.330 | 5.503 | 11.962 | at least 4.8 | dco |
| band_overlap | least overlap of adjacent bands (% of a band step) | 48.0 | 46.5 | 49.5 | at least 25 | dco |
| (plan) | fine step over 3.6 to 4.8 GHz (MHz) | 2.32 to 4.55 | 4.07 to 6.33 | 1.19 to 2.28 | plan 2 to 6 | dco |
| phase_spacing | worst spacing error at 3.6 GHz, seeds 1 to 10, 15 mV (ps) | | 4.70 | | at most 5 | spacing |
| power | analog power at 4.8 GHz (mW) | 12.56 | | | at most 32 | power |
| divider_ratios | wrong divider cycles, ratios 4 to 31 and 6 to 16 | 0 | 0 | 0 | 0 | divider |
| output_duty | duty-cycle error at 4.8 GHz into 20 fF (%) | 0.41 | 0.03 | 0.46 | at most 5 | output |
| modulator_exact | RTL samples unlike the nested MASH equations | 0 | | | 0 | mash (Icarus) |
| modulator_mean | long-run mean error (word LSB) | 3.5e-6 | | | at most 0.5 | mash (Icarus) |
| modulator_slope | low-frequency noise slope (dB/decade) | 60.2 | | | 57 to 63 | mash (Icarus) |

The loop figures come from `signoff sim signoff/adpll.toml loop --corner tt` on the bench of
commit 66016ac, which differs from the committed bench only in how it counts devices. At ss with
every wire load doubled, the DCO gives 1.009 and 5.430 GHz with 39.8% overlap, and the
phase-spacing error is 4.73 ps.

The whole transistor loop at tt holds 895 transistors. Its main transient took 44.7 minutes of CPU
at 30 ms a time step, with a 3 ps maximum step, and the whole bench, with its DCO code search and
preset run, took 55 minutes. A 4.8 ps step (50 a DCO period) stopped every whole-loop run, so the
loop needs about 80 steps a period but not 1 ps. The run is longer than the 30 minutes a corner
that CI aims at, so the slow and fast corners run outside CI (`make loop-corners`) until the split
runs of the plan are built. Its lock transient is doc/plots/lock_transient.png, written by `make
loop`, and the DCO's tuning curves are doc/plots/dco_tuning.png, written by
scripts/plot_tuning.py from the dco run.

The model rows (cold start, relock, bandwidth, peaking, jitter and spur), the TDC word, the
self-test, the logic bench, the flow and the lock rows at ss and ff are not built or not run yet.
signoff/pending gives the reason for each.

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
| Python 3.11 with NumPy, SciPy, matplotlib and pytest | benches, measurements and tests |
| ASAP7 under $PDK_ROOT | BSIM-CMG models through OSDI |

`signoff run signoff/adpll.toml` judges every bench against the locked specification table
(signoff/adpll.limits.toml, a copy of the lock that must not be edited). Its last line is the
verdict. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every
unmet figure and every part not built yet with its reason. Only SIGNOFF PASS is signed off.

## 4. Use

Two commands do all the set-up, including the build of the logic library from source.

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole transistor loop at the typical corner, locking at 4.15625 GHz after a word step, printing its lock figures and writing doc/plots/lock_transient.png |
| `make test` | the tests: pytest, then `signoff run signoff/adpll.toml` whole |

Other targets are `make logic` (the co-simulation library), `make rtl-lint`, `make pytest` and
`make signoff`. A single bench at one corner runs with
`signoff sim signoff/adpll.toml BENCH --corner tt`.

## 5. Contents

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| circuits/ | dco, tdc, divider, ref_buffer, out_buffer, and the generated top level adpll_top |
| rtl/ | loop logic and ncmash, one module a file |
| benches/ | command benches (dco, divider, output, spacing, power, mash, loop), the shared ngspice runner and measurement code, and XSPICE behavioural stand-ins |
| model/ | Python models: the nested MASH equations and the TDC decode |
| scripts/ | generators and plots |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | block datasheets, the design review and design notes |
