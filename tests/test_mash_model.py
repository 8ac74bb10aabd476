# ------------------------------------------------------------------------------------------------
# test_mash_model.py
# Nested MASH equations: known answers and word checks
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benches.mash import mean_error_lsb, slope_db_per_decade
from model import mash

LONG = 1 << 20


# ================================================================================================
# Known answers
# ================================================================================================

def test_half_worked_by_hand():
    # x = 8.5, so only x_1 = 32 is set and reaches level 1 after its 3-cycle delay.
    # Stage 1 sums 32 from edge 3 and carries at edges 4, 6, 8 ...
    # Stage 2 adds the stage 1 sums 32, 0, 32 ... from edge 4 and carries at 6, 10, 14 ...
    # Stage 3 adds the stage 2 sums 32, 32, 0, 0 ... from edge 5 and carries at 6, 10, 14 ...
    # c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2] is 2, -1, 1, 0 from edge 6,
    # and the output register shows it one edge later.
    y, applied = mash.modulate(np.full(16, 0x8800000), dither_en=0)
    assert y.tolist() == [0, 0, 0, 0, 0, 0, 0, 2, -1, 1, 0, 2, -1, 1, 0, 2]
    assert applied.tolist() == [0] * 6 + [0x800000] * 10


def test_carry_ripples_one_level_an_edge():
    # After the all-ones word the sums of stages 1 and 2 sit at 63. One LSB more on edge 1
    # overflows level 4 stage 1 on edge 1, and levels 3, 2 and 1 follow on edges 2, 3 and 4.
    # Level 1 stage 3 then carries on every edge from 6 and stage 2 never does, so y on
    # edge n is c1[n-3] + c3[n-1] - 2 c3[n-2] + c3[n-3]: 2 on edge 7, -1 on edge 8, then 0.
    words = np.array([0xFFFFFF, 0x000001] + [0] * 10)
    y, _ = mash.modulate(words, dither_en=0)
    assert y.tolist() == [0] * 7 + [2, -1, 0, 0, 0]


def test_applied_word_lines_up_across_steps():
    words = np.repeat([0xA6F3A17, 0xB123456, 0x9FEDCBA, 0xA000001], 3000)
    y, applied = mash.modulate(words)
    assert np.array_equal(applied[6:], words[:-6] & 0xFFFFFF)
    bound = np.abs(mash.accumulated_error(y, applied)).max() / 2.0**24
    assert bound < 2.5


def test_z_domain_identity(monkeypatch):
    # Y = z^-6 X / 2^24 - z^-1 (1 - z^-1)^3 sum_p z^-(p-1) E_p3 / 64^p + z^-5 (1 - z^-1) R / 2^24
    sums = []
    adder = mash.clocked_adder

    def recording_adder(addend, carry_in):
        total, carry = adder(addend, carry_in)
        sums.append(total)
        return total, carry

    monkeypatch.setattr(mash, "clocked_adder", recording_adder)
    words = np.repeat(np.random.default_rng(3).integers(0, 1 << 24, 20), 500)
    y, _ = mash.run_from_reset(words, np.ones(words.size, dtype=np.int64))

    # Stage 3 sums are recorded level 4 first
    third = {4 - index: sums[3 * index + 2].astype(float) for index in range(4)}
    shaped = sum(mash.delay(third[level], level - 1) / 64.0**level for level in range(1, 5))
    for _ in range(3):
        shaped = shaped - mash.delay(shaped, 1)
    dither = mash.dither_bits(words.size)
    expected = (mash.delay(words.astype(float), 6) / 2**24 - mash.delay(shaped, 1)
                + (mash.delay(dither, 5) - mash.delay(dither, 6)) / 2**24)
    assert np.abs(expected - y).max() == 0


def test_output_range():
    y, _ = mash.modulate(np.full(1 << 16, 0xA6F3A17))
    assert y.min() == -3 and y.max() == 4


def test_hold_and_reset():
    words = np.full(400, 0xA6F3A17)
    enable = np.ones(400, dtype=np.int64)
    enable[100:130] = 0
    y, applied = mash.modulate(words, enable=enable)
    straight, straight_applied = mash.modulate(words[:370])
    assert not y[100:130].any()
    assert (applied[100:130] == applied[99]).all()
    assert np.array_equal(np.delete(y, range(100, 130)), straight)
    assert np.array_equal(np.delete(applied, range(100, 130)), straight_applied)

    reset = np.zeros(400, dtype=np.int64)
    reset[200:203] = 1
    y, applied = mash.modulate(words, reset=reset)
    assert not y[200:203].any() and not applied[200:203].any()
    assert np.array_equal(y[203:], mash.modulate(words[203:])[0])


def test_dither_changes_only_the_noise():
    words = np.full(LONG, 0x9000001)
    plain, _ = mash.modulate(words, dither_en=0)
    dithered, _ = mash.modulate(words, dither_en=1)
    assert not np.array_equal(plain, dithered)
    assert mean_error_lsb(dithered, 0x9000001) < 0.5


# ================================================================================================
# Long-run figures
# ================================================================================================

@pytest.mark.parametrize("word", [0xA6F3A17, 0x9000001, 0xFFFFFFF])
def test_long_run_mean(word):
    y, _ = mash.modulate(np.full(LONG, word))
    assert mean_error_lsb(y[64:], word) < 0.5


def test_noise_slope():
    y, _ = mash.modulate(np.full(LONG, 0xA6F3A17))
    assert 57 < slope_db_per_decade(y[64:], 0xA6F3A17) < 63


# ================================================================================================
# Word checks
# ================================================================================================

@pytest.mark.parametrize("word, message", [
    (-1, "negative"),
    (1 << 28, "more than 4 integer and 24 fractional bits"),
    (10.25, "not an integer"),
    (np.float64(10.0), "not an integer"),
    ("0xA400000", "not an integer"),
    (None, "not an integer"),
    (True, "not an integer"),
])
def test_word_rejected(word, message):
    with pytest.raises(ValueError, match=message):
        mash.check_word(word)
    with pytest.raises(ValueError, match=message):
        mash.modulate([0xA000000, word])


def test_largest_word_accepted():
    assert mash.check_word((1 << 28) - 1) == 0xFFFFFFF
    assert mash.check_word(np.uint32(0xA400000)) == 0xA400000


def test_runs_shorter_than_the_latency():
    y, applied = mash.modulate([0xA800000, 0xA800000])
    assert y.tolist() == [0, 0] and applied.tolist() == [0, 0]


def test_bad_controls_rejected():
    with pytest.raises(ValueError, match="enable"):
        mash.modulate([0xA000000] * 4, enable=[1, 2, 1, 1])
    with pytest.raises(ValueError, match="non-empty"):
        mash.modulate([])
