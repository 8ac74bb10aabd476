#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# gen_blocks.py
# Behavioural stand-in netlists, default and fitted
# ------------------------------------------------------------------------------------------------
"""ngspice 45 takes one d_cosim instance a run, which the loop logic holds. The stand-ins use
XSPICE's own digital models. They serve to close the loop before a transistor block exists and
to swap one block at a time.
"""

import math
from pathlib import Path

RULE = "* " + "-" * 94

FINE_UNITS         = 128
BAND_IN_FINE_CODES = 85          # fine codes in one band step, about 128 / 1.5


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
        ".model stand_in     adc_bridge (in_low={vdd/2} in_high={vdd/2} " + delay + ")",
        ".model stand_out    dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-16",
        "+ t_rise=15p t_fall=15p)",
        ".model stand_ff     d_dff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 " + delay + ")",
        ".model stand_ff_set d_dff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1 "
        + delay + ")",
        ".model stand_sample d_dff (clk_delay=30e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 "
        + delay + ")",
        ".model stand_not    d_inverter (" + delay + ")",
        ".model stand_and    d_and (" + delay + ")",
        ".model stand_or     d_or (" + delay + ")",
        ".model stand_xor    d_xor (" + delay + ")",
        ".model stand_osc    d_osc (cntl_array=[1 1000] freq_array=[1e9 1e12] duty_cycle=0.5",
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
                    + fine_sum.split() + [f")/({FINE_UNITS}*vdd))'"]))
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


# ------------------------------------------------------------------------------------------------
# Stand-ins fitted to the transistor blocks at one corner
# ------------------------------------------------------------------------------------------------

FITTED_STEP     = 1e-12          # gate and bridge delay where none is fitted
FITTED_EDGE     = 1e-12          # analog edge of every stand-in output
POSITION_SPAN   = (-BAND_IN_FINE_CODES, FINE_UNITS + BAND_IN_FINE_CODES)

# Digital nets shared by the stand-ins, outside their ports. clk0, clk4, ref_clk and div_clk
# carry wire capacitors at the top level. An edge there enters the analog solver, which places
# it only to within its time step. The stand-ins time each other on these nets instead.
SHARED_NETS     = {"clk0": "fit_clk0", "clk4": "fit_clk4", "ref_delayed": "fit_ref_delayed",
                   "ref_clk": "fit_ref_clk", "div_clk": "fit_div_clk"}
DELAY_FIELDS    = ("sampler_delay", "sample_output", "count_delay", "copy_delay", "tap0_delay",
                   "tap4_delay", "divider_delay", "buffer_delay", "dither_delay")
FITTED_FIELDS   = ("vdd", "band", "period_ps", "eighth") + DELAY_FIELDS


def check_fit(fit):
    """The fitted values as numbers; a missing, non-finite or out-of-range one raises."""
    missing = [name for name in FITTED_FIELDS if name not in fit]
    if missing:
        raise ValueError(f"fitted values missing: {', '.join(missing)}")
    try:
        period = [float(value) for value in fit["period_ps"]]
        values = {name: float(fit[name]) for name in FITTED_FIELDS if name != "period_ps"}
    except (TypeError, ValueError) as garbled:
        raise ValueError(f"fitted value not a number: {garbled}") from None
    if len(period) != 3 or not all(math.isfinite(value) for value in period + list(values.values())):
        raise ValueError("fitted values must be finite, with three period coefficients")
    if not 0 <= values["band"] < 32 or values["band"] != int(values["band"]):
        raise ValueError(f"band {fit['band']} is not a whole number from 0 to 31")
    for position in POSITION_SPAN:
        if not 100 < period_ps(period, position) < 1000:
            raise ValueError(f"fitted period {period_ps(period, position):.1f} ps at position "
                             f"{position} outside 100 to 1000 ps")
    if period_ps(period, POSITION_SPAN[1]) <= period_ps(period, POSITION_SPAN[0]):
        raise ValueError("fitted period does not rise with the code")
    for name in ("vdd", "eighth") + DELAY_FIELDS:
        if name.startswith("tap"):
            if not values[name] > -FITTED_STEP / 2:
                raise ValueError(f"{name} more than half a gate step ahead of its phase")
        elif not values[name] > 0:
            raise ValueError(f"{name} must be positive")
    least = {"count_delay": 3, "divider_delay": 4, "copy_delay": 1, "sample_output": 1,
             "dither_delay": 1}
    for name, steps in least.items():
        if values[name] <= steps * FITTED_STEP:
            raise ValueError(f"{name} shorter than the gates' own")
    return dict(fit, band=int(values["band"]), period_ps=period,
                **{name: values[name] for name in FITTED_FIELDS
                   if name not in ("band", "period_ps")})


def period_ps(coefficients, position):
    """Fitted DCO period in ps at a position in fine codes from fine 0 of the fitted band."""
    constant, linear, square = coefficients
    return constant + position * (linear + position * square)


def fitted_models(vdd, sample_output):
    # d_dff adds its rise or fall delay to clk_delay
    step = f"rise_delay={FITTED_STEP:.3g} fall_delay={FITTED_STEP:.3g}"
    flop = f"set_delay={FITTED_STEP:.3g} reset_delay={FITTED_STEP:.3g}"
    return [
        f".global {' '.join(SHARED_NETS.values())}",
        f".model fit_in adc_bridge (in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} {step})",
        f".model fit_out dac_bridge (out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g}",
        f"+ input_load=1e-16 t_rise={FITTED_EDGE:.3g} t_fall={FITTED_EDGE:.3g})",
        f".model fit_ff d_dff (clk_delay={FITTED_STEP:.3g} {flop} ic=0 {step})",
        f".model fit_ff_set d_dff (clk_delay={FITTED_STEP:.3g} {flop} ic=1 {step})",
        f".model fit_sample d_dff (clk_delay={sample_output - FITTED_STEP:.6e} {flop} ic=0 {step})",
        f".model fit_not d_inverter ({step})",
        f".model fit_and d_and ({step})",
        f".model fit_or d_or ({step})",
        f".model fit_xor d_xor ({step})",
        "* Control in GHz. The flat first segment keeps the frequency positive before the",
        "* control source has a solution.",
        ".model fit_osc d_osc (cntl_array=[0 1 1000] freq_array=[1e9 1e9 1e12] duty_cycle=0.5",
        f"+ init_phase=0 {step})",
    ]


def delay_model(name, delay, inverting=False):
    kind = "d_inverter" if inverting else "d_buffer"
    return f".model {name} {kind} (rise_delay={delay:.6e} fall_delay={delay:.6e})"


def fitted_dco(vdd, band, coefficients, eighth, tap0_delay, tap4_delay):
    """Oscillator whose period follows the fitted polynomial, phases one eighth apart.

    The ring phases and taps stay digital. clk0 and clk4 are held low, and the divider reads the
    taps on shared nets.
    """
    fine = [f"f{k}" for k in range(FINE_UNITS)]
    phases = [f"ph{k}" for k in range(8)]
    out = [wrap([".subckt", "dco"] + [f"b{k}" for k in range(5)] + fine + phases
                + ["clk0", "clk4", "vdd", "vss"])]
    constant, linear, square = coefficients
    band_sum = " + ".join(f"{2 ** k}*v(b{k})" for k in range(5))
    fine_sum = " + ".join(f"v(f{k})" for k in range(FINE_UNITS))
    low, high = POSITION_SPAN
    out.append("* Position in fine codes from fine 0 of the fitted band, held within one band")
    out.append("* either side, and the period in ps")
    out.append(wrap(["bposition", "position", "vss", "v='min(max((", *fine_sum.split(),
                     f")/{vdd:.6g}", "+", f"{BAND_IN_FINE_CODES}*((", *band_sum.split(),
                     f")/{vdd:.6g}", "-", f"{band}),", f"{low}),", f"{high})'"]))
    out.append(f"bcontrol control vss v='1000 / ({constant!r} + v(position)*({linear!r} + "
               f"v(position)*{square!r}))'")
    out.append("aoscillator control ring fit_osc")
    out.append("* Phases one eighth of the fitted lock period apart")
    for k in range(4):
        delay = FITTED_STEP + k * eighth
        out.append(delay_model(f"fit_phase{k}", delay))
        out.append(delay_model(f"fit_phase{k + 4}", delay, inverting=True))
        out.append(f"aphase{k} ring ph{k} fit_phase{k}")
        out.append(f"aphase{k + 4} ring ph{k + 4} fit_phase{k + 4}")
    out.append("* Taps")
    out.append("* Taps from the oscillator itself, so that a tap may cross ahead of its phase")
    out.append(delay_model("fit_tap0", FITTED_STEP + tap0_delay))
    out.append(delay_model("fit_tap4", FITTED_STEP + tap4_delay, inverting=True))
    out.append(f"atap0 ring {SHARED_NETS['clk0']} fit_tap0")
    out.append(f"atap4 ring {SHARED_NETS['clk4']} fit_tap4")
    out.append("rclk0 clk0 vss 1k")
    out.append("rclk4 clk4 vss 1k")
    out.append(".ends dco")
    return out


def fitted_tdc(sampler_delay, count_delay, copy_delay):
    """Samples at the fitted decision instant, the Gray counter changing count_delay after ph0
    and its copy copy_delay after ph4.

    The samplers and counters take their clocks from the phases and the shared nets.
    """
    phases = [f"ph{k}" for k in range(8)]
    samples = [f"s{k}" for k in range(8)]
    counts = [f"{stem}{k}" for stem in ("cr", "ch", "cd") for k in range(3)]
    out = [wrap([".subckt", "tdc", "ref_clk"] + phases + ["clk0", "clk4", "div_clk"] + samples
                + counts + ["vdd", "vss"])]
    # ref_clk crosses half supply half an edge after its shared net
    out.append(delay_model("fit_decision", sampler_delay + FITTED_EDGE / 2))
    out.append(f".model fit_count d_dff (clk_delay={count_delay - 3 * FITTED_STEP:.6e} "
               f"set_delay={FITTED_STEP:.3g} reset_delay={FITTED_STEP:.3g} ic=0 "
               f"rise_delay={FITTED_STEP:.3g} fall_delay={FITTED_STEP:.3g})")
    out.append(f".model fit_copy d_dff (clk_delay={copy_delay - FITTED_STEP:.6e} "
               f"set_delay={FITTED_STEP:.3g} reset_delay={FITTED_STEP:.3g} ic=0 "
               f"rise_delay={FITTED_STEP:.3g} fall_delay={FITTED_STEP:.3g})")
    out.append(f"adecision {SHARED_NETS['ref_clk']} decide fit_decision")
    out.append("* Phase samples")
    for k in range(8):
        out.append(f"asample{k} ph{k} decide NULL NULL q_s{k} NULL fit_sample")
    out.append("* Binary count on ph0, Gray code out")
    out.append("abinary0 n0 ph0 NULL NULL b0 n0 fit_count")
    out.append("anext1 [b1 b0] x1 fit_xor")
    out.append("abinary1 x1 ph0 NULL NULL b1 NULL fit_count")
    out.append("acarry [b1 b0] c1 fit_and")
    out.append("anext2 [b2 c1] x2 fit_xor")
    out.append("abinary2 x2 ph0 NULL NULL b2 NULL fit_count")
    out.append("agray0 [b1 b0] g0 fit_xor")
    out.append("agray1 [b2 b1] g1 fit_xor")
    out.append("agray2 b2 g2n fit_not")
    out.append("agray2b g2n g2 fit_not")
    out.append("* Copy on ph4, samples at the decision, capture on div_clk")
    for k in range(3):
        out.append(f"acopy{k} g{k} ph4 NULL NULL h{k} NULL fit_copy")
        out.append(f"acount{k} g{k} decide NULL NULL q_cr{k} NULL fit_sample")
        out.append(f"ahalf{k} h{k} decide NULL NULL q_ch{k} NULL fit_sample")
        out.append(f"acapture{k} g{k} {SHARED_NETS['div_clk']} NULL NULL q_cd{k} NULL fit_ff")
    outputs = samples + counts
    out.append(bridge("aoutputs", [f"q_{n}" for n in outputs], outputs, "fit_out"))
    out.append(".ends tdc")
    return out


def fitted_divider(divider_delay):
    """The loadable down counter on the DCO's taps, div_clk crossing half supply divider_delay
    after the clk4 tap."""
    out = [line.replace("stand_", "fit_") for line in divider()]
    out = [line.replace("d_clk0", SHARED_NETS["clk0"]).replace("d_clk4", SHARED_NETS["clk4"])
           for line in out]
    index = next(i for i, line in enumerate(out) if line.startswith("ainputs "))
    end = next(i for i, line in enumerate(out) if line.startswith("aretime "))
    out[index:end] = [bridge("ainputs", [f"m{k}" for k in range(6)] + ["restart"],
                             [f"d_m{k}" for k in range(6)] + ["d_restart"], "fit_in")]
    # flop and gate, then the rest of the delay, less half the output edge
    launch = divider_delay - 3 * FITTED_STEP - FITTED_EDGE / 2
    out.insert(1, delay_model("fit_launch", launch))
    index = next(i for i, line in enumerate(out) if line.startswith("adrive "))
    out[index:index + 1] = [f"alaunch q_div {SHARED_NETS['div_clk']} fit_launch",
                            f"adrive [{SHARED_NETS['div_clk']}] [div_clk] fit_out"]
    return out


def fitted_buffers(buffer_delay, dither_delay):
    return [
        "* The reference path runs on the shared nets, its analog outputs only drive the loads.",
        ".subckt ref_buffer ref_in ref_clk vdd vss",
        delay_model("fit_buffer", buffer_delay),
        f"adelay {SHARED_NETS['ref_delayed']} {SHARED_NETS['ref_clk']} fit_buffer",
        f"aoutput [{SHARED_NETS['ref_clk']}] [ref_clk] fit_out",
        ".ends ref_buffer",
        "",
        ".subckt dither_delay in out d0 d1 d2 t0 t1 t2 t3 vdd vss",
        delay_model("fit_dither", dither_delay - FITTED_STEP),
        "ainput [in] [d_in] fit_in",
        f"adelay d_in {SHARED_NETS['ref_delayed']} fit_dither",
        f"aoutput [{SHARED_NETS['ref_delayed']}] [out] fit_out",
        ".ends dither_delay",
        "",
        "* The outputs are held low, because no figure of the settling run reads them.",
        ".subckt out_buffer in_p in_n out_p out_n vdd vss",
        "rout_p out_p vss 1k",
        "rout_n out_n vss 1k",
        ".ends out_buffer",
    ]


def fitted_netlist(fit):
    """Stand-ins of the five blocks and the dither delay, fitted at one corner."""
    fit = check_fit(fit)
    constant, linear, square = fit["period_ps"]
    out = [RULE, "* Fitted stand-ins from XSPICE primitives", RULE,
           f"* DCO band {fit['band']}: period {constant:.4f} + {linear:.6f} x + {square:.3e} x^2 ps",
           "* delays in ps measured on the transistor blocks at this corner:",
           *[f"*   {name:<14} {fit[name] * 1e12:8.2f}" for name in DELAY_FIELDS],
           ""]
    out += fitted_models(fit["vdd"], fit["sample_output"]) + [""]
    out += fitted_dco(fit["vdd"], fit["band"], fit["period_ps"], fit["eighth"], fit["tap0_delay"],
                      fit["tap4_delay"]) + [""]
    out += fitted_tdc(fit["sampler_delay"], fit["count_delay"], fit["copy_delay"]) + [""]
    out += fitted_divider(fit["divider_delay"]) + [""]
    out += fitted_buffers(fit["buffer_delay"], fit["dither_delay"])
    return "\n".join(out) + "\n"


def netlist():
    out = [RULE, "* blocks.sp", "* Behavioural stand-ins from XSPICE primitives", RULE,
           "* Generated by behavioural/gen_blocks.py. Edit the generator, not this file.",
           ""]
    out += models() + [""] + dco() + [""] + tdc() + [""] + divider() + [""] + buffers()
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("blocks.sp").write_text(netlist())
