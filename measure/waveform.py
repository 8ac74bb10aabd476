# ------------------------------------------------------------------------------------------------
# waveform.py
# Edge times, VCD buses and loop figures
# ------------------------------------------------------------------------------------------------
import re

import numpy as np


CORRECTION_CYCLES   = 10              # cycles after a word step that show the correction
SIGN_FLOOR          = 5               # rms count errors that the excess must pass to show a sign
COUNT_RESOLUTION    = 1e-3            # periods, the least count error the waveform resolves
DECISION_SPAN       = (0.0, 60e-12)   # samplers' decision delays searched after ref_clk
DECISION_RESOLUTION = 0.1e-12
DECISION_MISSES     = 2               # sample bits that may miss the ring at the best delay
SAMPLE_READ         = 300e-12         # after ref_clk, past a slow metastable decision


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked of it."""


# ------------------------------------------------------------------------------------------------
# Analog waveforms
# ------------------------------------------------------------------------------------------------

def rising_edges(time, value, level):
    """Interpolated times at which value rises through level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal one-dimensional arrays")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) >= 0):
        raise MeasurementError("waveform has non-finite values or time running backwards")
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_at(edges, when):
    """Oscillator phase in periods at the given times, from its rising-edge times."""
    edges = np.asarray(edges, dtype=float)
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if edges.size < 2:
        raise MeasurementError("fewer than two oscillator edges")
    if np.any(when < edges[0]) or np.any(when > edges[-1]):
        raise MeasurementError("time outside the recorded oscillator edges")
    index = np.clip(np.searchsorted(edges, when, side="right") - 1, 0, edges.size - 2)
    return index + (when - edges[index]) / (edges[index + 1] - edges[index])


def retiming_edges(ring_edges, divider_edges):
    """Index of the ring edge that retimed each divider edge: the last one before it."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if ring_edges.size < 2 or divider_edges.size < 1:
        raise MeasurementError("too few ring or divider edges")
    period = np.median(np.diff(ring_edges))
    index = np.searchsorted(ring_edges, divider_edges, side="left") - 1
    if np.any(index < 0):
        raise MeasurementError("divider edge before the first ring edge")
    if np.any(divider_edges - ring_edges[index] > period):
        raise MeasurementError("divider edge more than a period after its ring edge")
    return index


def cancelled_error(ring_edges, retime_edges, reference_edges, divider_edges, start, ratio):
    """Cancelled phase error in DCO periods at each reference edge from the divider's start on.

    ring_edges are the rising edges of phase 0, which give the DCO phase, and retime_edges those
    of phase 4, on which the divider is retimed. start is the retiming clock edge that took the
    restart release, where the divider's count begins. With the word constant since then, the
    applied ratios less N add up to the divider's own drift. The error at reference edge k is
    the phase at the start plus k N, less the DCO phase at that reference edge. A positive error
    is a late divider edge, which must raise the DCO frequency. divider_edges, the divider's edges
    after the start, must fall one to a reference cycle. Returns the errors and the index of the
    reference edge paired with the start.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if not ratio > 0:
        raise MeasurementError("ratio must be positive")
    if reference_edges.size < 2 or np.any(np.diff(reference_edges) <= 0):
        raise MeasurementError("reference edges missing or out of order")
    retime_edges = np.asarray(retime_edges, dtype=float)
    launched = retime_edges[retiming_edges(retime_edges, [start])[0]]
    anchor = phase_at(ring_edges, launched)[0]

    paired = int(np.argmin(np.abs(reference_edges - start)))
    lag = anchor - phase_at(ring_edges, reference_edges[paired])[0]
    if abs(lag) > 4:
        raise MeasurementError(f"divider start {lag:+.2f} periods from its reference edge")

    covered = reference_edges[paired:]
    covered = covered[covered <= np.asarray(ring_edges, dtype=float)[-1]]
    half = 0.5 * np.median(np.diff(covered))
    for when in covered[1:-1]:
        if np.count_nonzero(np.abs(divider_edges - when) < half) != 1:
            raise MeasurementError(f"reference edge at {when:.4e} s has no single divider edge")
    cycles = np.arange(covered.size)
    return anchor + cycles * ratio - phase_at(ring_edges, covered), paired


def count_error(oscillator_edges, reference_edges, first, last, ratio):
    """Periods counted between reference edges first and last, less (last - first) * ratio."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if not 0 <= first < last < reference_edges.size:
        raise MeasurementError("reference edge index out of range")
    start, stop = phase_at(oscillator_edges, reference_edges[[first, last]])
    return (stop - start) - (last - first) * ratio


def decision_delay(ph0_rises, reference_rises, samples, span=DECISION_SPAN,
                   resolution=DECISION_RESOLUTION):
    """Delay after each ref_clk crossing at which the phase samples best match the ring, and the
    bits that disagree there.

    The ring's phase comes from ph0's own rising crossings, as the loop's waveform error takes
    it, and tap k is taken high from k/8 to k/8 + 1/2 of a period. The middle of the widest run of
    delays with the fewest disagreements is returned.
    """
    reference_rises = np.asarray(reference_rises, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (reference_rises.size, 8) or reference_rises.size < 4:
        raise MeasurementError("four or more reference edges with eight samples each are needed")
    if not np.all((samples == 0) | (samples == 1)):
        raise MeasurementError("a phase sample is not a logic level")
    delays = np.arange(span[0], span[1] + resolution / 2, resolution)
    taps = np.arange(8) / 8
    misses = []
    for delay in delays:
        phase = phase_at(ph0_rises, reference_rises + delay)
        expected = np.mod(phase[:, None] - taps[None, :], 1.0) < 0.5
        misses.append(int(np.count_nonzero(expected != samples.astype(bool))))
    misses = np.array(misses)
    fewest = misses.min()
    if fewest > DECISION_MISSES:
        raise MeasurementError(f"the phase samples miss the ring by {fewest} bits at best")
    best = np.append(misses == fewest, False)
    runs, start = [], None
    for index, flag in enumerate(best):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((index - start, start, index - 1))
            start = None
    _length, first, last = max(runs)
    if first == 0 or last == delays.size - 1:
        raise MeasurementError("the best decision delay lies at an end of the searched span")
    return float((delays[first] + delays[last]) / 2), int(fewest)


def sample_words(time, samples, reference_rises, vdd, read=SAMPLE_READ):
    """The eight phase samples as 0 or 1 read after each ref_clk rise, NaN between the levels."""
    time = np.asarray(time, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape != (time.size, 8):
        raise MeasurementError("eight sample columns, one value a time point, are needed")
    levels = np.column_stack([np.interp(np.asarray(reference_rises) + read, time, samples[:, k])
                              for k in range(8)])
    return np.where(levels > 0.8 * vdd, 1.0, np.where(levels < 0.2 * vdd, 0.0, np.nan))


# ------------------------------------------------------------------------------------------------
# Digital waveforms
# ------------------------------------------------------------------------------------------------

def read_vcd(text):
    """Scalar signals of a VCD as {name: (times_s, values)}; x and z become NaN."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end", text)
    if not scale:
        raise MeasurementError("VCD has no timescale")
    unit = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
    tick = int(scale.group(1)) * unit[scale.group(2)]
    names = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        names[code] = name
    if not names or "$enddefinitions" not in text:
        raise MeasurementError("VCD has no scalar signals")
    changes = {name: ([], []) for name in names.values()}
    now = 0.0
    body = text.split("$enddefinitions", 1)[1]
    for token in body.split():
        if token.startswith("#"):
            now = int(token[1:]) * tick
        elif token[0] in "01xXzZ" and token[1:] in names:
            level = {"0": 0.0, "1": 1.0}.get(token[0], np.nan)
            times, values = changes[names[token[1:]]]
            times.append(now)
            values.append(level)
        elif token.startswith("$"):
            continue
        else:
            raise MeasurementError(f"unreadable VCD token {token!r}")
    return {name: (np.array(t), np.array(v)) for name, (t, v) in changes.items()}


def sample(signal, when):
    """Values of a digital signal just before each of the given times."""
    times, values = signal
    if times.size == 0:
        raise MeasurementError("signal never set")
    index = np.searchsorted(times, np.asarray(when, dtype=float), side="left") - 1
    if np.any(index < 0):
        raise MeasurementError("sample before the signal's first value")
    return values[index]


def bus(signals, stem, width, when, signed=False):
    """Integer value of bus stem0..stem{width-1} just before each time; unknown bits raise."""
    total = np.zeros(np.size(when))
    for bit in range(width):
        name = f"{stem}{bit}"
        if name not in signals:
            raise MeasurementError(f"bus bit {name} missing from the VCD")
        level = sample(signals[name], when)
        if np.any(np.isnan(level)):
            raise MeasurementError(f"bus bit {name} unknown in the window")
        total += level * 2 ** bit
    if signed:
        total = np.where(total >= 2 ** (width - 1), total - 2 ** width, total)
    return total.astype(np.int64)


# ------------------------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------------------------

def window_means(error_ps, window):
    """Mean of each whole trailing window, last window last."""
    error_ps = np.asarray(error_ps, dtype=float)
    if error_ps.size < window:
        raise MeasurementError("fewer samples than one window")
    usable = error_ps[error_ps.size % window:]
    return usable.reshape(-1, window).mean(axis=1)


def settle_cycle(error_ps, window, bound_ps):
    """First cycle after which the two windows ending there are within bound; None if never."""
    error_ps = np.asarray(error_ps, dtype=float)
    for end in range(2 * window, error_ps.size + 1):
        first = error_ps[end - 2 * window:end - window].mean()
        second = error_ps[end - window:end].mean()
        if abs(first) <= bound_ps and abs(second) <= bound_ps:
            return end
    return None


def sign_floor(counts):
    """Least excess in periods that shows a sign, from the rms count error of held cycles."""
    counts = np.asarray(counts, dtype=float)
    if counts.size < 2 or not np.all(np.isfinite(counts)):
        raise MeasurementError("the floor needs two or more finite count errors")
    return SIGN_FLOOR * max(float(np.sqrt(np.mean(counts ** 2))), COUNT_RESOLUTION)


def correction_sign(error, cycles, floor, least=0.05):
    """+1 when the error applied at the start shrinks over the first cycles, -1 when it grows,
    0 when it moves by less than floor periods.

    error is the cancelled error in periods at successive reference edges. The sign of the
    change, against the sign of the first error, tells which way the fine code moved.
    """
    error = np.asarray(error, dtype=float)
    if error.size < cycles + 1 or cycles < 1:
        raise MeasurementError(f"{error.size} errors, {cycles + 1} needed")
    if not np.all(np.isfinite(error[:cycles + 1])):
        raise MeasurementError("non-finite error")
    if abs(error[0]) < least:
        raise MeasurementError(f"start error {error[0]:+.3f} period too small to show a sign")
    if not floor > 0:
        raise MeasurementError("the sign floor must be positive")
    change = error[cycles] - error[0]
    if abs(change) <= floor:
        return 0
    return 1 if change * np.sign(error[0]) < 0 else -1


def cycle_count_errors(oscillator_edges, reference_edges, first, last, ratio):
    """Periods counted in each reference cycle from edge first to edge last, less ratio."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if not 0 <= first < last < reference_edges.size:
        raise MeasurementError("reference edge index out of range")
    phase = phase_at(oscillator_edges, reference_edges[first:last + 1])
    return np.diff(phase) - ratio


def worst(values):
    """Value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def step_landing(error, logic, step, written, least=0.5):
    """Tracked cycle at which the divider starts on a new word, from the logic's e.

    error is the waveform error against the old word, logic the logic's own e at the same edges,
    and step the word step in periods a cycle. After the landing the logic's e, which counts the
    applied ratios against the new word, gains step each cycle against the waveform error.
    The landing is the cycle that best fits that ramp on a constant decode offset.
    """
    error = np.asarray(error, dtype=float)
    logic = np.asarray(logic, dtype=float)
    if error.shape != logic.shape or error.size <= written + 2:
        raise MeasurementError("error and logic traces differ in length or end at the step")
    if not np.all(np.isfinite(error)) or not np.all(np.isfinite(logic)) or step == 0:
        raise MeasurementError("non-finite trace or no step")
    difference = logic - error
    cycles = np.arange(error.size)
    best = None
    for landing in range(written, error.size - 2):
        ramp = step * np.clip(cycles - landing, 0, None)
        offset = np.mean(difference - ramp)
        residual = float(np.sqrt(np.mean((difference - ramp - offset) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, landing)
    if best[0] > least * abs(step) + 0.1:
        raise MeasurementError(f"logic e does not follow the word step ({best[0]:.3f} periods rms)")
    return best[1]


def stepped_error(error, step, landing):
    """Error against the new word from tracked cycle landing on, from the error against the
    old word."""
    error = np.asarray(error, dtype=float)
    if not 0 <= landing < error.size:
        raise MeasurementError("landing outside the trace")
    cycles = np.arange(error.size)
    return error + step * np.clip(cycles - landing, 0, None)


def step_correction_sign(error, step, landing, floor, cycles=CORRECTION_CYCLES):
    """+1 when the loop pulls the error back after a word step, -1 when it pushes it on, 0 when
    it stays within floor periods of the open-loop ramp.

    error is against the new word from the landing on, where it starts to grow by step each
    cycle. Whichever way the fine code moves, the error keeps growing for many cycles after the
    step, so its sign says nothing. The excess over the open-loop ramp at the end of the cycles
    does: a loop that corrects falls below the ramp, one that moves the wrong way rises above
    it, and a dead loop stays on it.
    """
    error = np.asarray(error, dtype=float)
    if step == 0 or cycles < 2:
        raise MeasurementError("no step or too few cycles")
    if landing < 0 or error.size < landing + cycles + 1:
        raise MeasurementError(f"{error.size} errors, {landing + cycles + 1} needed")
    if not floor > 0:
        raise MeasurementError("the sign floor must be positive")
    window = error[landing:landing + cycles + 1]
    if not np.all(np.isfinite(window)):
        raise MeasurementError("non-finite error")
    excess = (window[-1] - window[0] - cycles * step) * np.sign(step)
    if abs(excess) <= floor:
        return 0
    return 1 if excess < 0 else -1
