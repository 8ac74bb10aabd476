#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# gen_blocks.py
# Writes the behavioural stand-in netlist blocks.sp
# ------------------------------------------------------------------------------------------------
"""Behavioural DCO, TDC, divider and buffers built from XSPICE primitives.

ngspice 45 takes one d_cosim instance a run, which the loop logic holds, so the stand-ins use
XSPICE's own digital models. They serve to close the loop before a transistor block exists and
to swap one block at a time.
"""

from pathlib import Path

RULE = "* " + "-" * 94


def wrap(words, width=96):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def bridge(name, inputs, outputs, model):
    return wrap([name, "["] + inputs + ["]", "["] + outputs + ["]", model])


def models():
    delay = "rise_delay=1e-12 fall_delay=1e-12"
    return [
        ".model stand_in adc_bridge (in_low={vdd/2} in_high={vdd/2} " + delay + ")",
        ".model stand_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-16",
        "+ t_rise=15p t_fall=15p)",
        ".model stand_ff d_dff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 " + delay + ")",
        ".model stand_ff_set d_dff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1 "
        + delay + ")",
        ".model stand_sample d_dff (clk_delay=30e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 "
        + delay + ")",
        ".model stand_not d_inverter (" + delay + ")",
        ".model stand_and d_and (" + delay + ")",
        ".model stand_or d_or (" + delay + ")",
        ".model stand_xor d_xor (" + delay + ")",
        ".model stand_osc d_osc (cntl_array=[1 1000] freq_array=[1e9 1e12] duty_cycle=0.5",
        "+ init_phase=0 " + delay + ")",
    ]


def dco():
    band = [f"b{k}" for k in range(5)]
    fine = [f"f{k}" for k in range(128)]
    phases = [f"ph{k}" for k in range(8)]
    out = [wrap([".subckt", "dco"] + band + fine + phases + ["clk0", "clk4", "vdd", "vss",
                                                              "params:", "top_hz=6.5e9",
                                                              "band_span=2.5", "fine_span=0.12"])]
    band_sum = " + ".join(f"{2 ** k}*v(b{k})" for k in range(5))
    fine_sum = " + ".join(f"v(f{k})" for k in range(128))
    out.append("* Oscillator at eight times the DCO frequency, control in GHz")
    out.append(wrap(["bcontrol", "control", "vss", "v='8e-9*top_hz", "/", "(1", "+", "band_span*("]
                    + band_sum.split() + [")/(31*vdd))", "/", "(1", "+", "fine_span*("]
                    + fine_sum.split() + [")/(127*vdd))'"]))
    out.append("aoscillator control fast stand_osc")
    out.append("* Twisted ring of four flops gives eight phases")
    out.append("aring0 q3n fast NULL NULL q0 q0n stand_ff")
    for k in range(1, 4):
        out.append(f"aring{k} q{k - 1} fast NULL NULL q{k} q{k}n stand_ff")
    ring = ["q0", "q1", "q2", "q3", "q0n", "q1n", "q2n", "q3n", "q0", "q0n"]
    out.append(bridge("aphases", ring, phases + ["clk0", "clk4"], "stand_out"))
    out.append(".ends dco")
    return out


def tdc():
    phases = [f"ph{k}" for k in range(8)]
    samples = [f"s{k}" for k in range(8)]
    counts = [f"{stem}{k}" for stem in ("cr", "ch", "cd") for k in range(3)]
    inputs = ["ref_clk"] + phases + ["clk0", "clk4", "div_clk"]
    out = [wrap([".subckt", "tdc"] + inputs + samples + counts + ["vdd", "vss"])]
    out.append(bridge("ainputs", inputs, [f"d_{n}" for n in inputs], "stand_in"))
    out.append("* Phase samples")
    for k in range(8):
        out.append(f"asample{k} d_ph{k} d_ref_clk NULL NULL q_s{k} NULL stand_sample")
    out.append("* Gray counter on clk0")
    out.append("abinary0 n0 d_clk0 NULL NULL b0 n0 stand_ff")
    out.append("anext1 [b1 b0] x1 stand_xor")
    out.append("abinary1 x1 d_clk0 NULL NULL b1 NULL stand_ff")
    out.append("acarry [b1 b0] c1 stand_and")
    out.append("anext2 [b2 c1] x2 stand_xor")
    out.append("abinary2 x2 d_clk0 NULL NULL b2 NULL stand_ff")
    out.append("agray0 [b1 b0] g0 stand_xor")
    out.append("agray1 [b2 b1] g1 stand_xor")
    out.append("agray2 b2 g2n stand_not")
    out.append("agray2b g2n g2 stand_not")
    out.append("* Copy on clk4, samples on ref_clk, capture on div_clk")
    for k in range(3):
        out.append(f"acopy{k} g{k} d_clk4 NULL NULL h{k} NULL stand_ff")
        out.append(f"acount{k} g{k} d_ref_clk NULL NULL q_cr{k} NULL stand_sample")
        out.append(f"ahalf{k} h{k} d_ref_clk NULL NULL q_ch{k} NULL stand_sample")
        out.append(f"adivider{k} g{k} d_div_clk NULL NULL q_cd{k} NULL stand_ff")
    outputs = samples + counts
    out.append(bridge("aoutputs", [f"q_{n}" for n in outputs], outputs, "stand_out"))
    out.append(".ends tdc")
    return out


def divider():
    modulus = [f"m{k}" for k in range(6)]
    inputs = ["clk0", "clk4"] + modulus + ["restart"]
    out = [wrap([".subckt", "divider"] + inputs + ["div_clk", "vdd", "vss"])]
    out.append(bridge("ainputs", inputs, [f"d_{n}" for n in inputs], "stand_in"))
    out.append("* Restart retimed on clk4")
    out.append("aretime d_restart d_clk4 NULL NULL held NULL stand_ff_set")
    out.append("* Down counter, loaded with the modulus at each boundary")
    out.append("azero0 c0 c0n stand_not")
    for k in range(1, 6):
        out.append(f"azero{k} c{k} c{k}n stand_not")
    out.append("alow2 [c0n c1n] y2 stand_and")
    for k in range(3, 6):
        out.append(f"alow{k} [y{k - 1} c{k - 1}n] y{k} stand_and")
    out.append("adecrement0 c0 e0 stand_not")
    out.append("adecrement1 [c1 c0n] e1 stand_xor")
    for k in range(2, 6):
        out.append(f"adecrement{k} [c{k} y{k}] e{k} stand_xor")
    out.append("aterminal [c0 c1n c2n c3n c4n c5n] terminal stand_and")
    out.append("aidle running idle stand_not")
    out.append("aload [terminal idle] load stand_or")
    out.append("aloadn load keep stand_not")
    for k in range(6):
        out.append(f"atake{k} [load d_m{k}] t{k} stand_and")
        out.append(f"akeep{k} [keep e{k}] k{k} stand_and")
        out.append(f"anext{k} [t{k} k{k}] n{k} stand_or")
        out.append(f"acount{k} n{k} d_clk0 NULL NULL c{k} NULL stand_ff")
    out.append("aheldn held free stand_not")
    out.append("arunning free d_clk0 NULL NULL running NULL stand_ff")
    out.append("aboundary [load free] mark stand_and")
    out.append("amark mark d_clk0 NULL NULL boundary NULL stand_ff")
    out.append("* Output high for two periods from the clk4 edge after a boundary")
    out.append("afirst boundary d_clk4 NULL NULL first NULL stand_ff")
    out.append("asecond first d_clk4 NULL NULL second NULL stand_ff")
    out.append("aoutput [first second] q_div stand_or")
    out.append("adrive [q_div] [div_clk] stand_out")
    out.append(".ends divider")
    return out


def buffers():
    return [
        ".subckt ref_buffer ref_in ref_clk vdd vss",
        "ainput [ref_in] [d_ref] stand_in",
        "aoutput [d_ref] [ref_clk] stand_out",
        ".ends ref_buffer",
        "",
        ".subckt out_buffer in_p in_n out_p out_n vdd vss",
        "ainput [in_p in_n] [d_p d_n] stand_in",
        "aoutput [d_p d_n] [out_p out_n] stand_out",
        ".ends out_buffer",
    ]


def netlist():
    out = [RULE, "* blocks.sp", "* Behavioural stand-ins from XSPICE primitives", RULE,
           "* Generated by behavioural/gen_blocks.py; edit the generator, not this file.",
           ""]
    out += models() + [""] + dco() + [""] + tdc() + [""] + divider() + [""] + buffers()
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("blocks.sp").write_text(netlist())
