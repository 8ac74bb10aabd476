# ------------------------------------------------------------------------------------------------
# test_divider_bench.py
# Stimulus and read-back checks of the divider bench
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import divider
from measure import spice

VDD    = 0.7
PERIOD = 1 / 5.8e9
DELAY  = 44e-12


def level(points, time):
    """Value of a PWL list at a time."""
    times = [point[0] for point in points]
    values = [point[1] for point in points]
    return np.interp(time, times, values)


def ratio_at(bits, time):
    return sum(1 << index for index in range(6) if level(bits[index], time) > VDD / 2)


def test_schedule_presents_each_ratio_after_its_edge():
    segments, _, bits, stop = divider.schedule(PERIOD, VDD, DELAY)
    assert stop > segments[-1]["end"]
    for segment in segments:
        ratios = segment["ratios"]
        edge = segment["release"] + 1.5 * PERIOD + DELAY
        assert ratio_at(bits, edge - PERIOD / 2) == ratios[0]
        for index, ratio in enumerate(ratios[1:]):
            # just before the next edge the new ratio must be in place
            edge += ratios[index] * PERIOD
            assert ratio_at(bits, edge - PERIOD / 2) == ratio


def test_schedule_changes_inside_the_window():
    segments, _, bits, _ = divider.schedule(PERIOD, VDD, DELAY)
    ratios = segments[1]["ratios"]
    edge = segments[1]["release"] + 1.5 * PERIOD + DELAY
    for index in range(len(ratios) - 1):
        assert ratio_at(bits, edge - 1e-12) == ratios[index]
        assert ratio_at(bits, edge + 0.42e-9) == ratios[index + 1]
        edge += ratios[index] * PERIOD


def test_restart_held_until_each_release():
    segments, restart, _, _ = divider.schedule(PERIOD, VDD, DELAY)
    for segment in segments:
        assert level(restart, segment["release"] - PERIOD) == pytest.approx(VDD)
        assert level(restart, segment["release"] + PERIOD) == pytest.approx(0.0)


def test_measure_rejects_missing_columns(tmp_path):
    np.savetxt(tmp_path / "waves.txt", np.zeros((10, 8)))
    segments, _, _, _ = divider.schedule(PERIOD, VDD, DELAY)
    with pytest.raises(spice.SimulationError):
        divider.measure(tmp_path, segments, VDD, PERIOD)


def test_corner_key_falls_back_on_process():
    assert divider.corner_key({"corner": "ss_wire2", "process": "ss"}) == "ss"
    assert divider.corner_key({"corner": "ff", "process": "tt"}) == "ff"
    assert divider.corner_key({"corner": "other", "process": "other"}) == "tt"
