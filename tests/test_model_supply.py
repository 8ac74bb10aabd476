# ------------------------------------------------------------------------------------------------
# test_model_supply.py
# Supply noise source and its allowance
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import model as bench
from model import loop, noise

SENSITIVITY = 8e9                   # Hz/V, 8 MHz/mV
CARRIER     = 4.15625e9
BAND        = (1e4, 1e8)
LIMIT       = 5e-12
OFFSETS     = np.geomspace(1e4, 2e8, 400)
FINE_GRID   = np.geomspace(1e4, 2e8, 20000)


def flat_device(offsets, rms_periods=0.01):
    return noise.white_phase_psd(rms_periods, loop.REFERENCE_HZ) * np.ones_like(offsets)


def allowance(offsets, transfer, sensitivity=SENSITIVITY, device=2e-12):
    return noise.supply_allowance(offsets, transfer, sensitivity, CARRIER, device, LIMIT, *BAND)


def total_jitter(offsets, device_psd, supply_psd):
    return np.hypot(noise.jitter_s(offsets, device_psd, CARRIER, *BAND),
                    noise.jitter_s(offsets, supply_psd, CARRIER, *BAND))


# ------------------------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------------------------

def test_supply_phase_noise_is_frequency_noise_over_f_squared():
    psd = noise.supply_phase_noise([1e6, 2e6], 10e-9, SENSITIVITY)
    assert psd[0] == pytest.approx((80.0 / 1e6) ** 2, rel=1e-12)
    assert psd[0] / psd[1] == pytest.approx(4, rel=1e-12)


def test_loop_without_high_pass_gives_the_plain_integral():
    # With E = 1 the phase integral is K^2 v^2 (1/f1 - 1/f2)
    room = np.sqrt(LIMIT ** 2 - 2e-12 ** 2)
    expected = room * 2 * np.pi * CARRIER / (SENSITIVITY * np.sqrt(1 / BAND[0] - 1 / BAND[1]))
    assert allowance(FINE_GRID, np.ones_like(FINE_GRID)) == pytest.approx(expected, rel=1e-3)


def test_ideal_high_pass_gives_the_integral_above_its_corner():
    room = np.sqrt(LIMIT ** 2 - 2e-12 ** 2)
    expected = room * 2 * np.pi * CARRIER / (SENSITIVITY * np.sqrt(1 / 8e6 - 1 / BAND[1]))
    ideal = (FINE_GRID >= 8e6).astype(float)
    assert allowance(FINE_GRID, ideal) == pytest.approx(expected, rel=0.01)


def test_tone_outside_the_loop_follows_plain_frequency_modulation():
    # 6.32 uV at 1 MHz moves the DCO by 50.6 kHz, beta = 0.0632 and each sideband -30 dBc
    assert noise.supply_tone(1e6, 1.0, SENSITIVITY, -30) == pytest.approx(
        2 * 10 ** -1.5 * 1e6 / SENSITIVITY, rel=1e-12)
    assert noise.supply_tone(1e6, 0.5, SENSITIVITY, -30) == pytest.approx(
        2 * noise.supply_tone(1e6, 1.0, SENSITIVITY, -30), rel=1e-12)


def test_bench_allowance_fills_the_room_left_by_the_device_noise():
    device = flat_device(OFFSETS)
    density, spectrum = bench.supply_allowance(OFFSETS, device, SENSITIVITY, CARRIER)
    assert total_jitter(OFFSETS, device, spectrum) == pytest.approx(LIMIT, rel=1e-9)
    assert density > 0


# ------------------------------------------------------------------------------------------------
# Cases that must read wrong
# ------------------------------------------------------------------------------------------------

def test_twice_the_sensitivity_halves_the_allowance_and_the_tones():
    device = flat_device(OFFSETS)
    one, _ = bench.supply_allowance(OFFSETS, device, SENSITIVITY, CARRIER)
    two, _ = bench.supply_allowance(OFFSETS, device, 2 * SENSITIVITY, CARRIER)
    assert one / two == pytest.approx(2, rel=1e-9)
    tones = bench.supply_tones(SENSITIVITY, bench.SUPPLY_TONES_HZ)
    assert tones / bench.supply_tones(2 * SENSITIVITY, bench.SUPPLY_TONES_HZ) == \
        pytest.approx(2, rel=1e-9)


def test_loop_response_is_not_an_ideal_high_pass():
    # The loop passes supply phase below its bandwidth and peaks above it, so its allowance
    # lies about half that of an ideal 8 MHz high-pass.
    device = flat_device(FINE_GRID)
    model, spectrum = bench.supply_allowance(FINE_GRID, device, SENSITIVITY, CARRIER)
    ideal = allowance(FINE_GRID, (FINE_GRID >= 8e6).astype(float),
                      device=noise.jitter_s(FINE_GRID, device, CARRIER, *BAND))
    assert 0.45 < model / ideal < 0.6
    below = noise.integrate(FINE_GRID, spectrum, BAND[0], 8e6) \
        / noise.integrate(FINE_GRID, spectrum, *BAND)
    assert 0.55 < below < 0.66


def test_no_high_pass_moves_the_allowance_by_the_integral_ratio():
    device = flat_device(FINE_GRID)
    device_jitter = noise.jitter_s(FINE_GRID, device, CARRIER, *BAND)
    model, _ = bench.supply_allowance(FINE_GRID, device, SENSITIVITY, CARRIER)
    flat = allowance(FINE_GRID, np.ones_like(FINE_GRID), device=device_jitter)
    kp, ki = loop.filter_gains()
    shaped = np.abs(loop.error_transfer(FINE_GRID, kp, ki)) ** 2 / FINE_GRID ** 2
    expected = np.sqrt(noise.integrate(FINE_GRID, shaped, *BAND) / (1 / BAND[0] - 1 / BAND[1]))
    assert flat / model == pytest.approx(expected, rel=1e-3)
    assert flat / model < 0.1


def test_latency_moves_the_allowance_and_the_tone_near_the_bandwidth():
    device = flat_device(OFFSETS)
    held, _ = bench.supply_allowance(OFFSETS, device, SENSITIVITY, CARRIER)
    none, _ = bench.supply_allowance(OFFSETS, device, SENSITIVITY, CARRIER, pipeline=0)
    assert none / held > 1.1
    with_latency = bench.supply_tones(SENSITIVITY, [3e6])[0]
    without = bench.supply_tones(SENSITIVITY, [3e6], pipeline=0)[0]
    assert without / with_latency > 1.05


def test_low_loop_gain_lowers_the_allowance():
    device = flat_device(OFFSETS)
    low, _ = bench.supply_allowance(OFFSETS, device, SENSITIVITY, CARRIER, gain=0.5)
    nominal, _ = bench.supply_allowance(OFFSETS, device, SENSITIVITY, CARRIER)
    assert low < nominal


# ------------------------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------------------------

def test_device_noise_past_the_limit_is_refused():
    with pytest.raises(noise.NoiseError):
        allowance(OFFSETS, np.ones_like(OFFSETS), device=6e-12)
    with pytest.raises(noise.NoiseError):
        bench.supply_allowance(OFFSETS, flat_device(OFFSETS, 0.2), SENSITIVITY, CARRIER)


def test_garbled_transfer_or_sensitivity_fails():
    with pytest.raises(noise.NoiseError):
        allowance(OFFSETS, np.ones(OFFSETS.size - 1))
    with pytest.raises(noise.NoiseError):
        allowance(OFFSETS, np.full_like(OFFSETS, np.nan))
    with pytest.raises(noise.NoiseError):
        allowance(OFFSETS, np.zeros_like(OFFSETS))
    with pytest.raises(noise.NoiseError):
        allowance(OFFSETS, np.ones_like(OFFSETS), sensitivity=float("nan"))
    with pytest.raises(noise.NoiseError):
        noise.supply_tone(1e6, 0.0, SENSITIVITY, -30)
    with pytest.raises(noise.NoiseError):
        noise.supply_tone(-1e6, 1.0, SENSITIVITY, -30)


def test_sensitivity_comes_from_the_target_band_and_a_falling_slope_fails(monkeypatch):
    target = {"band": 9, "fine": 70, "frequencies_hz": [4.3e9, 4.15e9, 4.0e9]}
    asked = {}

    def slopes(header, netlist, folder, codes, anchors, vdd, result=8.1e9):
        asked.update(codes=codes, anchors=anchors, vdd=vdd)
        return [result]

    monkeypatch.setattr(bench.dco, "supply_slopes", slopes)
    assert bench.supply_sensitivity("h", "n", 0.7, "f", target) == 8.1e9
    assert asked["codes"] == [(9, 70)]
    assert asked["anchors"] == [(9, 0, 4.3e9), (9, 127, 4.0e9)]
    monkeypatch.setattr(bench.dco, "supply_slopes", lambda *args: [-8.1e9])
    with pytest.raises(bench.MeasurementError):
        bench.supply_sensitivity("h", "n", 0.7, "f", target)
