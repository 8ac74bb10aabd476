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
LONG_CYCLES      = 1 << 17            # record of the long check of the worst case
LONG_OFFSETS     = 32
LEARN_CYCLES     = 384                # W, counted samples of one learning half
LEARN_CODES      = (16, 24)           # fine codes below lock in each half, loop open
LEARN_SETTLE     = 4                  # cycles after each fine load before the count starts
OPEN_START       = 0.123
SUBSAMPLES       = 4                  # DCO phase samples a reference period, to 2 f_ref / 2
LOBE_BINS        = 4                  # main lobe of the 4-term Blackman-Harris window, each side
DC_BINS          = 5
LOCK_LIMIT       = 0.5                # periods of phase error that count as lost lock
NEAR_WORD        = 2 ** -9            # offset from an integer or an eighth, a 781 kHz beat
WORD_RANGE       = (9.0, 12.0)        # 3.6 to 4.8 GHz
RATIO_RANGE      = (8, 28)            # 4 to 31 less the modulator's reach

# reference dither LFSR, x^17 + x^14 + 1 stepped three times a cycle
LFSR_BITS        = 17
LFSR_TAPS        = (17, 14)
LFSR_RESET       = 0x1ACE1
LFSR_PERIOD      = (1 << LFSR_BITS) - 1
LFSR_STEPS       = 3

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
# Reference dither sequence
# ================================================================================================

@functools.lru_cache(maxsize=1)
def _lfsr_bits():
    """One period of the LFSR's bit stream, the 17 reset bits first, oldest at index 0.

    The state holds bits t - 16 to t, bit 0 the newest. Each step shifts left and brings in
    bit 16 xor bit 13, so x(t + 1) = x(t - 16) xor x(t - 13).
    """
    length = LFSR_BITS + LFSR_STEPS * LFSR_PERIOD + LFSR_STEPS
    bits = np.zeros(length, dtype=np.uint8)
    bits[:LFSR_BITS] = [(LFSR_RESET >> (LFSR_BITS - 1 - index)) & 1 for index in range(LFSR_BITS)]
    long_tap, short_tap = LFSR_TAPS
    block = short_tap
    for first in range(LFSR_BITS, length, block):
        last = min(first + block, length)
        bits[first:last] = (bits[first - long_tap:last - long_tap]
                            ^ bits[first - short_tap:last - short_tap])
    bits.flags.writeable = False
    return bits


@functools.lru_cache(maxsize=1)
def _lfsr_codes():
    """Dither code of every cycle of one period, lfsr_next[2:0] after each three steps."""
    bits = _lfsr_bits().astype(np.int64)
    cycles = np.arange(LFSR_PERIOD)
    head = LFSR_BITS + LFSR_STEPS * cycles
    codes = 4 * bits[head] + 2 * bits[head + 1] + bits[head + 2]
    codes.flags.writeable = False
    return codes


def dither_codes(offset, count):
    """Codes of count cycles from the LFSR state offset cycles after reset (offset 0 gives the
    first code that the RTL sets after reset)."""
    if count < 0:
        raise SpurError("a negative number of dither codes")
    indices = (int(offset) + np.arange(count)) % LFSR_PERIOD
    return _lfsr_codes()[indices]


def lfsr_state(offset):
    """The 17-bit LFSR state offset cycles after reset."""
    bits = _lfsr_bits()
    last = LFSR_BITS - 1 + LFSR_STEPS * (int(offset) % LFSR_PERIOD)
    return int(sum(int(bits[last - index]) << index for index in range(LFSR_BITS)))


def spread_offsets(count):
    """count start states spread evenly over the LFSR period, as cycles after reset."""
    if count < 1:
        raise SpurError("at least one dither start state is needed")
    return [index * LFSR_PERIOD // count for index in range(count)]


# ================================================================================================
# Code-width learning
# ================================================================================================

def code_counts(codes):
    """Hits of each fine code 0 to 7 over a window."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or codes.min() < 0 or codes.max() >= PHASES:
        raise SpurError("code counts need fine codes 0 to 7")
    return tuple(int(count) for count in np.bincount(codes, minlength=PHASES))


def _checked_counts(counts, window=LEARN_CYCLES):
    try:
        counts = [int(count) for count in counts]
    except (TypeError, ValueError):
        raise SpurError(f"code counts {counts!r} are not integers") from None
    if len(counts) != PHASES or min(counts) < 0:
        raise SpurError("code counts must be eight counts of zero or more")
    if sum(counts) != window:
        raise SpurError(f"code counts add up to {sum(counts)}, not {window}")
    return counts


def code_missed(counts):
    """The status bit: a fine code never hit in the chosen bank."""
    return min(_checked_counts(counts)) == 0


def code_spread(counts, window=LEARN_CYCLES):
    """Largest distance of a count from an even share of the window."""
    counts = _checked_counts(counts, window)
    return max(abs(PHASES * count - window) for count in counts) // PHASES


def chosen_bank(banks, window=LEARN_CYCLES):
    """Index of the bank with the smallest spread, the earlier one on a tie."""
    spreads = [code_spread(counts, window) for counts in banks]
    if not spreads:
        raise SpurError("no count bank to choose from")
    return spreads.index(min(spreads))


def code_corrections(counts):
    """Sixteenths that the decode adds to D for each fine code, from one bank's counts.

    This is the logic's integer arithmetic for W = 384. A_c = 8 (2 cum_c + n_c) - sum n_k (15 - 2k)
    and corr_c = 16 c - 56 - floor(floor((A_c + 24) / 16) / 3), which equals
    -floor(s_c - mean(s) + 1/2) for s_c, the middle of code c less c + 1/2 in sixteenths. A code
    never hit leaves every correction at zero.
    """
    counts = _checked_counts(counts)
    if min(counts) == 0:
        return (0,) * PHASES
    total = sum(count * (15 - 2 * code) for code, count in enumerate(counts))
    corrections, below = [], 0
    for code, count in enumerate(counts):
        weighted = 8 * (2 * below + count) - total
        corrections.append(16 * code - 56 - ((weighted + 24) >> 4) // 3)
        below += count
    return tuple(corrections)


def learnt_corrections(banks):
    """(chosen bank, corrections, missed) from the count banks of the learning halves."""
    banks = [tuple(_checked_counts(counts)) for counts in banks]
    if len(banks) != len(LEARN_CODES):
        raise SpurError(f"{len(banks)} count banks, not {len(LEARN_CODES)}")
    bank = chosen_bank(banks)
    return bank, code_corrections(banks[bank]), code_missed(banks[bank])


def open_loop_codes(thresholds, late, rate, dither_offset=0, cycles=LEARN_CYCLES,
                    start=OPEN_START, dithered=True):
    """Fine codes of the TDC over a window, loop open and the DCO at rate periods a cycle.

    late[d] is the delay of dither code d in reference periods, and the codes run from the LFSR
    state dither_offset cycles after reset, or stay at 0 unless dithered. The phase at the first
    undelayed edge is start.
    """
    thresholds = _eight(thresholds, "thresholds")
    starts = (thresholds - thresholds[0]).tolist()
    dither = dither_codes(dither_offset, cycles).tolist() if dithered else [0] * cycles
    late, first = list(late), float(thresholds[0])
    return np.array([_quantise(start + rate * (n + late[dither[n]]), first, starts)[1]
                     for n in range(cycles)])


@dataclass(frozen=True)
class Learning:
    """The learning window: fine codes below lock of each half, counted samples a half, and
    whether the reference dither runs. The default is the logic's own window."""
    codes: tuple = LEARN_CODES
    cycles: int = LEARN_CYCLES
    dithered: bool = False
    settle: int = LEARN_SETTLE

    @property
    def logic(self):
        return self == Learning()


def learning_counts(thresholds, late, ratio, step, dither_offset=0, learning=Learning(),
                    start=OPEN_START):
    """Code counts of each half, the phase running on through the settle cycles between them.

    ratio is the locked rate in periods a cycle and step the rate of one fine code. A half k
    fine codes below lock runs k steps fast.
    """
    banks, phase, offset = [], start, dither_offset
    for codes in learning.codes:
        rate = ratio + codes * step
        length = learning.settle + learning.cycles
        window = open_loop_codes(thresholds, late, rate, offset, length, phase,
                                 learning.dithered)
        banks.append(code_counts(window[learning.settle:]))
        phase += rate * length
        offset += length
    return banks


def window_corrections(banks, learning=Learning()):
    """(chosen bank, corrections, missed) of any learning window.

    The logic's window takes the integer arithmetic. Another window, only for study, takes the
    rational form rounded the same way.
    """
    if learning.logic:
        return learnt_corrections(banks)
    bank = chosen_bank(banks, learning.cycles)
    counts = banks[bank]
    return bank, scaled_corrections(counts), min(counts) == 0


# ================================================================================================
# Loop
# ================================================================================================

@dataclass(frozen=True)
class Run:
    word: int
    phase: np.ndarray          # DCO phase less the ideal, periods, SUBSAMPLES a reference period
    codes: np.ndarray          # fine code of the TDC at each recorded edge
    corrections: tuple
    counts: tuple              # count bank of each learning half, empty without learning
    bank: object               # chosen bank, None without learning


def simulate(word, thresholds, dither_s, fine_step_hz, reference_hz, dither_offset=0,
             lock_fraction=LOCK_FRACTION, gain_error=1.0, learn=False, record=RECORD_CYCLES,
             settle=SETTLE_CYCLES, learning=Learning()):
    """Run the loop locked on a 4.24 word and return the DCO phase over the record.

    thresholds are code starts in periods (code_thresholds), dither_s the delay of each dither
    code in seconds, and fine_step_hz the DCO's true step of one fine code at this word. The
    register holds G times gain_error. The LFSR runs from the state dither_offset cycles after
    reset at the first tracked edge. lock_fraction places the lock point between fine 64 and 65.
    With learn, the learning window runs just before tracking with the loop open, and the
    corrections of its chosen bank hold from the first edge on. A learning other than the default
    departs from the logic's window and serves only to study it.
    """
    word = mash.check_word(word)
    thresholds = _eight(thresholds, "thresholds")
    delays = np.asarray(dither_s, dtype=float)
    if delays.shape != (DITHER_CODES,) or not np.all(np.isfinite(delays)):
        raise SpurError("dither delays must be eight finite times")
    if not (fine_step_hz > 0 and reference_hz > 0):
        raise SpurError("fine step and reference frequency must be positive")
    if not (0 <= lock_fraction <= 1 and 0.5 <= gain_error <= 2):
        raise SpurError(f"lock point {lock_fraction} or gain error {gain_error} out of range")
    ratio = word / 2 ** mash.FRACTION_BITS
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        raise SpurError(f"word {ratio} lies outside the divider's range with the modulator")
    gain = reference_hz / fine_step_hz
    register_gain(gain)
    gain_register = clipped_gain(gain * gain_error)

    total = settle + record
    periods, rounded = _divider(word, total)

    starts = (thresholds - thresholds[0]).tolist()
    start = float(thresholds[0])
    late = (delays - delays[0]) * reference_hz
    dither = dither_codes(dither_offset, total)
    # A higher code is slower because every fine unit adds capacitance.
    step = 1 / gain
    lock_code = FINE_MIDDLE + lock_fraction

    corrections, counts, bank = (0,) * PHASES, (), None
    if learn:
        span = len(learning.codes) * (learning.settle + learning.cycles)
        counts = tuple(learning_counts(thresholds, late, ratio, step, dither_offset - span,
                                       learning))
        bank, corrections, _missed = window_corrections(counts, learning)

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
    return Run(word, phase_error, np.array(codes[settle:]), tuple(int(c) for c in corrections),
               counts, bank)


def scaled_corrections(counts):
    """Corrections of a window of any length, rounded as code_corrections rounds them.

    Only the study of other windows uses this.
    """
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (PHASES,) or counts.min() < 0:
        raise SpurError("code counts must be eight counts of zero or more")
    if counts.min() == 0:
        return (0,) * PHASES
    middles = (2 * (np.cumsum(counts) - counts) + counts) * 64 / counts.sum()
    middles -= 16 * np.arange(PHASES) + 8
    return tuple(int(-math.floor(value + 0.5)) for value in middles - middles.mean())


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


def clipped_gain(gain):
    """G in eighths with a calibration error, held at the register's ends."""
    return min(max(int(round(8 * gain)), 8 * 50), 8 * 511)


def _quantise(phase, start, starts):
    """Whole periods and fine code of a phase, against code starts relative to code 0."""
    shifted = phase - start
    count = math.floor(shifted)
    return count, bisect.bisect_right(starts, shifted - count) - 1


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


def lobe_spectrum(phase_periods, rate_hz):
    """Offsets (Hz) and the power of a tone centred on each bin, in carrier units.

    The record is windowed by a 4-term Blackman-Harris, and a tone's power is the sum over its
    main lobe (LOBE_BINS each side of the bin), which holds for a tone anywhere between bins. A
    tone of peak phase deviation beta rad gives sidebands of (beta / 2)^2 each.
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
    return np.arange(spectrum.size) * rate_hz / phase.size, lobes, spectrum / scale


def worst_spur(phase_periods, rate_hz):
    """Largest spur of a phase record, in dBc, its offset (Hz) and the median floor a bin.

    Bins up to DC_BINS are left out with the mean. The floor, the median power of a bin, is the
    dithered quantisation noise at this record's bin width (49 kHz with the default record at
    400 MHz), given so that a spur can be told from noise.
    """
    offsets, lobes, bins = lobe_spectrum(phase_periods, rate_hz)
    peak = DC_BINS + LOBE_BINS + int(np.argmax(bins[DC_BINS + LOBE_BINS:]))
    floor = float(np.median(bins[DC_BINS:]))
    return 10 * np.log10(lobes[peak]), offsets[peak], 10 * np.log10(floor)


# ================================================================================================
# Sweep
# ================================================================================================

def sweep_words(low=WORD_RANGE[0], high=WORD_RANGE[1], near=NEAR_WORD):
    """4.24 words near every integer and eighth from low to high, each side that lies inside."""
    words = []
    for eighth in range(int(round(low * PHASES)), int(round(high * PHASES)) + 1):
        for side in (-1, 1):
            ratio = eighth / PHASES + side * near
            if low <= ratio <= high:
                words.append(int(round(ratio * 2 ** mash.FRACTION_BITS)))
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


@dataclass(frozen=True)
class Case:
    seed: int                  # index into the thresholds
    word: int
    dither_offset: int         # cycles after reset
    lock_fraction: float
    gain_error: float


@dataclass(frozen=True)
class Plan:
    """The staged search. Every seed and word meets each screen setting, and the worst pairs
    then meet every combination of the dense settings."""
    screen: tuple = ((0, 0.1, 0.9), (LFSR_PERIOD // 4, 0.4, 1.0),
                     (LFSR_PERIOD // 2, 0.7, 1.1), (3 * LFSR_PERIOD // 4, 0.95, 1.0))
    pairs: int = 6
    offsets: int = 16
    locks: tuple = (0.05, 0.4, 0.75)
    gains: tuple = (0.9, 1.0, 1.1)


class Search:
    """Runs spur cases of one set of thresholds, dither law and fine-step law."""

    def __init__(self, thresholds_by_seed, dither_s_at, step_hz_at, reference_hz,
                 record=RECORD_CYCLES, learning=Learning()):
        self.thresholds = list(thresholds_by_seed)
        self.dither_s_at = dither_s_at
        self.step_hz_at = step_hz_at
        self.reference_hz = reference_hz
        self.record = record
        self.learning = learning

    def inputs(self, word):
        frequency = word / 2 ** mash.FRACTION_BITS * self.reference_hz
        return self.dither_s_at(1 / frequency), self.step_hz_at(frequency)

    def run(self, case, learn=False, thresholds=None, dither_s=None):
        delays, step = self.inputs(case.word)
        return simulate(case.word, self.thresholds[case.seed] if thresholds is None else thresholds,
                        delays if dither_s is None else dither_s, step, self.reference_hz,
                        case.dither_offset, case.lock_fraction, case.gain_error, learn=learn,
                        record=self.record, learning=self.learning)

    def figure(self, case, learn=False):
        """(dBc, case, offset Hz, floor dBc) of one case."""
        run = self.run(case, learn)
        level, offset, floor = worst_spur(run.phase, SUBSAMPLES * self.reference_hz)
        return level, case, offset, floor


def search(searcher, learn=False, words=None, plan=Plan()):
    """Worst spur by the staged search, and every figure taken on the way.

    Stage 1 runs every seed and word at each screen setting (dither offset, lock point, gain
    error). Stage 2 takes the plan's number of seed and word pairs whose worst screen figure is
    highest, and runs each at every combination of plan.offsets start states spread over the
    LFSR period, the lock points and the gain errors.
    """
    words = sweep_words() if words is None else list(words)
    results = []
    for seed in range(len(searcher.thresholds)):
        for word in words:
            for offset, lock, gain in plan.screen:
                results.append(searcher.figure(Case(seed, word, offset, lock, gain), learn))

    pair_worst = {}
    for level, case, _offset, _floor in results:
        key = (case.seed, case.word)
        pair_worst[key] = max(pair_worst.get(key, -math.inf), level)
    ranked = sorted(pair_worst, key=lambda key: pair_worst[key], reverse=True)[:plan.pairs]
    screened = {(case.seed, case.word, case.dither_offset, case.lock_fraction, case.gain_error)
                for _level, case, _offset, _floor in results}
    for seed, word in ranked:
        for offset in spread_offsets(plan.offsets):
            for lock in plan.locks:
                for gain in plan.gains:
                    if (seed, word, offset, lock, gain) not in screened:
                        results.append(searcher.figure(Case(seed, word, offset, lock, gain),
                                                       learn))
    return worst_over(results), results


def long_check(searcher, case, learn=False, record=LONG_CYCLES, offsets=LONG_OFFSETS):
    """The worst case's seed, word, lock point and gain again, with a long record from start
    states spread over the LFSR period, as (worst figure, mean dBc, every level).

    Over a short record the noise in a spur's main lobe moves its figure by about a decibel
    either way from one start state to the next. A long record narrows the lobe and shows the
    tone nearer its own level.
    """
    longer = Search(searcher.thresholds, searcher.dither_s_at, searcher.step_hz_at,
                    searcher.reference_hz, record, searcher.learning)
    figures = [longer.figure(Case(case.seed, case.word, offset, case.lock_fraction,
                                  case.gain_error), learn)
               for offset in spread_offsets(offsets)]
    levels = [figure[0] for figure in figures]
    return worst_over(figures), float(np.mean(levels)), levels
