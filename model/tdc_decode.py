# ------------------------------------------------------------------------------------------------
# tdc_decode.py
# TDC samples to centred phase word, as the RTL decodes
# ------------------------------------------------------------------------------------------------
"""Decode of one reference edge, bit-exact with rtl/tdc_decode.sv.

s(k) is ring node k sampled at the reference edge, cr and ch are the Gray counter and its
phase-4 copy sampled there, and cd is the counter captured on the divider edge. The word D is
the divider edge less the reference edge in eighths of a DCO period, modulo 64 and centred in
-32 to +32, with the reference code c standing for c + 1/2.
"""

import numbers

COUNT_DELAY  = 1    # eighths from a ph0 rise to the counter change
DIVIDER_SKEW = 0    # sixteenths of an eighth added to the divider edge


def run_pattern(code):
    """Sample word of a clean edge at fine code `code`: ones on taps code-3 to code."""
    return sum(1 << ((code - offset) % 8) for offset in range(4))


def gray_to_binary(gray):
    high = (gray >> 2) & 1
    middle = high ^ ((gray >> 1) & 1)
    low = middle ^ (gray & 1)
    return 4 * high + 2 * middle + low


def _sample_word(s_bits):
    if isinstance(s_bits, numbers.Integral) and not isinstance(s_bits, bool):
        if not 0 <= s_bits <= 0xFF:
            raise ValueError(f"sample word {s_bits} is not 8 bits")
        return int(s_bits)
    bits = list(s_bits)
    if len(bits) != 8 or any(not isinstance(bit, numbers.Integral) or bit not in (0, 1) for bit in bits):
        raise ValueError(f"samples {bits!r} are not eight 0/1 values")
    return sum(bit << index for index, bit in enumerate(bits))


def _count(value, name):
    if not isinstance(value, numbers.Integral) or isinstance(value, bool) or not 0 <= value <= 7:
        raise ValueError(f"{name} = {value!r} is not a 3-bit count")
    return int(value)


def fine_code(s_bits):
    """Bubble-corrected fine code and whether the samples could be corrected."""
    word = _sample_word(s_bits)
    best_cost, best_code = 15, 0
    for code in range(8):
        distance = bin(word ^ run_pattern(code)).count("1")
        leading = (word >> code) & 1 and not (word >> ((code + 1) % 8)) & 1
        cost = 2 * distance + (0 if leading else 1)
        if cost < best_cost:
            best_cost, best_code = cost, code
    return best_code, best_cost <= 3


def decode(s_bits, cr, ch, cd, count_delay=COUNT_DELAY, divider_skew=DIVIDER_SKEW):
    """Centred word D in eighths (a multiple of 1/16) and the valid flag."""
    cr, ch, cd = _count(cr, "cr"), _count(ch, "ch"), _count(cd, "cd")
    code, valid = fine_code(s_bits)

    shifted = (code - count_delay) % 8
    if 2 <= shifted <= 5:
        periods = gray_to_binary(cr)
    elif shifted >= 6:
        periods = gray_to_binary(ch)
    else:
        periods = (gray_to_binary(ch) + 1) % 8

    # Sixteenths of an eighth, modulo 1024, read as ten-bit two's complement
    reference = 16 * (8 * periods + shifted + count_delay) + 8
    divider = 16 * (8 * gray_to_binary(cd) + 4) + divider_skew
    word = (divider - reference) % 1024
    if word >= 512:
        word -= 1024
    return word / 16.0, valid
