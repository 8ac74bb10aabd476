# Loop logic

## 1. Design

The loop logic closes the PLL in two clock domains. The reference domain (ref_clk) decodes the TDC, subtracts the accumulated modulator error, filters the result and drives the DCO fine array. It also holds the registers and the sequencer. The divider domain (div_clk) sets the divider modulus from the integer word and the ncmash output, and accumulates the error q between the applied ratios and the word. Every module is synthesisable SystemVerilog and is read by Icarus 13, Verilator 5 and Yosys read_slang.

The modules are listed below, one a file in rtl/.

| Module | Clock | Function |
|---|---|---|
| adpll_logic | both | logic top |
| tdc_decode | ref_clk, falling edge | bubble-corrected fine code, Gray decode, centred word D |
| loop_filter | ref_clk | e = D - 8q, PI filter, feed-forward, thermometer fine code |
| registers | ref_clk | register port |
| sequencer | ref_clk | divider restart and loop closing |
| word_sync | both | frequency word transfer into the divider domain |
| divider_control | div_clk | modulus, error accumulator q, Gray count of divider cycles |
| ncmash | div_clk | nested MASH modulator, described in its own section |
| adpll_cosim | none | one input and one output vector for co-simulation |
| adpll_cosim_bytes | none | byte-wide ports of adpll_cosim, the top that Verilator builds |

## 2. Operation

After reset the sequencer holds restart high and the DCO takes its band and fine codes from the registers. A write of start (control bit 1) with enable set releases restart on the next reference edge. The divider then runs open loop for 8 reference cycles, so that ncmash (7 divider edges of latency) and the integer word delay hold the current word. Restart is then raised for one cycle and released on a reference edge. The first divider edge after that release lands RESTART_LEAD periods after it, and the ratio that follows is shortened by RESTART_LEAD, so the first tracked divider edge falls within a period of the next reference edge. The filter takes its first sample at that edge and tracks from then on. A start written while tracking repeats the aligned restart without the open-loop cycles.

In tracking, every reference edge is read on the following falling edge of ref_clk. D, q and the valid flag are captured there, and the new fine code is registered on the next rising edge. Hold (control bit 2) freezes the integrator and the fine code.

## 3. Arithmetic

The TDC word is decoded as follows. The eight phase samples must form a rotated run of four ones. The fine code c is the tap at the leading end of the run, so that ring node c rose last. Samples one bit away from a legal run are corrected, and a run of three or five ones takes the tap at its leading end. Any other pattern clears valid, and the filter treats that sample as zero error.

The whole periods come from the counter sample cr when (c - COUNT_DELAY) mod 8 is 2 to 5, from the phase-4 copy ch when it is 6 or 7, and from ch plus one when it is 0 or 1. Each sample is then read at least two eighths from its own change. With n the decoded count and c' = (c - COUNT_DELAY) mod 8, the word is

    D = 8 cd + 4 + DIVIDER_SKEW/16 - (8 n + c' + COUNT_DELAY + 1/2)    (eighths, modulo 64)

where cd is the Gray-decoded divider capture. The term 4 places the divider edge on the clk4 rise. D is held in ten bits with four fractional bits, so it wraps to -32 to +32 eighths by itself.

The divider domain adds y - x_applied/2^24 to q at every divider edge, with 24 fractional bits, for the modulus that set the interval just ended. The integer word cancels and is not used. The lead interval before the first edge after restart is not counted. q is cleared by restart.

The filter input is e = D - 8q, rounded to sixteenths of an eighth and wrapped to -32 to +32 eighths. With phi = e/8 periods and G the gain register, the integrator I and the fine code are

    I    <- clamp(I - G Ki phi - G dN, 0, 127)
    code <- clamp(round(I - G Kp phi), 0, 127)

with Kp = 0.09 and Ki = 0.001, held as 94372 and 1049 in units of 2^-20. I carries 16 fractional bits. The term G dN is applied once for each word step dN. A positive e marks a late divider edge and lowers the code, which raises the frequency. The thermometer output has fine[k] high for k below the code, so fine[127] is never high.

## 4. Parameters and latencies

The fixed skews and latencies are parameters of adpll_logic. Their values are listed below.

| Parameter | Value | Meaning |
|---|---|---|
| COUNT_DELAY | 1 | eighths from a ph0 rise to the change of the counter as sampled, from the TDC bench |
| DIVIDER_SKEW | 0 | sixteenths of an eighth added to the divider edge before the wrap |
| DIVIDER_LATENCY | 1 | divider edges from a presented modulus to the interval it sets (L), from the divider bench |
| RESTART_LEAD | 1 | DCO periods from restart release to the first divider edge (P), from the divider bench |

The TDC bench shows the counter changing 0.97 to 2.11 eighths after ph0 and the copy 0.81 to 1.76 eighths after ph4 over the corners, so COUNT_DELAY = 1 keeps at least 0.89 eighth of margin. DIVIDER_LATENCY and RESTART_LEAD are the divider bench's L and P at every corner. The value of RESTART_LEAD must not exceed the integer word less 4, because the shortened ratio drops y to stay within the divider range.

The latencies of the logic are listed below, counted in reference cycles from the rising edge that takes the event.

| Path | Latency |
|---|---|
| reference edge sampled to new fine code | 1 cycle |
| start written to restart release | 1 cycle |
| word_high written to word launch | 1 cycle |
| word launch to the divider taking the word | 3 divider edges after the launching falling edge |
| word in the divider to x_applied and integer word applied | 7 divider edges |
| word_high written to feed-forward on the fine code | 11 + L cycles |

The word is launched by a toggle on the falling edge of ref_clk. In lock every divider edge lies within 4 periods of a reference edge, well clear of that falling edge, so the transfer takes a fixed number of edges and the feed-forward lands in the reference cycle that first sees the new ratio. word_pending stays set from a launch until the divider domain acknowledges it, and a word_high write in that time is queued and launched after the acknowledgement. While restart is high no divider edge runs, so the first edge after a release takes the held word directly.

## 5. Registers

The registers are written on the rising edge of ref_clk. The port must change on the falling edge. Reads are combinational from reg_address.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | control | [0] enable, [1] start (self-clearing, reads 0), [2] hold | 0 |
| 1 | word_low | [15:0] fractional bits 15:0 | 0 |
| 2 | word_high | [7:0] fractional bits 23:16, [11:8] integer bits 3:0; the write applies the word | 0x0A00 |
| 3 | status | [3] word_pending, [7:4] sequencer state, read only | |
| 4 | band | [4:0] band code | 16 |
| 5 | fine | [6:0] fine code, [15:8] integrator fraction in 1/256 code; the write loads the integrator, the read returns the current code | 64 |
| 6 | gain | [11:0] G, unsigned, 4 fractional bits, in fine codes per DCO period per reference cycle | 1600 (G = 100) |

The sequencer states read in status are 0 idle, 1 open-loop flush, 2 aligned restart, 3 acquire and 4 tracking.

## 6. Co-simulation

The library build/logic/adpll_cosim.so is built by `make logic` (mk/logic.mk), which runs `ngspice -- vlnggen` in build/logic with adpll_cosim_bytes as the top. The shim that vlnggen compiles drives and reads each port bit with a 32-bit integer shift, so a port wider than 32 bits does not build (180 bits) or loses its upper bits (41 bits). The top therefore has byte-wide ports with ascending ranges, and all of them share one storage width, because Verilator groups ports by width and keeps the declared order only within a group. The smoke deck benches/cosim_smoke.sp, run by tests/test_cosim_smoke.py, shows that d_cosim input k is din[k] and output k is dout[k], in the index order of the table below.

The vector map is as follows.

| Bits of din | Signal | Bits of dout | Signal |
|---|---|---|---|
| 0 | ref_clk | 127:0 | fine[127:0] |
| 1 | div_clk | 132:128 | band[4:0] |
| 9:2 | s[7:0] | 138:133 | modulus[5:0] |
| 12:10 | cr[2:0] | 139 | restart |
| 15:13 | ch[2:0] | 155:140 | e_dbg, e in eighths with 4 fractional bits, signed |
| 18:16 | cd[2:0] | 162:156 | fine_code[6:0] |
| 19 | rst_n | 163 | tracking |
| 20 | reg_write | 179:164 | reg_rdata[15:0] |
| 24:21 | reg_address[3:0] | | |
| 40:25 | reg_wdata[15:0] | | |

## 7. Verification

The tests run Icarus from pytest. Their results, from a run of `python3 -m pytest -q` on the files named, are listed below.

| Test | Checks | Result |
|---|---|---|
| tests/test_tdc_decode.py | known words in both directions, wrap, bubbles, garbled samples, an unknown input failing the testbench, Python model against RTL on 4096 legal and 1024 arbitrary vectors | pass |
| tests/test_logic_cancellation.py | e constant while D moves at N = 10.375, one ratio lengthened by one moves D by 8 eighths and leaves e unchanged | pass |
| tests/test_logic_loop.py | acquisition sign, a word step of 0.5 and back-to-back writes at an integer word with e unchanged across the step | pass |
| tests/test_logic_reset.py | no unknown output bit in reset with and without clocks and after release, reset values | pass |
| tests/test_cosim_smoke.py | the library loads in ngspice and pins keep index order | pass |

The behavioural DCO, divider and TDC of tests/cases/loop_tb.sv use the same COUNT_DELAY and RESTART_LEAD as the logic and a divider latency of 1. The cancellation and feed-forward results therefore confirm the logic against that model only. The transistor divider and TDC must confirm the parameters.
