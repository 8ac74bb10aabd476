#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# divider.py
# Divider ratio, restart and latency bench
# ------------------------------------------------------------------------------------------------
"""Count DCO periods between divider edges over a ratio sweep and a pseudo-random sequence,
at the highest frequency the corner's DCO reaches."""

import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from measure import dco, edges, spice  # noqa: E402
from measure.divider import DATA_EDGE, HOLD_PERIODS, deck  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------------------------

DIV_CLK_DELAY  = {"tt": 44e-12, "ss": 64e-12, "ff": 35e-12}   # ideal clk4 edge to div_clk
DESIGN_LATENCY = 1
DESIGN_LEAD    = 1           # DCO periods from the clk4 edge taking the release to div_clk
SEED           = 7
RANDOM_CYCLES  = 24
EARLY_CHANGE   = 0.0
LATE_CHANGE    = 380e-12     # the driver adds about 20 ps
LATE_PERIODS   = 3           # ratio 4 gives the register 3.5 periods after an edge

# Sine sources ahead of the tap buffers set no breakpoints, which with pulses forced about 14
# extra time points a period. 25 steps a period then cut the Newton iterations by 41% against
# pulses at 40, and 20 stopped with "timestep too small" at ca1.
STEPS_A_PERIOD = 25


def ratio_sweep():
    """Every ratio 4 to 31 once, in rising order."""
    return list(range(4, 32)) + [31]


def random_sequence():
    """Ratios 6 to 16 from a fixed seed, opening with the largest jumps."""
    generator = random.Random(SEED)
    return [6, 16, 6, 16] + [generator.randint(6, 16) for _ in range(RANDOM_CYCLES)]


def corner_key(corner):
    """Corner name for the tables, else its process; neither known raises."""
    for key in (corner["corner"], corner["process"]):
        if key in DIV_CLK_DELAY:
            return key
    raise spice.SimulationError(f"no divider settings for corner {corner['corner']}")


def late_change(period):
    """Latest modulus change after an edge that the shortest ratio leaves room for."""
    return min(LATE_CHANGE, LATE_PERIODS * period)


def schedule(period, vdd, delay):
    """Restart and modulus waveforms, and what each segment should count."""
    segments = []
    restart = [(0.0, vdd)]
    bits = [[(0.0, 0.0)] for _ in range(6)]
    start = HOLD_PERIODS

    def set_bits(time, ratio):
        for index in range(6):
            level = vdd if (ratio >> index) & 1 else 0.0
            if bits[index][-1][1] != level:
                bits[index].append((time, bits[index][-1][1]))
                bits[index].append((time + DATA_EDGE, level))

    for number, ratios in enumerate((ratio_sweep(), random_sequence())):
        # restart held, then released on a clk0 edge, midway between clk4 edges
        asserted = (start - HOLD_PERIODS + 0.3) * period
        release = (start + 0.5) * period
        if number:
            restart.append((asserted, 0.0))
            restart.append((asserted + DATA_EDGE, vdd))
        set_bits(asserted + 2 * period, ratios[0])
        restart.append((release, vdd))
        restart.append((release + DATA_EDGE, 0.0))

        # modulus after each expected div_clk edge, early and late in turn
        edge = (start + 2) * period
        for index, ratio in enumerate(ratios[1:]):
            change = EARLY_CHANGE if index % 2 == 0 else late_change(period)
            set_bits(edge + delay + change, ratio)
            edge += ratios[index] * period
        segments.append({"release": release, "ratios": ratios, "end": edge})
        start = round(edge / period) + HOLD_PERIODS + 3
    return segments, restart, bits, (start - HOLD_PERIODS + 2) * period


def measure(folder, segments, vdd, period):
    try:
        data = spice.read_wrdata(folder / "waves.txt")
    except ValueError as garbled:
        raise spice.SimulationError(f"waves.txt unreadable: {garbled}") from None
    if data.shape[1] != 18:
        raise spice.SimulationError("waves.txt does not hold the nine written signals")
    time = data[:, 0]
    clock = edges.crossings(time, data[:, 1], vdd / 2)
    sample = edges.crossings(time, data[:, 3], vdd / 2)
    output = edges.crossings(time, data[:, 5], vdd / 2)
    released = edges.crossings(time, data[:, 7], vdd / 2, rising=False)

    # ratio, lead and latency per segment
    wrong, leads, latencies = 0, [], []
    for segment in segments:
        release = released[released > segment["release"] - period][0]
        marks = output[(output > release) & (output < segment["end"] + period / 2)]
        counts = edges.counts_between(marks, clock)
        ratios = segment["ratios"]
        wrong += edges.wrong_cycles(counts, ratios, DESIGN_LATENCY)
        latencies.append(edges.best_latency(counts, ratios))
        leads.append(edges.restart_lead(release, sample, marks[0]))
    if len(set(leads)) != 1 or len(set(latencies)) != 1:
        wrong += 1
    wrong += sum(lead != DESIGN_LEAD for lead in leads)

    # modulus changes against the div_clk edge before each
    changes = np.concatenate([
        np.concatenate([edges.crossings(time, data[:, column], vdd / 2, rising=rising)
                        for rising in (True, False)])
        for column in (9, 11, 13, 15, 17)
    ])
    asserted = edges.crossings(time, data[:, 7], vdd / 2, rising=True)
    held = np.zeros(changes.size, dtype=bool)
    for start, end in zip(asserted, released[1:]):
        held |= (changes > start) & (changes < end)
    changes = changes[(changes > released[0]) & ~held]
    before = np.searchsorted(output, changes) - 1
    if np.any(before < 0):
        raise edges.WaveformError("a modulus change precedes the first div_clk edge")
    offsets = changes - output[before]
    return wrong, max(leads), max(latencies), offsets.min(), offsets.max()


def dco_top(header, netlist, folder, band):
    """The DCO's frequency at fine 0 of band, from its own run at this corner."""
    point = dco.plan_point(band, 0, probe=dco.PROBE_FAST, per_cycle=2)
    (hertz, _power), = dco.run_points(header, netlist, folder, [point], name=f"dco_band{band}")
    return hertz


def divide(header, netlist, folder, frequency, vdd, key):
    """Figures of one divider run at frequency."""
    period = 1.0 / frequency
    segments, restart, bits, stop = schedule(period, vdd, DIV_CLK_DELAY[key])
    name = f"divider_{frequency / 1e9:.3f}ghz"
    text = spice.run(deck(header, netlist, period, vdd, restart, bits, stop,
                          steps=STEPS_A_PERIOD, sine=True), folder, name=name, stop_time=stop)
    current = spice.measures(text, ["idiv"])["idiv"]
    wrong, lead, latency, earliest, latest = measure(folder, segments, vdd, period)
    return {
        "wrong_counts":          wrong,
        "restart_lead_periods":  lead,
        "latency_cycles":        latency,
        "frequency_ghz":         frequency / 1e9,
        "modulus_change_min_ps": earliest * 1e12,
        "modulus_change_max_ps": latest * 1e12,
        "power_mw":              -current * vdd * 1e3,
    }


def fastest_passing_band(run_band):
    """Lowest band index whose run counts no wrong cycle, and that run's figures.

    Band 0 is tried first, then the bands are bisected, which takes a failure to be monotonic
    in frequency.
    """
    figures = run_band(0)
    if not figures["wrong_counts"]:
        return 0, figures
    passing, low, high = None, 1, dco.BANDS - 1
    while low <= high:
        middle = (low + high) // 2
        trial = run_band(middle)
        if trial["wrong_counts"]:
            low = middle + 1
        else:
            passing, figures, high = middle, trial, middle - 1
    if passing is None:
        raise spice.SimulationError("the divider fails at every band")
    return passing, figures


def main():
    header, netlist = spice.corner_files()
    corner = spice.corner_params()
    vdd = corner["vdd"]
    key = corner_key(corner)
    folder = spice.work_dir("divider")
    spice.spiceinit(folder)

    # fastest band divided without error, which bounds band search
    def run_band(band):
        return divide(header, netlist, folder, dco_top(header, netlist, folder, band), vdd, key)

    band, figures = fastest_passing_band(run_band)
    figures["highest_band"] = band
    figures["top_ghz"] = figures["frequency_ghz"]
    spice.print_figures(figures, "divider")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.WaveformError, OSError, IndexError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
