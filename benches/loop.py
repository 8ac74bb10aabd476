#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# loop.py
# Whole transistor loop with co-simulated logic
# ------------------------------------------------------------------------------------------------
"""Closed-loop bench: preset near lock, a word step at cycle 0, lock figures from the waveform."""

import argparse
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import dco, spice, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LOGIC_LIBRARY = ROOT / "build" / "logic" / "adpll_cosim.so"
TOP = ROOT / "circuits" / "adpll_top.sp"

# ------------------------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------------------------

REFERENCE_HZ = 400e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
FIRST_EDGE = 1e-9
RESET_EDGE = 0.2e-9              # d_source drops changes in the first 0.1 ns or so
EDGE_TIME = 20e-12
SOURCE_OHMS = 50
SOURCE_FARADS = 20e-15        # the source's wiring and pad at ref_in, see the loop notes
CI_CORNERS = ("tt",)          # other corners run outside CI, by make loop-corners
OUTPUT_LOAD = 20e-15

FRACTION_BITS = 24
TARGET_HZ = 4.15625e9
STEP_HZ = 10e6
WINDOW = 32
BOUND_PS = 10.0

SEQUENCE_CYCLES = 11          # start to tracking: open-loop flush, aligned restart, acquire
STEP_DELAY_CYCLES = 4         # tracking before the word step
RUN_CYCLES = 80               # after the step, within the 200-cycle limit
MAX_STEP = 3e-12               # 4.8 ps (50 a period) stopped whole-loop runs, see the loop notes

RELEASE_DELAY = 5e-12        # logic output edge to its mid-swing
PRESET_WINDOW = (12, 20)      # open-loop cycles that give the preset frequency


def word_fields(ratio):
    """Integer and fractional fields of a frequency word; raises outside 4.24 bits."""
    if not 0 < ratio < 16:
        raise ValueError(f"ratio {ratio} outside 4 integer bits")
    scaled = int(round(ratio * 2 ** FRACTION_BITS))
    return scaled >> FRACTION_BITS, scaled & (2 ** FRACTION_BITS - 1)


def gain_field(fine_step_hz):
    """Gain register G in Q8.4: fine codes per DCO period per reference cycle."""
    if fine_step_hz <= 0:
        raise ValueError("fine step must be positive")
    gain = REFERENCE_HZ / fine_step_hz
    field = int(round(gain * 16))
    if not 0 < field < 4096:
        raise ValueError(f"gain {gain:.1f} outside the Q8.4 register")
    return field


def register_plan(band, fine, gain, start_word, step_word):
    """Register writes, one a reference cycle, and the cycle index of the word step."""
    start_integer, start_fraction = start_word
    step_integer, step_fraction = step_word
    writes = [
        (6, gain),
        (4, band),
        (5, fine),
        (1, start_fraction & 0xFFFF),
        (2, (start_integer << 8) | (start_fraction >> 16)),
        (0, 0b011),
    ]
    first = 2
    plan = [(first + index, address, data) for index, (address, data) in enumerate(writes)]
    step_cycle = first + len(writes) + SEQUENCE_CYCLES + STEP_DELAY_CYCLES
    plan.append((step_cycle - 1, 1, step_fraction & 0xFFFF))
    plan.append((step_cycle, 2, (step_integer << 8) | (step_fraction >> 16)))
    return plan, step_cycle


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


def plan_rotation(start_error, release_wait):
    """Ring rotation, in eighths, that brings the first tracked error nearest zero.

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
        score = abs(predicted) + (0.5 if margin < 0.1 else 0.0)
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

def deck(header, netlist, corner, stop_time, max_step, rotation):
    vdd = corner["vdd"]
    ports = (["ref_in", "clk_out_p", "clk_out_n", "rst_n", "reg_write"]
             + [f"reg_address{b}" for b in range(4)] + [f"reg_wdata{b}" for b in range(16)]
             + [f"reg_rdata{b}" for b in range(16)] + [f"e_dbg{b}" for b in range(16)]
             + [f"fine_code{b}" for b in range(7)] + ["tracking", "vdd", "0"])
    digital = " ".join(ports[3:25])
    observed = " ".join([f"e_dbg{b}" for b in range(16)] + [f"fine_code{b}" for b in range(7)]
                        + ["tracking", "rst_n", "xtop.d_restart"])
    high = REFERENCE_PERIOD / 2 - EDGE_TIME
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

* Register port
aregisters [{digital}] registers

* Design
xtop {' '.join(ports)} adpll_top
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
wrdata analog.txt v(xtop.ph0) v(xtop.ref_clk) v(xtop.div_clk) v(xtop.clk4) i(vsupply)
eprvcd {observed} > digital.vcd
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
# Figures
# ------------------------------------------------------------------------------------------------

def figures(folder, vdd, ratio, step_cycle, total_cycles):
    data = np.loadtxt(folder / "analog.txt", skiprows=1, ndmin=2)
    if data.shape[1] < 6:
        raise waveform.MeasurementError("analog.txt lacks columns")
    time, ph0, ref_clk = data[:, 0], data[:, 1], data[:, 2]
    oscillator = waveform.rising_edges(time, ph0, vdd / 2)
    reference = waveform.rising_edges(time, ref_clk, vdd / 2)
    if reference.size < step_cycle + WINDOW + 1:
        raise waveform.MeasurementError("too few reference edges in the run")
    signals = waveform.read_vcd((folder / "digital.vcd").read_text())

    period = 1 / (ratio * REFERENCE_HZ)
    after = reference[step_cycle:]
    error_eighths = waveform.bus(signals, "e_dbg", 16, after, signed=True) / 16.0
    error_ps = error_eighths / 8 * period * 1e12
    if "tracking" not in signals:
        raise waveform.MeasurementError("tracking flag missing from the VCD")
    tracking = waveform.sample(signals["tracking"], after)
    if not np.all(tracking == 1):
        raise waveform.MeasurementError("loop not tracking through the measured cycles")

    last = reference.size - 1
    first = last - WINDOW
    phase_error = error_ps[-WINDOW:].mean()
    counted = waveform.count_error(oscillator, reference, first, last, ratio)
    settled = waveform.settle_cycle(error_ps, WINDOW, BOUND_PS)
    return {
        "phase_error_ps": abs(phase_error),
        "phase_error_signed_ps": phase_error,
        "count_error_periods": abs(counted),
        "settle_cycles": settled if settled is not None else float("nan"),
        "cycles_after_step": error_ps.size,
    }, error_ps


def start_point(folder, vdd, ratio):
    """Start of tracking in a run: the first tracked error in periods, the wait from the restart
    release to the next clk4 edge in periods, the index of the first tracked reference edge, and
    the DCO frequency over the open-loop cycles before the restart."""
    data = np.loadtxt(folder / "analog.txt", skiprows=1, ndmin=2)
    if data.shape[1] < 6:
        raise waveform.MeasurementError("analog.txt lacks columns")
    time, ph0, ref_clk, clk4 = data[:, 0], data[:, 1], data[:, 2], data[:, 4]
    reference = waveform.rising_edges(time, ref_clk, vdd / 2)
    oscillator = waveform.rising_edges(time, ph0, vdd / 2)
    taps = waveform.rising_edges(time, clk4, vdd / 2)
    signals = waveform.read_vcd((folder / "digital.vcd").read_text())
    for name in ("tracking", "xtop.d_restart"):
        if name not in signals:
            raise waveform.MeasurementError(f"{name} missing from the VCD")
    tracked = reference[waveform.sample(signals["tracking"], reference) == 1]
    if tracked.size < 2:
        raise waveform.MeasurementError("the loop never started tracking")
    error = waveform.bus(signals, "e_dbg", 16, tracked[1:2], signed=True)[0] / 16.0 / 8
    times, levels = signals["xtop.d_restart"]
    falls = times[1:][(levels[:-1] == 1) & (levels[1:] == 0)]
    falls = falls[falls < tracked[0]]
    if falls.size == 0:
        raise waveform.MeasurementError("no restart release before tracking")
    release = falls[-1] + RELEASE_DELAY
    after = taps[taps > release]
    if after.size < 2:
        raise waveform.MeasurementError("no clk4 edge after the restart release")
    period = 1 / (ratio * REFERENCE_HZ)
    first = int(np.searchsorted(reference, tracked[0]))
    window = reference[PRESET_WINDOW[0]:PRESET_WINDOW[1] + 1]
    if window.size < 2:
        raise waveform.MeasurementError("too few reference edges before the restart")
    advance = np.diff(waveform.phase_at(oscillator, window[[0, -1]]))[0]
    frequency = advance / (window[-1] - window[0])
    return float(error), float((after[0] - release) / period), first - 1, float(frequency)


def preset_code(code, frequency, target, fine_step_hz):
    """Integrator preset that puts the DCO on target: (code, fraction in 1/256)."""
    exact = code + (frequency - target) / fine_step_hz
    whole = int(np.floor(exact))
    fraction = int(round((exact - whole) * 256))
    if fraction == 256:
        whole, fraction = whole + 1, 0
    if not 0 <= whole <= 126:
        raise ValueError(f"preset code {exact:.2f} outside the fine range")
    return whole, fraction


def cpu_figures(log_text):
    points = spice.measures(log_text, ["Transient timepoints", "Transient analysis time"])
    seconds = points["Transient analysis time"]
    return {
        "seconds_per_step": seconds / max(points["Transient timepoints"], 1),
        "run_minutes": seconds / 60,
    }


# ------------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------------

def lock_point(header, netlist, folder, start_hz):


    band, fine, fine_step_hz = dco.lock_codes(start_hz, header, netlist, folder)
    return band, fine, fine_step_hz


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rotation", type=int, help="ring .ic rotation in eighths, or a preset run")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES)
    parser.add_argument("--all-corners", action="store_true",
                        help="run at a corner outside CI too (make loop-corners)")
    parser.add_argument("--preset", help="band,fine,fine_step_hz instead of a DCO run (bring-up)")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the waveforms of the last run again (bring-up)")
    args = parser.parse_args(argv)

    header, netlist = spice.corner_files()
    corner = spice.corner_params()
    if corner["corner"] not in CI_CORNERS and not args.all_corners:
        raise spice.SimulationError(
            f"the whole transistor loop runs at {', '.join(CI_CORNERS)} under signoff; the "
            f"{corner['corner']} run takes too long for CI and runs by make loop-corners")
    folder = spice.work_dir("loop")
    if not LOGIC_LIBRARY.is_file():
        raise spice.SimulationError(f"logic library {LOGIC_LIBRARY} not built (make logic)")

    final_ratio = TARGET_HZ / REFERENCE_HZ
    start_ratio = (TARGET_HZ - STEP_HZ) / REFERENCE_HZ
    if args.preset:
        band, fine, fine_step_hz = (float(v) for v in args.preset.split(","))
        band, fine = int(band), int(fine)
    else:
        band, fine, fine_step_hz = lock_point(header, netlist, spice.work_dir("loop-dco"),
                                              start_ratio * REFERENCE_HZ)
    plan, step_cycle = register_plan(band, fine, gain_field(fine_step_hz),
                                     word_fields(start_ratio), word_fields(final_ratio))
    source_file(plan, folder / "registers.txt")

    total_cycles = step_cycle + args.cycles
    stop_time = FIRST_EDGE + (total_cycles + 0.25) * REFERENCE_PERIOD
    max_step = MAX_STEP
    spice.spiceinit(folder)

    # Short run to the first tracked cycles: the ring's start phase and the integrator preset
    rotation = args.rotation
    if rotation is None and not args.measure_only:
        preset = spice.work_dir("loop-preset")
        spice.spiceinit(preset)
        source_file(plan, preset / "registers.txt")
        preset_stop = FIRST_EDGE + (step_cycle - STEP_DELAY_CYCLES + 3.25) * REFERENCE_PERIOD
        spice.run(deck(header, netlist, corner, f"{preset_stop:.6e}", f"{max_step:.4e}", 0),
                  preset, "preset", stop_time=preset_stop)
        start_error, release_wait, first_tracked, frequency = start_point(
            preset, corner["vdd"], start_ratio)
        rotation, predicted, _ = plan_rotation(start_error, release_wait)
        whole, fraction = preset_code(fine, frequency, start_ratio * REFERENCE_HZ, fine_step_hz)
        plan.append((first_tracked, 5, whole | (fraction << 8)))
        source_file(plan, folder / "registers.txt")
        print(f"preset run: first error {start_error:+.3f} periods, release wait "
              f"{release_wait:.3f}, rotation {rotation}, predicted {predicted:+.3f}, "
              f"{frequency / 1e9:.5f} GHz at code {fine}, preset {whole}+{fraction}/256 "
              f"from edge {first_tracked}", file=sys.stderr)

    if args.measure_only:
        text = (folder / "loop.log").read_text()
    else:
        text = spice.run(deck(header, netlist, corner, f"{stop_time:.6e}", f"{max_step:.4e}",
                              rotation),
                         folder, "loop", stop_time=stop_time)

    results, error_ps = figures(folder, corner["vdd"], final_ratio, step_cycle, total_cycles)
    start_error = start_point(folder, corner["vdd"], start_ratio)[0]
    results["start_error_periods"] = start_error
    results["rotation"] = rotation if rotation is not None else float("nan")
    np.savetxt(folder / "phase_error_ps.txt", error_ps, fmt="%.3f")
    results.update(cpu_figures(text))
    results["devices"] = count_devices(netlist, TOP)
    results["band"] = band
    results["preset_fine"] = fine
    spice.print_figures(results, "loop")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waveform.MeasurementError, ValueError, OSError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
