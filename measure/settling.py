# ------------------------------------------------------------------------------------------------
# settling.py
# Settling run on stand-ins fitted at the corner
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from behavioural import gen_blocks
from measure import dco, dither, divider, loopdeck, spice, system, tdc, waveform
from measure.edges import restart_lead as lead_periods

# ------------------------------------------------------------------------------------------------
# Fit and run settings
# ------------------------------------------------------------------------------------------------

FIT_CODES        = (0, 32, 64, 96, 128)
SLOPE_LEVELS     = (0.4, 0.6)     # of the supply, where the ring's slope is taken
FIT_TOLERANCE    = 0.1            # fine steps, largest fit residual at the measured codes
STAND_IN_LIMIT   = 0.15           # fine steps, stand-in frequency against the transistor points
STAND_IN_PERIODS = 40             # DCO periods counted at each stand-in code
DIVIDER_RATIO    = 6

# Delay run: the DCO, TDC and reference buffer as transistors at the lock code, with reference
# edges spread over the ring period by a golden-ratio step
DELAY_EDGES      = 24
DELAY_SPACING    = 1.0e-9         # about, rounded to whole ring periods plus the step
DELAY_FIRST      = 1.5e-9         # after the ring's start-up
DELAY_GOLDEN     = 0.381966       # periods added to each spacing
DITHER_SETTING   = (0, 0)         # trim and code of the loop runs, dither off

REFERENCE_EDGE   = 1e-12
MAX_STEP         = 100e-12        # no DCO edge reaches the analog solver
START_ERROR      = 0.15           # periods, the first tracked error aimed at
PRESET_TRACKED   = 3              # tracked cycles of the preset run
FIRST_CYCLES     = 80             # tracked cycles of the first main run, as the whole loop
MAX_CYCLES       = 200
OUTPUT_LOAD      = 20e-15

EDGE_NETS        = {"ph0": "xtop.ph0", "ph4": "xtop.ph4",
                    **{name: gen_blocks.SHARED_NETS[name] for name in ("clk4", "ref_clk",
                                                                        "div_clk")}}


class FitError(spice.SimulationError):
    """Transistor points that no smooth curve follows, or a stand-in that misses them."""


# ------------------------------------------------------------------------------------------------
# DCO fit
# ------------------------------------------------------------------------------------------------

def fit_period(codes, frequencies):
    """Period in ps as a quadratic in the fine code, and the largest residual in Hz."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.shape != frequencies.shape or codes.size < 4 or np.unique(codes).size != codes.size:
        raise FitError("four distinct codes or more, one frequency each, are needed")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise FitError("DCO frequencies must be positive numbers")
    square, linear, constant = np.polyfit(codes, 1e12 / frequencies, 2)
    fitted = 1e12 / gen_blocks.period_ps((constant, linear, square), codes)
    return (float(constant), float(linear), float(square)), float(np.max(np.abs(fitted - frequencies)))


def fine_step(coefficients, position):
    """Frequency fall in Hz for one fine code at a position of the fitted band."""
    constant, linear, square = coefficients
    slope = linear + 2 * square * position
    return 1e12 * slope / gen_blocks.period_ps(coefficients, position) ** 2


def code_for(coefficients, frequency):
    """Fractional fine code at which the fitted band runs at frequency."""
    constant, linear, square = coefficients
    target = 1e12 / frequency
    if abs(square) < 1e-12:
        position = (target - constant) / linear
    else:
        roots = np.roots([square, linear, constant - target])
        real = [root.real for root in roots if abs(root.imag) < 1e-9]
        if not real:
            raise FitError(f"no fine code reaches {frequency / 1e9:.5f} GHz")
        position = min(real, key=lambda root: abs(root - dco.FINE_MID))
    if not 0 <= position <= dco.FINE_MAX:
        raise FitError(f"{frequency / 1e9:.5f} GHz needs fine code {position:.2f}, outside the band")
    return float(position)


def slope_deck(header, netlist, vdd, points):
    """The DCO search deck with ph0's slope through half supply at the second rise of each
    point, from its crossings of SLOPE_LEVELS."""
    lines = dco.deck(header, netlist, vdd, points).split("\n")
    for index in range(len(points)):
        anchor = next(i for i, line in enumerate(lines) if line.startswith(f"meas tran p{index}_i "))
        settle = dco.Point(*points[index]).settle
        for name, level in zip(("low", "high"), SLOPE_LEVELS):
            lines.insert(anchor + 1, f"meas tran p{index}_{name} when v(ph0)={level * vdd:g} "
                                     f"rise=2 td={settle:.4g}")
    return "\n".join(lines)


def ring_slope(low, high, vdd):
    """Slope in V/s between the crossings of the two SLOPE_LEVELS."""
    if not high > low:
        raise FitError("ph0 crosses its upper level before its lower one")
    return (SLOPE_LEVELS[1] - SLOPE_LEVELS[0]) * vdd / (high - low)


def dco_points(header, netlist, folder, vdd, band, fine, step_hz, target_hz):
    """Transistor frequencies at FIT_CODES of the band, and the ring's slope near fine."""
    guesses = [target_hz + (fine - code) * step_hz for code in FIT_CODES]
    points = [dco.plan_point(band, code, guess) for code, guess in zip(FIT_CODES, guesses)]
    text = spice.run(slope_deck(header, netlist, vdd, points), folder, name="fit",
                     stop_time=points[-1].stop)
    frequencies = [hertz for hertz, _power in dco.read_points(text, points, vdd)]
    nearest = min(range(len(FIT_CODES)), key=lambda index: abs(FIT_CODES[index] - fine))
    found = spice.measures(text, [f"p{nearest}_low", f"p{nearest}_high"])
    return frequencies, ring_slope(found[f"p{nearest}_low"], found[f"p{nearest}_high"], vdd)


# ------------------------------------------------------------------------------------------------
# Stand-in check
# ------------------------------------------------------------------------------------------------

def stand_in_deck(blocks, vdd, band, codes, segment):
    """The fitted DCO alone, stepped through codes, one segment each, ph0 seen through a
    bridge.

    A second transient of the stand-in after `alter` gives no ph0 crossings. The codes are
    stepped within a single transient instead.
    """
    fine_ports = " ".join(f"f{unit}" for unit in range(gen_blocks.FINE_UNITS))
    lines = [f"* fitted DCO stand-in at {len(codes)} codes", f".include {blocks}", "",
             f"xdco b0 b1 b2 b3 b4 {fine_ports}",
             "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 supply 0 dco",
             f"vsupply supply 0 {vdd:g}",
             f".model probe dac_bridge (out_low=0 out_high={vdd:g} t_rise=1p t_fall=1p)",
             "aprobe [ph0] [probe0] probe"]
    lines += [f"vb{bit} b{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(5)]
    for unit in range(gen_blocks.FINE_UNITS):
        points = []
        for index, code in enumerate(codes):
            level = vdd if unit < code else 0.0
            points += [(index * segment + 1e-12, level), ((index + 1) * segment, level)]
        lines.append(f"vf{unit} f{unit} 0 pwl(" + " ".join(f"{time:.6e} {level:g}"
                                                          for time, level in points) + ")")
    stop = len(codes) * segment
    lines += [".control", f"tran 10p {stop:.6e} 0 50p"]
    for index in range(len(codes)):
        start = index * segment
        lines.append(f"meas tran s{index}_first when v(probe0)={vdd / 2:g} rise=2 td={start:.6e}")
        lines.append(f"meas tran s{index}_last when v(probe0)={vdd / 2:g} "
                     f"rise={STAND_IN_PERIODS + 2} td={start:.6e}")
    lines += ["let tran_end = time[length(time)-1]", "print tran_end", "echo run_complete",
              ".endc", ".end", ""]
    return "\n".join(lines), stop


def stand_in_frequencies(folder, blocks, vdd, band, codes, guess_hz):
    """Frequency of the fitted DCO at each code, from STAND_IN_PERIODS periods."""
    segment = (STAND_IN_PERIODS + 4) / (0.9 * guess_hz)
    text, stop = stand_in_deck(blocks, vdd, band, codes, segment)
    text = spice.run(text, folder, name="stand_in", stop_time=stop)
    found = spice.measures(text, [f"s{index}_{end}" for index in range(len(codes))
                                  for end in ("first", "last")])
    last = [found[f"s{index}_last"] for index in range(len(codes))]
    if any(time > (index + 1) * segment for index, time in enumerate(last)):
        raise FitError("a stand-in segment ends before its periods are counted")
    return [STAND_IN_PERIODS / (found[f"s{index}_last"] - found[f"s{index}_first"])
            for index in range(len(codes))]


# ------------------------------------------------------------------------------------------------
# Stand-in delays measured on the transistor blocks
# ------------------------------------------------------------------------------------------------

DELAY_NETS = (["ph0", "ph4", "clk0", "clk4", "ref_clk"] + [f"s{k}" for k in range(8)]
              + [f"xtdc.gc{k}" for k in range(3)] + [f"xtdc.gh{k}" for k in range(3)])


def delay_edges(frequency, count=DELAY_EDGES):
    """Reference edges that fall at well spread phases of a ring near frequency."""
    if not frequency > 0:
        raise FitError("ring frequency must be positive")
    spacing = (round(DELAY_SPACING * frequency) + DELAY_GOLDEN) / frequency
    return [DELAY_FIRST + index * spacing for index in range(count)]


def change_after(clock_rises, changes, period):
    """Mean delay from each clock rise to the next change within a period."""
    changes = np.sort(np.asarray(changes, dtype=float))
    delays = []
    for edge in clock_rises:
        after = changes[(changes > edge) & (changes < edge + period)]
        if after.size:
            delays.append(after[0] - edge)
    if not delays:
        raise FitError("no change follows the clock within a period")
    return float(np.mean(delays))


def tap_delay(phase_rises, tap_rises, period):
    """Median delay of each tap rise from the nearest phase rise, which may be negative."""
    phase_rises = np.asarray(phase_rises, dtype=float)
    found = []
    for rise in tap_rises:
        nearest = phase_rises[np.argmin(np.abs(phase_rises - rise))]
        if abs(rise - nearest) < period / 4:
            found.append(rise - nearest)
    if not found:
        raise FitError("no tap rise near a phase rise")
    return float(np.median(found))


def block_figures(waves, edges, vdd):
    """Samplers, counter, copy and tap delays from the delay run's waveforms."""
    time = waves["time"]
    middle = vdd / 2
    rises = {net: tdc.crossings(time, tdc.wave(waves, net), middle, rising=True)
             for net in ("ph0", "ph4", "clk0", "clk4", "ref_clk")}
    ph0 = rises["ph0"][rises["ph0"] > DELAY_FIRST / 2]
    period = float(np.median(np.diff(ph0)))
    reference = []
    for edge in edges:
        near = rises["ref_clk"][(rises["ref_clk"] > edge) & (rises["ref_clk"] < edge + 0.3e-9)]
        if near.size != 1:
            raise FitError(f"{near.size} ref_clk rises after the source edge at {edge:.4e} s")
        reference.append(near[0])
    reference = np.array(reference)

    samples = np.column_stack([tdc.wave(waves, f"s{k}") for k in range(8)])
    words = waveform.sample_words(time, samples, reference, vdd)
    try:
        sampler, misses = waveform.decision_delay(ph0, reference, words)
    except waveform.MeasurementError as failure:
        raise FitError(str(failure)) from None
    outputs = np.concatenate([tdc.crossings(time, tdc.wave(waves, f"s{k}"), middle)
                              for k in range(8)])
    latency = [change - rise for rise in reference
               for change in outputs[(outputs > rise) & (outputs < rise + 0.5e-9)]]
    if not latency:
        raise FitError("no phase sample changes after a reference edge")

    counter = np.concatenate([tdc.crossings(time, tdc.wave(waves, f"xtdc.gc{k}"), middle)
                              for k in range(3)])
    copy = np.concatenate([tdc.crossings(time, tdc.wave(waves, f"xtdc.gh{k}"), middle)
                           for k in range(3)])
    ph4 = rises["ph4"][rises["ph4"] > DELAY_FIRST / 2]
    return {"sampler_delay": sampler, "sampler_misses": misses,
            "sample_output": float(np.median(latency)),
            "count_delay": change_after(ph0, counter, period),
            "copy_delay": change_after(ph4, copy, period),
            "tap0_delay": tap_delay(ph0, rises["clk0"], period),
            "tap4_delay": tap_delay(ph4, rises["clk4"], period),
            "ring_period": period}


def block_delays(header, netlist, corner, folder, band, fine, frequency):
    """Samplers, counter, copy and tap delays of the transistor DCO and TDC at one code."""
    edges = delay_edges(frequency)
    stop = edges[-1] + 0.5e-9
    names = " ".join(f"v({net})" for net in DELAY_NETS)
    text = system.system_deck(
        header, netlist, corner["vdd"], band, fine, stop, [f"v({net})" for net in DELAY_NETS],
        measures=["set wr_singlescale", "set wr_vecnames", f"wrdata delays.txt {names}"],
        max_step=loopdeck.leg_max_step(corner["corner"]), stand_ins=True,
        reference_period=DELAY_SPACING, reference_edges=edges,
        title="stand-in delays of the DCO and TDC")
    spice.run(text, folder, "delays", stop_time=stop)
    return block_figures(tdc.read_waves(Path(folder) / "delays.txt"), edges, corner["vdd"])


def path_delays(header, netlist, folder, vdd):
    """Reference pad to dither delay output, and dither delay output to ref_clk, at the loop's
    trim and code."""
    text, stop = dither.deck(header, netlist, vdd, [DITHER_SETTING])
    saved = "save v(ref_clk) i(vsup_dither)"
    written = "wrdata dither.txt v(ref_clk)"
    if saved not in text or written not in text:
        raise FitError("the dither deck no longer saves ref_clk as expected")
    text = text.replace(saved, "save v(ref_in) v(ref_dither) v(ref_clk) i(vsup_dither)")
    text = text.replace(written, "set wr_singlescale\nset wr_vecnames\n"
                                 "wrdata path.txt v(ref_in) v(ref_dither) v(ref_clk)")
    spice.run(text, folder, "path", stop_time=stop)
    waves = tdc.read_waves(Path(folder) / "path.txt")
    return reference_path(waves, vdd, dither.source_edges(1)[-1])


def reference_path(waves, vdd, source_edge):
    """Dither and buffer delays of the rise that follows source_edge."""
    time = waves["time"]
    found = []
    for net in ("ref_in", "ref_dither", "ref_clk"):
        rises = tdc.crossings(time, tdc.wave(waves, net), vdd / 2, rising=True)
        rises = rises[(rises > source_edge - 0.1e-9) & (rises < source_edge + 0.5e-9)]
        if rises.size != 1:
            raise FitError(f"{rises.size} rises of {net} after the measured source edge")
        found.append(rises[0])
    dither_delay, buffer_delay = np.diff(found)
    if not (dither_delay > 0 and buffer_delay > 0):
        raise FitError("the reference path's delays are not positive")
    return {"dither_delay": float(dither_delay), "buffer_delay": float(buffer_delay)}


# ------------------------------------------------------------------------------------------------
# Settling deck
# ------------------------------------------------------------------------------------------------

def reference_pwl(vdd, edges, shift_from, shift):
    """Reference with REFERENCE_EDGE edges, every rise from index shift_from on moved by shift."""
    points = []
    for index in range(edges):
        rise = loopdeck.FIRST_EDGE + index * loopdeck.REFERENCE_PERIOD
        rise += shift if index >= shift_from else 0.0
        fall = rise + loopdeck.REFERENCE_PERIOD / 2
        points += [(rise, 0.0), (rise + REFERENCE_EDGE, vdd), (fall, vdd),
                   (fall + REFERENCE_EDGE, 0.0)]
    return "pwl(0 0 " + " ".join(f"{time:.9e} {level:g}" for time, level in points) + ")"


def deck(header, blocks, corner, stop_time, reference):
    ports = loopdeck.top_ports()
    nets = [{"vss": "0", "vdda": "vdd"}.get(port, port) for port in ports]
    register_port = ["rst_n", "reg_write"] + [f"reg_address{b}" for b in range(4)] \
        + [f"reg_wdata{b}" for b in range(16)]
    observed = [port for port in ports if re.match(r"(e_dbg|fine_code)\d+$", port)]
    observed += ["tracking", "rst_n", "xtop.d_restart", *EDGE_NETS.values()]
    return f"""wilfrac-adpll settling run, {corner['corner']}
.include {header}
.include {blocks}
.include {loopdeck.TOP}

* Logic and its bridges
.model adpll_logic d_cosim simulation="{loopdeck.LOGIC_LIBRARY}" delay=10e-12
.model logic_in    adc_bridge (in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10e-12 fall_delay=10e-12)
.model logic_out   dac_bridge (out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-16
+ t_rise=10p t_fall=10p)
.model registers   d_source (input_file="registers.txt")

* Supply and reference
vsupply vdd 0 {{vdd}}
vreference ref_in 0 {reference}

* Register port
aregisters [{' '.join(register_port)}] registers

* Design
xtop {' '.join(nets)} adpll_top
cload_p clk_out_p 0 {OUTPUT_LOAD}
cload_n clk_out_n 0 {OUTPUT_LOAD}

.option method=trap
.control
tran {MAX_STEP:.3e} {stop_time:.6e} 0 {MAX_STEP:.3e}
let tran_end = time[length(time)-1]
print tran_end
eprvcd {' '.join(observed)} > digital.vcd
rusage all
echo run_complete
.endc
.end
"""


# ------------------------------------------------------------------------------------------------
# Edges and figures
# ------------------------------------------------------------------------------------------------

def digital_rises(signals, name):
    """Times at which a digital net of the VCD goes from 0 to 1."""
    if name not in signals:
        raise waveform.MeasurementError(f"{name} missing from the VCD")
    times, levels = signals[name]
    return times[1:][(levels[:-1] == 0) & (levels[1:] == 1)]


def read_run(folder):
    """Edges of a settling run and its VCD signals.

    Every edge comes from the stand-ins' digital nets. ref_clk and div_clk cross half supply
    half an edge after theirs, and ph0, ph4 and the clk4 tap are digital throughout.
    """
    signals = waveform.read_vcd((Path(folder) / "digital.vcd").read_text())
    edges = {name: digital_rises(signals, net) for name, net in EDGE_NETS.items()}
    for name in ("ref_clk", "div_clk"):
        edges[name] = edges[name] + gen_blocks.FITTED_EDGE / 2
    return edges, signals


def figures(edges, signals, ratio, delay):
    """Lock figures from the tracked errors, taken as the whole loop takes them."""
    error, logic, reference = loopdeck.tracked_error(edges, signals, ratio, delay)
    if "tracking" not in signals:
        raise waveform.MeasurementError("tracking flag missing from the VCD")

    # Both are judged from the second edge on because the logic's e lags its sample by a cycle.
    error, logic, reference = error[1:-1], logic[2:], reference[1:-1]
    window = loopdeck.WINDOW
    if error.size < 2 * window:
        raise waveform.MeasurementError(f"{error.size} tracked cycles, {2 * window} needed")
    tracking = waveform.sample(signals["tracking"], reference[1:])
    if not np.all(tracking == 1):
        raise waveform.MeasurementError("loop not tracking through the measured cycles")

    period_ps = 1e12 / (ratio * loopdeck.REFERENCE_HZ)
    error_ps = error * period_ps
    logic_ps = logic[:error.size] * period_ps
    settled = waveform.settle_cycle(error_ps, window, loopdeck.BOUND_PS)
    if settled is None:
        raise waveform.MeasurementError(
            f"two {window}-cycle windows within {loopdeck.BOUND_PS:g} ps not reached in "
            f"{error.size} cycles (last windows {error_ps[-2 * window:-window].mean():+.2f} and "
            f"{error_ps[-window:].mean():+.2f} ps)")

    last = int(np.searchsorted(edges["ref_clk"], reference[-1]))
    counted = waveform.count_error(edges["ph0"], edges["ref_clk"], last - window, last, ratio)
    spread = error_ps[-window:] - logic_ps[-window:]
    results = {
        "phase_error_ps": abs(error_ps[-window:].mean()),
        "phase_error_signed_ps": error_ps[-window:].mean(),
        "previous_window_ps": error_ps[-2 * window:-window].mean(),
        "count_error_periods": abs(counted),
        "settle_cycles": settled,
        "start_error_periods": error[0],
        "logic_error_ps": logic_ps[-window:].mean(),
        "logic_spread_ps": spread.mean(),
        "tracked_cycles": error.size,
    }
    if abs(error[0]) >= loopdeck.CORRECTION_LEAST:
        counts = waveform.cycle_count_errors(edges["ph0"], edges["ref_clk"] + delay,
                                             last - window, last, ratio)
        results["correction_sign"] = waveform.correction_sign(
            error, loopdeck.CORRECTION, waveform.sign_floor(counts), loopdeck.CORRECTION_LEAST)
    return results, error_ps, logic_ps, reference


# ------------------------------------------------------------------------------------------------
# Start phase and lock codes
# ------------------------------------------------------------------------------------------------

def reference_shift(first_error, aim=START_ERROR):
    """Reference delay in DCO periods that moves the first tracked error to +aim or -aim.

    A later reference edge finds the ring further on. The error falls by the delay. The
    sign of the aim follows the error found, to keep the shift under about half a period.
    """
    if not np.isfinite(first_error) or abs(first_error) > 4:
        raise waveform.MeasurementError(f"first tracked error {first_error} periods")
    target = aim if first_error >= 0 else -aim
    return first_error - target


def first_tracked(folder, ratio, delay):
    """First tracked error in periods, the index of the reference edge it is taken at, and the
    cycle whose write lands as tracking begins."""
    edges, signals = read_run(folder)
    error, _logic, reference = loopdeck.tracked_error(edges, signals, ratio, delay)
    if error.size < 2:
        raise waveform.MeasurementError("fewer than two tracked errors in the preset run")
    first, paired = loopdeck.first_tracked_edge(edges, signals, reference)
    return float(error[1]), paired + 1, first - 1


def restart_lead(edges, release, start):
    """Whole clk4 periods from the edge that took the restart release to the first div_clk."""
    first = edges["div_clk"][edges["div_clk"] > start]
    if first.size == 0:
        raise waveform.MeasurementError("no div_clk edge after the divider start")
    return int(lead_periods(release, edges["clk4"], first[0]))


def lock_codes(signals, reference, window=loopdeck.WINDOW):
    """Mean fine code over the last window of reference edges, as (whole code, fraction)."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < window:
        raise waveform.MeasurementError(f"{reference.size} reference edges, {window} needed")
    codes = waveform.bus(signals, "fine_code", 8, reference[-window:])
    if np.any(codes > dco.FINE_MAX):
        raise waveform.MeasurementError(f"fine code {codes.max()} above {dco.FINE_MAX}")
    mean = float(codes.mean())
    return int(np.floor(mean)), mean - np.floor(mean)


# ------------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------------

def fit_blocks(header, netlist, corner, folder, target_hz, codes):
    """Fitted values of the DCO band, the divider and the samplers at the corner."""
    vdd = corner["vdd"]
    band, fine, step_hz = int(codes[0]), int(codes[1]), float(codes[2])
    cpu = [spice.child_cpu_seconds()]
    frequencies, slope = dco_points(header, netlist, spice_folder(folder / "dco"), vdd, band, fine,
                                    step_hz, target_hz)
    cpu.append(spice.child_cpu_seconds())
    coefficients, residual = fit_period(FIT_CODES, frequencies)
    position = code_for(coefficients, target_hz)
    step = fine_step(coefficients, position)
    if residual > FIT_TOLERANCE * step:
        raise FitError(f"quadratic fit misses a DCO point by {residual / step:.2f} fine steps")

    delay, lead = divider.measure_delay(header, netlist, spice_folder(folder / "divider"),
                                        target_hz, vdd, DIVIDER_RATIO)
    cpu.append(spice.child_cpu_seconds())
    measured = block_delays(header, netlist, corner, spice_folder(folder / "delays"), band, fine,
                            target_hz)
    measured.update(path_delays(header, netlist, spice_folder(folder / "path"), vdd))
    cpu.append(spice.child_cpu_seconds())
    eighth = 1 / (8 * target_hz)
    fit = {"vdd": vdd, "band": band, "period_ps": coefficients, "eighth": eighth,
           "divider_delay": delay,
           **{name: measured[name] for name in gen_blocks.DELAY_FIELDS if name in measured}}
    figures = {"fit_residual_steps": residual / step, "fit_position": position,
               "fine_step_mhz": step / 1e6, "divider_delay_ps": delay * 1e12,
               "divider_lead_periods": lead, "sampling_delay_ps": measured["sampler_delay"] * 1e12,
               "sampler_misses": measured["sampler_misses"],
               "sample_output_ps": measured["sample_output"] * 1e12,
               "counter_delay_ps": measured["count_delay"] * 1e12,
               "counter_delay_eighths": measured["count_delay"] / eighth,
               "copy_delay_ps": measured["copy_delay"] * 1e12,
               "tap0_delay_ps": measured["tap0_delay"] * 1e12,
               "tap4_delay_ps": measured["tap4_delay"] * 1e12,
               "buffer_delay_ps": measured["buffer_delay"] * 1e12,
               "dither_delay_ps": measured["dither_delay"] * 1e12,
               "ring_slope_mv_per_ps": slope * 1e-9}
    for name, first, last in zip(("dco_fit", "divider_fit", "delay_fit"), cpu, cpu[1:]):
        figures[f"{name}_cpu_minutes"] = (last - first) / 60
    return fit, frequencies, figures


def spice_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    return folder


def main_run(header, blocks, corner, folder, plan, cycles, shift_from, shift):
    """A run of cycles reference cycles, every edge from shift_from on delayed by shift."""
    stop = loopdeck.FIRST_EDGE + (cycles + 0.25) * loopdeck.REFERENCE_PERIOD
    edges = int(np.ceil((stop - loopdeck.FIRST_EDGE) / loopdeck.REFERENCE_PERIOD)) + 1
    loopdeck.source_file(plan, folder / "registers.txt")
    reference = reference_pwl(corner["vdd"], edges, shift_from, shift)
    return spice.run(deck(header, blocks, corner, stop, reference), folder, "settle",
                     stop_time=stop)


def run(header, netlist, corner, folder, target_hz, codes):
    """Settling figures at the corner and the lock codes the transistor leg starts from.

    codes is the band, fine code and fine step in Hz of the DCO search near target_hz.
    """
    folder = Path(folder)
    before = spice.child_cpu_seconds()
    vdd = corner["vdd"]
    if not loopdeck.LOGIC_LIBRARY.is_file():
        raise spice.SimulationError(f"logic library {loopdeck.LOGIC_LIBRARY} not built")

    # stand-ins fitted at the corner
    fit, frequencies, figures_fit = fit_blocks(header, netlist, corner, folder, target_hz, codes)
    blocks = folder / "fitted_blocks.sp"
    blocks.write_text(gen_blocks.fitted_netlist(fit))
    step = figures_fit["fine_step_mhz"] * 1e6
    modelled = stand_in_frequencies(spice_folder(folder / "stand_in"), blocks, vdd, fit["band"],
                                    FIT_CODES, target_hz)
    miss = max(abs(a - b) for a, b in zip(modelled, frequencies)) / step
    if miss > STAND_IN_LIMIT:
        raise FitError(f"the DCO stand-in misses the transistor points by {miss:.3f} fine steps")
    figures_fit["stand_in_error_steps"] = miss
    stages = [spice.child_cpu_seconds()]

    # preset codes and register plan, as the whole loop
    ratio = target_hz / loopdeck.REFERENCE_HZ
    position = figures_fit["fit_position"]
    whole = int(np.floor(position))
    fraction = int(round((position - whole) * 256))
    if fraction == 256:
        whole, fraction = whole + 1, 0
    plan, start_cycle = loopdeck.register_plan(fit["band"], whole, loopdeck.gain_field(step),
                                               loopdeck.word_fields(ratio))

    # preset run to the first tracked cycles
    preset = spice_folder(folder / "preset")
    sequence = start_cycle + loopdeck.SEQUENCE_CYCLES
    main_run(header, blocks, corner, preset, plan, sequence + PRESET_TRACKED, 0, 0.0)
    first_error, shift_from, first_cycle = first_tracked(preset, ratio, fit["sampler_delay"])
    shift = reference_shift(first_error)
    plan.append((first_cycle, loopdeck.FINE, whole | (fraction << 8)))
    stages.append(spice.child_cpu_seconds())

    # main run, longer only if the first has not settled
    main = spice_folder(folder / "settle")
    tracked_cycles = FIRST_CYCLES
    while True:
        main_run(header, blocks, corner, main, plan, sequence + tracked_cycles, shift_from,
                 shift / target_hz)
        edges, signals = read_run(main)
        error, _logic, _reference = loopdeck.tracked_error(edges, signals, ratio,
                                                           fit["sampler_delay"])
        error_ps = error[1:-1] * 1e12 / target_hz
        if tracked_cycles >= MAX_CYCLES or waveform.settle_cycle(
                error_ps, loopdeck.WINDOW, loopdeck.BOUND_PS) is not None:
            break
        tracked_cycles = MAX_CYCLES
    stages.append(spice.child_cpu_seconds())

    # the stand-in divider must start as the transistor one does
    release, start = loopdeck.divider_start(edges, signals)
    lead = restart_lead(edges, release, start)
    if lead != figures_fit["divider_lead_periods"]:
        raise FitError(f"the divider stand-in leads by {lead} periods after a restart, the "
                       f"transistor divider by {figures_fit['divider_lead_periods']:.0f}")

    results, error_ps, logic_ps, reference = figures(edges, signals, ratio, fit["sampler_delay"])
    np.savetxt(main / "phase_error_ps.txt", np.column_stack([error_ps, logic_ps]), fmt="%.3f",
               header="waveform_ps logic_ps")
    code, code_fraction = lock_codes(signals, reference)
    results.update(figures_fit)
    results.update({
        "preset_fine": whole + fraction / 256,
        "preset_first_error_periods": first_error,
        "reference_shift_periods": shift,
        "run_cycles": tracked_cycles,
        "preset_cpu_minutes": (stages[1] - stages[0]) / 60,
        "main_cpu_minutes": (stages[2] - stages[1]) / 60,
        "band": fit["band"],
        "lock_fine": code,
        "lock_fraction": code_fraction,
        "settle_cpu_minutes": (spice.child_cpu_seconds() - before) / 60,
    })
    return results, (fit["band"], code, code_fraction)
