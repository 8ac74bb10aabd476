# ------------------------------------------------------------------------------------------------
# test_model_plant.py
# Known answers of the time-domain plant
# ------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import tdc_decode
from model.plant import (FINE_UNITS, GRAY, Parameters, Plant, PlantError, gray)

REFERENCE_S = 2.5e-9


def quiet(corner="tt", **changes):
    """Corner defaults without metastable resolution, so every answer is exact."""
    params = Parameters.for_corner(corner)
    fields = dict(metastable_s=0.0)
    fields.update(changes)
    return params.__class__(**{**params.__dict__, **fields})


# ================================================================================================
# DCO
# ================================================================================================

def test_corner_table_matches_the_dco_bench():
    params = Parameters.for_corner("tt")
    assert params.frequency(0, 0) == pytest.approx(7.572e9)
    assert params.frequency(31, 128) == pytest.approx(1.780e9, rel=1e-6)
    assert params.frequency(31, 128) < params.frequency(31, 127)


def test_period_is_linear_in_fine_code_and_step_grows_as_f_squared():
    params = Parameters.for_corner("tt")
    periods = [params.period(10, fine) for fine in (0, 32, 64, 128)]
    assert periods[1] - periods[0] == pytest.approx(periods[2] - periods[1], rel=1e-9)
    assert periods[3] - periods[0] == pytest.approx(4 * (periods[1] - periods[0]), rel=1e-9)
    ratio = params.fine_step_hz(10, 0) / params.fine_step_hz(10, 127)
    squared = (params.frequency(10, 0) / params.frequency(10, 127)) ** 2
    assert ratio == pytest.approx(squared, rel=0.01)


def test_supply_raises_the_frequency_by_its_sensitivity():
    params = Parameters.for_corner("tt")
    low, high = params.frequency(8, 64, 0.699), params.frequency(8, 64, 0.701)
    assert (high - low) / params.frequency(8, 64) / 0.002 == pytest.approx(params.supply_sensitivity)
    assert high > low


def test_phase_follows_code_changes():
    params = quiet()
    plant = Plant(params, start_phase=0.25, band=10, fine=0)
    plant.set_codes(1e-9, 10, 128)
    expected = 0.25 + params.frequency(10, 0) * 1e-9 + params.frequency(10, 128) * 2e-9
    assert plant.phase(3e-9) == pytest.approx(expected, abs=1e-9)


def test_change_before_an_observation_fails():
    plant = Plant(quiet(), band=10, fine=0)
    plant.phase(2e-9)
    with pytest.raises(PlantError):
        plant.set_codes(1e-9, 10, 5)


@pytest.mark.parametrize("band, fine", [(32, 0), (-1, 0), (0, 129), (0, 1.5), (0, True)])
def test_codes_out_of_range_fail(band, fine):
    with pytest.raises(PlantError):
        Plant(quiet()).set_codes(0.0, band, fine)


def test_points_refit_a_band_in_period():
    params = Parameters.for_corner("tt")
    fitted = params.with_points([(10, 0, 4.5e9), (10, 128, 4.0e9)])
    assert fitted.frequency(10, 0) == pytest.approx(4.5e9)
    assert fitted.frequency(10, 64) == pytest.approx(1 / ((1 / 4.5e9 + 1 / 4.0e9) / 2))
    scale = params.frequency(10, 0) / 4.5e9
    assert fitted.frequency(3, 0) == pytest.approx(params.frequency(3, 0) / scale)


@pytest.mark.parametrize("text", ["{", "[]", '{"corner": "tt"}', '{"colour": 1}'])
def test_garbled_parameters_fail(text):
    with pytest.raises(PlantError):
        Parameters.from_json(text)


def test_parameters_round_trip_and_reject_bad_tables():
    params = Parameters.for_corner("ss")
    assert Parameters.from_json(params.to_json()) == params
    fields = {**params.__dict__, "band_slow_hz": params.band_fast_hz}
    with pytest.raises(PlantError):
        Parameters(**fields)
    with pytest.raises(PlantError):
        Parameters.for_corner("nokit")


# ================================================================================================
# TDC
# ================================================================================================

def test_samples_give_the_run_of_the_reference_position():
    params = quiet(aperture_s=0.0)
    for eighth in range(8):
        plant = Plant(params, start_phase=(eighth + 0.5) / 8, band=10, fine=64)
        s, _cr, _ch = plant.reference_sample(0.0)
        assert s == tdc_decode.run_pattern(eighth)
        assert tdc_decode.fine_code(s) == (eighth, True)


def test_sample_bit_order_is_ph_k():
    plant = Plant(quiet(aperture_s=0.0), start_phase=-0.01, band=10, fine=64)
    s, _cr, _ch = plant.reference_sample(0.0)
    assert s == 0b11110000          # just before ph0 rises, ph4 to ph7 are high


def test_offset_moves_one_threshold_and_its_sign():
    base = quiet(aperture_s=0.0)
    period = base.period(10, 64)
    late = base.__class__(**{**base.__dict__, "sampler_offset_s": (0.1 * period,) + (0.0,) * 7})
    phase = 0.05                     # ph0 has just risen
    s_plain = Plant(base, start_phase=phase, band=10, fine=64).reference_sample(0.0)[0]
    s_late = Plant(late, start_phase=phase, band=10, fine=64).reference_sample(0.0)[0]
    assert s_plain & 1 and not s_late & 1


def counts(plant, time):
    s, cr, ch = plant.reference_sample(time)
    return GRAY.index(cr), GRAY.index(ch)


def test_counter_and_copy_change_after_their_delays():
    params = quiet(aperture_s=0.0)
    plant = Plant(params, start_phase=0.0, seed=3, band=10, fine=64)
    period = params.period(10, 64)
    origin = plant.count_origin
    before = counts(plant, 3 * period + params.counter_delay_s - 1e-13)
    after = counts(plant, 3 * period + params.counter_delay_s + 1e-13)
    assert before[0] == (2 + origin) % 8 and after[0] == (3 + origin) % 8
    copy_change = 3.5 * period + params.copy_delay_s
    assert counts(plant, copy_change - 1e-13)[1] == (2 + origin) % 8
    assert counts(plant, copy_change + 1e-13)[1] == (3 + origin) % 8


def test_gray_sequence_is_reflected():
    assert [gray(n) for n in range(9)] == [0, 1, 3, 2, 6, 7, 5, 4, 0]


# ================================================================================================
# Divider and decode
# ================================================================================================

def test_divider_edges_follow_the_modulus_one_edge_late():
    params = quiet()
    plant = Plant(params, start_phase=0.3, band=10, fine=64)
    plant.restart(0.0)
    first, _ = plant.next_divider_edge(12)
    second, _ = plant.next_divider_edge(9)
    third, _ = plant.next_divider_edge(9)
    period = params.period(10, 64)
    assert second - first == pytest.approx(12 * period)
    assert third - second == pytest.approx(9 * period)


def test_restart_lead_is_one_period_after_the_sampling_clk4_edge():
    params = quiet()
    period = params.period(10, 64)
    plant = Plant(params, start_phase=0.0, band=10, fine=64)
    release = 2.2 * period                      # next ph4 rise at 2.5 periods
    plant.restart(release)
    edge, _ = plant.next_divider_edge(10)
    assert edge == pytest.approx(3.5 * period + params.divider_delay_s)


def test_pending_edge_moves_with_a_code_change():
    params = quiet()
    plant = Plant(params, band=10, fine=64)
    plant.restart(0.0)
    plant.next_divider_edge(10)
    predicted, _ = plant.next_divider_edge(10)
    plant.set_codes(predicted / 2, 10, 0)
    moved, _ = plant.pending_divider_edge()
    assert moved < predicted


@pytest.mark.parametrize("modulus", [3, 32, 10.0])
def test_modulus_out_of_range_fails(modulus):
    with pytest.raises(PlantError):
        Plant(quiet()).next_divider_edge(modulus)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_decoded_word_is_the_true_phase_within_half_an_eighth(corner):
    params = quiet(corner)
    band = 10 if corner == "tt" else 3 if corner == "ss" else 26
    rng = np.random.default_rng(5)
    for start in rng.uniform(0, 1, 24):
        plant = Plant(params, start_phase=start, seed=int(start * 1000), band=band, fine=64)
        period = params.period(band, 64)
        plant.restart(0.0)
        edge, cd = plant.next_divider_edge(10)
        edge, cd = plant.next_divider_edge(10)
        reference = edge - params.divider_delay_s - rng.uniform(-3.9, 3.9) * period
        s, cr, ch = plant.reference_sample(reference)
        word, valid = tdc_decode.decode(s, cr, ch, cd)
        edge_phase = plant.phase(edge - params.divider_delay_s)
        true = 8 * (edge_phase - plant.phase(reference + params.aperture_s))
        assert valid
        assert abs(word - true) <= 0.5 + 1e-9, (start, word, true)


def test_decoded_word_sign_follows_a_late_divider_edge():
    params = quiet()
    plant = Plant(params, start_phase=0.0, band=10, fine=64)
    plant.restart(0.0)
    plant.next_divider_edge(10)
    edge, cd = plant.next_divider_edge(10)
    period = params.period(10, 64)
    s, cr, ch = plant.reference_sample(edge - params.divider_delay_s - 1.3 * period)
    word, _ = tdc_decode.decode(s, cr, ch, cd)
    assert 9 < word < 11
