#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# tdc.py
# Centred TDC word against the true phase
# ------------------------------------------------------------------------------------------------
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import dco, spice, system, tdc  # noqa: E402
from measure.tdc import MeasureError  # noqa: E402
from model import tdc_decode  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------------------------

FREQUENCIES      = (4.8e9, 3.6e9)
RATIO            = 9            # the falling-edge read lies 4.9 periods after the edge
# ff stopped with a nan 243 ps after a reference edge at 4.8 ps, see the TDC notes. The samplers
# regenerate 2.3 times slower at ss than at ff. The ss corner therefore takes a longer step.
MAX_STEP         = {"tt": 4.8e-12, "ss": 6.0e-12, "ff": 3.0e-12}
# The probe places the sweep from the divider's second edge, which is already on the
# nine-period grid, and from a period read after 1 ns, within 0.04 ps of the settled period.
PROBE_STOP       = 2.0e-9       # start-up run that places the sweep
PROBE_EDGE       = 0.6e-9       # its one reference edge, for the buffer delay
PERIOD_FROM      = 1.0e-9       # ring period measured after this in the probe
SWEEP_START      = 0.7e-9       # earliest first reference edge of the sweep
HIGH_PERIODS     = 9.844        # twice the high time (read 4.92 periods after the edge)
REACH            = 3.5          # judged offsets must reach this far each way, DCO periods

# Divider edge less reference edge of each sweep edge, in DCO periods, in time order. The eight
# edges fall in the eight whole periods from -4 to 3, at the eight eighths of the period (the fine
# code) and at the eight sixteenths within an eighth. Each code, count difference and sub-step
# position is judged once. The ends lie 0.11 periods inside the judged 3.9.
SWEEP_WHOLE      = (0, 2, -4, -2, 1, 3, -3, -1)
SWEEP_CODES      = (5, 3, 1, 7, 0, 6, 4, 2)
SWEEP_SIXTEENTHS = (13, 9, 11, 15, 1, 5, 7, 3)
OFFSETS          = tuple(whole + (code + sixteenth / 16) / 8 for whole, code, sixteenth
                         in zip(SWEEP_WHOLE, SWEEP_CODES, SWEEP_SIXTEENTHS))
# Each edge takes the earliest divider cycle that leaves LOW_PERIODS of low reference after the
# high time of the edge before, and two edges can share a cycle. This order keeps 1.3 periods of
# low time at least and spans 46.5 periods, against 70.6 for one edge a cycle.
LOW_PERIODS      = 1.0
APERTURE_GUESS   = 20e-12       # ref_clk crossing to the samplers' decision, for the plan only
TOP_BANDS        = (0, 1, 2, 4, 8, 16, 31)  # tried in turn until the counter counts right
TOP_CYCLES       = 4            # judged reference cycles of the counter run
TOP_REFERENCE    = 0.7e-9       # shortest reference period of the counter run
# Reference periods of 8k + 2.625 or 8k + 5.625 ring periods keep the count of every cycle off a
# multiple of 4. A stopped, doubled or reversed counter cannot match it. The edges step by five
# eighths of a period, and the five judged edges fall in five different eighths.
TOP_PERIODS      = (2.625, 5.625)

OUTPUTS        = ([f"s{k}" for k in range(8)] + [f"cr{k}" for k in range(3)]
                  + [f"ch{k}" for k in range(3)] + [f"cd{k}" for k in range(3)])
PROBES         = ([f"ph{k}" for k in range(8)] + ["ref_clk", "div_clk"] + OUTPUTS
                  + [f"xtdc.gc{k}" for k in range(3)])
COUNTER_PROBES = PROBES + [f"xtdc.gh{k}" for k in range(3)]


class MeasurementError(spice.SimulationError):
    """A sweep that does not reach the offsets the figure needs."""


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------

def run_deck(header, netlist, vdd, band, fine, ratio, stop, step, folder, name,
             reference_period, first_reference, probes=PROBES, edges=None):
    vectors = " ".join(f"v({probe})" for probe in probes)
    deck = system.system_deck(header, netlist, vdd, band, fine, stop, probes,
                              ["set wr_singlescale", "set wr_vecnames",
                               f"wrdata {name}.dat {vectors}"],
                              max_step=step, ratio=ratio, title=f"tdc word, {name}",
                              reference_period=reference_period,
                              first_reference=first_reference, output_stand_in=True,
                              reference_edges=edges)
    spice.run(deck, folder, name=name, stop_time=stop)
    return tdc.read_waves(Path(folder) / f"{name}.dat")


def divider_cycles(offsets):
    """Divider cycle of each sweep edge, counted from the first edge's."""
    gap = HIGH_PERIODS / 2 + LOW_PERIODS
    cycles = [0]
    for earlier, later in zip(offsets, offsets[1:]):
        cycles.append(math.ceil((cycles[-1] * RATIO - earlier + later + gap) / RATIO))
    return tuple(cycles)


SWEEP_CYCLES = divider_cycles(OFFSETS)


def place_sweep(launch, period, delay):
    """Reference source edges at OFFSETS from the divider edges of SWEEP_CYCLES, which follow
    launch every RATIO periods, the first edge at or after SWEEP_START."""
    if period <= 0:
        raise MeasurementError("no ring period to place the sweep")

    # The divider runs evenly from its second edge. The sweep may start before the probe's
    # last divider edge instead of a few periods after it.
    cycle = RATIO * period
    divider = launch - math.floor((launch - SWEEP_START) / cycle) * cycle
    while divider - OFFSETS[0] * period - delay < SWEEP_START:
        divider += cycle
    return [divider + count * cycle - offset * period - delay
            for count, offset in zip(SWEEP_CYCLES, OFFSETS)]


def sweep(header, netlist, vdd, frequency, folder, max_step, anchors):
    """Waves, period and lock codes of a sweep placed on the divider edges of a probe run."""
    label = f"{frequency / 1e9:.1f}".replace(".", "g")
    run_folder = folder / label
    run_folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(run_folder)
    band, fine, _step = dco.lock_codes(frequency, header, netlist, run_folder / "lock", anchors)

    probe = run_deck(header, netlist, vdd, band, fine, RATIO, PROBE_STOP, max_step, run_folder,
                     "probe", 1.0, PROBE_EDGE)
    period = tdc.ring_period(probe, PERIOD_FROM, vdd)
    crossing = tdc.crossings(probe["time"], tdc.wave(probe, "ref_clk"), vdd / 2, rising=True)
    if len(crossing) != 1:
        raise MeasurementError(f"{label}: {len(crossing)} ref_clk rises in the probe run, not 1")
    delay = crossing[0] - PROBE_EDGE + APERTURE_GUESS
    divider = tdc.crossings(probe["time"], tdc.wave(probe, "div_clk"), vdd / 2, rising=True)
    launch = tdc.differential_rises(probe, "ph4", "ph0")
    if len(divider) < 2 or not len(launch[launch < divider[-1]]):
        raise MeasurementError(f"{label}: divider did not start in the probe run")

    last = launch[launch < divider[-1]][-1]
    edges = place_sweep(last, period, delay)
    stop = edges[-1] + 0.6 * HIGH_PERIODS * period
    waves = run_deck(header, netlist, vdd, band, fine, RATIO, stop, max_step, run_folder, "sweep",
                     HIGH_PERIODS * period, edges[0], edges=edges)
    return waves, period, band, fine


def judge(waves, period, vdd):
    words = tdc.read_words(waves, vdd)
    sampling = tdc.sampling_delay(waves, words, vdd)
    truth = tdc.true_offsets(waves, words, sampling, vdd)
    decoded = [tdc_decode.decode(*word["bits"]) if word["bits"] is not None else (None, False)
               for word in words]
    result = tdc.word_errors(decoded, truth)
    if result["offset_min"] > -REACH or result["offset_max"] < REACH:
        raise MeasurementError(f"sweep reached {result['offset_min']:.2f} to "
                               f"{result['offset_max']:.2f} periods, not ±{REACH:.2f}")
    result["aperture_ps"] = sampling * 1e12
    result["counter_delay_eighths"] = tdc.change_delay(
        waves, [f"xtdc.gc{k}" for k in range(3)], "ph0", "ph4", period, vdd) / period * 8
    return result


def top_reference(frequency):
    """Shortest reference period of 8k plus one of TOP_PERIODS ring periods above TOP_REFERENCE."""
    periods = min(8 * k + fraction for k in range(64) for fraction in TOP_PERIODS
                  if (8 * k + fraction) / frequency >= TOP_REFERENCE)
    return periods / frequency


def count_at(header, netlist, vdd, band, folder, max_step, anchors):
    """Counter, copy and divider capture against the ring at one band and fine code 0."""
    run_folder = folder / f"top{band}"
    run_folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(run_folder)

    # band 0 at fine 0 is the first anchor, run with the same probe step
    measured = {(b, f): hz for b, f, hz in anchors}
    if (band, 0) in measured:
        frequency = measured[(band, 0)]
    else:
        probe = dco.PROBE_FAST if band == 0 else dco.PROBE_SLOW
        (frequency, _power), = dco.run_points(header, netlist, run_folder,
                                              [dco.plan_point(band, 0, probe=probe)], name="ring")
    reference_period = top_reference(frequency)
    first = system.FIRST_REFERENCE
    stop = first + (tdc.SETTLE_EDGES + TOP_CYCLES + 1.2) * reference_period
    waves = run_deck(header, netlist, vdd, band, 0, RATIO, stop, max_step, run_folder, "count",
                     reference_period, first, COUNTER_PROBES)
    result = tdc.counter_errors(waves, vdd, APERTURE_GUESS)
    if result["cycles"] < TOP_CYCLES:
        raise MeasurementError(f"band {band}: {result['cycles']} reference cycles judged, "
                               f"not {TOP_CYCLES}")
    return result


def top_count(header, netlist, vdd, folder, max_step, anchors):
    """Counter runs from band 0 down to the first band that counts right, and that band."""
    results = {}
    for band in TOP_BANDS:
        results[band] = count_at(header, netlist, vdd, band, folder, max_step, anchors)
        if results[band]["reference"] == 0 and results[band]["cd"] == 0:
            return results, band
    return results, None


def main():
    header, netlist = spice.corner_files()
    corner = spice.corner_params()
    vdd = corner["vdd"]
    if corner["process"] not in MAX_STEP:
        raise spice.SimulationError(f"no step set for process {corner['process']}")
    folder = spice.work_dir("tdc")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()

    # one pair of tuning-range ends for both lock searches and the counter run
    spice.spiceinit(folder)
    anchors = dco.anchors_for(header, netlist, folder)

    with ThreadPoolExecutor(max_workers=2) as pool:
        max_step = MAX_STEP[corner["process"]]
        jobs = {f: pool.submit(sweep, header, netlist, vdd, f, folder, max_step, anchors)
                for f in FREQUENCIES}
        top_job = pool.submit(top_count, header, netlist, vdd, folder, max_step, anchors)
    results = {}
    for frequency, job in jobs.items():
        waves, period, band, fine = job.result()
        results[frequency] = judge(waves, period, vdd)
        results[frequency].update(band=band, fine=fine)

    figures = {
        "error_lsb":             max(r["error_lsb"] for r in results.values()),
        "counter_delay_eighths": max(r["counter_delay_eighths"] for r in results.values()),
        "invalid_words":         sum(r["invalid"] for r in results.values()),
    }
    for frequency, result in results.items():
        label = f"{frequency / 1e9:.1f}".replace(".", "g")
        figures[f"error_lsb_{label}"] = result["error_lsb"]
        figures[f"counter_delay_eighths_{label}"] = result["counter_delay_eighths"]
        figures[f"aperture_ps_{label}"] = result["aperture_ps"]
        figures[f"offset_min_{label}"] = result["offset_min"]
        figures[f"offset_max_{label}"] = result["offset_max"]
        figures[f"judged_{label}"] = result["judged"]
        figures[f"band_{label}"] = result["band"]
        figures[f"fine_{label}"] = result["fine"]

    counts, highest = top_job.result()
    top = counts[0]
    figures.update({
        "counter_errors":  top["reference"],
        "counter_cycles":  top["cycles"],
        "capture_errors":  top["cd"],
        "capture_cycles":  top["captures"],
        "top_ghz":         top["frequency"] / 1e9,
        "highest_band":    -1 if highest is None else highest,
    })
    spice.print_figures(figures, "tdc")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError, ValueError) as failure:
        print(f"tdc bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
