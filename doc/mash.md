# Divider controller (ncmash)

## 1. Design

The divider controller is a four-level nested cascaded MASH 1-1-1, built as described in "High-Speed Nested Cascaded MASH Digital Delta-Sigma Modulator-Based Divider Controller" (Donnelly, Mo and Kennedy, ISCAS 2018, Sections IV-B and V). Every level is a MASH 1-1-1 of three clocked 6-bit adders. The carries of each level enter the carry inputs of the next level towards the output (level 4 into level 3, and so on), so no adder is wider than 6 bits and the longest path between registers is one 6-bit addition. Level 1 gives the output through the usual noise-cancelling network. The module is clocked by div_clk and is written in rtl/ncmash.sv.

The 24-bit fractional word is split into four 6-bit parts, most significant first.

| Part | Bits of x | Level | Input delay (cycles) |
|---|---|---|---|
| x_1 | 23:18 | 1 | 3 |
| x_2 | 17:12 | 2 | 2 |
| x_3 | 11:6 | 3 | 1 |
| x_4 | 5:0 | 4 | 0 |

The input delays make every part reach y with the same latency, which the modulator needs whenever the word changes (Section V of the paper).

The ports are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | div_clk, rising edge |
| rst_n | in | 1 | asynchronous reset, active low |
| enable | in | 1 | low holds every register and forces y to 0 |
| dither_en | in | 1 | dither bit on level 4, stage 2 |
| x | in | 24 | fractional word |
| y | out | 4, signed | output, -3 to +4 |
| x_applied | out | 24 | word that y carries in this cycle |

## 2. Equations

Index n counts enabled div_clk edges, and every signal is the value after edge n. The adder of level p, stage j, has a registered sum e (0 to 63) and a registered carry c, with M = 64:

    M c_pj[n] + e_pj[n] = e_pj[n-1] + a_pj[n] + k_pj[n]

Its addend a and carry in k are given below.

| Stage | Addend a_pj[n] | Carry in k_pj[n], levels 1 to 3 | Carry in, level 4 |
|---|---|---|---|
| 1 | x_p[n - d_p] | c_(p+1)1[n-1] | 0 |
| 2 | e_p1[n-1] | c_(p+1)2[n-1] | dither bit r[n] |
| 3 | e_p2[n-1] | c_(p+1)3[n-1] | 0 |

The registered output combines the level 1 carries:

    y[n] = c_11[n-3] + c_12[n-2] - c_12[n-3] + c_13[n-1] - 2 c_13[n-2] + c_13[n-3]

In the z-domain, with x = sum of x_p 64^(4-p), this gives

    Y = z^-6 X / 2^24 - z^-1 (1 - z^-1)^3 sum_p z^-(p-1) E_p3 / 64^p + z^-5 (1 - z^-1) R / 2^24

The quantisation errors of the stage 3 adders are shaped by 60 dB/decade, and those of levels 2 to 4 are scaled down by 64 for each level. The dither term is a first difference, so it does not move the mean. A model test checks this identity sample by sample on a run of random stepped words with dither. model/mash.py evaluates these equations in NumPy, level by level and stage by stage, and is bit-exact with the RTL.

## 3. Latency and control

x reaches y through seven registers: the input delay line or lower-level adders (four), two delays of the noise-cancelling network and the output register. The word sampled on edge k is carried by y from edge k+6, and x_applied is x delayed through the same seven registers. The accumulated error, sum(y - x_applied/2^24), is the second difference of errors between 0 and 1 plus the dither term, so it stays within ±2 periods (plus 2^-24) across any word step, from reset onwards.

While enable is low every register, the dither generator included, holds its value and y reads 0. x_applied keeps its last value. When enable rises again the modulator continues as if the disabled cycles had not happened. rst_n clears every register and reloads the dither seed.

## 4. Dither

The dither bit is the output bit of a 23-bit PRBS (x^23 + x^18 + 1) with the all-ones seed, stepped on every enabled edge. dither_en gates the bit into the carry input of level 4, stage 2, which gives first-order shaped dither at the level of the word LSB (Sections IV-E and V of the paper). The period of about 8.4 million cycles is 12.6 ms at the highest modulator clock of 667 MHz. The generator runs whether or not dither_en is set, so turning dither on and off does not change the sequence that follows.

## 5. Verification

benches/mash.py compiles the RTL with benches/mash_tb.sv in Icarus and compares every output sample, y and x_applied, with model/mash.py. The stimulus contains seven constant words after a reset, each for 4096 cycles with dither on and off (1 LSB above an integer, 3 LSB above and below an integer, 1 LSB above and below an eighth, mid-scale and all ones). A stepped sequence of six words follows, with a hold of 1037 cycles during which the word changes, and with dither switched off on two of the steps. The last segment is 2^20 cycles of the word 0xA6F3A17 with dither on, from reset. The testbench and the parser both reject a stimulus line with a word wider than 28 bits, a non-hex digit or a flag other than 0 or 1.

The long-run figures come from the last segment, less its first 64 cycles. The mean error is the least-squares slope of sum(y - x/2^24), in LSBs of the 24-bit word, and is printed as a magnitude. The noise slope is the least-squares fit of the output noise spectrum (Welch, Hann window, 2^14-point segments) between 0.001 and 0.01 of the clock frequency.

The figures below are from the RTL in Icarus 13, run by benches/mash.py with its default stimulus (1,119,021 cycles, 35 s of CPU of which 29 s in vvp).

| Figure | Value | Limit |
|---|---|---|
| mismatches | 0 | 0 |
| mean_error_lsb | 3.5e-6 | 0.5 |
| slope_db_per_decade | 60.17 | 57 to 63 |

The same bench on a copy of the tree with tests/faults/wrong_split.patch applied (x_2 and x_3 swapped) gave 835,807 mismatches and a mean error of 44,352 LSB. Yosys generic synthesis (synth, no cell library) maps the module to 683 cells, 285 of them flip-flops, of which 168 hold the x_applied delay line. No timing of the modulator on the kit has been run.
