# ------------------------------------------------------------------------------------------------
# test_edges.py
# Known-answer tests of the edge measurements
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import edges

VDD = 0.7


def square(period, duty, cycles, samples=200, delay=0.0):
    """Clock with linear edges of one sample, high for duty of each period."""
    time = np.arange(cycles * samples) * period / samples
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, VDD, 0.0)


def divided(ratios, period):
    """Output edges one clock period apart from a clock edge, per ratio in turn."""
    marks = [3 * period + 0.5 * period]
    for ratio in ratios:
        marks.append(marks[-1] + ratio * period)
    return np.array(marks)


# ------------------------------------------------------------------------------------------------
# Crossings and counts
# ------------------------------------------------------------------------------------------------

def test_crossings_find_each_edge_once():
    time, value = square(1e-9, 0.5, 10)
    rises = edges.crossings(time, value, VDD / 2)
    falls = edges.crossings(time, value, VDD / 2, rising=False)
    assert rises.size == 9
    assert falls.size == 10
    assert np.allclose(np.diff(rises), 1e-9)
    assert falls[0] < rises[0]


def test_counts_between_known_ratios():
    period = 1e-9
    clock = np.arange(200) * period
    ratios = [4, 7, 31, 5]
    counts = edges.counts_between(divided(ratios, period), clock)
    assert list(counts) == ratios


def test_counts_need_two_marks():
    with pytest.raises(edges.WaveformError):
        edges.counts_between([1e-9], np.arange(5) * 1e-9)


def test_counts_reject_unordered_marks():
    with pytest.raises(edges.WaveformError):
        edges.counts_between([3e-9, 1e-9], np.arange(5) * 1e-9)


# ------------------------------------------------------------------------------------------------
# Wrong cycles and latency
# ------------------------------------------------------------------------------------------------

def test_wrong_cycles_zero_at_right_latency():
    ratios = [6, 16, 9, 12, 7]
    assert edges.wrong_cycles([6, 16, 9, 12], ratios, 1) == 0
    assert edges.wrong_cycles([16, 9, 12, 7], ratios, 0) == 0


def test_wrong_cycles_sees_latency_off_by_one():
    ratios = [6, 16, 9, 12, 7]
    assert edges.wrong_cycles([16, 9, 12, 7], ratios, 1) == 4
    assert edges.best_latency([16, 9, 12, 7], ratios) == 0
    assert edges.best_latency([6, 16, 9, 12], ratios) == 1


def test_wrong_cycles_counts_one_bad_interval():
    ratios = [8, 8, 8, 8]
    assert edges.wrong_cycles([8, 9, 8], ratios, 1) == 1
    assert edges.wrong_cycles([8, 8, 4], ratios, 1) == 1


def test_wrong_cycles_counts_missing_and_extra():
    ratios = [8, 8, 8, 8]
    assert edges.wrong_cycles([8, 8], ratios, 1) == 1
    assert edges.wrong_cycles([8, 8, 8, 8, 8], ratios, 1) == 2


def test_wrong_cycles_rejects_bad_latency():
    with pytest.raises(edges.WaveformError):
        edges.wrong_cycles([8], [8, 8], 2)


# ------------------------------------------------------------------------------------------------
# Restart lead
# ------------------------------------------------------------------------------------------------

def test_restart_lead_counts_sample_edges():
    period = 1e-9
    sample = np.arange(20) * period
    release = 4.5 * period
    assert edges.restart_lead(release, sample, 6.02 * period) == 1
    assert edges.restart_lead(release, sample, 8.02 * period) == 3


def test_restart_lead_rejects_edge_before_release():
    with pytest.raises(edges.WaveformError):
        edges.restart_lead(5e-9, np.arange(20) * 1e-9, 4e-9)


# ------------------------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_cycle_known_answer(duty):
    time, value = square(1 / 4.8e9, duty, 30)
    assert edges.duty_cycle(time, value, VDD / 2) == pytest.approx(duty, abs=0.006)


def test_duty_cycle_not_swapped_with_complement():
    time, value = square(1e-9, 0.3, 20)
    assert edges.duty_cycle(time, VDD - value, VDD / 2) == pytest.approx(0.7, abs=0.006)


def test_duty_cycle_from_start():
    time, value = square(1e-9, 0.4, 30)
    assert edges.duty_cycle(time, value, VDD / 2, start=10e-9) == pytest.approx(0.4, abs=0.006)


def test_repeated_time_point_is_accepted():
    time, value = square(1e-9, 0.5, 10)
    time = np.insert(time, 300, time[300])
    value = np.insert(value, 300, value[300])
    assert edges.crossings(time, value, VDD / 2).size == 9


def test_duty_cycle_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(edges.WaveformError):
        edges.duty_cycle(time, np.full(100, VDD), VDD / 2)


@pytest.mark.parametrize("bad", ["nan", "length", "order"])
def test_duty_cycle_rejects_garbled_input(bad):
    time, value = square(1e-9, 0.5, 10)
    if bad == "nan":
        value = value.copy()
        value[50] = np.nan
    elif bad == "length":
        value = value[:-1]
    else:
        time = time[::-1]
    with pytest.raises(edges.WaveformError):
        edges.duty_cycle(time, value, VDD / 2)


def test_worst_duty_error_in_both_orders():
    assert edges.worst_duty_error([0.47, 0.54]) == pytest.approx(4.0)
    assert edges.worst_duty_error([0.54, 0.47]) == pytest.approx(4.0)
    assert edges.worst_duty_error([0.5, 0.44]) == pytest.approx(6.0)
    assert edges.worst_duty_error([0.44, 0.5]) == pytest.approx(6.0)


def test_worst_duty_error_rejects_bad_input():
    with pytest.raises(edges.WaveformError):
        edges.worst_duty_error([])
    with pytest.raises(edges.WaveformError):
        edges.worst_duty_error([0.5, 1.4])
