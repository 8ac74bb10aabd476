# ------------------------------------------------------------------------------------------------
# test_tdc_word.py
# Known-answer tests of the TDC word measurement
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import tdc as tm
from tests.conftest import VDD, digital

FREQUENCY = 4.8e9
PERIOD    = 1 / FREQUENCY
STEP      = 0.25e-12


# ================================================================================================
# Synthetic waveforms
# ================================================================================================

def ring_waves(stop, frequency=FREQUENCY):
    time = np.arange(0, stop, STEP)
    waves = {"time": time}
    for k in range(8):
        waves[f"v(ph{k})"] = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * frequency * time
                                                        - 2 * np.pi * k / 8)
    return waves


def clock(time, rises, width):
    changes = []
    for rise in rises:
        changes += [(rise, 1), (rise + width, 0)]
    return digital(time, changes)


def placed_waves(offsets, sampling=0.0, flip=None, cycles=None, high=6.0, divider=13):
    """Reference edges whose sampling instant lies `offsets` periods before a ph4 rise.

    Every divider edge rises 30 ps after its ph4 rise, and the phase samples are those of the
    ring at the sampling instant, with one bit flipped at flip = (edge, tap). cycles gives the
    divider cycle of each edge, one a cycle by default.
    """
    cycles = np.arange(len(offsets)) if cycles is None else np.array(cycles)
    launches = (20 + divider * np.arange(cycles[-1] + 2) + 0.5) * PERIOD
    edges = launches[cycles] - np.array(offsets) * PERIOD - sampling
    waves = ring_waves(edges[-1] + 14 * PERIOD)
    time = waves["time"]
    waves["v(ref_clk)"] = clock(time, edges, high * PERIOD)
    waves["v(div_clk)"] = clock(time, launches + 30e-12, 2 * PERIOD)

    for k in range(8):
        changes = []
        for index, edge in enumerate(edges):
            instant = edge + sampling
            level = int(np.sin(2 * np.pi * FREQUENCY * instant - 2 * np.pi * k / 8) > 0)
            if flip == (index, k):
                level = 1 - level
            changes.append((edge + 40e-12, level))
        waves[f"v(s{k})"] = digital(time, changes)
    for name in ("cr", "ch", "cd"):
        for k in range(3):
            waves[f"v({name}{k})"] = np.zeros_like(time)
    return waves, [8 * offset for offset in offsets]


# ================================================================================================
# Period and sweep plan
# ================================================================================================

def test_ring_period_known():
    waves = ring_waves(40 * PERIOD)
    assert tm.ring_period(waves, 5 * PERIOD, VDD) == pytest.approx(PERIOD, rel=1e-4)


def test_ring_period_half_frequency():
    waves = ring_waves(40 * PERIOD, FREQUENCY / 2)
    assert tm.ring_period(waves, 5 * PERIOD, VDD) == pytest.approx(2 * PERIOD, rel=1e-4)


def test_ring_period_too_short_fails():
    waves = ring_waves(3 * PERIOD)
    with pytest.raises(tm.MeasureError):
        tm.ring_period(waves, 2.5 * PERIOD, VDD)


def test_sweep_plan_known():
    plan = tm.sweep_plan(10e-9, 0.2e-9, 12, 4.0, -4.0, 9, 3)
    assert plan["step"] == pytest.approx(1.0)
    assert plan["reference_period"] == pytest.approx(13 * 0.2e-9)
    # the reference 4 periods ahead of the next divider edge, at least 3 periods on
    assert plan["first"] == pytest.approx(10e-9 + 12 * 0.2e-9 - 4 * 0.2e-9)
    later = tm.sweep_plan(10e-9, 0.2e-9, 12, -4.0, -6.0, 3, 3)
    assert later["first"] == pytest.approx(10e-9 + 4 * 0.2e-9)


def test_sweep_plan_buffer_delay_moves_source_earlier():
    plain = tm.sweep_plan(10e-9, 0.2e-9, 12, 4.0, -4.0, 9, 3)
    early = tm.sweep_plan(10e-9, 0.2e-9, 12, 4.0, -4.0, 9, 3, buffer_delay=50e-12)
    assert plain["first"] - early["first"] == pytest.approx(50e-12)


def test_sweep_plan_rising_offsets_fail():
    with pytest.raises(tm.MeasureError):
        tm.sweep_plan(10e-9, 0.2e-9, 12, -4.0, 4.0, 9, 3)


# ================================================================================================
# True offsets and sampling delay
# ================================================================================================

def test_true_offsets_known():
    offsets = [-3.7, -1.2, 0.3, 2.6, 3.8]
    waves, truth = placed_waves(offsets)
    words = tm.read_words(waves, VDD)
    found = tm.true_offsets(waves, words, 0.0, VDD)
    assert found == pytest.approx(truth, abs=0.01)


def test_true_offsets_two_edges_on_one_divider_edge():
    offsets = [3.0, -3.5, -1.25]
    waves, truth = placed_waves(offsets, cycles=[0, 0, 1], high=4.92, divider=9)
    words = tm.read_words(waves, VDD)
    found = tm.true_offsets(waves, words, 0.0, VDD)
    assert found == pytest.approx(truth, abs=0.01)


def test_true_offsets_outside_range_left_out():
    waves, _truth = placed_waves([-4.5, 0.3, 4.4])
    words = tm.read_words(waves, VDD)
    found = tm.true_offsets(waves, words, 0.0, VDD)
    assert found[0] is None and found[2] is None
    assert found[1] == pytest.approx(2.4, abs=0.1)


def test_true_offsets_follow_sampling_delay():
    waves, truth = placed_waves([0.5, 1.5], sampling=13e-12)
    words = tm.read_words(waves, VDD)
    late = tm.true_offsets(waves, words, 13e-12, VDD)
    early = tm.true_offsets(waves, words, 0.0, VDD)
    assert late == pytest.approx(truth, abs=0.01)
    assert early[0] - late[0] == pytest.approx(13e-12 / PERIOD * 8, abs=0.01)


def test_sampling_delay_known_both_signs():
    for sampling in (12e-12, -8e-12):
        offsets = list(np.linspace(-3.5, 3.5, 24) + 0.013)
        waves, _truth = placed_waves(offsets, sampling=sampling)
        words = tm.read_words(waves, VDD)
        assert tm.sampling_delay(waves, words, VDD) == pytest.approx(sampling, abs=4e-12)


def test_read_words_bits():
    waves, _truth = placed_waves([0.3])
    words = tm.read_words(waves, VDD)
    samples, cr, ch, cd = words[0]["bits"]
    assert (cr, ch, cd) == (0, 0, 0)
    assert bin(samples).count("1") == 4


def test_read_words_mid_level_unreadable():
    waves, _truth = placed_waves([0.3])
    waves["v(cd1)"] = np.full_like(waves["time"], VDD / 2)
    assert tm.read_words(waves, VDD)[0]["bits"] is None


def test_missing_divider_fails():
    waves, _truth = placed_waves([0.3])
    del waves["v(div_clk)"]
    words = tm.read_words(waves, VDD)
    with pytest.raises(tm.MeasureError):
        tm.true_offsets(waves, words, 0.0, VDD)


# ================================================================================================
# Word errors
# ================================================================================================

def test_word_errors_known():
    result = tm.word_errors([(2.5, True), (-7.5, True), (0.5, True)], [2.2, -6.9, None])
    assert result["error_lsb"] == pytest.approx(0.6)
    assert result["judged"] == 2
    assert result["offset_min"] == pytest.approx(-6.9 / 8)


def test_word_errors_worst_in_either_order():
    decoded = [(1.5, True), (9.5, True)]
    truth = [1.0, 1.0]
    assert tm.word_errors(decoded, truth)["error_lsb"] == pytest.approx(8.5)
    assert tm.word_errors(decoded[::-1], truth)["error_lsb"] == pytest.approx(8.5)


def test_word_errors_wrap_and_sign():
    # a word at +31.5 against a true -31.8 is 0.7 away across the wrap
    assert tm.word_errors([(31.5, True)], [-31.8])["error_lsb"] == pytest.approx(0.7)
    assert tm.word_errors([(-3.5, True)], [3.5])["error_lsb"] == pytest.approx(7.0)


def test_word_errors_unreadable_and_invalid():
    result = tm.word_errors([(None, False), (0.5, False)], [0.0, 0.0])
    assert result["error_lsb"] == tm.UNREADABLE
    assert result["invalid"] == 2


def test_word_errors_garbled_fails():
    with pytest.raises(tm.MeasureError):
        tm.word_errors([(0.5, True)], [0.0, 1.0])
    with pytest.raises(tm.MeasureError):
        tm.word_errors([(0.5, True)], [None])


def test_sampling_delay_survives_one_wrong_sample():
    offsets = list(np.linspace(-3.5, 3.5, 24) + 0.013)
    waves, _truth = placed_waves(offsets, sampling=12e-12, flip=(5, 3))
    words = tm.read_words(waves, VDD)
    assert tm.sampling_delay(waves, words, VDD) == pytest.approx(12e-12, abs=4e-12)


# ================================================================================================
# Sampler offsets
# ================================================================================================

def ramp_bits(levels, up, down):
    half = len(levels) // 2
    rising = [int(level > up) for level in levels[:half]]
    falling = [int(level > down) for level in levels[half:]]
    return rising + falling


def test_ramp_offset_known_both_signs():
    ramp = list(np.arange(-0.1, 0.1001, 0.005))
    levels = ramp + ramp[::-1]
    for up, down in ((0.0320, 0.0220), (-0.0410, -0.0480)):
        offset, hysteresis = tm.ramp_offset(levels, ramp_bits(levels, up, down))
        assert offset == pytest.approx((up + down) / 2, abs=0.0026)
        assert hysteresis == pytest.approx(up - down, abs=0.0051)


def test_ramp_offset_reversed_input_fails():
    ramp = list(np.arange(-0.1, 0.1001, 0.005))
    levels = ramp + ramp[::-1]
    bits = [1 - bit for bit in ramp_bits(levels, 0.01, 0.0)]
    with pytest.raises(tm.MeasureError):
        tm.ramp_offset(levels, bits)


def test_ramp_offset_garbled_fails():
    ramp = list(np.arange(-0.1, 0.1001, 0.005))
    levels = ramp + ramp[::-1]
    bits = ramp_bits(levels, 0.01, 0.0)
    bits[3] = 1
    with pytest.raises(tm.MeasureError):
        tm.ramp_offset(levels, bits)
    with pytest.raises(tm.MeasureError):
        tm.ramp_offset(levels[:-1], bits)
    bits = ramp_bits(levels, 0.01, 0.0)
    bits[10] = None
    with pytest.raises(tm.MeasureError):
        tm.ramp_offset(levels, bits)


def test_crossing_slope_known_and_half_frequency():
    time = np.arange(0, 5e-9, 0.5e-12)
    for frequency in (3.6e9, 1.8e9):
        difference = VDD * np.sin(2 * np.pi * frequency * time)
        expected = 2 * np.pi * frequency * VDD
        assert tm.crossing_slope(time, difference, 0.5e-9) == pytest.approx(expected, rel=0.01)


def test_crossing_slope_falling_only_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(tm.MeasureError):
        tm.crossing_slope(time, 0.3 - 1e9 * time)


# ================================================================================================
# Counter steps against the ring
# ================================================================================================

COUNTER_LAG   = 30e-12
OUTPUT_LAG    = 60e-12
SAMPLING      = 20e-12
REFERENCE     = 10.5 * PERIOD
DIVIDER       = 9 * PERIOD


def gray_bits(counts):
    return [[(tm.GRAY[count % 8] >> bit) & 1 for count in counts] for bit in range(3)]


def word_waves(time, name, instants, counts):
    """Gray word of each count from its instant on, the first count from time zero."""
    for bit, levels in enumerate(gray_bits(counts)):
        yield f"v({name}{bit})", digital(time, list(zip(instants[1:], levels[1:])), levels[0])


def counter_waves(count=lambda n: n, copy_phase=0.5, garble=(), unresolved=()):
    """Ring and TDC outputs of a counter that shows count(n) after n ring periods.

    Outputs in garble are left between levels from 3 ns on, those in unresolved through the
    reference cycle that starts at edge number `unresolved[1]`. The phase samples alternate
    between fine codes 4 (cr taken) at even edges and 0 (ch taken) at odd ones.
    """
    edges = 0.3e-9 + REFERENCE * np.arange(12)
    waves = ring_waves(edges[-1] + REFERENCE)
    time = waves["time"]
    rises = np.arange(0, time[-1], PERIOD)
    copies = rises + copy_phase * PERIOD
    waves["v(ref_clk)"] = clock(time, edges, REFERENCE / 2)
    division = 0.3 * PERIOD + DIVIDER * np.arange(1, int(time[-1] / DIVIDER))
    waves["v(div_clk)"] = clock(time, division, DIVIDER / 2)

    def total(instant, clocks, lag):
        return count(int(np.searchsorted(clocks, instant - lag, side="right")))

    steps = np.concatenate([[0.0], rises + COUNTER_LAG])
    waves.update(word_waves(time, "xtdc.gc", steps, [total(t + 1e-15, rises, COUNTER_LAG)
                                                        for t in steps]))
    steps_copy = np.concatenate([[0.0], copies + COUNTER_LAG])
    waves.update(word_waves(time, "xtdc.gh", steps_copy, [total(t + 1e-15, copies, COUNTER_LAG)
                                                             for t in steps_copy]))
    for name, clocks, counted in (("cr", edges, rises), ("ch", edges, copies),
                                  ("cd", division, rises)):
        instants = np.concatenate([[0.0], clocks + OUTPUT_LAG])
        waves.update(word_waves(time, name, instants,
                                [0] + [total(t + 20e-12, counted, COUNTER_LAG) for t in clocks]))
    for k in range(8):
        levels = [int(np.sin(2 * np.pi * FREQUENCY * (edge + SAMPLING) - 2 * np.pi * k / 8) > 0)
                  for edge in edges]
        waves[f"v(s{k})"] = digital(time, list(zip(edges + OUTPUT_LAG, levels)))
    for name in garble:
        waves[f"v({name})"] = np.where(time > 3e-9, VDD / 2, waves[f"v({name})"])
    if unresolved:
        names, index = unresolved
        window = (time > edges[index]) & (time < edges[index] + 0.9 * REFERENCE)
        for name in names:
            waves[f"v({name})"] = np.where(window, VDD / 2, waves[f"v({name})"])
    return waves


def test_counter_errors_right_counter():
    result = tm.counter_errors(counter_waves(), VDD, SAMPLING)
    assert (result["reference"], result["cr"], result["ch"], result["cd"]) == (0, 0, 0, 0)
    assert result["cycles"] == 8
    assert result["captures"] >= 10
    assert result["frequency"] == pytest.approx(FREQUENCY, rel=1e-3)


def test_counter_errors_double_count_fails():
    result = tm.counter_errors(counter_waves(count=lambda n: 2 * n), VDD, SAMPLING)
    assert result["reference"] == result["cycles"]
    assert result["cd"] == result["captures"]


def test_counter_errors_reversed_count_fails():
    result = tm.counter_errors(counter_waves(count=lambda n: -n), VDD, SAMPLING)
    assert result["cr"] == result["cycles"]
    assert result["ch"] == result["cycles"]
    assert result["cd"] == result["captures"]


def test_counter_errors_stopped_count_fails():
    with pytest.raises(tm.MeasureError):
        tm.counter_errors(counter_waves(count=lambda n: 0), VDD, SAMPLING)


def test_counter_errors_garbled_bit_fails():
    result = tm.counter_errors(counter_waves(garble=["cr1"]), VDD, SAMPLING)
    assert result["cr"] == result["cycles"]
    assert result["ch"] == 0
    assert result["reference"] == result["cycles"]


def test_counter_errors_garbled_phase_samples_fail():
    result = tm.counter_errors(counter_waves(garble=["s1", "s3", "s6"]), VDD, SAMPLING)
    assert (result["cr"], result["ch"]) == (0, 0)
    assert result["reference"] == result["cycles"]


def test_counter_errors_untaken_copy_unresolved_passes():
    # Edge 6 reads fine code 4, where the decoder takes cr.
    result = tm.counter_errors(counter_waves(unresolved=(["ch0", "ch2"], 6)), VDD, SAMPLING)
    assert result["ch"] == 2
    assert result["reference"] == 0
    result = tm.counter_errors(counter_waves(unresolved=(["cr1"], 7)), VDD, SAMPLING)
    assert result["cr"] == 2
    assert result["reference"] == 0


def test_counter_errors_taken_copy_unresolved_fails():
    result = tm.counter_errors(counter_waves(unresolved=(["cr0", "cr2"], 6)), VDD, SAMPLING)
    assert (result["cr"], result["ch"]) == (2, 0)
    assert result["reference"] == 2
    result = tm.counter_errors(counter_waves(unresolved=(["ch1"], 7)), VDD, SAMPLING)
    assert (result["cr"], result["ch"]) == (0, 2)
    assert result["reference"] == 2


def test_counter_errors_missing_phase_sample_fails():
    waves = counter_waves()
    del waves["v(s5)"]
    with pytest.raises(tm.MeasureError):
        tm.counter_errors(waves, VDD, SAMPLING)


def test_counter_errors_missing_copy_fails():
    waves = counter_waves()
    del waves["v(xtdc.gh0)"]
    with pytest.raises(tm.MeasureError):
        tm.counter_errors(waves, VDD, SAMPLING)


def test_step_errors_known_and_ambiguous_edge():
    rises = np.arange(100) * 1.0
    assert tm.step_errors([tm.GRAY[0], tm.GRAY[3]], [0.5, 11.5], rises, 0.25) == [False]
    assert tm.step_errors([tm.GRAY[0], tm.GRAY[6]], [0.5, 11.5], rises, 0.25) == [True]
    assert tm.step_errors([tm.GRAY[0], tm.GRAY[3]], [0.5, 12.0], rises, 0.25) == [False]
    assert tm.step_errors([tm.GRAY[0], tm.GRAY[4]], [0.5, 12.0], rises, 0.25) == [False]
    assert tm.step_errors([tm.GRAY[0], tm.GRAY[5]], [0.5, 12.0], rises, 0.25) == [True]
    assert tm.step_errors([tm.GRAY[0], tm.GRAY[1]], [0.0, 9.0], rises, 0.25) == [False]
    assert tm.step_errors([tm.GRAY[0], tm.GRAY[2]], [0.0, 9.0], rises, 0.25) == [True]


def test_step_errors_swapped_samples_fail():
    rises = np.arange(100) * 1.0
    assert tm.step_errors([tm.GRAY[3], tm.GRAY[0]], [0.5, 11.5], rises, 0.25) == [True]


def test_step_errors_blind_spacing_and_garbled_input_fail():
    rises = np.arange(100) * 1.0
    with pytest.raises(tm.MeasureError):
        tm.step_errors([tm.GRAY[0], tm.GRAY[0]], [0.5, 16.5], rises, 0.25)
    with pytest.raises(tm.MeasureError):
        tm.step_errors([tm.GRAY[0]], [0.5, 11.5], rises, 0.25)
    assert tm.step_errors([None, tm.GRAY[3]], [0.5, 11.5], rises, 0.25) == [True]


def test_phase_readings_try_each_open_bit():
    waves = counter_waves(garble=["s2"])
    read = 0.3e-9 + 4.25 * REFERENCE
    assert sorted(tm.phase_readings(waves, read, VDD)) == [0b00011010, 0b00011110]
    waves = counter_waves(garble=["s2", "s3", "s4"])
    assert tm.phase_readings(waves, read, VDD) == []


def test_decoded_position_takes_copy_by_fine_code():
    # fine code 4 takes cr, fine code 0 takes ch, and each decodes one count per 8 eighths
    assert tm.decoded_position(0b00011110, tm.GRAY[2], None) == ("cr", pytest.approx(20.5))
    assert tm.decoded_position(0b00011110, tm.GRAY[3], tm.GRAY[6]) == ("cr", pytest.approx(28.5))
    assert tm.decoded_position(0b11100001, None, tm.GRAY[2]) == ("ch", pytest.approx(24.5))
    assert tm.decoded_position(0b11100001, tm.GRAY[2], None) == ("ch", None)


def test_cycle_wrong_by_decoded_step_and_taken_copy():
    cr_end, ch_end = [("cr", 20.5)], [("ch", 40.5)]
    assert not tm.cycle_wrong(cr_end, ch_end, 19.7, set())
    assert tm.cycle_wrong(cr_end, ch_end, 27.7, set())
    assert tm.cycle_wrong(cr_end, ch_end, 44.3, set())
    assert not tm.cycle_wrong(ch_end, cr_end, 44.3, set())
    assert not tm.cycle_wrong(cr_end, ch_end, 19.7, {"cr", "ch"})
    assert tm.cycle_wrong(cr_end, [("cr", 40.5)], 19.7, {"cr"})
    assert not tm.cycle_wrong(cr_end, [("cr", 40.5)], 19.7, {"ch"})
    assert tm.cycle_wrong(cr_end + [("ch", 12.5)], ch_end, 19.7, set())
    assert tm.cycle_wrong([], ch_end, 19.7, set())
