# ------------------------------------------------------------------------------------------------
# test_loads_measure.py
# Switched load on synthetic nets of known capacitance
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import loads

PS = 1e-12
VDD = 0.7


def clock(capacitance, period=208 * PS, edge=17 * PS, cycles=6, points=4000, fall_scale=1.0):
    """Trapezoid clock and the current that charges capacitance with it."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = time % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    voltage = VDD * (rise - fall)
    slope = np.gradient(voltage, time)
    current = capacitance * slope * np.where(slope < 0, fall_scale, 1.0)
    return time, voltage, current


# ------------------------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("farads", [1.0e-15, 2.2e-15, 6.0e-15])
def test_capacitor_reads_its_value(farads):
    rise, fall = loads.switched_load(*clock(farads), VDD, start=100 * PS)
    assert rise == pytest.approx(farads, rel=0.01)
    assert fall == pytest.approx(farads, rel=0.01)


def test_rise_and_fall_kept_apart_in_both_orders():
    rise, fall = loads.switched_load(*clock(2e-15, fall_scale=1.5), VDD, start=100 * PS)
    assert (rise, fall) == (pytest.approx(2e-15, rel=0.01), pytest.approx(3e-15, rel=0.01))
    rise, fall = loads.switched_load(*clock(3e-15, fall_scale=2 / 3), VDD, start=100 * PS)
    assert (rise, fall) == (pytest.approx(3e-15, rel=0.01), pytest.approx(2e-15, rel=0.01))


# ------------------------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------------------------

def test_reversed_current_fails():
    time, voltage, current = clock(2e-15)
    with pytest.raises(loads.MeasurementError):
        loads.switched_load(time, voltage, -current, VDD)


def test_net_that_never_switches_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(loads.MeasurementError):
        loads.switched_load(time, np.full(101, VDD), np.zeros(101), VDD)


def test_garbled_or_short_inputs_fail():
    time, voltage, current = clock(2e-15)
    with pytest.raises(loads.MeasurementError):
        loads.switched_load(time, voltage, current[:-1], VDD)
    bad = current.copy()
    bad[10] = np.nan
    with pytest.raises(loads.MeasurementError):
        loads.switched_load(time, voltage, bad, VDD)
    with pytest.raises(loads.MeasurementError):
        loads.switched_load(time, voltage, ["garbled"] * time.size, VDD)
    with pytest.raises(loads.MeasurementError):
        loads.switched_load(time, voltage, current, 0.0)
