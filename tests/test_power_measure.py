# ------------------------------------------------------------------------------------------------
# test_power_measure.py
# Supply power arithmetic on synthetic currents
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import power
from measure import system

NS = 1e-9


def square_current(low, high, period=2.5 * NS, cycles=8, points=200):
    """Current at low for the first half of each period and high for the second."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    current = np.where((time % period) < period / 2, low, high)
    return time, current


# ------------------------------------------------------------------------------------------------
# Mean current
# ------------------------------------------------------------------------------------------------

def test_constant_current():
    time = np.linspace(0, 10 * NS, 101)
    assert power.mean_current(time, np.full(101, -2e-3), 1 * NS, 6 * NS) == pytest.approx(-2e-3)


def test_whole_periods_average_both_halves():
    time, current = square_current(-1e-3, -3e-3, points=1000)
    mean = power.mean_current(time, current, 2.5 * NS, 15 * NS)
    assert mean == pytest.approx(-2e-3, rel=2e-3)


def test_window_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    current = np.array([0.0, -2e-3, -2e-3, 0.0])
    assert power.mean_current(time, current, 0.5 * NS, 1.5 * NS) == pytest.approx(-1.75e-3)


def test_bad_waveform_raises():
    time = np.linspace(0, 10 * NS, 11)
    with pytest.raises(power.MeasurementError):
        power.mean_current(time, np.zeros(10), 1 * NS, 2 * NS)
    with pytest.raises(power.MeasurementError):
        power.mean_current(time, np.zeros(11), 5 * NS, 12 * NS)
    with pytest.raises(power.MeasurementError):
        power.mean_current(time[::-1], np.zeros(11), 1 * NS, 2 * NS)
    with pytest.raises(power.MeasurementError):
        power.mean_current(time, ["garbled"] * 11, 1 * NS, 2 * NS)
    current = np.zeros(11)
    current[4] = np.nan
    with pytest.raises(power.MeasurementError):
        power.mean_current(time, current, 1 * NS, 8 * NS)


# ------------------------------------------------------------------------------------------------
# Power and window
# ------------------------------------------------------------------------------------------------

def test_power_known_answer_and_sign():
    powers = power.supply_power_mw({"dco_mw": -10e-3, "tdc_mw": -2e-3}, 0.7)
    assert powers["dco_mw"] == pytest.approx(7.0)
    assert powers["tdc_mw"] == pytest.approx(1.4)


def test_power_into_a_supply_raises():
    with pytest.raises(power.MeasurementError):
        power.supply_power_mw({"dco_mw": 10e-3}, 0.7)


def test_missing_or_garbled_power_raises():
    with pytest.raises(power.MeasurementError):
        power.supply_power_mw({}, 0.7)
    with pytest.raises(power.MeasurementError):
        power.supply_power_mw({"dco_mw": "garbled"}, 0.7)
    with pytest.raises(power.MeasurementError):
        power.supply_power_mw({"dco_mw": float("nan")}, 0.7)
    with pytest.raises(power.MeasurementError):
        power.supply_power_mw({"dco_mw": -1e-3}, 0.0)


def test_window_of_whole_cycles():
    edges = 0.3 * NS + 2.5 * NS * np.arange(9)
    start, end = power.window(edges, 2, 5)
    assert start == pytest.approx(5.3 * NS)
    assert end - start == pytest.approx(12.5 * NS)


def test_window_needs_enough_rising_edges():
    edges = 0.3 * NS + 2.5 * NS * np.arange(7)
    with pytest.raises(power.MeasurementError):
        power.window(edges, 2, 5)
    with pytest.raises(power.MeasurementError):
        power.window(edges[::-1], 1, 3)
    with pytest.raises(power.MeasurementError):
        power.window(["garbled"] * 9, 1, 3)


# ------------------------------------------------------------------------------------------------
# Code drivers
# ------------------------------------------------------------------------------------------------

def test_code_lines_levels():
    lines = system.code_lines(band=5, fine=3, ratio=12)
    high = {line.split()[2] for line in lines if line.startswith("r") and "logic_high" in line}
    assert {"b0", "b2", "f0", "f1", "f2", "m2", "m3"} == high
    assert "rrestart logic_low restart 200" in lines
    assert sum(1 for line in lines if line.startswith("r")) == 5 + 128 + 6 + 1
    with pytest.raises(system.MeasurementError):
        system.code_lines(band=32, fine=0, ratio=12)


# ------------------------------------------------------------------------------------------------
# Divider check
# ------------------------------------------------------------------------------------------------

def test_divided_ratio_known_answer():
    ring = 0.1 * NS + np.arange(400) / 4.8e9
    assert power.divided_ratio(ring, ring[5::12], 1 * NS, 70 * NS) == pytest.approx(12)
    assert power.divided_ratio(ring, ring[5::6], 1 * NS, 70 * NS) == pytest.approx(6)


def test_divided_ratio_without_divider_edges_raises():
    ring = 0.1 * NS + np.arange(400) / 4.8e9
    with pytest.raises(power.MeasurementError):
        power.divided_ratio(ring, [], 1 * NS, 70 * NS)
    with pytest.raises(power.MeasurementError):
        power.divided_ratio(ring, ring[5:6], 1 * NS, 70 * NS)
