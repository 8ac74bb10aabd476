# ------------------------------------------------------------------------------------------------
# loopdeck.py
# Transistor loop deck, register plan and figures
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from cosim.register_map import (BAND, CONTROL, ENABLE, FEEDFORWARD_OFF, FINE, GAIN,  # noqa: F401
                                MANUAL, SELFTEST, START, WORD_HIGH, WORD_LOW)
from cosim.register_map import SELFTEST_START as SELFTEST_RUN
from measure import dco, spice, system, waveform

ROOT          = Path(__file__).resolve().parents[1]
LOGIC_LIBRARY = ROOT / "build" / "logic" / "adpll_cosim.so"
TOP           = ROOT / "circuits" / "adpll_top.sp"

# ------------------------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------------------------

REFERENCE_HZ     = 400e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
E_DBG_READ       = REFERENCE_PERIOD / 4
FIRST_EDGE       = 1e-9
RESET_EDGE       = 0.2e-9         # d_source drops changes in the first 0.1 ns or so
RESET_RELEASE    = 0.6e-9         # ahead of the first reference edge
FIRST_WRITE      = 2              # first edge past the ref_clk domain's reset synchroniser
EDGE_TIME        = 20e-12
SOURCE_OHMS      = 50
SOURCE_FARADS    = 20e-15         # the source's wiring and pad at ref_in, see the loop notes
CORNER_DELAY     = 20e-12         # dither delay ahead of the samplers, added to the step corners
CORNER_PROCESSES = ("ff",)        # where the samplers regenerate within one step
OUTPUT_LOAD      = 20e-15

FRACTION_BITS    = 24
TARGET_HZ        = 4.15625e9
WINDOW           = 32
BOUND_PS         = 10.0

SEQUENCE_CYCLES  = 11             # manual start to tracking: open-loop flush, aligned restart
RELEASE_CYCLES   = 10             # manual start to the restart release
RELEASE_DELAY    = 5e-12          # logic output edge to its mid-swing
STEP_SPAN        = 16             # fine codes either side of the lock code for the local step
CORRECTION       = 8              # tracked cycles that show which way the fine code moves
CORRECTION_LEAST = 0.05           # periods of start error that make the sign readable

GAIN_FRACTION    = 3              # G in Q9.3
GAIN_RANGE       = (50, 511)
FINE_CODES       = 128

CONTROL_START    = MANUAL | START | ENABLE

SELFTEST_CYCLES        = 32
SELFTEST_FRACTION_BITS = 4        # the read-back is in sixteenths of an eighth


def word_fields(ratio):
    """Integer and fractional fields of a frequency word; raises outside 4.24 bits."""
    if not 0 < ratio < 16:
        raise ValueError(f"ratio {ratio} outside 4 integer bits")
    scaled = int(round(ratio * 2 ** FRACTION_BITS))
    return scaled >> FRACTION_BITS, scaled & (2 ** FRACTION_BITS - 1)


def word_ratio(word):
    """Ratio of an (integer, fraction) word."""
    integer, fraction = word
    return integer + fraction / 2 ** FRACTION_BITS


def gain_field(fine_step_hz):
    """Gain register G in Q9.3: fine codes per DCO period per reference cycle."""
    if not fine_step_hz > 0:
        raise ValueError("fine step must be positive")
    gain = REFERENCE_HZ / fine_step_hz
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise ValueError(f"gain {gain:.1f} outside the register's {GAIN_RANGE[0]} to "
                         f"{GAIN_RANGE[1]}")
    return int(round(gain * 2 ** GAIN_FRACTION))


def word_writes(word):
    """WORD_LOW and WORD_HIGH writes of a word, in that order."""
    integer, fraction = word
    return [(WORD_LOW, fraction & 0xFFFF), (WORD_HIGH, (integer << 8) | (fraction >> 16))]


def register_plan(band, fine, gain, word, control=CONTROL_START, first=FIRST_WRITE):
    """Register writes, one a reference cycle, and the cycle of the start write."""
    if first < FIRST_WRITE:
        raise ValueError(f"first write in cycle {first}, before the logic leaves reset")
    writes = [(GAIN, gain), (BAND, band), (FINE, fine), *word_writes(word), (CONTROL, control)]
    plan = [(first + index, address, data) for index, (address, data) in enumerate(writes)]
    return plan, first + len(writes) - 1


def source_file(plan, path, read_from=None, read_address=0):
    """d_source vectors: rst_n, reg_write, reg_address[3:0], reg_wdata[15:0].

    Each write is set up on the falling edge before the rising edge that takes it. From cycle
    read_from on, the idle vectors hold read_address on the port so that reg_rdata shows it.
    """
    def vector(reset_n, write, address, data):
        bits = [reset_n, write] + [(address >> b) & 1 for b in range(4)] \
            + [(data >> b) & 1 for b in range(16)]
        return " ".join(f"{b}s" for b in bits)

    # A falling edge on rst_n at once resets the logic before its outputs reach the blocks.
    # The release comes before the first reference edge, so the synchroniser takes edges 0 and 1
    # and the registers take a write from edge FIRST_WRITE on.
    vectors = {0.0: vector(1, 0, 0, 0), RESET_EDGE: vector(0, 0, 0, 0),
               RESET_RELEASE: vector(1, 0, 0, 0)}
    taken = {cycle: (address, data) for cycle, address, data in plan}
    if len(taken) != len(plan):
        raise ValueError("two register writes in one reference cycle")
    if min(taken) < FIRST_WRITE:
        raise ValueError(f"write in cycle {min(taken)}, before the logic leaves reset")
    if read_from is not None and read_from <= max(taken):
        raise ValueError(f"read from cycle {read_from} before the last write")
    last = max(taken) + 1 if read_from is None else read_from
    for cycle in range(1, last + 1):
        when = FIRST_EDGE + (cycle - 0.5) * REFERENCE_PERIOD
        if cycle in taken:
            vectors[when] = vector(1, 1, *taken[cycle])
        elif read_from is not None and cycle >= read_from:
            vectors[when] = vector(1, 0, read_address, 0)
        else:
            vectors[when] = vector(1, 0, 0, 0)
    lines = [f"{when:.6e} {bits}" if when else f"0 {bits}" for when, bits in vectors.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def ring_ic(rotation, vdd):
    """Ring node levels at the instant ph(rotation) has just risen."""
    high = {(rotation + offset) % 8 for offset in (0, 5, 6, 7)}
    levels = [f"v(xtop.ph{k})={vdd if k in high else 0}" for k in range(8)]
    return " ".join(levels + [f"v(xtop.xdco.vr)={vdd}"])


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


def step_corners(process, first=FIRST_EDGE):
    """Step-corner sources across the samplers' decisions, which the dither delay puts later
    than in the block decks, or none where the samplers regenerate over several steps."""
    if process not in ("tt", "ss", "ff"):
        raise ValueError(f"no step corners set for corner {process}")
    if process not in CORNER_PROCESSES:
        return []
    return system.sample_breakpoints(first + CORNER_DELAY, REFERENCE_PERIOD)


def break_sources(process, first=FIRST_EDGE):
    """Name and delay of each step-corner source of the deck."""
    found = []
    for line in step_corners(process, first):
        match = re.match(r"(vbreak\d+)\s+\S+\s+\S+\s+pulse\(\s*\S+\s+\S+\s+(\S+)", line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def ring_period_lines(name, vdd, period_guess):
    """Control lines that measure the last ph4 rise and the ring's period over eight periods."""
    middle = vdd / 2
    return [
        f"meas tran {name}_last when v(xtop.ph4)={middle:g} rise=last",
        f"let {name}_from = {name}_last - {8.5 * period_guess:.6e}",
        f"meas tran {name}_first when v(xtop.ph4)={middle:g} rise=1 td=$&{name}_from",
        f"let {name}_periods = floor(({name}_last - {name}_first) / {period_guess:.6e} + 0.5)",
        f"let {name}_period = ({name}_last - {name}_first) / {name}_periods",
    ]


def alter_lines(vdd, offset, process):
    """Control lines that move the reference and every step-corner source by vector offset."""
    high = REFERENCE_PERIOD / 2 - EDGE_TIME
    spacing = system.SAMPLE_SPACING
    lines = [
        f"let reference_delay = {FIRST_EDGE:.6e} + {offset}",
        f"alter @vreference[pulse] = [ 0 {vdd:g} $&reference_delay {EDGE_TIME:.3e} "
        f"{EDGE_TIME:.3e} {high:.6e} {REFERENCE_PERIOD:.6e} ]",
    ]
    for index, (name, delay) in enumerate(break_sources(process)):
        lines.append(f"let break_delay{index} = {delay:.6e} + {offset}")
        lines.append(f"alter @{name}[pulse] = [ 0 1 $&break_delay{index} {spacing:.2e} "
                     f"{spacing:.2e} {spacing:.2e} {REFERENCE_PERIOD:.6e} ]")
    return lines


def shift_lines(vdd, release_cycle, sampling_delay, ratio, period_guess, process):
    """Control lines and stop times of the leg's two reference shifts.

    The first stop falls in the cycle before the restart release. From the restart's rise, one
    reference cycle before its release, and the ring's phase, it predicts the wait from the
    release to the clk4 edge that takes it, and moves the reference so that the wait is half a
    period, clear of the retiming flop's own edge. The second stop falls after the release,
    once the divider's count has begun from the anchor (the ph4 rise after the release). It
    predicts the first tracked error at the samplers' decision on the next reference edge and
    delays the reference by that error, which the divider start no longer follows.
    """
    middle = vdd / 2
    first_stop = FIRST_EDGE + (release_cycle - 1) * REFERENCE_PERIOD + SHIFT_AFTER
    second_stop = FIRST_EDGE + release_cycle * REFERENCE_PERIOD + SHIFT_AFTER
    lines = [
        f"meas tran restart_rise when v(xtop.restart)={middle:g} rise=last",
        *ring_period_lines("early", vdd, period_guess),
        f"let release_due = restart_rise + {REFERENCE_PERIOD:.6e}",
        "let periods_due = (release_due - early_last) / early_period",
        "let release_wait = 1 - (periods_due - floor(periods_due))",
        "let settle_shift = (release_wait - 0.5) * early_period",
        *alter_lines(vdd, "settle_shift", process),
        "print restart_rise early_period release_wait settle_shift",
        "delete all",
        f"stop when time > {second_stop:.6e}",
        "resume",
        f"meas tran release when v(xtop.restart)={middle:g} fall=last",
        f"meas tran refclk_last when v(xtop.ref_clk)={middle:g} rise=last",
        f"meas tran anchor when v(xtop.ph4)={middle:g} rise=1 td=$&release",
        *ring_period_lines("ring", vdd, period_guess),
        f"let decision = refclk_last + {REFERENCE_PERIOD:.6e} + {sampling_delay:.6e}",
        f"let first_error = {ratio:.10f} - (decision - anchor) / ring_period",
        "let shift = first_error * ring_period",
        "let total_shift = settle_shift + shift",
        *alter_lines(vdd, "total_shift", process),
        "let anchor_wait = (anchor - release) / ring_period",
        "print release refclk_last anchor anchor_wait ring_period first_error shift total_shift",
        "delete all",
        "resume",
    ]
    return lines, (first_stop, second_stop)


def deck(header, netlist, corner, stop_time, max_step, rotation=0, shift=None, read_back=False,
         xtrtol=None, title="whole loop", samples=False):
    """The five blocks as transistors in the generated top level, with the logic in d_cosim.

    shift is None or the control lines and stop times of shift_lines, read_back adds reg_rdata
    to the VCD, xtrtol sets the truncation tolerance that XSPICE devices otherwise pin to 1, and
    samples writes ref_clk and the eight phase samples to samples.txt.
    """
    vdd = corner["vdd"]
    ports = top_ports()
    nets = [{"vss": "0", "vdda": "vdd"}.get(port, port) for port in ports]
    register_port = ["rst_n", "reg_write"] + [f"reg_address{b}" for b in range(4)] \
        + [f"reg_wdata{b}" for b in range(16)]
    observed = [port for port in ports if re.match(r"(e_dbg|fine_code)\d+$", port)]
    if read_back:
        observed += [port for port in ports if re.match(r"reg_rdata\d+$", port)]
    observed += ["tracking", "rst_n", "xtop.d_restart"]
    high = REFERENCE_PERIOD / 2 - EDGE_TIME
    breakpoints = "\n".join(step_corners(corner["corner"])) or "* none at this corner"
    settings = [f"set xtrtol={xtrtol:g}"] if xtrtol is not None else []
    settings += ["set wr_singlescale", "set wr_vecnames"]
    written = ("wrdata samples.txt v(xtop.ref_clk) "
               + " ".join(f"v(xtop.s{k})" for k in range(8))) if samples else ""
    if shift is None:
        transient = [f"tran {max_step} {stop_time} 0 {max_step} uic"]
    else:
        lines, stops = shift
        # Each stop is set only once the one before it has passed, and deleted once taken. With
        # both set at the start, the ff leg ran through the second.
        transient = [f"stop when time > {stops[0]:.6e}",
                     f"tran {max_step} {stop_time} 0 {max_step} uic", *lines]
    control = "\n".join(settings + transient)
    return f"""wilfrac-adpll {title}, {corner['corner']}
.include {header}
.include {netlist}
.include {TOP}

* Logic and its bridges
.model adpll_logic d_cosim simulation="{LOGIC_LIBRARY}" delay=10e-12
.model logic_in    adc_bridge (in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10e-12 fall_delay=10e-12)
.model logic_out   dac_bridge (out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-16
+ t_rise=10p t_fall=10p)
.model registers   d_source (input_file="registers.txt")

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
{control}
let tran_end = time[length(time)-1]
print tran_end
wrdata analog.txt v(xtop.ph0) v(xtop.ref_clk) v(xtop.div_clk) v(xtop.clk4) v(xtop.ph4) i(vsupply)
{written}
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


def cpu_figures(cpu_seconds, log_text):
    """CPU of a run from getrusage, per solver time point as ngspice counted them."""
    points = spice.measures(log_text, ["Transient timepoints"])["Transient timepoints"]
    if not points > 0:
        raise spice.SimulationError("no transient time points in the log")
    return {"main_cpu_minutes": cpu_seconds / 60, "cpu_ms_per_step": 1e3 * cpu_seconds / points}


def lock_point(header, netlist, folder, target_hz):
    """Band and fine code nearest target, and the fine step over a span of codes around it."""
    band, fine, _near_step = dco.lock_codes(target_hz, header, netlist, folder)
    low, high = max(fine - STEP_SPAN, 0), min(fine + STEP_SPAN, FINE_CODES)
    fast, slow = dco.measure(header, netlist, folder, [(band, low), (band, high)], name="span")
    return band, fine, (fast - slow) / (high - low)


# ------------------------------------------------------------------------------------------------
# Waveforms of a run
# ------------------------------------------------------------------------------------------------

ANALOG_COLUMNS = ("ph0", "ref_clk", "div_clk", "clk4", "ph4", "supply")


def ring_slope(folder, vdd, column=1, name="analog.txt"):
    """Slope of a ring phase through half supply in V/s, the median over a run's rising edges."""
    data = np.loadtxt(Path(folder) / name, skiprows=1, ndmin=2)
    time, phase = data[:, 0], data[:, column]
    index = np.nonzero((phase[:-1] < vdd / 2) & (phase[1:] >= vdd / 2))[0]
    if index.size < 8:
        raise waveform.MeasurementError("too few ring edges for the ring slope")
    slopes = (phase[index + 1] - phase[index]) / (time[index + 1] - time[index])
    return float(np.median(slopes))


def analog_edges(folder, vdd):
    """Rising edges of ph0, ref_clk, div_clk, clk4 and ph4 in a run's analog.txt."""
    data = np.loadtxt(Path(folder) / "analog.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 1 + len(ANALOG_COLUMNS):
        raise waveform.MeasurementError(f"analog.txt has {data.shape[1]} columns, "
                                        f"{1 + len(ANALOG_COLUMNS)} expected")
    time = data[:, 0]
    column = {name: data[:, index + 1] for index, name in enumerate(ANALOG_COLUMNS)}
    return {name: waveform.rising_edges(time, column[name], vdd / 2)
            for name in ("ph0", "ref_clk", "div_clk", "clk4", "ph4")}


def read_run(folder, vdd):
    """Analog edges and VCD signals of a run folder."""
    edges = analog_edges(folder, vdd)
    signals = waveform.read_vcd((Path(folder) / "digital.vcd").read_text())
    return edges, signals


def leg_decision(folder, vdd, edges, skip=FIRST_EDGE):
    """The samplers' decision after the ref_clk crossing as the run's own samplers took it, and
    the sample bits that miss the ring there."""
    data = np.loadtxt(Path(folder) / "samples.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 10:
        raise waveform.MeasurementError(f"samples.txt has {data.shape[1]} columns, 10 expected")
    time = data[:, 0]
    rises = waveform.rising_edges(time, data[:, 1], vdd / 2)
    last = min(edges["ph0"][-1], time[-1]) - waveform.SAMPLE_READ - REFERENCE_PERIOD / 4
    rises = rises[(rises > skip) & (rises < last)]
    words = waveform.sample_words(time, data[:, 2:], rises, vdd)
    return waveform.decision_delay(edges["ph0"], rises, words)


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
    # e_dbg registers e on each rising edge. A quarter period later it holds the e that the
    # filter took on that edge.
    logic = waveform.bus(signals, "e_dbg", 16, reference + E_DBG_READ, signed=True) / 16.0 / 8
    return error, logic, reference


def first_tracked_edge(edges, signals, reference):
    """Index of the first ref_clk rise taken with tracking high, and of the edge paired with the
    divider start, reference[0]."""
    if "tracking" not in signals:
        raise waveform.MeasurementError("tracking flag missing from the VCD")
    tracked = edges["ref_clk"][waveform.sample(signals["tracking"], edges["ref_clk"]) == 1]
    if tracked.size == 0:
        raise waveform.MeasurementError("the loop never started tracking")
    first = int(np.searchsorted(edges["ref_clk"], tracked[0]))
    paired = int(np.searchsorted(edges["ref_clk"], reference[0]))
    return first, paired


# ------------------------------------------------------------------------------------------------
# Whole-loop figures
# ------------------------------------------------------------------------------------------------

def figures(folder, vdd, ratio, delay=0.0):
    edges, signals = read_run(folder, vdd)
    error, logic, reference = tracked_error(edges, signals, ratio, delay)
    if "tracking" not in signals:
        raise waveform.MeasurementError("tracking flag missing from the VCD")

    # Both are judged from the second edge on because the logic's e lags its sample by a cycle.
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
        counts = waveform.cycle_count_errors(edges["ph0"], edges["ref_clk"] + delay,
                                             last - WINDOW, last, ratio)
        results["correction_sign"] = waveform.correction_sign(
            error, CORRECTION, waveform.sign_floor(counts), CORRECTION_LEAST)
    return results, error_ps, logic_ps


# ------------------------------------------------------------------------------------------------
# Transistor leg
# ------------------------------------------------------------------------------------------------

HOLD_CYCLES      = 10             # tracked cycles in lock before the step lands
STEP_HZ          = 40e6           # word step, towards the middle of the fine range
STEP_MARGIN      = 12             # fine codes kept clear of either end after the step
STEP_WRITE       = 1              # tracked cycle whose edge takes WORD_HIGH of the step
LEG_TRACKED      = 26             # tracked cycles of the leg
READ_CYCLES      = 3              # reference cycles after the self-test before its read
SHIFT_AFTER      = 0.5e-9         # stop this long after the release edge's source edge
SHIFT_RANGE      = (-0.3, 1.3)    # DCO periods of reference shift the leg accepts
START_LIMIT      = 0.05           # periods of first tracked error that count as in lock
WAIT_RANGE       = (0.25, 0.75)   # periods from the restart release to the clk4 edge taking it
XTRTOL           = 7

# At ff a 4.8 ps step stopped the five blocks on a nan solution as clk4 finished a rise (loop
# notes). ff takes 60 steps a period there.
LEG_MAX_STEP     = {"tt": 4.8e-12, "ss": 4.8e-12, "ff": 4.0e-12}
OPEN_LOOP_CYCLES = 2              # reference cycles of the open-loop run
OPEN_LOOP_SKIP   = 1e-9           # ring start-up left out of its frequency


def leg_max_step(corner):
    """Maximum time step of the leg, its open-loop run and the whole loop at a corner."""
    if corner not in LEG_MAX_STEP:
        raise ValueError(f"no leg time step for corner {corner}")
    return LEG_MAX_STEP[corner]


def leg_schedule(start_cycle):
    """Reference cycles of the leg's events, counted from the first reference edge."""
    release = start_cycle + RELEASE_CYCLES
    tracked = release + 1
    schedule = {
        "start": start_cycle,
        "selftest": start_cycle,
        "release": release,
        "preset": release,
        "tracked": tracked,
        "step_low": tracked + STEP_WRITE - 1,
        "step_high": tracked + STEP_WRITE,
        "read": start_cycle + SELFTEST_CYCLES + READ_CYCLES,
        "end": tracked + LEG_TRACKED,
    }
    if schedule["step_low"] <= schedule["preset"]:
        raise ValueError("the step write would come before the preset write")
    if schedule["read"] + 1 >= schedule["end"]:
        raise ValueError("the self-test is not read within the leg")
    return schedule


def step_ratio(ratio, fine, gain):
    """Word after a step of about STEP_HZ that moves the fine code towards the middle.

    G in Q9.3 is fine codes per period a cycle. A step of dN moves the settled code by dN G.
    The code rises with falling frequency. A lock point below the middle takes a step down.
    """
    if not 0 <= fine < FINE_CODES or not gain > 0:
        raise ValueError(f"fine code {fine} or gain {gain} out of range")
    codes_per_period = gain / 2 ** GAIN_FRACTION
    direction = -1 if fine < FINE_CODES // 2 else 1
    room = (FINE_CODES - 1 - STEP_MARGIN - fine) if direction < 0 else (fine - STEP_MARGIN)
    step = STEP_HZ / REFERENCE_HZ
    if step * codes_per_period > room:
        step = room / codes_per_period
    if step * codes_per_period < 4:
        raise ValueError(f"fine code {fine} leaves no room for a word step")
    return ratio + direction * step


def leg_plan(band, fine, gain, word_before, word_after, preset):
    """Register plan of the leg and its schedule: the lock codes, the word, manual start with
    the feed-forward off and the self-test, the integrator preset and the word step."""
    plan, start_cycle = register_plan(band, fine, gain, word_before,
                                      CONTROL_START | FEEDFORWARD_OFF | SELFTEST_RUN)
    schedule = leg_schedule(start_cycle)
    whole, fraction = preset
    low, high = word_writes(word_after)
    plan += [
        (schedule["preset"], FINE, whole | (fraction << 8)),
        (schedule["step_low"], *low),
        (schedule["step_high"], *high),
    ]
    return sorted(plan), schedule


def open_loop_frequency(folder, vdd, skip=OPEN_LOOP_SKIP):
    """DCO frequency from the ph0 rises of the open-loop run after its start-up."""
    data = np.loadtxt(Path(folder) / "open_loop.txt", skiprows=1, ndmin=2)
    if data.shape[1] < 2:
        raise waveform.MeasurementError("open_loop.txt has no ph0 column")
    rises = waveform.rising_edges(data[:, 0], data[:, 1], vdd / 2)
    rises = rises[rises > skip]
    if rises.size < 8:
        raise waveform.MeasurementError(f"{rises.size} ph0 rises in the open-loop run")
    return (rises.size - 1) / (rises[-1] - rises[0])


def predict_first_error(edges, release, stop, ratio, delay, period_guess):
    """First tracked error of a run cut at stop, as the deck's control lines predict it."""
    ring = edges["ph4"][edges["ph4"] < stop]
    reference = edges["ref_clk"][edges["ref_clk"] < stop]
    after = ring[ring > release]
    if after.size == 0 or reference.size == 0:
        raise waveform.MeasurementError("no ring edge after the release before the stop")
    anchor, last = after[0], ring[-1]
    early = ring[ring > last - 8.5 * period_guess]
    periods = np.floor((last - early[0]) / period_guess + 0.5)
    period = (last - early[0]) / periods
    decision = reference[-1] + REFERENCE_PERIOD + delay
    return ratio - (decision - anchor) / period


def predict_release_wait(edges, restart_rise, stop, period_guess):
    """Wait from the coming restart release to the next ph4 rise, in periods, as the deck's
    first stop predicts it: the release comes one reference cycle after the restart's rise."""
    ring = edges["ph4"][edges["ph4"] < stop]
    if ring.size < 10 or not restart_rise < stop:
        raise waveform.MeasurementError("too few ring edges before the first stop")
    last = ring[-1]
    early = ring[ring > last - 8.5 * period_guess]
    period = (last - early[0]) / np.floor((last - early[0]) / period_guess + 0.5)
    due = (restart_rise + REFERENCE_PERIOD - last) / period
    return 1 - (due - np.floor(due))


def cycle_edges(reference_edges, cycles, shift_window=0.5e-9):
    """Index of the ref_clk rise of each reference cycle, counted from the first source edge."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    found = []
    for cycle in np.atleast_1d(cycles):
        nominal = FIRST_EDGE + cycle * REFERENCE_PERIOD
        index = int(np.argmin(np.abs(reference_edges - nominal)))
        if abs(reference_edges[index] - nominal) > shift_window:
            raise waveform.MeasurementError(f"no ref_clk rise near cycle {cycle}")
        found.append(index)
    return np.array(found)


def selftest_error(edges, signals, schedule, ratios, delay):
    """Self-test read-back less the DCO periods counted in the waveform over its window, both in
    eighths, with the read-back and the count.

    The window runs between the samplers' decisions on the edge that takes the self-test write
    and 32 edges later. Each cycle is judged against the word that the logic held for it, the
    new one from the cycle of the WORD_HIGH write on.
    """
    first = schedule["selftest"]
    cycles = np.arange(first, first + SELFTEST_CYCLES)
    nominal = np.where(cycles >= schedule["step_high"], ratios[1], ratios[0])
    index = cycle_edges(edges["ref_clk"], [first, first + SELFTEST_CYCLES])
    decisions = edges["ref_clk"][index] + delay
    advance = np.diff(waveform.phase_at(edges["ph0"], decisions))[0]
    counted = 8 * (advance - nominal.sum())

    read_at = edges["ref_clk"][cycle_edges(edges["ref_clk"], [schedule["read"] + 1])[0]]
    code = waveform.bus(signals, "reg_rdata", 16, [read_at], signed=True)[0]
    result = code / 2 ** SELFTEST_FRACTION_BITS
    return result - counted, result, counted


def leg_figures(folder, vdd, ratios, schedule, delay, period_ps):
    """Figures of the leg and its error against the applied word at each tracked cycle."""
    edges, signals = read_run(folder, vdd)
    error, logic, reference = tracked_error(edges, signals, ratios[0], delay)
    if "tracking" not in signals:
        raise waveform.MeasurementError("tracking flag missing from the VCD")

    # Which clk4 edge takes a release that lands near it cannot be told from the waveform.
    release, start = divider_start(edges, signals)
    wait = (start - release) * ratios[0] * REFERENCE_HZ
    if not WAIT_RANGE[0] <= wait <= WAIT_RANGE[1]:
        raise waveform.MeasurementError(f"restart release {wait:.3f} periods before its clk4 "
                                        f"edge, outside {WAIT_RANGE[0]} to {WAIT_RANGE[1]}")

    # tracked cycle 0 is the second paired edge, and the logic's e lags its sample by a cycle
    tracked = cycle_edges(edges["ref_clk"], schedule["tracked"])[0]
    paired = int(np.searchsorted(edges["ref_clk"], reference[0]))
    if tracked != paired + 1:
        raise waveform.MeasurementError(f"divider start paired with edge {paired}, tracking "
                                        f"expected from edge {tracked}")
    error, logic, reference = error[1:-1], logic[2:], reference[1:-1]
    logic = logic[:error.size]
    tracking = waveform.sample(signals["tracking"], reference + 0.5 * REFERENCE_PERIOD)
    if tracking[0] != 1 or not np.all(tracking == 1):
        raise waveform.MeasurementError("loop not tracking through the leg")
    if error.size < HOLD_CYCLES + STEP_WRITE + waveform.CORRECTION_CYCLES + 4:
        raise waveform.MeasurementError(f"{error.size} tracked cycles in the leg")

    step = ratios[1] - ratios[0]
    landing = waveform.step_landing(error, logic, step, STEP_WRITE)
    if landing < HOLD_CYCLES:
        raise waveform.MeasurementError(f"step lands at tracked cycle {landing}, within the "
                                        f"{HOLD_CYCLES} held cycles")
    applied = waveform.stepped_error(error, step, landing)

    counts = waveform.cycle_count_errors(edges["ph0"], edges["ref_clk"] + delay, tracked,
                                         tracked + HOLD_CYCLES, ratios[0])
    selftest, result, counted = selftest_error(edges, signals, schedule, ratios, delay)
    held = applied[:HOLD_CYCLES] * period_ps
    floor = waveform.sign_floor(counts)
    cycles = waveform.CORRECTION_CYCLES
    figures = {
        "count_error_periods": abs(waveform.worst(counts)),
        "count_error_hold_periods": abs(counts.sum()),
        "correction_sign": waveform.step_correction_sign(applied, step, landing, floor),
        "correction_excess_periods": float(applied[landing + cycles] - applied[landing]
                                           - cycles * step),
        "correction_floor_periods": floor,
        "selftest_error_lsb": abs(selftest),
        "selftest_eighths": result,
        "selftest_counted_eighths": counted,
        "leg_phase_error_ps": abs(held.mean()),
        "leg_phase_error_signed_ps": held.mean(),
        "leg_worst_held_ps": abs(waveform.worst(held)),
        "start_error_periods": applied[0],
        "step_landing_cycle": landing,
        "leg_tracked_cycles": applied.size,
        "leg_logic_spread_ps": float(np.mean(applied[:HOLD_CYCLES] - logic[:HOLD_CYCLES])
                                     * period_ps),
    }
    return figures, applied, logic


def agreement_leg(corner, band, preset, gain, ratios, frequency, fine_step_hz, start_error,
                  tracked_cycles, delay, delays=None):
    """What the leg measured, for the model's run of the same step.

    | Key | Meaning |
    |---|---|
    | corner | corner name |
    | band | band of the register plan |
    | fine, fine_fraction | integrator preset, written at the aligned release |
    | gain_field | GAIN register, G in Q9.3 |
    | word_before, word_after | ratios before and after the step |
    | step_write_cycle | tracked cycle whose edge takes the WORD_HIGH write of the step |
    | frequency_hz | DCO frequency in the open-loop run at the settled code, under loop loads |
    | fine_step_hz | frequency drop for one fine code in that band |
    | start_error_periods | waveform error at tracked cycle 0, the edge on which tracking rises |
    | tracked_cycles | tracked cycles measured |
    | sampling_delay_s | ref_clk crossing to the samplers' decision |

    delays adds the counter, copy, clk4 tap and divider delays that the settling run measured
    (counter_delay_s, copy_delay_s, clk4_delay_s, divider_delay_s), in place of the model's
    corner figures. The open-loop frequency is taken at the settled whole code, which the
    register plan writes as fine before the start. The preset then moves it by fine_fraction
    and the whole-code difference.
    """
    whole, fraction = preset
    return {
        "corner": corner,
        "band": int(band),
        "fine": int(whole),
        "fine_fraction": int(fraction),
        "gain_field": int(gain),
        "word_before": float(ratios[0]),
        "word_after": float(ratios[1]),
        "step_write_cycle": STEP_WRITE,
        "frequency_hz": float(frequency),
        "fine_step_hz": float(fine_step_hz),
        "start_error_periods": float(start_error),
        "tracked_cycles": int(tracked_cycles),
        "sampling_delay_s": float(delay),
        **{key: float(value) for key, value in (delays or {}).items()},
    }
