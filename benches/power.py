#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# power.py
# Supply power of the six analog blocks
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from measure import dco, edges, spice, system  # noqa: E402
from measure.system import (  # noqa: E402
    BLOCKS, FIRST_REFERENCE, RATIO, REFERENCE_HZ, TARGET_HZ)

# ------------------------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------------------------

SETTLE_CYCLES    = 1          # reference cycles left out after the ring preset
MEASURED_CYCLES  = 4
STEPS_PER_PERIOD = 50


class MeasurementError(spice.SimulationError):
    """Supply currents or edges that cannot give the figure asked of them."""


# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------

def mean_current(time, current, start, end):
    """Mean of a branch current over start..end, by the trapezoid rule on the solver's points."""
    try:
        time = np.asarray(time, dtype=float)
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError) as garbled:
        raise MeasurementError(f"waveform not numbers: {garbled}") from None
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasurementError("time and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("current holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not fall")
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"window {start:g} to {end:g} s outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, current)
    return np.trapezoid(values, points) / (end - start)


def supply_power_mw(currents, vdd):
    """Power in mW delivered by each supply, from the mean current of its source.

    A source that delivers power carries a negative branch current in ngspice.
    """
    if vdd <= 0:
        raise MeasurementError(f"supply {vdd} V is not positive")
    powers = {}
    for name, current in currents.items():
        try:
            current = float(current)
        except (TypeError, ValueError):
            raise MeasurementError(f"current of {name} is not a number") from None
        if not np.isfinite(current):
            raise MeasurementError(f"current of {name} is not a number")
        if current > 0:
            raise MeasurementError(f"{name} takes power in, {current:g} A")
        powers[name] = -current * vdd * 1e3
    if not powers:
        raise MeasurementError("no supply currents")
    return powers


def block_powers(currents, vdd):
    """Power of every block in BLOCKS and their sum, in mW; a block left out raises."""
    missing = [figure for _block, _source, figure in BLOCKS if figure not in currents]
    extra = sorted(set(currents) - {figure for _block, _source, figure in BLOCKS})
    if missing or extra:
        raise MeasurementError(f"supply currents missing {missing}, unknown {extra}")
    powers = supply_power_mw(currents, vdd)
    return {"analog_mw": sum(powers.values()), **powers}


def window(reference_edges, settle, cycles):
    """Start and end of whole reference cycles after settle cycles."""
    try:
        reference_edges = np.asarray(reference_edges, dtype=float)
    except (TypeError, ValueError) as garbled:
        raise MeasurementError(f"reference edges not numbers: {garbled}") from None
    if settle < 0 or cycles < 1:
        raise MeasurementError("settle must be 0 or more and cycles 1 or more")
    if reference_edges.size < settle + cycles + 1:
        raise MeasurementError(f"{reference_edges.size} reference edges, "
                               f"{settle + cycles + 1} needed")
    if np.any(np.diff(reference_edges) <= 0):
        raise MeasurementError("reference edges must rise strictly")
    return reference_edges[settle], reference_edges[settle + cycles]


def divided_ratio(ring_edges, divider_edges, start, end):
    """DCO periods per divider period over the whole divider periods inside start..end."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    divider_edges = divider_edges[(divider_edges >= start) & (divider_edges <= end)]
    if divider_edges.size < 2:
        raise MeasurementError("divider did not run through the power window")
    first, last = divider_edges[0], divider_edges[-1]
    periods = np.count_nonzero((ring_edges > first) & (ring_edges <= last))
    return periods / (divider_edges.size - 1)


# ------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------

def main():
    header, netlist = spice.corner_files()
    vdd = spice.corner_params()["vdd"]
    folder = spice.work_dir("power")
    spice.spiceinit(folder)

    band, fine, _step = dco.lock_codes(TARGET_HZ, header, netlist, folder / "lock")

    stop = FIRST_REFERENCE + (SETTLE_CYCLES + MEASURED_CYCLES + 0.6) / REFERENCE_HZ
    sources = [source for _block, source, _figure in BLOCKS]
    probes = (["v(ph0)", "v(ref_clk)"] + [f"i({source})" for source in sources]
              + ["v(div_clk)"])
    measures = ["wrdata supplies.txt " + " ".join(probes)]
    # Every dither bit changes each cycle, which is the most that the dither delay can draw.
    deck = system.system_deck(header, netlist, vdd, band, fine, stop,
                              ["ph0", "ref_clk", "div_clk"]
                              + [f"{source}#branch" for source in sources],
                              measures, max_step=1 / (STEPS_PER_PERIOD * TARGET_HZ),
                              title="power of the analog blocks", dither_toggled=True)
    spice.run(deck, folder, name="power", stop_time=stop)

    # whole cycles of the buffered reference
    data = spice.read_wrdata(folder / "supplies.txt")
    if data.shape[1] != 2 * len(probes):
        raise MeasurementError(f"supplies.txt has {data.shape[1]} columns")
    time = data[:, 0]
    reference = edges.crossings(time, data[:, 3], vdd / 2)
    start, end = window(reference, SETTLE_CYCLES, MEASURED_CYCLES)

    currents = {figure: mean_current(time, data[:, 5 + 2 * index], start, end)
                for index, (_block, _source, figure) in enumerate(BLOCKS)}
    figures = block_powers(currents, vdd)

    ring = edges.crossings(time, data[:, 1], vdd / 2)
    ratio = divided_ratio(ring, edges.crossings(time, data[:, -1], vdd / 2), start, end)
    if abs(ratio - RATIO) > 0.5:
        raise MeasurementError(f"divider runs at {ratio:.2f}, not {RATIO}")
    ring = ring[(ring >= start) & (ring <= end)]
    if ring.size < 2:
        raise MeasurementError("ring did not run through the power window")

    figures["frequency_ghz"] = (ring.size - 1) / (ring[-1] - ring[0]) / 1e9
    figures["divider_ratio"] = ratio
    figures["band"] = band
    figures["fine"] = fine
    spice.print_figures(figures, "power")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.WaveformError, OSError, ValueError) as failure:
        print(f"power bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
