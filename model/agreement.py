# ------------------------------------------------------------------------------------------------
# agreement.py
# Model against the transistor leg on a word step
# ------------------------------------------------------------------------------------------------
"""The leg is described by a dict of what it measured in the same bench run.

| Key | Meaning |
|---|---|
| corner | tt, ss or ff, for the plant's figures that the leg does not measure |
| band | band of the register plan |
| fine, fine_fraction | integrator preset in whole codes and 1/256, taken on the aligned release |
| gain_field | GAIN register value, G in Q9.3 |
| word_before, word_after | ratios before and after the step |
| step_write_cycle | tracked cycle whose rising edge takes the WORD_HIGH write of the step |
| frequency_hz | open-loop DCO frequency at the register plan's code, under the loop's loads |
| fine_step_hz | drop in frequency for one fine code there |
| start_error_periods | first tracked error |
| tracked_cycles | tracked cycles measured |
| sampling_delay_s | ref_clk crossing to the samplers' decision |

Tracked cycle 0 is the reference edge on which tracking rises, one edge after the aligned
release of the divider. Optional keys refine the plant. settled_fine is the register plan's whole
code, found from the preset when it is missing. fine_points, a list of (fine, Hz) in the same
band, sets the slope of the period against the code in place of fine_step_hz. counter_delay_s,
copy_delay_s, clk4_delay_s, divider_delay_s and code_delay_s replace the corner's figures.
"""

import dataclasses
import json
import math
import numbers
import os
import time
import traceback
from pathlib import Path

import cocotb
import numpy as np

from cosim import runner
from cosim.harness import (BAND, CONTROL, ENABLE, FEEDFORWARD_OFF, FINE, GAIN, MANUAL, START,
                           ClosedLoop, HarnessError, reset)
from model.plant import FINE_UNITS, Parameters, Plant, PlantError

# ================================================================================================
# Run settings
# ================================================================================================

REQUIRED       = ("corner", "band", "fine", "fine_fraction", "gain_field", "word_before",
                  "word_after", "step_write_cycle", "frequency_hz", "fine_step_hz",
                  "start_error_periods", "tracked_cycles", "sampling_delay_s")
DELAYS         = ("counter_delay_s", "copy_delay_s", "clk4_delay_s", "divider_delay_s",
                  "code_delay_s")
CONTROL_START  = ENABLE | START | MANUAL | FEEDFORWARD_OFF
LINE_SPAN      = 16         # codes to the second point of the fine line
PROBE_CYCLES   = 2          # tracked cycles of the start-phase probes
PROBE_PHASES   = 16
START_MATCH    = 0.01       # periods between the model's first error and the leg's
SETTLED_MATCH  = 0.02       # codes from whole of the settled code found from the preset
REFERENCE_HZ   = 400e6
LOGIC_UNITS    = 128        # e_dbg in sixteenths of an eighth
SEQUENCE_LIMIT = 64         # cycles from the start write to the aligned release
CYCLES_LIMIT   = 2000
SEED           = 1
MODULE         = "model.agreement"


class AgreementError(ValueError):
    """A leg that the model cannot follow, or trajectories that cannot be compared."""


# ================================================================================================
# Agreement figure
# ================================================================================================

def open_loop_ramp(size, step, landing):
    """Error that a word step of step periods a cycle, landing on that cycle, builds with the
    loop open."""
    return step * np.clip(np.arange(size) - landing, 0, None)


def agreement_pct(transistor, model, step, landing):
    """rms of model less transistor over the rms of the transistor's error still to be
    corrected, after the landing cycle, in %.

    transistor and model are errors against the new word in periods at each tracked cycle. The
    open-loop ramp of the step is taken off both before the rms, because it is forced on every
    loop alike and would otherwise set the scale.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        raise AgreementError(f"trajectories of {transistor.shape} and {model.shape} cycles")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)):
        raise AgreementError("a trajectory holds a value that is not a number")
    if isinstance(landing, bool) or not isinstance(landing, numbers.Integral) \
            or not 0 <= landing < transistor.size - 1:
        raise AgreementError(f"landing cycle {landing!r} is not inside {transistor.size} cycles")
    if isinstance(step, bool) or not isinstance(step, numbers.Real) or not math.isfinite(step):
        raise AgreementError(f"step {step!r} is not a number")
    ramp = open_loop_ramp(transistor.size, step, landing)
    first = landing + 1
    left = transistor[first:] - ramp[first:]
    scale = math.sqrt(np.mean(left ** 2))
    if scale == 0:
        raise AgreementError("the transistor run has no error left to correct")
    difference = (model[first:] - ramp[first:]) - left
    return 100 * math.sqrt(np.mean(difference ** 2)) / scale


# ================================================================================================
# Plant from the leg
# ================================================================================================

def check_leg(leg):
    if not isinstance(leg, dict):
        raise AgreementError("the leg is not a dict")
    missing = [key for key in REQUIRED if key not in leg]
    if missing:
        raise AgreementError(f"the leg lacks {', '.join(missing)}")
    for key in REQUIRED[1:]:
        value = leg[key]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value):
            raise AgreementError(f"leg {key} = {value!r} is not a number")
    for key in ("band", "fine", "fine_fraction", "gain_field", "step_write_cycle",
                "tracked_cycles"):
        if not isinstance(leg[key], numbers.Integral):
            raise AgreementError(f"leg {key} = {leg[key]!r} is not a whole number")
    if not 1 <= leg["step_write_cycle"] < leg["tracked_cycles"]:
        raise AgreementError(f"step write at tracked cycle {leg['step_write_cycle']} lies "
                             f"outside 1 to {leg['tracked_cycles'] - 1}")
    for key in ("frequency_hz", "fine_step_hz", "sampling_delay_s"):
        if not leg[key] > 0:
            raise AgreementError(f"leg {key} must be positive")


def settled_code(leg):
    """Whole code of the register plan, at which frequency_hz was measured.

    A leg without settled_fine computed its preset from it, as the code plus the frequency's
    offset from the word over the fine step. The code is recovered from the preset and must
    come out whole.
    """
    check_leg(leg)
    if "settled_fine" in leg:
        code = leg["settled_fine"]
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) \
                or not 0 <= code <= FINE_UNITS:
            raise AgreementError(f"leg settled_fine = {code!r} is not a fine code")
        return int(code)
    target = leg["word_before"] * REFERENCE_HZ
    exact = leg["fine"] + leg["fine_fraction"] / 256 \
        - (leg["frequency_hz"] - target) / leg["fine_step_hz"]
    code = round(exact)
    if abs(exact - code) > SETTLED_MATCH or not 0 <= code <= FINE_UNITS:
        raise AgreementError(f"the preset gives a settled code of {exact:.3f}, not a whole code; "
                             f"the leg must give settled_fine")
    return int(code)


def leg_parameters(leg):
    """Plant of the leg's corner with its DCO line, sampling delay and any delays it measured."""
    check_leg(leg)
    try:
        params = Parameters.for_corner(leg["corner"])
    except PlantError as failure:
        raise AgreementError(str(failure)) from None
    band, fine, frequency = leg["band"], settled_code(leg), leg["frequency_hz"]

    # period line through the open-loop point, with the measured slope
    points = leg.get("fine_points")
    if points:
        try:
            codes = np.array([float(code) for code, _ in points])
            periods = np.array([1 / float(hertz) for _, hertz in points])
        except (TypeError, ValueError, ZeroDivisionError):
            raise AgreementError(f"fine points {points!r} are not (fine, Hz) pairs") from None
        if len(set(codes)) < 2 or not np.all(np.isfinite(periods)):
            raise AgreementError("fine points need two codes and finite frequencies")
        slope = float(np.polyfit(codes, periods, 1)[0])
    else:
        slope = leg["fine_step_hz"] / frequency ** 2
    if not slope > 0:
        raise AgreementError("the fine code does not slow the DCO")
    other = fine + LINE_SPAN if fine + LINE_SPAN <= FINE_UNITS else fine - LINE_SPAN
    line = [(band, fine, frequency), (band, other, 1 / (1 / frequency + (other - fine) * slope))]

    delays = {key: float(leg[key]) for key in DELAYS if key in leg}
    delays["aperture_s"] = float(leg["sampling_delay_s"])
    try:
        return dataclasses.replace(params.with_points(line), **delays)
    except PlantError as failure:
        raise AgreementError(str(failure)) from None


# ================================================================================================
# Runs
# ================================================================================================

def run(leg, folder=None, rtl=None):
    """Model error in periods at each of the leg's tracked cycles, from the leg's measured start."""
    if folder is None:
        from measure import spice

        folder = spice.work_dir("loop-agreement")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params, start_phase = start_for(leg_parameters(leg), leg, folder / "probe", rtl)

    error, = trajectories(params, leg, [start_phase], folder / "step", rtl=rtl)
    choice = dict(start_phase=start_phase, release_delay_s=params.release_delay_s,
                  first_error=float(error[0]), leg_first_error=leg["start_error_periods"])
    (folder / "start.json").write_text(json.dumps(choice, indent=1) + "\n")
    if abs(error[0] - leg["start_error_periods"]) > START_MATCH:
        raise AgreementError(f"model starts at {error[0]:+.3f} periods, the leg at "
                             f"{leg['start_error_periods']:+.3f}")
    return error


def start_for(params, leg, folder, rtl=None):
    """Release delay and start phase that give the leg's first error, centred in the model's range.

    The first error falls one for one with the start phase and jumps back by a period where the
    clk4 edge that takes the release passes the release. The start phase alone reaches one
    period of first errors. Delaying the release by r periods moves that range up by r, and the
    release delay is chosen to put the leg's first error in its middle, which may take a release
    ahead of the edge. The run after the start depends on the first error alone.
    """
    phases = np.arange(PROBE_PHASES) / PROBE_PHASES
    firsts = np.array([error[0] for error in
                       trajectories(params, leg, phases, folder, PROBE_CYCLES, rtl)])
    steps = np.roll(firsts, -1) - firsts
    falls = steps[steps < 0]
    if falls.size != PROBE_PHASES - 1 or np.any(np.abs(falls + 1 / PROBE_PHASES) > 0.01):
        raise AgreementError("the first error is not a sawtooth of the start phase: "
                             + " ".join(f"{value:+.3f}" for value in firsts))
    lowest = firsts.min() - 0.5 / PROBE_PHASES
    shift = leg["start_error_periods"] - lowest - 0.5
    period = 1 / leg["frequency_hz"]
    params = dataclasses.replace(params, release_delay_s=params.release_delay_s + shift * period)
    start_phase = (0.5 + firsts[0] - lowest - shift) % 1.0
    return params, start_phase


def trajectories(params, leg, start_phases, folder, cycles=None, rtl=None):
    """Error at each tracked cycle of the leg's sequence around params, one array a start phase."""
    check_leg(leg)
    cycles = leg["tracked_cycles"] if cycles is None else cycles
    case = {key: leg[key] for key in REQUIRED}
    case["settled_fine"] = settled_code(leg)
    cases = [dict(case, name=f"step_{index}", start_phase=float(phase), seed=SEED,
                  cycles=int(cycles), params=params.to_json())
             for index, phase in enumerate(start_phases)]
    try:
        results = runner.run_cases(cases, folder, rtl, test_module=MODULE)
    except runner.BenchError as failure:
        raise AgreementError(str(failure)) from None
    errors = []
    for result in results:
        if not result.get("passed"):
            raise AgreementError(f"model run {result['name']} failed: {result.get('detail')}")
        errors.append(np.array(result["error_periods"], dtype=float))
    return errors


# ================================================================================================
# Sequence in the cocotb harness
# ================================================================================================

def step_sequence(loop, case, result):
    """The leg's register plan, preset and word step, with the error at each tracked cycle.

    The logic's e of each cycle's sample shows on e_dbg one cycle later, and the dither code is
    the one that delayed that cycle's edge.
    """
    loop.write(GAIN, case["gain_field"])
    loop.write(BAND, case["band"])
    loop.write(FINE, case["settled_fine"])
    loop.write_word(case["word_before"])
    loop.write(CONTROL, case.get("control", CONTROL_START))

    # Manual start releases restart for the open-loop flush and raises it again for one cycle
    # before the aligned release. The preset is written to be taken on the release edge.
    changes, before, waited = 0, loop.restart, 0
    while changes < 2:
        yield 1
        waited += 1
        if waited > SEQUENCE_LIMIT:
            raise HarnessError(f"no aligned restart {SEQUENCE_LIMIT} cycles after the start")
        if loop.restart != before:
            changes += 1
        before = loop.restart
    loop.write(FINE, case["fine"] | case["fine_fraction"] << 8)
    first = loop.cycle + 2

    # WORD_LOW and WORD_HIGH follow the queue one a cycle. WORD_HIGH is therefore taken on tracked
    # cycle step_write_cycle.
    if case["cycles"] > case["step_write_cycle"]:
        if case["step_write_cycle"] > 1:
            yield case["step_write_cycle"]
        loop.write_word(case["word_after"])
    end = first + case["cycles"]
    yield end - loop.cycle

    record = loop.record
    if record["tracking"][first - 1] or not all(record["tracking"][first:end]):
        raise HarnessError(f"tracking does not rise on cycle {first} and hold to cycle {end}")
    error = record["error_periods"][first:end]
    result.update(passed=True, figure=error[0], unit="periods", error_periods=error,
                  first_cycle=first, dither=record["dither"][first:end],
                  logic_periods=[value / LOGIC_UNITS for value in record["e"][first + 1:end + 1]])


async def step_case(dut, case):
    result = dict(name=case["name"], passed=False, figure=math.nan, unit="", detail="")
    started = time.process_time()
    try:
        await reset(dut)
        plant = Plant(Parameters.from_json(case["params"]), start_phase=case["start_phase"],
                      seed=case["seed"])
        loop = ClosedLoop(dut, plant, case["word_before"])
        result["cycles"] = await loop.run(step_sequence(loop, case, result), CYCLES_LIMIT)
    except (HarnessError, PlantError, KeyError) as failure:
        result.update(passed=False, detail=f"{type(failure).__name__}: {failure}")
    except Exception as failure:
        result.update(passed=False, detail=f"crash: {failure!r} "
                      + traceback.format_exc(limit=3).replace("\n", " | "))
    result["cpu_s"] = time.process_time() - started
    return result


# ================================================================================================
# Check on a known plant
# ================================================================================================

def known_leg(params, word=10.390625, step=-0.1, tracked_cycles=32, start_error=0.0):
    """The leg's dict for a plant whose figures are known, with the leg's preset and schedule."""
    from cosim.cases import preset

    band, code, _ = preset(params, word)
    frequency = params.frequency(band, code)
    fine_step = (params.frequency(band, code - LINE_SPAN)
                 - params.frequency(band, code + LINE_SPAN)) / (2 * LINE_SPAN)
    exact = code + (frequency - word * REFERENCE_HZ) / fine_step
    whole = math.floor(exact)
    return dict(corner=params.corner, band=band, fine=whole,
                fine_fraction=round((exact - whole) * 256),
                gain_field=round(REFERENCE_HZ / fine_step * 8), word_before=word,
                word_after=word + step, step_write_cycle=1, frequency_hz=frequency,
                fine_step_hz=fine_step, settled_fine=code, start_error_periods=start_error,
                tracked_cycles=tracked_cycles, sampling_delay_s=params.aperture_s)


def landing(error, least=0.05):
    """First cycle whose error moves by more than least periods from the one before."""
    moves = np.nonzero(np.abs(np.diff(error)) > least)[0]
    if not moves.size:
        raise AgreementError("the step never lands")
    return int(moves[0]) + 1


def known_check(corner, folder, cycles=32, gains=(1.0, 0.7, 1.3), start_phase=0.45):
    """Agreement with the known plant's own run, with the model's fine step off by each gain."""
    params = Parameters.for_corner(corner)
    leg = known_leg(params, tracked_cycles=cycles)
    truth, = trajectories(params, leg, [start_phase], Path(folder) / "truth")
    leg["start_error_periods"] = float(truth[0])
    # the first cycle that moves is one after the landing, as in the leg
    landed = landing(truth) - 1
    step = leg["word_after"] - leg["word_before"]
    figures = {"landing_cycle": landed}
    for gain in gains:
        model = run(dict(leg, fine_step_hz=gain * leg["fine_step_hz"]),
                    Path(folder) / f"gain{gain:g}")
        figures[f"agreement_gain_{gain:g}_pct".replace(".", "p")] = agreement_pct(
            truth, model, step, landed)
    return figures


def main():
    import argparse
    import tempfile

    parser = argparse.ArgumentParser(description="model against its own known plant")
    parser.add_argument("--corner", required=True, choices=("tt", "ss", "ff"))
    parser.add_argument("--cycles", type=int, default=32, help="tracked cycles")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        for name, value in known_check(args.corner, folder, args.cycles).items():
            print(f"{name} = {value:.4g}")


# ================================================================================================
# cocotb entry
# ================================================================================================

@cocotb.test()
async def step_cases(dut):
    cases = json.loads(Path(os.environ["LOGIC_CASES"]).read_text())
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        for case in cases:
            result = await step_case(dut, case)
            results.write(json.dumps(result) + "\n")
            results.flush()


if __name__ == "__main__":
    main()
