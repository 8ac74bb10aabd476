# ------------------------------------------------------------------------------------------------
# test_model_spur_search.py
# Spur search coverage, dither sequence and width learning
# ------------------------------------------------------------------------------------------------
import itertools
import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from model import mash, spur
from tests.icarus import records, simulate

ROOT         = Path(__file__).resolve().parents[1]
REFERENCE_HZ = 400e6
PERIOD       = 1 / 3.6e9
STEP_HZ      = 2.3e6
NEAR_INTEGER = int(round((9 + 2 ** -9) * 2 ** 24))

# first codes of rtl/reference_dither.sv after reset, printed by tests/cases/reference_dither_tb.sv
FIRST_CODES  = (3, 1, 3, 7, 2, 4, 4, 5, 1, 3, 4, 0, 3, 0, 5, 7, 0, 6, 7, 2, 5, 7, 4, 3)


# ------------------------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------------------------

def test_sweep_covers_every_integer_and_eighth_inside_the_range():
    ratios = [word / 2 ** mash.FRACTION_BITS for word in spur.sweep_words()]
    assert len(ratios) == 48
    assert min(ratios) == 9 + 2 ** -9 and max(ratios) == 12 - 2 ** -9
    centres = sorted({round(ratio * 8) / 8 for ratio in ratios})
    assert centres == [9 + index / 8 for index in range(25)]
    for centre in centres:
        sides = [ratio - centre for ratio in ratios if round(ratio * 8) / 8 == centre]
        expected = {-2 ** -9, 2 ** -9} - ({-2 ** -9} if centre == 9 else set()) \
            - ({2 ** -9} if centre == 12 else set())
        assert set(sides) == expected, centre
    for missed in (10 - 2 ** -9, 11 - 2 ** -9, 11 + 2 ** -9, 10.5 + 2 ** -9):
        assert any(abs(ratio - missed) < 1e-12 for ratio in ratios)


# ------------------------------------------------------------------------------------------------
# Dither sequence
# ------------------------------------------------------------------------------------------------

def test_dither_codes_match_the_rtl_in_icarus(tmp_path):
    lines = simulate("reference_dither_tb.sv", "reference_dither_tb", tmp_path,
                     sources=[ROOT / "rtl" / "reference_dither.sv"])
    rows = np.array(records(lines, "code"))
    assert rows.shape == (300, 3)
    assert rows[:, 1].tolist() == spur.dither_codes(0, 300).tolist()
    assert [spur.lfsr_state(cycle + 1) for cycle in rows[:, 0]] == rows[:, 2].tolist()


def test_dither_codes_hold_the_printed_first_codes():
    assert spur.dither_codes(0, len(FIRST_CODES)).tolist() == list(FIRST_CODES)
    assert spur.lfsr_state(0) == 0x1ACE1
    assert spur.dither_codes(1, 4).tolist() == list(FIRST_CODES[1:5])


def test_dither_sequence_repeats_after_the_period_and_is_even():
    assert spur.lfsr_state(spur.LFSR_PERIOD) == 0x1ACE1
    assert spur.lfsr_state(spur.LFSR_PERIOD // 2) != 0x1ACE1
    counts = np.bincount(spur.dither_codes(0, spur.LFSR_PERIOD), minlength=8)
    assert counts.tolist() == [16383] + [16384] * 7
    later = spur.dither_codes(spur.LFSR_PERIOD - 2, 4).tolist()
    assert later[2:] == list(FIRST_CODES[:2])


def test_start_states_spread_over_the_period():
    offsets = spur.spread_offsets(16)
    assert len(set(offsets)) == 16 and offsets[0] == 0
    assert np.diff(offsets).min() >= spur.LFSR_PERIOD // 16
    with pytest.raises(spur.SpurError):
        spur.spread_offsets(0)


# ------------------------------------------------------------------------------------------------
# Width learning
# ------------------------------------------------------------------------------------------------

def exact_corrections(counts):
    """The contract's rational form, -floor(s_c - m + 1/2)."""
    window = sum(counts)
    middles = []
    below = 0
    for code, count in enumerate(counts):
        middles.append(Fraction(2 * below + count, 1) * 64 / window - 16 * code - 8)
        below += count
    mean = sum(middles) / 8
    return tuple(-math.floor(middle - mean + Fraction(1, 2)) for middle in middles)


def random_counts(rng):
    cuts = np.sort(rng.integers(0, spur.LEARN_CYCLES + 1, 7))
    return tuple(int(count) for count in np.diff(np.concatenate([[0], cuts, [spur.LEARN_CYCLES]])))


def test_integer_corrections_equal_the_rational_form():
    rng = np.random.default_rng(11)
    cases = [random_counts(rng) for _ in range(5000)]
    cases += [(48,) * 8, (49, 47, 48, 48, 48, 48, 48, 48), (54, 42) * 4]
    cases += [tuple(377 if code == wide else 1 for code in range(8)) for wide in range(8)]
    checked = 0
    for counts in cases:
        if min(counts) == 0:
            continue
        corrections = spur.code_corrections(counts)
        assert corrections == exact_corrections(counts), counts
        assert max(abs(value) for value in corrections) <= 63
        checked += 1
    assert checked > 3000


def test_even_counts_give_no_correction_and_a_known_width_its_own():
    assert spur.code_corrections((48,) * 8) == (0,) * 8
    # Code 3 wide by 12 counts and code 7 narrow by 12: codes 4 to 6 sit 4 sixteenths late, and
    # codes 0 to 2 2 sixteenths early against the mean of 2.
    counts = (48, 48, 48, 60, 48, 48, 48, 36)
    assert spur.code_corrections(counts) == (2, 2, 2, 0, -2, -2, -2, 0)
    assert spur.code_corrections(counts[::-1]) == (0, 2, 2, 2, 0, -2, -2, -2)


def test_a_code_never_hit_leaves_every_correction_at_zero():
    counts = (0, 96, 48, 48, 48, 48, 48, 48)
    assert spur.code_missed(counts)
    assert spur.code_corrections(counts) == (0,) * 8
    assert not spur.code_missed((48,) * 8)


def test_the_more_even_bank_is_chosen_in_both_orders_and_bank_0_on_a_tie():
    even = (50, 46, 48, 48, 48, 48, 49, 47)            # spread 2
    uneven = (53, 43, 48, 48, 48, 48, 48, 48)          # spread 5
    assert spur.code_spread(even) == 2 and spur.code_spread(uneven) == 5
    assert spur.learnt_corrections([even, uneven])[0] == 0
    bank, corrections, missed = spur.learnt_corrections([uneven, even])
    assert bank == 1 and corrections == spur.code_corrections(even) and not missed
    assert spur.learnt_corrections([even, even[::-1]])[0] == 0


def test_a_missed_code_in_the_chosen_bank_sets_the_flag():
    # A count of 100 spreads further than a count of 0, so the bank with the missed code wins.
    missed = (0, 96, 48, 48, 48, 48, 48, 48)
    wide = (100, 20, 20, 48, 48, 48, 52, 48)
    assert spur.learnt_corrections([wide, missed]) == (1, (0,) * 8, True)
    assert spur.learnt_corrections([missed, (48,) * 8])[2] is False


def test_counts_of_the_wrong_window_or_bank_number_are_refused():
    with pytest.raises(spur.SpurError):
        spur.learnt_corrections([(48,) * 8])
    with pytest.raises(spur.SpurError):
        spur.learnt_corrections([(64,) * 8, (64,) * 8])
    with pytest.raises(spur.SpurError):
        spur.code_spread((48,) * 7 + (47,))


def test_learning_halves_hold_the_dither_and_run_16_and_24_codes_fast():
    thresholds = np.arange(8) / 8
    late = np.arange(8) / 64 / 9
    step = STEP_HZ / REFERENCE_HZ
    banks = spur.learning_counts(thresholds, late, 9.0, step, 100)
    assert [sum(bank) for bank in banks] == [384, 384]
    # The dither is held, so the start state of the LFSR changes nothing.
    assert spur.learning_counts(thresholds, late, 9.0, step, 5000) == banks
    # Half 0 runs 16 codes fast from the open start, and half 1 24 codes fast from where the
    # phase stood after half 0 and its settle cycles.
    phase = spur.OPEN_START
    for codes, bank in zip(spur.LEARN_CODES, banks):
        rate = 9 + codes * step
        alone = spur.open_loop_codes(thresholds, late, rate, 0, 388, phase, dithered=False)
        assert bank == spur.code_counts(alone[4:])
        assert max(abs(count - 48) for count in bank) <= 4
        phase += rate * 388
    assert banks[0] != banks[1]
    dithered = spur.learning_counts(thresholds, late, 9.0, step, 100,
                                    spur.Learning(dithered=True))
    assert dithered != banks


# ------------------------------------------------------------------------------------------------
# Gain and lock point
# ------------------------------------------------------------------------------------------------

def test_gain_error_moves_the_register_and_not_the_plant():
    thresholds = spur.code_thresholds([0, 0, 0, 0] + [5e-12] * 4, [0] * 8, PERIOD)
    delays = [code * PERIOD / 64 for code in range(8)]
    runs = {gain: spur.simulate(NEAR_INTEGER, thresholds, delays, STEP_HZ, REFERENCE_HZ,
                                gain_error=gain) for gain in (0.9, 1.0, 1.1)}
    spreads = {gain: np.std(run.phase) for gain, run in runs.items()}
    assert len({round(value, 9) for value in spreads.values()}) == 3
    assert spur.clipped_gain(174 * 0.9) == round(8 * 174 * 0.9)
    assert spur.clipped_gain(600) == 8 * 511 and spur.clipped_gain(10) == 8 * 50
    with pytest.raises(spur.SpurError):
        spur.simulate(NEAR_INTEGER, thresholds, delays, STEP_HZ, REFERENCE_HZ, lock_fraction=1.5)


# ------------------------------------------------------------------------------------------------
# Staged search
# ------------------------------------------------------------------------------------------------

class Table:
    """A stand-in for Search whose figure is a table of planted levels."""

    def __init__(self, seeds, planted):
        self.thresholds = [None] * seeds
        self.planted = planted
        self.asked = []

    def figure(self, case, learn=False):
        self.asked.append(case)
        key = (case.seed, case.word, case.dither_offset, case.lock_fraction, case.gain_error)
        level = self.planted.get(key, self.planted.get((case.seed, case.word), -40.0))
        return level, case, 781250.0, -100.0


WORDS = spur.sweep_words()[:6]
PLAN  = spur.Plan(pairs=2, offsets=4, locks=(0.1, 0.6), gains=(0.9, 1.1))


def test_search_runs_every_seed_and_word_and_then_the_worst_pairs_densely():
    table = Table(3, {(2, WORDS[4]): -31.0, (0, WORDS[1]): -33.0})
    worst, results = spur.search(table, words=WORDS, plan=PLAN)
    assert worst[0] == -31.0 and (worst[1].seed, worst[1].word) == (2, WORDS[4])
    screened = {(case.seed, case.word) for case in table.asked[:3 * 6 * len(PLAN.screen)]}
    assert len(screened) == 18
    dense = {(case.seed, case.word) for case in table.asked[3 * 6 * len(PLAN.screen):]}
    assert dense == {(2, WORDS[4]), (0, WORDS[1])}
    # the screen's first setting (offset 0, lock 0.1, gain 0.9) is not run twice
    assert len(results) == 3 * 6 * len(PLAN.screen) + 2 * (4 * 2 * 2 - 1)


def test_search_finds_a_planted_worst_setting_of_a_worst_pair_in_both_orders():
    offset = spur.spread_offsets(4)[3]
    for first, second in ((0, 1), (1, 0)):
        planted = {(first, WORDS[2]): -32.0, (second, WORDS[3]): -33.0,
                   (second, WORDS[3], offset, 0.6, 0.9): -28.0}
        worst, _results = spur.search(Table(2, planted), words=WORDS, plan=PLAN)
        assert worst[0] == -28.0
        assert (worst[1].seed, worst[1].dither_offset, worst[1].gain_error) == (second, offset, 0.9)


def test_search_misses_a_setting_outside_the_worst_pairs():
    # Listed miss: the staged search cannot see a bad setting of a pair that screens quiet.
    planted = {(0, WORDS[2]): -32.0, (1, WORDS[3]): -33.0,
               (1, WORDS[5], spur.spread_offsets(4)[1], 0.1, 1.1): -20.0}
    worst, _results = spur.search(Table(2, planted), words=WORDS, plan=PLAN)
    assert worst[0] == -32.0


def test_long_check_reads_the_computed_tone_of_half_the_thresholds_late():
    # 5 ps late over half the codes: -28.9 dBc and the loop's 0.7 dB at the beat, -28.1 dBc
    thresholds = spur.code_thresholds([0, 0, 0, 0] + [5e-12] * 4, [0] * 8, PERIOD)
    searcher = spur.Search([thresholds], lambda period: np.arange(8) * period / 64,
                           lambda hertz: STEP_HZ, REFERENCE_HZ)
    worst, mean, levels = spur.long_check(searcher, spur.Case(0, NEAR_INTEGER, 0, 0.3, 1.0),
                                          record=1 << 15, offsets=4)
    assert len(levels) == 4 and worst[0] == max(levels)
    assert mean == pytest.approx(-28.1, abs=0.7)
    assert max(levels) - min(levels) < 2
