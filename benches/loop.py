#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# loop.py
# Whole transistor loop with co-simulated logic
# ------------------------------------------------------------------------------------------------
"""Closed-loop bench: preset codes and a start phase error, lock figures from the waveform."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import dco, spice, system, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LOGIC_LIBRARY = ROOT / "build" / "logic" / "adpll_cosim.so"
TOP = ROOT / "circuits" / "adpll_top.sp"

# ------------------------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------------------------

REFERENCE_HZ     = 400e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
FIRST_EDGE       = 1e-9
RESET_EDGE       = 0.2e-9         # d_source drops changes in the first 0.1 ns or so
EDGE_TIME        = 20e-12
SOURCE_OHMS      = 50
SOURCE_FARADS    = 20e-15         # the source's wiring and pad at ref_in, see the loop notes
CI_CORNERS       = ("tt",)        # other corners run outside CI, by make loop-corners
OUTPUT_LOAD      = 20e-15

FRACTION_BITS    = 24
TARGET_HZ        = 4.15625e9
WINDOW           = 32
BOUND_PS         = 10.0
START_ERROR      = 0.15           # periods, the phase error the main run starts from

SEQUENCE_CYCLES  = 11             # manual start to tracking: open-loop flush, aligned restart
RUN_CYCLES       = 80             # tracked cycles, within the 200-cycle limit
MAX_STEP         = 4.8e-12        # 50 a period, with step corners across each sampling decision

RELEASE_DELAY    = 5e-12          # logic output edge to its mid-swing
PRESET_CYCLES    = 8              # open-loop cycles before the divider start, for the preset
STEP_SPAN        = 16             # fine codes either side of the lock code for the local step
CORRECTION       = 8              # tracked cycles that show which way the fine code moves
CORRECTION_LEAST = 0.05           # periods of start error that make the sign readable

APERTURE_SPAN    = (-30e-12, 60e-12)   # ring crossing against the ref_clk crossing, searched
APERTURE_HALVING = 9
APERTURE_EDGE    = 200e-12        # reference source edge of the aperture runs
RING_SOURCE_R    = 500.0          # ring node output resistance in the aperture runs
RING_NODE_C      = 5e-15

GAIN_FRACTION    = 3              # G in Q9.3
GAIN_RANGE       = (50, 511)
CONTROL_START    = 0b1000_0011    # manual, start, enable
FINE_CODES       = 128


def word_fields(ratio):
    """Integer and fractional fields of a frequency word; raises outside 4.24 bits."""
    if not 0 < ratio < 16:
        raise ValueError(f"ratio {ratio} outside 4 integer bits")
    scaled = int(round(ratio * 2 ** FRACTION_BITS))
    return scaled >> FRACTION_BITS, scaled & (2 ** FRACTION_BITS - 1)


def gain_field(fine_step_hz):
    """Gain register G in Q9.3: fine codes per DCO period per reference cycle."""
    if not fine_step_hz > 0:
        raise ValueError("fine step must be positive")
    gain = REFERENCE_HZ / fine_step_hz
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise ValueError(f"gain {gain:.1f} outside the register's {GAIN_RANGE[0]} to "
                         f"{GAIN_RANGE[1]}")
    return int(round(gain * 2 ** GAIN_FRACTION))


def register_plan(band, fine, gain, word):
    """Register writes, one a reference cycle, and the cycle of the start write."""
    integer, fraction = word
    writes = [
        (6, gain),
        (4, band),
        (5, fine),
        (1, fraction & 0xFFFF),
        (2, (integer << 8) | (fraction >> 16)),
        (0, CONTROL_START),
    ]
    first = 2
    plan = [(first + index, address, data) for index, (address, data) in enumerate(writes)]
    return plan, first + len(writes) - 1


def source_file(plan, path):
    """d_source vectors: rst_n, reg_write, reg_address[3:0], reg_wdata[15:0].

    Each write is set up on the falling edge before the rising edge that takes it.
    """
    def vector(reset_n, write, address, data):
        bits = [reset_n, write] + [(address >> b) & 1 for b in range(4)] \
            + [(data >> b) & 1 for b in range(16)]
        return " ".join(f"{b}s" for b in bits)

    # A falling edge on rst_n at once resets the logic before its outputs reach the blocks.
    lines = [f"0 {vector(1, 0, 0, 0)}", f"{RESET_EDGE:.6e} {vector(0, 0, 0, 0)}"]
    lines.append(f"{FIRST_EDGE + 0.5 * REFERENCE_PERIOD:.6e} {vector(1, 0, 0, 0)}")
    taken = {cycle: (address, data) for cycle, address, data in plan}
    if len(taken) != len(plan):
        raise ValueError("two register writes in one reference cycle")
    for cycle in range(min(taken), max(taken) + 2):
        when = FIRST_EDGE + (cycle - 0.5) * REFERENCE_PERIOD
        if cycle in taken:
            lines.append(f"{when:.6e} {vector(1, 1, *taken[cycle])}")
        else:
            lines.append(f"{when:.6e} {vector(1, 0, 0, 0)}")
    Path(path).write_text("\n".join(lines) + "\n")


def plan_rotation(start_error, release_wait, aim=START_ERROR):
    """Ring rotation, in eighths, that brings the first tracked error nearest +aim or -aim.

    start_error is the first tracked error in periods with the ring unrotated, and release_wait
    the time from the restart release to the next clk4 rise, in periods. Rotating the ring by r
    eighths moves every DCO edge r/8 period earlier, so the divider starts r/8 later against the
    reference, unless the clk4 edge that takes the release passes to the next period.
    Returns (rotation, predicted error, wait after rotation).
    """
    if not 0 <= release_wait < 1:
        raise ValueError(f"release wait {release_wait:.3f} outside one period")
    best = None
    for rotation in range(8):
        shift = rotation / 8
        wait = release_wait - shift
        predicted = start_error - shift
        if wait < 0:
            wait += 1
            predicted += 1
        # keep the retiming flop clear of its own clock edge
        margin = min(wait, 1 - wait)
        score = abs(abs(predicted) - aim) + (0.5 if margin < 0.1 else 0.0)
        if best is None or score < best[0]:
            best = (score, rotation, predicted, wait)
    return best[1], best[2], best[3]


def ring_ic(rotation, vdd):
    """Ring node levels at the instant ph(rotation) has just risen."""
    high = {(rotation + offset) % 8 for offset in (0, 5, 6, 7)}
    levels = [f"v(xtop.ph{k})={vdd if k in high else 0}" for k in range(8)]
    return " ".join(levels + [f"v(xtop.xdco.vr)={vdd}"])


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------

def top_ports(path=TOP):
    """Ports of the generated top level, in order."""
    joined = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(r"^\.subckt\s+adpll_top\s+(.*)$", joined, re.M | re.I)
    if not found:
        raise ValueError(f"{path}: no adpll_top subcircuit")
    ports = found.group(1).split()
    for needed in ("ref_in", "rst_n", "reg_write", "tracking", "e_dbg0", "vss"):
        if needed not in ports:
            raise ValueError(f"{path}: adpll_top has no port {needed}")
    return ports


def deck(header, netlist, corner, stop_time, max_step, rotation):
    vdd = corner["vdd"]
    ports = top_ports()
    nets = [{"vss": "0", "vdda": "vdd"}.get(port, port) for port in ports]
    register_port = ["rst_n", "reg_write"] + [f"reg_address{b}" for b in range(4)] \
        + [f"reg_wdata{b}" for b in range(16)]
    observed = [port for port in ports if re.match(r"(e_dbg|fine_code)\d+$", port)]
    observed += ["tracking", "rst_n", "xtop.d_restart"]
    high = REFERENCE_PERIOD / 2 - EDGE_TIME
    breakpoints = "\n".join(system.sample_breakpoints(FIRST_EDGE, REFERENCE_PERIOD))
    return f"""wilfrac-adpll whole loop, {corner['corner']}
.include {header}
.include {netlist}
.include {TOP}

* Logic and its bridges
.model adpll_logic d_cosim simulation="{LOGIC_LIBRARY}" delay=10e-12
.model logic_in adc_bridge (in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10e-12 fall_delay=10e-12)
.model logic_out dac_bridge (out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-16
+ t_rise=10p t_fall=10p)
.model registers d_source (input_file="registers.txt")

* Supply and reference
vsupply vdd 0 {{vdd}}
vreference reference 0 pulse(0 {{vdd}} {FIRST_EDGE} {EDGE_TIME} {EDGE_TIME} {high} {REFERENCE_PERIOD})
rsource reference ref_in {SOURCE_OHMS}
csource ref_in 0 {SOURCE_FARADS}

* Step corners across each sampling decision, see the TDC notes
{breakpoints}

* Register port
aregisters [{' '.join(register_port)}] registers

* Design
xtop {' '.join(nets)} adpll_top
cload_p clk_out_p 0 {OUTPUT_LOAD}
cload_n clk_out_n 0 {OUTPUT_LOAD}

.ic {ring_ic(rotation, vdd)}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran {max_step} {stop_time} 0 {max_step} uic
let tran_end = time[length(time)-1]
print tran_end
wrdata analog.txt v(xtop.ph0) v(xtop.ref_clk) v(xtop.div_clk) v(xtop.clk4) v(xtop.ph4) i(vsupply)
eprvcd {' '.join(observed)} > digital.vcd
rusage all
echo run_complete
.endc
.end
"""


def count_devices(*paths):
    """Transistors in the expanded hierarchy under adpll_top."""
    bodies, current = {}, None
    for path in paths:
        joined = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in joined.splitlines():
            words = line.split("$")[0].split()
            if not words or line.startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                bodies[current] = []
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None:
                bodies[current].append(words)

    def expand(name, depth=0):
        if name not in bodies or depth > 20:
            raise ValueError(f"subcircuit {name} undefined or nested too deep")
        total = 0
        for words in bodies[name]:
            if words[0][0] in "nN":
                total += 1
            elif words[0][0] in "xX":
                cells = [word for word in words[1:] if "=" not in word and word != "params:"]
                total += expand(cells[-1].lower(), depth + 1)
        return total

    return expand("adpll_top")


# ------------------------------------------------------------------------------------------------
# Sampling instant
# ------------------------------------------------------------------------------------------------

def ring_slope(folder, vdd):
    """Slope of ph0 through half supply in V/s, the median over a run's rising edges."""
    data = np.loadtxt(Path(folder) / "analog.txt", skiprows=1, ndmin=2)
    time, ph0 = data[:, 0], data[:, 1]
    index = np.nonzero((ph0[:-1] < vdd / 2) & (ph0[1:] >= vdd / 2))[0]
    if index.size < 8:
        raise waveform.MeasurementError("too few ph0 edges for the ring slope")
    slopes = (ph0[index + 1] - ph0[index]) / (time[index + 1] - time[index])
    return float(np.median(slopes))


def aperture_deck(header, netlist, vdd, slope, offset):
    """The reference buffer and the fourteen samplers, one of them on a ring-like pair whose
    crossing lies offset after the reference source edge."""
    ramp = vdd / slope
    cross = APERTURE_EDGE + offset
    rise = f"pwl(0 0 {cross - ramp / 2:.6e} 0 {cross + ramp / 2:.6e} {{vdd}})"
    fall = f"pwl(0 {{vdd}} {cross - ramp / 2:.6e} {{vdd}} {cross + ramp / 2:.6e} 0)"
    quiet = "\n".join(f"xidle{k} ref_clk vdd 0 idle{k} vdd 0 tdc_saff\n"
                       f"cidle{k}_w idle{k} 0 {{0.15f*cscale*wscale}}" for k in range(13))
    stop = APERTURE_EDGE + 300e-12
    return f"""tdc sampler aperture
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
vreference reference 0 pulse(0 {{vdd}} {APERTURE_EDGE} {EDGE_TIME} {EDGE_TIME} 1e-9 2.5e-9)
rsource reference ref_in {SOURCE_OHMS}
csource ref_in 0 {SOURCE_FARADS}
xref ref_in ref_clk vdd 0 ref_buffer
nroot_p root ref_clk vdd vdd pmos_lvt l=20n nfin=1 asej=5.0e-16 adej=5.0e-16 psej=5.0e-8 pdej=5.0e-8
nroot_n root ref_clk 0 0 nmos_lvt l=20n nfin=1 asej=5.0e-16 adej=5.0e-16 psej=5.0e-8 pdej=5.0e-8
cref_w ref_clk 0 {{0.15f*cscale*wscale}}
croot_w root 0 {{0.15f*cscale*wscale}}

* ring pair through the node's own resistance and load
vplus plus_source 0 {rise}
vminus minus_source 0 {fall}
rplus plus_source plus {RING_SOURCE_R}
rminus minus_source minus {RING_SOURCE_R}
cplus plus 0 {{{RING_NODE_C:.3e}*cscale}}
cminus minus 0 {{{RING_NODE_C:.3e}*cscale}}
xsample ref_clk plus minus q vdd 0 tdc_saff
cq_w q 0 {{0.15f*cscale*wscale}}
{quiet}

.option method=trap
.control
tran 0.25p {stop:.4e} 0 0.5p uic
meas tran edge when v(ref_clk)={{vdd/2}} rise=1
meas tran level find v(q) at={stop - 20e-12:.4e}
let tran_end = time[length(time)-1]
print tran_end
echo run_complete
.endc
.end
"""


def sampling_delay(header, netlist, vdd, slope, folder):
    """Time from the ref_clk crossing to the samplers' decision, by halving the ring crossing's
    offset between one that reads low and one that reads high."""
    def decide(offset, index):
        text = spice.run(aperture_deck(header, netlist, vdd, slope, offset), folder,
                         f"aperture{index}", stop_time=APERTURE_EDGE + 300e-12)
        found = spice.measures(text, ["edge", "level"])
        if 0.2 * vdd < found["level"] < 0.8 * vdd:
            raise spice.SimulationError(f"sampler output {found['level']:.3f} V is not a level")
        return found["level"] > vdd / 2, found["edge"]

    # a crossing after the sampling instant reads the pair still low
    late, early = APERTURE_SPAN[1], APERTURE_SPAN[0]
    late_high, _ = decide(late, 0)
    early_high, edge = decide(early, 1)
    if late_high or not early_high:
        raise spice.SimulationError("the sampler does not flip across the searched span")
    for index in range(APERTURE_HALVING):
        middle = (late + early) / 2
        high, edge = decide(middle, index + 2)
        late, early = (late, middle) if high else (middle, early)
    return APERTURE_EDGE + (late + early) / 2 - edge


# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------

ANALOG_COLUMNS = ("ph0", "ref_clk", "div_clk", "clk4", "ph4", "supply")


def analog_edges(folder, vdd):
    """Rising edges of ph0, ref_clk, div_clk and ph4 in a run's analog.txt."""
    data = np.loadtxt(Path(folder) / "analog.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 1 + len(ANALOG_COLUMNS):
        raise waveform.MeasurementError(f"analog.txt has {data.shape[1]} columns, "
                                        f"{1 + len(ANALOG_COLUMNS)} expected")
    time = data[:, 0]
    column = {name: data[:, index + 1] for index, name in enumerate(ANALOG_COLUMNS)}
    return {name: waveform.rising_edges(time, column[name], vdd / 2)
            for name in ("ph0", "ref_clk", "div_clk", "clk4", "ph4")}


def restart_release(signals):
    """Time of the last restart release in the VCD, at the logic output's mid-swing."""
    if "xtop.d_restart" not in signals:
        raise waveform.MeasurementError("xtop.d_restart missing from the VCD")
    times, levels = signals["xtop.d_restart"]
    falls = times[1:][(levels[:-1] == 1) & (levels[1:] == 0)]
    if falls.size == 0:
        raise waveform.MeasurementError("no restart release in the run")
    return falls[-1] + RELEASE_DELAY


def divider_start(edges, signals):
    """The clk4 edge that took the last restart release, where the divider's count begins."""
    release = restart_release(signals)
    after = edges["clk4"][edges["clk4"] > release]
    if after.size == 0:
        raise waveform.MeasurementError("no clk4 edge after the restart release")
    return release, after[0]


def tracked_error(edges, signals, ratio, delay=0.0):
    """Waveform error in periods at each sampling instant, delay after a ref_clk crossing, from
    the divider's start, the logic's own e in periods at the same reference edges, and those
    reference edges."""
    _release, start = divider_start(edges, signals)
    divider = edges["div_clk"][edges["div_clk"] > start]
    error, paired = waveform.cancelled_error(edges["ph0"], edges["ph4"], edges["ref_clk"] + delay,
                                             divider, start, ratio)
    reference = edges["ref_clk"][paired:paired + error.size]
    logic = waveform.bus(signals, "e_dbg", 16, reference, signed=True) / 16.0 / 8
    return error, logic, reference


def figures(folder, vdd, ratio, delay=0.0):
    edges = analog_edges(folder, vdd)
    signals = waveform.read_vcd((Path(folder) / "digital.vcd").read_text())
    error, logic, reference = tracked_error(edges, signals, ratio, delay)
    if "tracking" not in signals:
        raise waveform.MeasurementError("tracking flag missing from the VCD")

    # the logic's e lags its sample by a cycle, so both are judged from the second edge on
    error, logic, reference = error[1:-1], logic[2:], reference[1:-1]
    if error.size < 2 * WINDOW:
        raise waveform.MeasurementError(f"{error.size} tracked cycles, {2 * WINDOW} needed")
    tracking = waveform.sample(signals["tracking"], reference[1:])
    if not np.all(tracking == 1):
        raise waveform.MeasurementError("loop not tracking through the measured cycles")

    period_ps = 1e12 / (ratio * REFERENCE_HZ)
    error_ps = error * period_ps
    logic_ps = logic[:error.size] * period_ps
    settled = waveform.settle_cycle(error_ps, WINDOW, BOUND_PS)
    if settled is None:
        raise waveform.MeasurementError(
            f"two {WINDOW}-cycle windows within {BOUND_PS:g} ps not reached in {error.size} "
            f"cycles (last windows {error_ps[-2 * WINDOW:-WINDOW].mean():+.2f} and "
            f"{error_ps[-WINDOW:].mean():+.2f} ps)")

    last = int(np.searchsorted(edges["ref_clk"], reference[-1]))
    counted = waveform.count_error(edges["ph0"], edges["ref_clk"], last - WINDOW, last, ratio)
    spread = error_ps[-WINDOW:] - logic_ps[-WINDOW:]
    results = {
        "phase_error_ps": abs(error_ps[-WINDOW:].mean()),
        "phase_error_signed_ps": error_ps[-WINDOW:].mean(),
        "previous_window_ps": error_ps[-2 * WINDOW:-WINDOW].mean(),
        "count_error_periods": abs(counted),
        "settle_cycles": settled,
        "start_error_periods": error[0],
        "logic_error_ps": logic_ps[-WINDOW:].mean(),
        "logic_spread_ps": spread.mean(),
        "logic_spread_rms_ps": float(np.sqrt(np.mean(spread ** 2))),
        "tracked_cycles": error.size,
        "sampling_delay_ps": delay * 1e12,
        "refclk_error_ps": error_ps[-WINDOW:].mean() + delay * 1e12,
    }
    # a run started near zero error shows no correction, and prints no sign for its row
    if abs(error[0]) >= CORRECTION_LEAST:
        results["correction_sign"] = waveform.correction_sign(error, CORRECTION, CORRECTION_LEAST)
    return results, error_ps, logic_ps


def start_point(folder, vdd, ratio):
    """Start of tracking in a preset run: the first tracked error in periods, the wait from the
    restart release to the next clk4 edge in periods, the cycle whose write lands as tracking
    begins, and the DCO frequency over the open-loop cycles before the divider start."""
    edges = analog_edges(folder, vdd)
    signals = waveform.read_vcd((Path(folder) / "digital.vcd").read_text())
    error, _logic, reference = tracked_error(edges, signals, ratio)
    release, start = divider_start(edges, signals)
    period = 1 / (ratio * REFERENCE_HZ)
    if "tracking" not in signals:
        raise waveform.MeasurementError("tracking flag missing from the VCD")
    tracked = edges["ref_clk"][waveform.sample(signals["tracking"], edges["ref_clk"]) == 1]
    if tracked.size == 0:
        raise waveform.MeasurementError("the loop never started tracking")
    first = int(np.searchsorted(edges["ref_clk"], tracked[0]))
    paired = int(np.searchsorted(edges["ref_clk"], reference[0]))
    window = edges["ref_clk"][paired - PRESET_CYCLES:paired + 1]
    if window.size < 2 or paired < PRESET_CYCLES:
        raise waveform.MeasurementError("too few open-loop cycles before the divider start")
    advance = np.diff(waveform.phase_at(edges["ph0"], window[[0, -1]]))[0]
    frequency = advance / (window[-1] - window[0])
    return float(error[1]), float((start - release) / period), first - 1, float(frequency)


def preset_code(code, frequency, target, fine_step_hz):
    """Integrator preset that puts the DCO on target: (code, fraction in 1/256)."""
    exact = code + (frequency - target) / fine_step_hz
    whole = int(np.floor(exact))
    fraction = int(round((exact - whole) * 256))
    if fraction == 256:
        whole, fraction = whole + 1, 0
    if not 0 <= whole <= FINE_CODES - 1:
        raise ValueError(f"preset code {exact:.2f} outside the fine range")
    return whole, fraction


def cpu_figures(cpu_seconds, log_text):
    """CPU of a run from getrusage, per solver time point as ngspice counted them."""
    points = spice.measures(log_text, ["Transient timepoints"])["Transient timepoints"]
    if not points > 0:
        raise spice.SimulationError("no transient time points in the log")
    return {"main_cpu_minutes": cpu_seconds / 60, "cpu_ms_per_step": 1e3 * cpu_seconds / points}


# ------------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------------

def lock_point(header, netlist, folder, target_hz):
    """Band and fine code nearest target, and the fine step over a span of codes around it."""
    band, fine, _near_step = dco.lock_codes(target_hz, header, netlist, folder)
    low, high = max(fine - STEP_SPAN, 0), min(fine + STEP_SPAN, FINE_CODES)
    fast, slow = dco.measure(header, netlist, folder, [(band, low), (band, high)], name="span")
    return band, fine, (fast - slow) / (high - low)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rotation", type=int, help="ring .ic rotation in eighths, or a preset run")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES)
    parser.add_argument("--preset", help="band,fine,fine_step_hz instead of a DCO run (bring-up)")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the waveforms of the last run again (bring-up)")
    args = parser.parse_args(argv)

    header, netlist = spice.corner_files()
    corner = spice.corner_params()
    if corner["corner"] not in CI_CORNERS and os.environ.get("ADPLL_LOOP_CORNERS") != "all":
        raise spice.SimulationError(
            f"the whole transistor loop runs at {', '.join(CI_CORNERS)} under signoff; the "
            f"{corner['corner']} run takes too long for CI and runs by make loop-corners")
    folder = spice.work_dir("loop")
    if not LOGIC_LIBRARY.is_file():
        raise spice.SimulationError(f"logic library {LOGIC_LIBRARY} not built (make logic)")

    ratio = TARGET_HZ / REFERENCE_HZ
    if args.preset:
        band, fine, fine_step_hz = (float(v) for v in args.preset.split(","))
        band, fine = int(band), int(fine)
    else:
        band, fine, fine_step_hz = lock_point(header, netlist, spice.work_dir("loop-dco"),
                                              TARGET_HZ)
    plan, start_cycle = register_plan(band, fine, gain_field(fine_step_hz), word_fields(ratio))
    source_file(plan, folder / "registers.txt")

    total_cycles = start_cycle + SEQUENCE_CYCLES + args.cycles
    stop_time = FIRST_EDGE + (total_cycles + 0.25) * REFERENCE_PERIOD
    spice.spiceinit(folder)

    # Short run to the first tracked cycles: the ring's start phase and the integrator preset
    rotation = args.rotation
    if rotation is None and not args.measure_only:
        preset = spice.work_dir("loop-preset")
        spice.spiceinit(preset)
        source_file(plan, preset / "registers.txt")
        preset_stop = FIRST_EDGE + (start_cycle + SEQUENCE_CYCLES + 3.25) * REFERENCE_PERIOD
        spice.run(deck(header, netlist, corner, f"{preset_stop:.6e}", f"{MAX_STEP:.4e}", 0),
                  preset, "preset", stop_time=preset_stop)
        start_error, release_wait, first_tracked, frequency = start_point(
            preset, corner["vdd"], ratio)
        rotation, predicted, _ = plan_rotation(start_error, release_wait)
        whole, fraction = preset_code(fine, frequency, TARGET_HZ, fine_step_hz)
        plan.append((first_tracked, 5, whole | (fraction << 8)))
        source_file(plan, folder / "registers.txt")
        print(f"preset run: first error {start_error:+.3f} periods, release wait "
              f"{release_wait:.3f}, rotation {rotation}, predicted {predicted:+.3f}, "
              f"{frequency / 1e9:.5f} GHz at code {fine}, step {fine_step_hz / 1e6:.3f} MHz, "
              f"preset {whole}+{fraction}/256 from edge {first_tracked}", file=sys.stderr)

    if args.measure_only:
        text = (folder / "loop.log").read_text()
        cpu_seconds = float("nan")
    else:
        before = spice.child_cpu_seconds()
        text = spice.run(deck(header, netlist, corner, f"{stop_time:.6e}", f"{MAX_STEP:.4e}",
                              rotation),
                         folder, "loop", stop_time=stop_time)
        cpu_seconds = spice.child_cpu_seconds() - before

    # the samplers' own delay from the ref_clk crossing, at the ring's slope in this run
    slope = ring_slope(spice.work_dir("loop-preset"), corner["vdd"])
    delay = sampling_delay(header, netlist, corner["vdd"], slope, spice.work_dir("loop-aperture"))
    results, error_ps, logic_ps = figures(folder, corner["vdd"], ratio, delay)
    results["rotation"] = rotation if rotation is not None else -1
    np.savetxt(folder / "phase_error_ps.txt", np.column_stack([error_ps, logic_ps]),
               fmt="%.3f", header="waveform_ps logic_ps")
    results.update(cpu_figures(cpu_seconds, text))
    results["devices"] = count_devices(netlist, TOP)
    results["band"] = band
    results["preset_fine"] = fine
    results["fine_step_mhz"] = fine_step_hz / 1e6
    results["ring_slope_mv_per_ps"] = slope * 1e-9
    spice.print_figures(results, "loop")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waveform.MeasurementError, ValueError, OSError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
