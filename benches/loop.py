#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# loop.py
# Transistor loop: split pair, or the whole loop
# ------------------------------------------------------------------------------------------------
"""Loop bench: settling run, transistor leg and the model's agreement, or the whole loop."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spice, system, waveform  # noqa: E402
from measure.loopdeck import (  # noqa: E402
    FIRST_EDGE, LOGIC_LIBRARY, OPEN_LOOP_CYCLES, REFERENCE_HZ, REFERENCE_PERIOD, SELFTEST,
    SEQUENCE_CYCLES, SHIFT_RANGE, START_LIMIT, WAIT_RANGE, TARGET_HZ, TOP, XTRTOL, agreement_leg,
    analog_edges, count_devices, cpu_figures, deck, divider_start, figures, first_tracked_edge,
    gain_field, leg_decision, leg_figures, leg_max_step, leg_plan, lock_point,
    open_loop_frequency, preset_code, read_run, register_plan, ring_slope, shift_lines,
    source_file, step_ratio, tracked_error, word_fields, word_ratio)

CI_CORNERS       = ("tt",)        # the whole loop's other corners run by make loop-corners
RUN_CYCLES       = 80             # tracked cycles of the whole loop, within the 200-cycle limit
START_ERROR      = 0.15           # periods, the phase error the whole loop starts from
PRESET_CYCLES    = 8              # open-loop cycles before the divider start, for the preset


class MissingPart(RuntimeError):
    """A part of the split pair that is not built yet or did not pass."""


def sampler_delay(header, netlist, corner, band, fine):
    """Samplers' decision after the ref_clk crossing, on the transistor DCO and TDC."""
    from measure import settling

    folder = settling.spice_folder(spice.work_dir("loop-delays"))
    return settling.block_delays(header, netlist, corner, folder, band, fine,
                                 TARGET_HZ)["sampler_delay"]


def child_minutes(since):
    return (spice.child_cpu_seconds() - since) / 60


# ------------------------------------------------------------------------------------------------
# Whole loop: start phase by ring rotation from a preset run
# ------------------------------------------------------------------------------------------------

def plan_rotation(start_error, release_wait, aim=START_ERROR):
    """Ring rotation, in eighths, that brings the first tracked error nearest +aim or -aim.

    start_error is the first tracked error in periods with the ring unrotated, and release_wait
    the time from the restart release to the next clk4 rise, in periods. Rotating the ring by r
    eighths moves every DCO edge r/8 period earlier. The divider starts r/8 later against the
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


def start_point(folder, vdd, ratio):
    """Start of tracking in a preset run: the first tracked error in periods, the wait from the
    restart release to the next clk4 edge in periods, the cycle whose write lands as tracking
    begins, and the DCO frequency over the open-loop cycles before the divider start."""
    edges, signals = read_run(folder, vdd)
    error, _logic, reference = tracked_error(edges, signals, ratio)
    release, start = divider_start(edges, signals)
    period = 1 / (ratio * REFERENCE_HZ)
    first, paired = first_tracked_edge(edges, signals, reference)
    window = edges["ref_clk"][paired - PRESET_CYCLES:paired + 1]
    if window.size < 2 or paired < PRESET_CYCLES:
        raise waveform.MeasurementError("too few open-loop cycles before the divider start")
    advance = np.diff(waveform.phase_at(edges["ph0"], window[[0, -1]]))[0]
    frequency = advance / (window[-1] - window[0])
    return float(error[1]), float((start - release) / period), first - 1, float(frequency)


def whole_loop(args, header, netlist, corner):
    if corner["corner"] not in CI_CORNERS and os.environ.get("ADPLL_LOOP_CORNERS") != "all":
        raise spice.SimulationError(
            f"the whole transistor loop runs at {', '.join(CI_CORNERS)} by make loop; the "
            f"{corner['corner']} run takes too long and runs by make loop-corners")
    folder = spice.work_dir("loop")
    ratio = TARGET_HZ / REFERENCE_HZ
    band, fine, fine_step_hz = lock_point(header, netlist, spice.work_dir("loop-dco"), TARGET_HZ)
    plan, start_cycle = register_plan(band, fine, gain_field(fine_step_hz), word_fields(ratio))
    source_file(plan, folder / "registers.txt")

    total_cycles = start_cycle + SEQUENCE_CYCLES + args.cycles
    stop_time = FIRST_EDGE + (total_cycles + 0.25) * REFERENCE_PERIOD
    max_step = leg_max_step(corner["corner"])
    spice.spiceinit(folder)

    # Short run to the first tracked cycles: the ring's start phase and the integrator preset
    rotation = args.rotation
    if rotation is None and not args.measure_only:
        preset = spice.work_dir("loop-preset")
        spice.spiceinit(preset)
        source_file(plan, preset / "registers.txt")
        preset_stop = FIRST_EDGE + (start_cycle + SEQUENCE_CYCLES + 3.25) * REFERENCE_PERIOD
        spice.run(deck(header, netlist, corner, f"{preset_stop:.6e}", f"{max_step:.4e}", 0),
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
        text = spice.run(deck(header, netlist, corner, f"{stop_time:.6e}", f"{max_step:.4e}",
                              rotation),
                         folder, "loop", stop_time=stop_time)
        cpu_seconds = spice.child_cpu_seconds() - before

    # the samplers' decision against the ring's own ph0 crossings, as the settling run takes it
    slope = ring_slope(spice.work_dir("loop-preset"), corner["vdd"])
    delay = sampler_delay(header, netlist, corner, band, fine)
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
    return results


# ------------------------------------------------------------------------------------------------
# Split pair
# ------------------------------------------------------------------------------------------------

def settled_codes(settled):
    """Band and whole fine code from what the settling run returns."""
    try:
        if isinstance(settled, dict):
            band, fine = settled["band"], settled["fine"]
        else:
            band, fine = settled[0], settled[1]
        band, fine = int(band), int(np.floor(float(fine)))
    except (KeyError, IndexError, TypeError, ValueError):
        raise spice.SimulationError(f"settled codes {settled!r} are not a band and fine code") \
            from None
    return band, fine


def settling_run(header, netlist, corner, codes):
    """Figures and settled codes of the settling run, from the DCO's band, fine code and fine
    step."""
    try:
        from measure import settling
    except ImportError as missing:
        raise MissingPart(f"the settling run (measure.settling) is not built: {missing}") \
            from None
    result = settling.run(header, netlist, corner, spice.work_dir("loop-settling"), TARGET_HZ,
                          codes)
    if not (isinstance(result, tuple) and len(result) == 2 and isinstance(result[0], dict)):
        raise spice.SimulationError("the settling run returned no figures and codes")
    found, settled = result
    named = {}
    for key, value in found.items():
        name = key if key == "phase_error_ps" or key.startswith("settl") else f"settling_{key}"
        named[name] = float(value)
    if "phase_error_ps" not in named:
        raise spice.SimulationError("the settling run printed no phase_error_ps")
    return named, settled_codes(settled)


def stand_in_delays(results):
    """The settling run's measured delays in the model's terms, in seconds."""
    names = {"counter_delay_s": "settling_counter_delay_ps",
             "copy_delay_s":    "settling_copy_delay_ps",
             "clk4_delay_s":    "settling_tap4_delay_ps"}
    if not all(name in results for name in list(names.values()) + ["settling_divider_delay_ps"]):
        return {}
    delays = {key: results[name] * 1e-12 for key, name in names.items()}
    # the model's divider delay runs from the ph4 rise, through the clk4 tap
    delays["divider_delay_s"] = (results["settling_tap4_delay_ps"]
                                 + results["settling_divider_delay_ps"]) * 1e-12
    return delays


def open_loop_run(header, netlist, corner, band, fine):
    """DCO frequency and ring slope of the five blocks at one code, under the loop's loads."""
    folder = spice.work_dir("loop-open")
    spice.spiceinit(folder, [f"set xtrtol={XTRTOL}"])
    stop = OPEN_LOOP_CYCLES * REFERENCE_PERIOD
    text = system.system_deck(
        header, netlist, corner["vdd"], band, fine, stop, ["v(ph0)"],
        measures=["set wr_singlescale", "set wr_vecnames", "wrdata open_loop.txt v(ph0)"],
        max_step=leg_max_step(corner["corner"]), ratio=10,
        title="open-loop run at the settled code")
    spice.run(text, folder, "open_loop", stop_time=stop)
    frequency = open_loop_frequency(folder, corner["vdd"])
    return frequency, ring_slope(folder, corner["vdd"], name="open_loop.txt")


def leg_run(header, netlist, corner, folder, plan, schedule, delay, ratio, frequency,
            measure_only):
    """The leg's one transient with its reference shifts; returns its log and CPU seconds."""
    stop_time = FIRST_EDGE + (schedule["end"] + 0.25) * REFERENCE_PERIOD
    shift = shift_lines(corner["vdd"], schedule["release"], delay, ratio, 1 / frequency,
                        corner["corner"])
    if measure_only:
        return (folder / "leg.log").read_text(), float("nan")
    spice.spiceinit(folder)
    source_file(plan, folder / "registers.txt", read_from=schedule["read"], read_address=SELFTEST)
    before = spice.child_cpu_seconds()
    max_step = leg_max_step(corner["corner"])
    text = spice.run(deck(header, netlist, corner, f"{stop_time:.6e}", f"{max_step:.4e}",
                          shift=shift, read_back=True, xtrtol=XTRTOL,
                          title="transistor leg", samples=True),
                     folder, "leg", stop_time=stop_time)
    return text, spice.child_cpu_seconds() - before


def printed_shift(text, period, stops):
    """What the deck's control lines measured and shifted, checked for range."""
    found = spice.measures(text, ["release_wait", "settle_shift", "first_error", "shift",
                                  "anchor_wait", "refclk_last"])
    if not stops[0] < found["refclk_last"] < stops[1]:
        raise spice.SimulationError(f"second shift measured at {found['refclk_last']:.4e} s, "
                                    f"not between the stops")
    shift = found["shift"] / period
    if not SHIFT_RANGE[0] <= shift <= SHIFT_RANGE[1]:
        raise spice.SimulationError(f"reference shift of {shift:+.3f} periods outside "
                                    f"{SHIFT_RANGE[0]} to {SHIFT_RANGE[1]}")
    if not WAIT_RANGE[0] <= found["anchor_wait"] <= WAIT_RANGE[1]:
        raise spice.SimulationError(f"restart release {found['anchor_wait']:.3f} periods before "
                                    f"the clk4 edge that takes it")
    return found


def split_pair(args, header, netlist, corner):
    results, failures = {}, []
    folder = spice.work_dir("loop")
    ratio = TARGET_HZ / REFERENCE_HZ

    # DCO lock codes and fine step
    since = spice.child_cpu_seconds()
    band, fine, fine_step_hz = lock_point(header, netlist, spice.work_dir("loop-dco"), TARGET_HZ)
    results["dco_cpu_minutes"] = child_minutes(since)

    # Settling run
    since = spice.child_cpu_seconds()
    try:
        found, (band, fine) = settling_run(header, netlist, corner, (band, fine, fine_step_hz))
        results.update(found)
    except MissingPart as part:
        if not args.without_settling:
            raise
        failures.append(str(part))
    results["settling_cpu_minutes"] = child_minutes(since)

    # Open-loop run at the settled code; the samplers' delay comes from the settling run's fit
    since = spice.child_cpu_seconds()
    frequency, slope = open_loop_run(header, netlist, corner, band, fine)
    results["open_loop_cpu_minutes"] = child_minutes(since)
    if "settling_sampling_delay_ps" in results:
        delay = results["settling_sampling_delay_ps"] * 1e-12
    else:
        since = spice.child_cpu_seconds()
        delay = sampler_delay(header, netlist, corner, band, fine)
        results["aperture_cpu_minutes"] = child_minutes(since)

    # Transistor leg
    gain = gain_field(fine_step_hz)
    preset = preset_code(fine, frequency, TARGET_HZ, fine_step_hz)
    word_before = word_fields(ratio)
    word_after = word_fields(step_ratio(word_ratio(word_before), preset[0], gain))
    ratios = (word_ratio(word_before), word_ratio(word_after))
    plan, schedule = leg_plan(band, fine, gain, word_before, word_after, preset)
    (folder / "plan.json").write_text(json.dumps({"plan": plan, "schedule": schedule,
                                                  "ratios": ratios}, indent=1) + "\n")
    text, cpu_seconds = leg_run(header, netlist, corner, folder, plan, schedule, delay,
                                ratios[0], frequency, args.measure_only)
    stops = shift_lines(corner["vdd"], schedule["release"], delay, ratios[0], 1 / frequency,
                        corner["corner"])[1]
    start = printed_shift(text, 1 / frequency, stops)

    # The leg's own samplers set its sampling instant. At ss their decision moved by several ps
    # with the step control across it, so the delay run's figure only places the start. Edges
    # before the start write are left out, because the band and fine writes move the ring's
    # frequency within a period there.
    planned = delay
    delay, misses = leg_decision(folder, corner["vdd"], analog_edges(folder, corner["vdd"]),
                                 FIRST_EDGE + (schedule["start"] + 1) * REFERENCE_PERIOD)
    period_ps = 1e12 / (ratios[0] * REFERENCE_HZ)
    leg, applied, logic = leg_figures(folder, corner["vdd"], ratios, schedule, delay, period_ps)
    np.savetxt(folder / "leg_error.txt", np.column_stack([applied, logic]), fmt="%.5f",
               header="waveform_periods logic_periods")
    results.update(leg)
    results.update(cpu_figures(cpu_seconds, text))
    results.update({
        "band": band, "preset_fine": preset[0], "preset_fraction": preset[1],
        "fine_step_mhz": fine_step_hz / 1e6, "open_loop_ghz": frequency / 1e9,
        "word_step_mhz": (ratios[1] - ratios[0]) * REFERENCE_HZ / 1e6,
        "predicted_start_periods": start["first_error"],
        "release_wait_periods": start["anchor_wait"],
        "reference_shift_ps": (start["settle_shift"] + start["shift"]) * 1e12,
        "sampling_delay_ps": delay * 1e12, "planned_sampling_delay_ps": planned * 1e12,
        "leg_sampler_misses": misses, "ring_slope_mv_per_ps": slope * 1e-9,
        "devices": count_devices(netlist, TOP),
    })
    if abs(leg["start_error_periods"]) > START_LIMIT:
        failures.append(f"the leg started {leg['start_error_periods']:+.3f} periods from lock")

    # Model on the same step
    since = spice.child_cpu_seconds()
    measured = agreement_leg(corner["corner"], band, preset, gain, ratios, frequency,
                             fine_step_hz, leg["start_error_periods"], applied.size, delay,
                             stand_in_delays(results))
    (folder / "agreement_leg.json").write_text(json.dumps(measured, indent=1) + "\n")
    try:
        from model import agreement
    except ImportError as part:
        failures.append(f"the model's agreement run (model.agreement) is not built: {part}")
    else:
        try:
            model_error = np.asarray(agreement.run(measured,
                                                   folder=spice.work_dir("loop-agreement")))
            results["agreement_pct"] = agreement.agreement_pct(
                applied, model_error, ratios[1] - ratios[0], leg["step_landing_cycle"])
            np.savetxt(folder / "agreement.txt", np.column_stack([applied, model_error]),
                       fmt="%.5f", header="transistor_periods model_periods")
        except (ValueError, spice.SimulationError) as failure:
            failures.append(f"the model's agreement run failed: {failure}")
    results["agreement_cpu_minutes"] = child_minutes(since)
    return results, failures


# ------------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rotation", type=int, help="whole loop: ring .ic rotation in eighths")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES, help="whole loop: tracked cycles")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the waveforms of the last run again (bring-up)")
    parser.add_argument("--without-settling", action="store_true",
                        help="start the leg at the DCO lock codes if the settling run is not "
                             "built; the bench still fails (bring-up)")
    args = parser.parse_args(argv)

    header, netlist = spice.corner_files()
    corner = spice.corner_params()
    if not LOGIC_LIBRARY.is_file():
        raise spice.SimulationError(f"logic library {LOGIC_LIBRARY} not built (make logic)")
    mode = os.environ.get("ADPLL_LOOP", "split")
    if mode == "whole":
        results, failures = whole_loop(args, header, netlist, corner), []
    elif mode == "split":
        results, failures = split_pair(args, header, netlist, corner)
    else:
        raise spice.SimulationError(f"ADPLL_LOOP={mode} is neither split nor whole")
    spice.print_figures(results, "loop")
    if failures:
        raise MissingPart("; ".join(failures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waveform.MeasurementError, ValueError, OSError,
            MissingPart) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
