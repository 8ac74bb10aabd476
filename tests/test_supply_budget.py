# ------------------------------------------------------------------------------------------------
# test_supply_budget.py
# Supply noise allowance of the datasheet
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import supply_budget  # noqa: E402

SENSITIVITY = 10e9


def test_density_fills_the_room_left_by_the_device_noise():
    density = supply_budget.allowed_density(SENSITIVITY, 3e-12)
    total = np.hypot(3e-12, density * supply_budget.jitter_per_density(SENSITIVITY))
    assert total == pytest.approx(5e-12, rel=1e-9)


def test_twice_the_sensitivity_halves_the_allowance():
    one = supply_budget.allowed_density(SENSITIVITY, 2e-12)
    two = supply_budget.allowed_density(2 * SENSITIVITY, 2e-12)
    assert one / two == pytest.approx(2, rel=1e-9)
    assert supply_budget.ripple_amplitude_v(SENSITIVITY, 1e6) == pytest.approx(
        2 * supply_budget.ripple_amplitude_v(2 * SENSITIVITY, 1e6), rel=1e-9)


def test_ripple_far_outside_the_loop_follows_plain_frequency_modulation():
    # Above the bandwidth E is near 1 and the sideband is K A / 2 f
    frequency = 150e6
    gain = supply_budget.error_gain(frequency)
    amplitude = supply_budget.ripple_amplitude_v(SENSITIVITY, frequency, spur_dbc=-40)
    assert SENSITIVITY * amplitude * gain / (2 * frequency) == pytest.approx(0.01, rel=1e-9)
    assert 0.5 < gain < 2


def test_device_noise_past_the_limit_is_refused():
    with pytest.raises(ValueError):
        supply_budget.allowed_density(SENSITIVITY, 6e-12)
    with pytest.raises(ValueError):
        supply_budget.allowed_density(-SENSITIVITY, 1e-12)
