# ------------------------------------------------------------------------------------------------
# spur.py
# Fractional spurs of the bit-true loop from TDC thresholds
# ------------------------------------------------------------------------------------------------
"""Phases are in DCO periods and times in reference periods. The reference edge n comes at
n + (delay of dither code d_n), and the fine code the filter gives at that edge holds until the
next one. Code c of the TDC covers the phase from threshold c to threshold c + 1, where threshold
k lies at k/8 plus the spacing error of ph(k) and the offset of sampler k, both as shares of the
period. The divider edges come from the MASH of model/mash.py, and q is its exact accumulated
error. e = D - 8q therefore cancels the modulator and leaves the TDC's own error.
"""

import bisect
import functools
import math
from dataclasses import dataclass

import numpy as np

from model import loop_filter, mash

PHASES           = 8
DITHER_CODES     = 8
SIXTEENTHS       = 16 * PHASES        # D counts sixteenths of an eighth
FINE_MIDDLE      = 64
LOCK_FRACTION    = 0.3                # lock point above fine 64, between two codes
SETTLE_CYCLES    = 1024
RECORD_CYCLES    = 1 << 13
LEARN_CYCLES     = 1 << 12
LEARN_CODES      = 5                  # fine codes off lock while the widths are learnt, loop open
OPEN_START       = 0.123
SUBSAMPLES       = 4                  # DCO phase samples a reference period, to 2 f_ref / 2
LOBE_BINS        = 4                  # main lobe of the 4-term Blackman-Harris window, each side
DC_BINS          = 5
LOCK_LIMIT       = 0.5                # periods of phase error that count as lost lock
NEAR_WORD        = 2 ** -9            # offset from an integer or an eighth, a 781 kHz beat
SWEEP_BASES      = ((9, 1), (12, -1)) # 9 to 9.875 and 12 down to 11.125, inside 3.6 to 4.8 GHz
RATIO_RANGE      = (8, 28)            # 4 to 31 less the modulator's reach

# 4-term Blackman-Harris, sidelobes 92 dB down
WINDOW_TERMS     = (0.35875, 0.48829, 0.14128, 0.01168)


class SpurError(ValueError):
    """Thresholds, delays or a run that cannot give a spur figure."""


class GainRangeError(SpurError):
    """A fine step whose gain the register cannot hold, so calibration fails."""


# ================================================================================================
# TDC thresholds and dither delays
# ================================================================================================

def code_thresholds(spacing_s, offsets_s, period_s):
    """Start of each code in periods: k/8 plus ph(k)'s spacing error and sampler k's offset.

    spacing_s[k] is the error of ph(k)'s rising crossing against k/8 of the period, and
    offsets_s[k] the offset of sampler k as a time (positive decides late).
    """
    spacing = _eight(spacing_s, "spacing")
    offsets = _eight(offsets_s, "sampler offsets")
    if not (isinstance(period_s, (int, float)) and math.isfinite(period_s) and period_s > 0):
        raise SpurError(f"period {period_s!r} is not a positive time")
    thresholds = np.arange(PHASES) / PHASES + (spacing + offsets) / period_s
    widths = np.diff(np.append(thresholds, thresholds[0] + 1))
    if widths.min() <= 0:
        raise SpurError(f"thresholds {thresholds} leave a code without width")
    return thresholds


def _eight(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SpurError(f"{name} {values!r} are not numbers") from None
    if array.shape != (PHASES,) or not np.all(np.isfinite(array)):
        raise SpurError(f"{name} must be eight finite values")
    return array


def ideal_dither(trim, code, period_s):
    """Delay of a dither delay whose every step is exactly a 64th of the period."""
    return code * period_s / (PHASES * DITHER_CODES)


def learnt_trim(delay, trims, period_s):
    """The span trim that correlation settles on, and the eight delays (s) at that trim.

    The loop filter adds two sixteenths of an eighth for each dither step. The logic trims
    the delay until its least-squares slope over the codes is a 64th of the period. delay(trim, code) gives the
    delay of the dither delay in seconds.
    """
    codes = np.arange(DITHER_CODES)
    best = None
    for trim in trims:
        delays = np.array([float(delay(trim, code)) for code in codes])
        if delays.shape != (DITHER_CODES,) or not np.all(np.isfinite(delays)):
            raise SpurError(f"dither delays at trim {trim} are not eight finite times")
        slope = np.polyfit(codes, delays, 1)[0]
        miss = abs(slope - period_s / (PHASES * DITHER_CODES))
        if best is None or miss < best[0]:
            best = (miss, trim, delays - delays[0])
    if best is None:
        raise SpurError("no trim to choose from")
    return best[1], best[2]


# ================================================================================================
# Code-width learning
# ================================================================================================

def learnt_corrections(codes):
    """Sixteenths to add to the word for each fine code, from the code density.

    Over a window in which the fractional word and the dither spread the phase evenly, code c is
    hit in proportion to its width. The widths give each code's middle, placed so that the
    corrections average to zero, and the word moves by the middle's distance from c + 1/2.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or codes.min() < 0 or codes.max() >= PHASES:
        raise SpurError("code counts need fine codes 0 to 7")
    counts = np.bincount(codes, minlength=PHASES).astype(float)
    if counts.min() == 0:
        raise SpurError("a code was never hit and its width cannot be learnt")
    widths = counts / counts.sum()
    middles = np.cumsum(widths) - widths / 2
    nominal = (np.arange(PHASES) + 0.5) / PHASES
    shift = middles - nominal
    shift -= shift.mean()
    # A later middle means that the decode reads the phase early and the word D grows.
    return -np.rint(shift * SIXTEENTHS).astype(int)


# ================================================================================================
# Loop
# ================================================================================================

@dataclass(frozen=True)
class Run:
    word: int
    phase: np.ndarray          # DCO phase less the ideal, periods, SUBSAMPLES a reference period
    codes: np.ndarray          # fine code of the TDC at each recorded edge
    corrections: tuple


def simulate(word, thresholds, dither_s, fine_step_hz, reference_hz, seed=1, learn=False,
             record=RECORD_CYCLES, settle=SETTLE_CYCLES, learn_cycles=LEARN_CYCLES):
    """Run the loop locked on a 4.24 word and return the DCO phase over the record.

    thresholds are code starts in periods (code_thresholds), dither_s the delay of each dither
    code in seconds, and fine_step_hz the DCO step of one fine code at this word. G is set
    exactly. The figure holds the TDC and dither errors alone. With learn, the code widths
    are learnt over learn_cycles with the loop open and the DCO LEARN_CODES fine codes fast,
    and the word is corrected from the first edge on.
    """
    word = mash.check_word(word)
    thresholds = _eight(thresholds, "thresholds")
    delays = np.asarray(dither_s, dtype=float)
    if delays.shape != (DITHER_CODES,) or not np.all(np.isfinite(delays)):
        raise SpurError("dither delays must be eight finite times")
    if not (fine_step_hz > 0 and reference_hz > 0):
        raise SpurError("fine step and reference frequency must be positive")
    ratio = word / 2 ** mash.FRACTION_BITS
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        raise SpurError(f"word {ratio} lies outside the divider's range with the modulator")
    gain = reference_hz / fine_step_hz
    gain_register = register_gain(gain)

    total = settle + record
    periods, rounded = _divider(word, total)

    starts = (thresholds - thresholds[0]).tolist()
    start = float(thresholds[0])
    late = (delays - delays[0]) * reference_hz
    # codes drawn evenly and independently, as the logic's LFSR gives them
    dither = np.random.default_rng(seed).integers(0, DITHER_CODES, total)
    # A higher code is slower because every fine unit adds capacitance.
    step = 1 / gain
    lock_code = FINE_MIDDLE + LOCK_FRACTION

    corrections = [0] * PHASES
    if learn:
        corrections = list(learnt_corrections(open_loop_codes(
            thresholds, late, ratio + LEARN_CODES * step, learn_cycles, seed)))

    # Error terms other than the count, wrapped with it once a cycle: D's code part with its
    # correction, and the dither's eighths less 8q.
    decode = [SIXTEENTHS // 2 - 16 * code - 8 + corrections[code] for code in range(PHASES)]
    others = (2 * dither - rounded).tolist()

    filter_ = loop_filter.LoopFilter(fine_reset=FINE_MIDDLE, gain_reset=gain_register)
    edge_times, edge_phases, rates, codes = [0.0] * total, [0.0] * total, [0.0] * total, [0] * total

    # plain lists, because numpy's element access would double the time of the loop
    dither, late = dither.tolist(), late.tolist()

    # the phase starts where D reads zero
    phase = periods[0] + 0.5 - 1 / (2 * PHASES)
    time = 0.0
    rate = ratio - (filter_.fine_code - lock_code) * step
    for n in range(total):
        edge = n + late[dither[n]]
        phase += rate * (edge - time)
        time = edge

        # TDC, decode and error
        shifted = phase - start
        count = math.floor(shifted)
        code = bisect.bisect_right(starts, shifted - count) - 1
        error = SIXTEENTHS * (periods[n] - count) + decode[code] + others[n]
        filter_.track(((error + 512) & 1023) - 512)

        rate = ratio - (filter_.fine_code - lock_code) * step
        edge_times[n], edge_phases[n], rates[n], codes[n] = time, phase, rate, code

    phase_error = _phase_samples(np.array(edge_times), np.array(edge_phases), np.array(rates),
                                 ratio, settle)
    return Run(word, phase_error, np.array(codes[settle:]), tuple(int(c) for c in corrections))


@functools.lru_cache(maxsize=64)
def _divider(word, total):
    """Whole periods counted at each divider edge, and 8q as the loop filter rounds it."""
    y, applied = mash.modulate(np.full(total, word, dtype=np.int64))
    periods = np.cumsum((word >> mash.FRACTION_BITS) + y)
    rounded = loop_filter.rounded_q(mash.accumulated_error(y, applied))
    rounded.flags.writeable = False
    return tuple(periods.tolist()), rounded


def register_gain(gain):
    """G in eighths, as the gain register holds it. A G outside 50 to 511 fails calibration."""
    register = int(round(8 * gain))
    if not 8 * 50 <= register <= 8 * 511:
        raise GainRangeError(f"G = {gain:.1f} lies outside the gain register")
    return register


def _quantise(phase, start, starts):
    """Whole periods and fine code of a phase, against code starts relative to code 0."""
    shifted = phase - start
    count = math.floor(shifted)
    return count, bisect.bisect_right(starts, shifted - count) - 1


def open_loop_codes(thresholds, late, rate, cycles, seed=1):
    """Fine codes of the TDC with the loop open and the DCO at rate periods a reference period.

    With the loop closed the decoded phase follows the reference. Every code is hit equally
    often whatever its width, and the density says nothing. Open, the phase sweeps the period
    evenly and each code is hit in proportion to its width.
    """
    thresholds = _eight(thresholds, "thresholds")
    starts = (thresholds - thresholds[0]).tolist()
    dither = np.random.default_rng(seed + 1).integers(0, DITHER_CODES, cycles).tolist()
    late, start = list(late), float(thresholds[0])
    return np.array([_quantise(OPEN_START + rate * (n + late[dither[n]]), start, starts)[1]
                     for n in range(cycles)])


def _phase_samples(edge_times, edge_phases, rates, ratio, first):
    """DCO phase less ratio times time, SUBSAMPLES times a reference period from edge first."""
    instants = np.arange(first * SUBSAMPLES, edge_times.size * SUBSAMPLES) / SUBSAMPLES
    index = np.searchsorted(edge_times, instants, side="right") - 1
    if index.min() < 0:
        raise SpurError("phase asked before the first edge")
    phase = edge_phases[index] + rates[index] * (instants - edge_times[index])
    error = phase - ratio * instants
    error -= error.mean()
    if np.abs(error).max() > LOCK_LIMIT:
        raise SpurError(f"the loop lost lock, phase error {np.abs(error).max():.2f} periods")
    return error


# ================================================================================================
# Spur figure
# ================================================================================================

def window(length):
    position = 2 * np.pi * np.arange(length) / length
    return sum(((-1) ** order) * term * np.cos(order * position)
               for order, term in enumerate(WINDOW_TERMS))


def worst_spur(phase_periods, rate_hz):
    """Largest spur of a phase record, in dBc, its offset (Hz) and the median floor a bin.

    The record is windowed by a 4-term Blackman-Harris, and a spur's power is the sum over its
    main lobe (LOBE_BINS each side of the peak bin), which holds for a tone anywhere between
    bins. A tone of peak phase deviation beta rad gives sidebands of (beta / 2)^2 each. Bins up
    to DC_BINS are left out with the mean. The floor, the median power of a bin, is the
    dithered quantisation noise at this record's bin width (49 kHz with the default record at
    400 MHz), given so that a spur can be told from noise.
    """
    phase = np.asarray(phase_periods, dtype=float)
    if phase.ndim != 1 or phase.size < 64 or not np.all(np.isfinite(phase)):
        raise SpurError("phase record must be at least 64 finite samples")
    if not rate_hz > 0:
        raise SpurError("sample rate must be positive")
    weights = window(phase.size)
    spectrum = np.abs(np.fft.rfft(2 * np.pi * (phase - phase.mean()) * weights)) ** 2
    scale = phase.size * np.sum(weights ** 2)
    lobes = np.convolve(spectrum, np.ones(2 * LOBE_BINS + 1), mode="same") / scale
    peak = DC_BINS + LOBE_BINS + int(np.argmax(spectrum[DC_BINS + LOBE_BINS:]))
    level = lobes[peak]
    floor = float(np.median(spectrum[DC_BINS:]) / scale)
    return 10 * np.log10(level), peak * rate_hz / phase.size, 10 * np.log10(floor)


# ================================================================================================
# Sweep
# ================================================================================================

def sweep_words(bases=SWEEP_BASES, near=NEAR_WORD):
    """4.24 words near each integer and eighth from each base, both sides."""
    words = []
    for base, direction in bases:
        for eighth in range(PHASES):
            centre = base + direction * eighth / PHASES
            for side in (-1, 1):
                words.append(int(round((centre + side * near) * 2 ** mash.FRACTION_BITS)))
    return words


def worst_over(figures):
    """The highest (dBc, ...) figure of a list, whatever its order."""
    figures = list(figures)
    if not figures:
        raise SpurError("no spur figures to compare")
    for figure in figures:
        if not math.isfinite(figure[0]):
            raise SpurError(f"spur figure {figure!r} is not finite")
    return max(figures, key=lambda figure: figure[0])


def sweep(thresholds_by_seed, dither_s_at, step_hz_at, reference_hz, words=None, learn=False,
          record=RECORD_CYCLES):
    """Worst spur over words and seeds, as (dBc, seed index, word, offset Hz, floor dBc).

    thresholds_by_seed holds one set of code starts a seed, dither_s_at(period_s) the dither
    delays at the trim learnt for that period, and step_hz_at(frequency_hz) the fine step there.
    """
    words = sweep_words() if words is None else list(words)
    results = []
    for index, thresholds in enumerate(thresholds_by_seed):
        for word in words:
            frequency = word / 2 ** mash.FRACTION_BITS * reference_hz
            run = simulate(word, thresholds, dither_s_at(1 / frequency), step_hz_at(frequency),
                           reference_hz, learn=learn, record=record)
            level, offset, floor = worst_spur(run.phase, SUBSAMPLES * reference_hz)
            results.append((level, index, word, offset, floor))
    return worst_over(results), results
