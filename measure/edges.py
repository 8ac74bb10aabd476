# ------------------------------------------------------------------------------------------------
# edges.py
# Edge, count and duty measurements on sampled waveforms
# ------------------------------------------------------------------------------------------------
"""Threshold crossings and the divider and buffer figures built on them."""

import numpy as np


class WaveformError(ValueError):
    """A waveform too short, malformed or inconsistent to measure."""


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds nan or inf")
    step = np.diff(time)
    if np.any(step < 0):
        raise WaveformError("time must not fall")

    # ngspice can write a breakpoint twice, so a repeated time point keeps its last value
    keep = np.append(step > 0, True)
    return time[keep], value[keep]


def crossings(time, value, threshold, rising=True):
    """Times where the signal crosses threshold, linearly interpolated."""
    time, value = _check(time, value)
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def counts_between(marks, clock):
    """Clock edges in each interval (mark k, mark k+1]."""
    marks = np.asarray(marks, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if marks.size < 2:
        raise WaveformError("need two marks or more to count")
    if np.any(np.diff(marks) <= 0):
        raise WaveformError("marks must rise strictly")
    upper = np.searchsorted(clock, marks, side="right")
    return np.diff(upper).astype(int)


def wrong_cycles(counts, ratios, latency):
    """Intervals whose clock count differs from its ratio.

    ratios[k] is the value presented after output edge k-1, ratios[0] the
    one held through restart, and the last one only closes the sequence.
    With latency L, interval j (edge j to j+1) must equal ratios[j + 1 - L].
    Exactly len(ratios) - 1 intervals are expected, and each one missing or
    extra counts as wrong.
    """
    if latency not in (0, 1):
        raise WaveformError("latency must be 0 or 1")
    counts = list(counts)
    ratios = list(ratios)
    if len(ratios) < 2:
        raise WaveformError("need two ratios or more")
    expected = len(ratios) - 1
    wrong = abs(len(counts) - expected)
    for j in range(min(len(counts), expected)):
        if counts[j] != ratios[j + 1 - latency]:
            wrong += 1
    return wrong


def best_latency(counts, ratios):
    """Latency (0 or 1) that gives the fewest wrong intervals."""
    scores = {latency: wrong_cycles(counts, ratios, latency) for latency in (1, 0)}
    return min(scores, key=scores.get)


def restart_lead(release, sample_edges, first_edge):
    """Whole sample-clock periods from the edge taking the release to the first output edge."""
    sample_edges = np.asarray(sample_edges, dtype=float)
    if first_edge <= release:
        raise WaveformError("first output edge precedes the release")
    taken = np.count_nonzero((sample_edges > release) & (sample_edges <= first_edge))
    if taken < 1:
        raise WaveformError("no sample edge between release and output edge")
    return taken - 1


def duty_cycle(time, value, threshold, start=None):
    """Mean high fraction over whole periods from the first rising edge after start."""
    time, value = _check(time, value)
    rises = crossings(time, value, threshold, rising=True)
    falls = crossings(time, value, threshold, rising=False)
    if start is not None:
        rises = rises[rises >= start]
    if rises.size < 2:
        raise WaveformError("need two rising edges or more for a duty cycle")
    first, last = rises[0], rises[-1]
    falls = falls[(falls > first) & (falls < last)]
    periods = rises.size - 1
    slot = np.searchsorted(rises, falls)
    if falls.size != periods or np.any(slot != np.arange(1, periods + 1)):
        raise WaveformError("rising and falling edges do not alternate")
    high = np.sum(falls - rises[:-1])
    return high / (last - first)


def worst_duty_error(duties):
    """Largest distance from one half, in percent, over the given duty cycles."""
    duties = list(duties)
    if not duties:
        raise WaveformError("no duty cycles given")
    for duty in duties:
        if not 0.0 <= duty <= 1.0:
            raise WaveformError(f"duty cycle {duty} outside 0 to 1")
    return max(abs(duty - 0.5) * 100.0 for duty in duties)


def tap_clocks(period, vdd, edge, load):
    """Deck lines of clk0 and clk4 from pulse sources through 50 ohm and two inverters each,
    standing for the DCO's tap buffers, with `load` farads on each tap."""
    high = period / 2 - edge
    return f"""
.subckt bench_inv a y vdd vss nfin=1
npi y a vdd vdd pmos_lvt l=20n nfin={{nfin}}
nni y a vss vss nmos_lvt l=20n nfin={{nfin}}
.ends bench_inv

* clock, two tap buffers each way
va ca 0 pulse(0 {vdd} {period / 2:.6e} {edge} {edge} {high:.6e} {period:.6e})
vb cb 0 pulse({vdd} 0 {period / 2:.6e} {edge} {edge} {high:.6e} {period:.6e})
ra ca ca1 50
rb cb cb1 50
xa1 ca1 ca2 vdd 0 bench_inv nfin=4
xa2 ca2 clk0 vdd 0 bench_inv nfin=4
xb1 cb1 cb2 vdd 0 bench_inv nfin=4
xb2 cb2 clk4 vdd 0 bench_inv nfin=4
cl0 clk0 0 {{{load:.3e}*cscale}}
cl4 clk4 0 {{{load:.3e}*cscale}}
"""
