# ------------------------------------------------------------------------------------------------
# test_model_noise.py
# Known answers of the noise model
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from model import noise

PERIOD = 240e-12
CHARGE = 10e-15


def isf_true(position):
    return 2e11 * (0.3 + np.cos(2 * np.pi * position))


def kicked_edges(positions):
    """Edges of a ring of PERIOD kicked at each position, one kick every eight periods."""
    edges, kicks, offset = [], [], 0.0
    for index, position in enumerate(positions):
        base = 8 * index * PERIOD
        kick = base + 2 * PERIOD + position * PERIOD + offset
        kicks.append(kick)
        edges += [base + n * PERIOD + offset for n in range(8) if base + n * PERIOD + offset < kick]
        offset -= isf_true(position) * CHARGE / (2 * np.pi) * PERIOD
        edges += [base + n * PERIOD + offset for n in range(8)
                  if base + n * PERIOD + offset > kick]
    return np.array(sorted(set(np.round(edges, 18)))), np.array(kicks)


def test_kicks_give_back_the_isf_with_its_sign():
    positions = (np.arange(24) + 0.3) / 24
    edges, kicks = kicked_edges(positions)
    found_positions, found = noise.kick_response(edges, kicks, CHARGE)
    assert found_positions == pytest.approx(positions, abs=1e-6)
    assert found == pytest.approx(isf_true(positions), rel=1e-4, abs=1e8)
    _, flipped = noise.kick_response(edges, kicks, -CHARGE)
    assert flipped == pytest.approx(-found)


def test_isf_fit_returns_the_mean_and_first_harmonic():
    positions = (np.arange(24) + 0.3) / 24
    coefficients = noise.isf_fit(positions, isf_true(positions))
    assert coefficients[0] == pytest.approx(0.6e11, rel=1e-6)
    assert coefficients[1] == pytest.approx(2e11, rel=1e-6)
    assert noise.isf_value(coefficients, [0.25]) == pytest.approx(isf_true(0.25), rel=1e-6, abs=1e3)


def test_isf_fit_with_a_gap_or_too_few_kicks_fails():
    with pytest.raises(noise.NoiseError):
        noise.isf_fit(np.linspace(0, 0.5, 20), np.ones(20))
    with pytest.raises(noise.NoiseError):
        noise.isf_fit([0.1, 0.5], [1.0, 2.0])


def test_garbled_edges_fail():
    edges, kicks = kicked_edges([0.1, 0.4])
    with pytest.raises(noise.NoiseError):
        noise.kick_response(edges[::-1], kicks, CHARGE)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(edges[:5], kicks, CHARGE)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(np.array([np.nan, 1.0]), kicks, CHARGE)


def test_white_psd_integrates_to_its_band():
    offsets = np.geomspace(1e3, 1e9, 400)
    psd = np.full_like(offsets, 3e-12)
    assert noise.integrate(offsets, psd, 1e4, 1e8) == pytest.approx(3e-12 * (1e8 - 1e4), rel=1e-3)


def test_one_over_f_squared_integrates_exactly():
    offsets = np.geomspace(1e3, 1e9, 400)
    psd = 1e2 / offsets ** 2
    assert noise.integrate(offsets, psd, 1e4, 1e8) == pytest.approx(1e2 * (1e-4 - 1e-8), rel=1e-3)


def test_jitter_of_a_known_phase_noise():
    offsets = np.geomspace(1e3, 1e9, 400)
    psd = np.full_like(offsets, 1e-13)
    expected = np.sqrt(1e-13 * (1e8 - 1e4)) / (2 * np.pi * 4e9)
    assert noise.jitter_s(offsets, psd, 4e9, 1e4, 1e8) == pytest.approx(expected, rel=1e-3)


def test_white_phase_samples_hold_their_variance_over_nyquist():
    psd = noise.white_phase_psd(0.1, 400e6)
    assert psd * 200e6 == pytest.approx((2 * np.pi * 0.1) ** 2)
    assert noise.quantisation_rms(1 / 8) == pytest.approx(0.125 / np.sqrt(12))


def test_band_outside_the_spectrum_or_bad_psd_fails():
    offsets = np.geomspace(1e4, 1e8, 50)
    with pytest.raises(noise.NoiseError):
        noise.integrate(offsets, np.ones(50), 1e3, 1e8)
    with pytest.raises(noise.NoiseError):
        noise.integrate(offsets, -np.ones(50), 1e4, 1e8)


def test_dco_noise_from_white_and_flicker_devices():
    device_hz = np.geomspace(1e3, 1e10, 50)
    positions = np.arange(8) / 8
    white, corner = 1e-22, 1e6
    psd = np.tile(white * (1 + corner / device_hz), (8, 1))
    offsets = np.array([1e5, 1e7])
    constant = lambda x: np.full_like(np.asarray(x, dtype=float), 3e11)  # noqa: E731
    found = noise.dco_phase_noise(offsets, constant, positions, device_hz, psd)
    flicker = white * corner / offsets - white * corner / 1e10
    expected = 8 * 9e22 * (white + flicker) / (2 * np.pi * offsets) ** 2
    assert found == pytest.approx(expected, rel=0.02)


def test_isf_without_mean_rejects_flicker():
    device_hz = np.geomspace(1e3, 1e10, 50)
    positions = np.arange(16) / 16
    psd = np.tile(1e-22 * (1 + 1e6 / device_hz), (16, 1))
    odd = lambda x: 3e11 * np.cos(2 * np.pi * np.asarray(x))  # noqa: E731
    found = noise.dco_phase_noise([1e4], odd, positions, device_hz, psd)
    white_only = 8 * (3e11 ** 2 / 2) * 1e-22 / (2 * np.pi * 1e4) ** 2
    assert found[0] == pytest.approx(white_only, rel=1e-3)
