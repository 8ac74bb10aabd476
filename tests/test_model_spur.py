# ------------------------------------------------------------------------------------------------
# test_model_spur.py
# Known answers of the spur model
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from model import loop, loop_filter, noise, spur

REFERENCE_HZ = 400e6
PERIOD       = 1 / 3.6e9
STEP_HZ      = 2.3e6
NEAR_INTEGER = int(round((9 + 2 ** -9) * 2 ** 24))
NOMINAL      = np.arange(8) / 8


def ideal_delays(period=PERIOD):
    return [spur.ideal_dither(0, code, period) for code in range(8)]


def late_half(late_s):
    return spur.code_thresholds([0, 0, 0, 0] + [late_s] * 4, [0] * 8, PERIOD)


def spur_of(thresholds, delays=None, word=NEAR_INTEGER, learn=False):
    delays = ideal_delays() if delays is None else delays
    run = spur.simulate(word, thresholds, delays, STEP_HZ, REFERENCE_HZ, learn=learn)
    return spur.worst_spur(run.phase, spur.SUBSAMPLES * REFERENCE_HZ)


# ------------------------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------------------------

def test_a_phase_tone_reads_as_its_sidebands():
    rate = 1.6e9
    count = 1 << 15
    instants = np.arange(count) / rate
    for beta, offset in ((0.02, 3.1e6), (0.2, 50.37e6)):
        phase = beta / (2 * np.pi) * np.cos(2 * np.pi * offset * instants)
        level, found, _floor = spur.worst_spur(phase, rate)
        assert level == pytest.approx(20 * np.log10(beta / 2), abs=0.2)
        assert found == pytest.approx(offset, abs=rate / count)


def test_the_larger_of_two_tones_wins_in_either_order():
    rate = 1.6e9
    instants = np.arange(1 << 14) / rate
    low = 0.01 / (2 * np.pi) * np.cos(2 * np.pi * 2e6 * instants)
    high = 0.04 / (2 * np.pi) * np.cos(2 * np.pi * 20e6 * instants)
    for first, second, offset in ((low, high, 20e6), (10 * low, high, 2e6)):
        _level, found, _floor = spur.worst_spur(first + second, rate)
        assert found == pytest.approx(offset, abs=rate / instants.size)


def test_worst_over_seeds_takes_the_highest_in_both_orders():
    quiet, loud = (-40.0, 0, 1, 1e6, -100.0), (-28.0, 1, 2, 2e6, -100.0)
    assert spur.worst_over([quiet, loud]) == loud
    assert spur.worst_over([loud, quiet]) == loud


# ------------------------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------------------------

def test_without_dither_a_near_integer_word_gives_the_quantiser_tone():
    # The decode sawtooth of an eighth repeats every 1/(8 x 2^-9) cycles, a 6.25 MHz tone of
    # -18 dBc filtered by the loop near its bandwidth, 20 to 25 dBc down.
    level, offset, _floor = spur_of(NOMINAL, [0.0] * 8)
    assert -26 < level < -18
    assert offset == pytest.approx(8 * 2 ** -9 * REFERENCE_HZ, rel=0.01)


def test_half_the_thresholds_late_give_the_computed_tone():
    # A step of d periods over half the cycle has a fundamental of 2d/pi, which the loop passes
    # at the beat of the word with its gain there: 20 log10(2 pi d / pi) dBc + 20 log10 |H|.
    # 5 ps at 3.6 GHz gives -28.9 dBc, and the loop 0.7 dB more. One LFSR start state moves the
    # figure by up to 3 dB either way, so the mean over eight start states is compared.
    beat = 2 ** -9 * REFERENCE_HZ
    passed = 20 * np.log10(np.abs(loop.closed_loop(beat, *loop.filter_gains())))
    for late_s in (5e-12, 2.5e-12):
        share = late_s / PERIOD
        expected = 20 * np.log10(2 * np.pi * (2 * share / np.pi) / 2) + passed
        levels = []
        for offset in spur.spread_offsets(8):
            run = spur.simulate(NEAR_INTEGER, late_half(late_s), ideal_delays(), STEP_HZ,
                                REFERENCE_HZ, dither_offset=offset)
            level, found, _floor = spur.worst_spur(run.phase, spur.SUBSAMPLES * REFERENCE_HZ)
            assert found == pytest.approx(beat, rel=0.01)
            levels.append(level)
        assert np.mean(levels) == pytest.approx(expected, abs=1.0)


def test_the_dither_takes_the_quantiser_tone_down():
    level, _offset, floor = spur_of(NOMINAL)
    assert level < -37
    assert floor < level - 40


def test_learnt_widths_take_the_threshold_tone_down():
    before, _, _ = spur_of(late_half(5e-12))
    after, _, _ = spur_of(late_half(5e-12), learn=True)
    assert after < before - 5


def test_closed_loop_density_hides_the_widths_and_the_open_loop_one_shows_them():
    thresholds = late_half(5e-12)
    run = spur.simulate(NEAR_INTEGER, thresholds, ideal_delays(), STEP_HZ, REFERENCE_HZ)
    counts = np.bincount(run.codes, minlength=8) / run.codes.size
    assert np.abs(counts - 1 / 8).max() < 0.01
    banks = spur.learning_counts(thresholds, [0.0] * 8, 9.0, STEP_HZ / REFERENCE_HZ)
    assert [sum(counts) for counts in banks] == [spur.LEARN_CYCLES] * 2

    # Codes 0 to 2 sit 1.15 sixteenths early against the mean and codes 4 to 6 as late. The
    # window's last part pass leaves each count within one of its share.
    _bank, corrections, missed = spur.learnt_corrections(banks)
    corrections = np.array(corrections)
    assert not missed
    truth = np.array([1, 1, 1, 0, -1, -1, -1, 0]) * 1.152
    assert np.abs(corrections - truth).max() <= 1
    assert (np.sign(corrections[[0, 1, 2, 4, 5, 6]]) == np.sign(truth[[0, 1, 2, 4, 5, 6]])).all()


def test_learnt_trim_picks_the_trim_nearest_a_64th():
    def delay(trim, code):
        return code * PERIOD / 64 * (0.8 + 0.05 * trim) + 7e-12
    trim, delays = spur.learnt_trim(delay, range(8), PERIOD)
    assert trim == 4
    assert delays[0] == 0
    assert noise.dither_residual_rms(delays, PERIOD) == pytest.approx(0, abs=1e-12)
    trim, _ = spur.learnt_trim(delay, reversed(range(8)), PERIOD)
    assert trim == 4


def test_a_dither_gain_error_gives_its_residual():
    codes = np.arange(8)
    for gain in (1.1, 0.8):
        delays = codes * PERIOD / 64 * gain + 3e-12
        expected = abs(gain - 1) / 64 * np.std(codes)
        assert noise.dither_residual_rms(delays, PERIOD) == pytest.approx(expected, rel=1e-9)


# ------------------------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------------------------

def test_garbled_input_fails():
    with pytest.raises(spur.SpurError):
        spur.code_thresholds([0] * 7, [0] * 8, PERIOD)
    with pytest.raises(spur.SpurError):
        spur.code_thresholds([0, "x"] + [0] * 6, [0] * 8, PERIOD)
    with pytest.raises(spur.SpurError):
        spur.code_thresholds([0] * 8, [0] * 8, -PERIOD)
    with pytest.raises(spur.SpurError):
        spur.code_thresholds([0, 0.2 * PERIOD] + [0] * 6, [0] * 8, PERIOD)
    with pytest.raises(spur.SpurError):
        spur.worst_spur([0.0, np.nan] * 64, 1.6e9)
    with pytest.raises(spur.SpurError):
        spur.simulate(NEAR_INTEGER, NOMINAL, [0.0] * 7, STEP_HZ, REFERENCE_HZ)
    with pytest.raises(spur.SpurError):
        spur.code_corrections([48] * 7)
    with pytest.raises(spur.SpurError):
        spur.code_corrections([48] * 7 + [49])
    with pytest.raises(spur.SpurError):
        spur.code_corrections([48] * 7 + ["x"])
    with pytest.raises(spur.SpurError):
        spur.worst_over([])
    with pytest.raises(ValueError):
        spur.simulate(9.5, NOMINAL, ideal_delays(), STEP_HZ, REFERENCE_HZ)
    with pytest.raises(noise.NoiseError):
        noise.threshold_rms([[0.0] * 7])


def test_a_gain_outside_the_register_fails():
    with pytest.raises(spur.SpurError):
        spur.simulate(NEAR_INTEGER, NOMINAL, ideal_delays(), STEP_HZ / 20, REFERENCE_HZ)


def test_gain_outside_register_is_its_own_error():
    delays = np.arange(8) * PERIOD / 64
    with pytest.raises(spur.GainRangeError):
        spur.simulate(NEAR_INTEGER, NOMINAL, delays, REFERENCE_HZ / 600, REFERENCE_HZ)
    with pytest.raises(spur.GainRangeError):
        spur.simulate(NEAR_INTEGER, NOMINAL, delays, REFERENCE_HZ / 40, REFERENCE_HZ)


def test_register_gain_rounds_to_eighths_and_holds_50_to_511():
    assert spur.register_gain(174.01) == 1392
    assert spur.register_gain(50) == 400 and spur.register_gain(511) == 4088
    for gain in (49.9, 511.1):
        with pytest.raises(spur.GainRangeError):
            spur.register_gain(gain)


def test_tracking_edge_matches_the_full_filter_bit_for_bit():
    rng = np.random.default_rng(5)
    for gain, fine in ((1392, 64), (4088, 2), (400, 126)):
        full = loop_filter.LoopFilter(fine_reset=fine, gain_reset=gain)
        lean = loop_filter.LoopFilter(fine_reset=fine, gain_reset=gain)
        for _cycle in range(3000):
            d, q, dither = (int(rng.integers(-512, 512)), int(rng.integers(-2 ** 40, 2 ** 40)),
                            int(rng.integers(0, 8)))
            e = full.clock(loop_filter.Inputs(d=d, q=q, dither=dither, live=True))
            lean.track(loop_filter.error(d, q, dither))
            assert (lean.integrator, lean.fine_code, lean.proportional_held) == \
                   (full.integrator, full.fine_code, full.proportional_held)
        assert e == loop_filter.error(d, q, dither)


def test_rounded_q_takes_the_low_32_bits_of_q_alike_for_ints_and_arrays():
    values = [0, 65535, 65536, 131071, -65537, 2 ** 31 + 5, -(2 ** 33) - 70000]
    expected = [(loop_filter.wrap(value, 32) + 65536) >> 17 for value in values]
    assert [loop_filter.rounded_q(value) for value in values] == expected
    assert loop_filter.rounded_q(np.array(values, dtype=np.int64)).tolist() == expected
