# ------------------------------------------------------------------------------------------------
# mash.py
# Nested cascaded MASH 1-1-1 equations, bit-exact with the RTL
# ------------------------------------------------------------------------------------------------
"""Cycle model of rtl/ncmash.sv.

Index n counts enabled div_clk edges, and a signal at n is its value after edge n.
"""

import numbers

import numpy as np

# ================================================================================================
# Structure
# ================================================================================================

LEVELS         = 4
STAGES         = 3
WIDTH          = 6
MODULUS        = 1 << WIDTH
FRACTION_BITS  = LEVELS * WIDTH
INTEGER_BITS   = 4
WORD_BITS      = INTEGER_BITS + FRACTION_BITS
INPUT_DELAY    = (3, 2, 1, 0)
LATENCY        = 7
DITHER_BITS    = 23
DITHER_TAP     = 18
DITHER_SEED    = (1 << DITHER_BITS) - 1


# ================================================================================================
# Word checks
# ================================================================================================

def check_word(word):
    """Return the word as an int, or raise ValueError if it is not a 4.24 unsigned word."""
    if isinstance(word, (bool, np.bool_)) or not isinstance(word, numbers.Integral):
        raise ValueError(
            f"word {word!r} is a {type(word).__name__}, not an integer: give the word as an "
            f"integer count of 2^-{FRACTION_BITS} (for example 10.25 is 0xA400000)"
        )
    word = int(word)
    if word < 0:
        raise ValueError(f"word {word} is negative: the word is unsigned")
    if word >> WORD_BITS:
        raise ValueError(
            f"word 0x{word:X} has more than {INTEGER_BITS} integer and {FRACTION_BITS} "
            f"fractional bits (largest 0x{(1 << WORD_BITS) - 1:X})"
        )
    return word


def check_words(words):
    """Return words as an int64 array, with the same checks as check_word."""
    array = np.asarray(words) if isinstance(words, np.ndarray) else np.asarray(words, dtype=object)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("words must be a non-empty one-dimensional sequence")
    if array.dtype.kind in "iu":
        bad = (array < 0) | (array >> WORD_BITS != 0)
        if bad.any():
            check_word(int(array[np.argmax(bad)]))
        return array.astype(np.int64)
    return np.array([check_word(word) for word in array.tolist()], dtype=np.int64)


def split(fraction):
    """Parts x_1 .. x_4 of the fraction, most significant first."""
    return [(fraction >> (WIDTH * (LEVELS - 1 - level))) & (MODULUS - 1) for level in range(LEVELS)]


# ================================================================================================
# Building blocks
# ================================================================================================

def delay(signal, cycles):
    """z^-cycles on a register chain cleared by reset."""
    delayed = np.zeros_like(signal)
    delayed[cycles:] = signal[:max(signal.size - cycles, 0)]
    return delayed


def clocked_adder(addend, carry_in):
    """Registered sum e[n] and carry c[n] of M c[n] + e[n] = e[n-1] + a[n] + k[n], e[-1] = 0."""
    total = np.cumsum(addend + carry_in)
    overflow = total // MODULUS
    return total % MODULUS, np.diff(overflow, prepend=0)


def dither_bits(count):
    """PRBS23 output bit ahead of each edge, x^23 + x^18 + 1 from the all-ones seed."""
    state = DITHER_SEED
    bits = np.empty(count, dtype=np.int64)
    for index in range(count):
        bits[index] = (state >> (DITHER_BITS - 1)) & 1
        feedback = ((state >> (DITHER_BITS - 1)) ^ (state >> (DITHER_TAP - 1))) & 1
        state = ((state << 1) | feedback) & DITHER_SEED
    return bits


# ================================================================================================
# Modulator
# ================================================================================================

def run_from_reset(fractions, dither_en):
    """y and x_applied after each enabled edge of one run from reset."""
    parts = split(fractions)
    dither = dither_en * dither_bits(fractions.size)
    zero = np.zeros_like(fractions)

    # Levels, innermost first
    carries_in = [zero, dither, zero]
    for level in reversed(range(LEVELS)):
        addend = delay(parts[level], INPUT_DELAY[level])
        carries = []
        for stage in range(STAGES):
            total, carry = clocked_adder(addend, carries_in[stage])
            carries.append(carry)
            addend = delay(total, 1)
        carries_in = [delay(carry, 1) for carry in carries]

    # Noise-cancelling network
    first, second, third = carries
    combined = (delay(first, 2)
                + delay(second, 1) - delay(second, 2)
                + third - 2 * delay(third, 1) + delay(third, 2))

    # The first of the LATENCY registers already holds x[n] after edge n
    return delay(combined, 1), delay(fractions, LATENCY - 1)


def modulate(words, enable=1, dither_en=1, reset=0):
    """Cycle-by-cycle y and x_applied of rtl/ncmash.sv.

    words are 4.24 unsigned words (the integer part is not used by the modulator).
    enable, dither_en and reset (active high, held for the whole cycle) are scalars or
    per-cycle arrays. Registers hold while enable is low, and y reads 0.
    """
    fractions = check_words(words) & ((1 << FRACTION_BITS) - 1)
    count = fractions.size
    controls = []
    for name, value in (("enable", enable), ("dither_en", dither_en), ("reset", reset)):
        value = np.broadcast_to(np.asarray(value, dtype=np.int64), (count,))
        if not np.isin(value, (0, 1)).all():
            raise ValueError(f"{name} must be 0 or 1 on every cycle")
        controls.append(value)
    enable, dither_en, reset = controls

    y = np.zeros(count, dtype=np.int64)
    applied = np.zeros(count, dtype=np.int64)

    # Runs between resets, squeezed to enabled edges
    starts = np.flatnonzero(np.diff(reset, prepend=1) == -1)
    for start in starts:
        stop = start + np.argmax(np.append(reset[start:], 1) == 1)
        cycles = np.arange(start, stop)
        edges = cycles[enable[cycles] == 1]
        if edges.size == 0:
            continue
        y_run, applied_run = run_from_reset(fractions[edges], dither_en[edges])
        y[edges] = y_run

        # Held values while disabled
        taken = np.cumsum(enable[cycles]) - 1
        held = taken >= 0
        applied[cycles[held]] = applied_run[taken[held]]

    return y, applied


def accumulated_error(y, applied):
    """sum(y - x_applied / 2^24) in units of 2^-24, exact in integers."""
    return np.cumsum((np.asarray(y, dtype=np.int64) << FRACTION_BITS) - applied)
