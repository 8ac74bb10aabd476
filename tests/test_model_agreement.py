# ------------------------------------------------------------------------------------------------
# test_model_agreement.py
# Agreement figure and the model's run of the leg
# ------------------------------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from cosim.cases import preset
from cosim.harness import DITHER
from cosim.runner import run_cases
from model import agreement
from model.agreement import (AgreementError, agreement_pct, known_leg, landing, leg_parameters,
                             settled_code)
from model.plant import Parameters, Plant, PlantError

WORD = 10.390625


# ================================================================================================
# Agreement figure
# ================================================================================================

RAMP_STEP = 0.1


def with_ramp(left, landing, step=RAMP_STEP):
    left = np.asarray(left, dtype=float)
    return left + agreement.open_loop_ramp(left.size, step, landing)


def test_a_tenth_too_large_reads_ten_percent_after_the_landing():
    left = np.array([5.0, -7.0, -0.2, -0.5, -0.4, -0.1])
    model = 1.1 * left
    model[:2] = 0.0
    assert agreement_pct(with_ramp(left, 1), with_ramp(model, 1), RAMP_STEP, 1) \
        == pytest.approx(10.0)


def test_the_ramp_sets_no_scale():
    left = -np.array([0.0, 0.0, 0.01, 0.03, 0.06, 0.09, 0.11, 0.12])
    for step in (0.1, 0.4, -0.3):
        transistor, model = with_ramp(left, 1, step), with_ramp(0.7 * left, 1, step)
        assert agreement_pct(transistor, model, step, 1) == pytest.approx(30.0)


def test_the_transistor_run_sets_the_scale_in_either_order():
    left = np.array([0.0, -0.4, -0.8, -0.6])
    assert agreement_pct(with_ramp(left, 0), with_ramp(left / 2, 0), RAMP_STEP, 0) \
        == pytest.approx(50.0)
    assert agreement_pct(with_ramp(left / 2, 0), with_ramp(left, 0), RAMP_STEP, 0) \
        == pytest.approx(100.0)


def test_an_offset_counts_against_a_zero_mean_error():
    left = np.array([0.3, -0.3, 0.3, -0.3, 0.3])
    transistor = with_ramp(left, 0)
    assert agreement_pct(transistor, transistor + 0.03, RAMP_STEP, 0) == pytest.approx(10.0)
    assert agreement_pct(transistor, transistor - 0.03, RAMP_STEP, 0) == pytest.approx(10.0)


@pytest.mark.parametrize("transistor, model, step, landing", [
    ([0.1, 0.2, 0.3], [0.1, 0.2], 0.1, 0),
    ([0.1, 0.2], [0.1, 0.2, 0.3], 0.1, 0),
    ([0.1, math.nan, 0.3], [0.1, 0.2, 0.3], 0.1, 0),
    ([0.1, 0.2, 0.3], [0.1, 0.2, math.inf], 0.1, 0),
    ([0.1, 0.2, 0.3], [0.1, 0.2, 0.3], 0.1, 2),
    ([0.1, 0.2, 0.3], [0.1, 0.2, 0.3], 0.1, -1),
    ([0.1, 0.2, 0.3], [0.1, 0.2, 0.3], 0.1, True),
    ([0.1, 0.2, 0.3], [0.1, 0.2, 0.3], math.nan, 0),
    ([0.0, 0.1, 0.2], [0.1, 0.2, 0.3], 0.1, 0),
])
def test_unequal_lengths_nan_a_bad_landing_or_no_error_fail(transistor, model, step, landing):
    with pytest.raises(AgreementError):
        agreement_pct(transistor, model, step, landing)


# ================================================================================================
# Plant from the leg
# ================================================================================================

def test_the_plant_runs_at_the_leg_frequency_and_step():
    params = Parameters.for_corner("tt")
    leg = known_leg(params)
    leg["frequency_hz"] *= 1.002
    leg["fine_step_hz"] *= 1.3
    leg["sampling_delay_s"] = 17e-12
    fitted = leg_parameters(leg)
    code = leg["settled_fine"]
    assert fitted.frequency(leg["band"], code) == pytest.approx(leg["frequency_hz"], rel=1e-9)
    assert fitted.fine_step_hz(leg["band"], code) == pytest.approx(leg["fine_step_hz"], rel=0.01)
    assert fitted.aperture_s == 17e-12
    assert fitted.divider_delay_s == params.divider_delay_s


def test_measured_delays_and_fine_points_replace_the_corner_figures():
    params = Parameters.for_corner("ss")
    leg = known_leg(params)
    code = settled_code(leg)
    slope = 2.5e-15
    points = [(code + offset, 1 / (1 / leg["frequency_hz"] + offset * slope))
              for offset in (-8, 0, 8)]
    leg.update(divider_delay_s=40e-12, clk4_delay_s=3e-12, fine_points=points)
    fitted = leg_parameters(leg)
    assert fitted.divider_delay_s == 40e-12 and fitted.clk4_delay_s == 3e-12
    change = fitted.period(leg["band"], code + 1) - fitted.period(leg["band"], code)
    assert change == pytest.approx(slope, rel=1e-6)


def test_the_settled_code_comes_back_from_the_preset():
    params = Parameters.for_corner("ff")
    leg = known_leg(params)
    del leg["settled_fine"]
    assert settled_code(leg) == preset(params, WORD)[1]
    leg["fine_fraction"] = (leg["fine_fraction"] + 128) % 256
    with pytest.raises(AgreementError):
        settled_code(leg)


@pytest.mark.parametrize("change", [
    {"corner": "nokit"}, {"frequency_hz": "4.1e9"}, {"band": True}, {"fine": 77.5},
    {"step_write_cycle": 0}, {"step_write_cycle": 32}, {"fine_step_hz": -3e6},
    {"sampling_delay_s": math.nan}, {"fine_points": [(70, 4.1e9)]},
])
def test_a_garbled_leg_fails(change):
    leg = dict(known_leg(Parameters.for_corner("tt")), **change)
    with pytest.raises(AgreementError):
        leg_parameters(leg)


def test_a_leg_without_its_word_fails():
    leg = known_leg(Parameters.for_corner("tt"))
    del leg["word_after"]
    with pytest.raises(AgreementError, match="word_after"):
        leg_parameters(leg)


# ================================================================================================
# Plant delays
# ================================================================================================

def test_dither_delay_is_d_steps_of_a_sixty_fourth_trimmed_either_way():
    params = Parameters.for_corner("tt")
    assert params.dither_delay_s(4, 8, 4e9) == pytest.approx(4 / 64 / 4e9)
    assert params.dither_delay_s(4, 10, 4e9) == pytest.approx(1.1 * 4 / 64 / 4e9)
    assert params.dither_delay_s(4, 6, 4e9) == pytest.approx(0.9 * 4 / 64 / 4e9)
    assert params.dither_delay_s(0, 15, 4e9) == 0.0
    for code, trim in ((8, 8), (-1, 8), (3, 16), (3, True)):
        with pytest.raises(PlantError):
            params.dither_delay_s(code, trim, 4e9)
    with pytest.raises(PlantError):
        dataclasses.replace(params, dither_trim_share=0.2)


def test_a_release_delay_of_one_period_moves_the_first_divider_edge_by_a_period():
    params = Parameters.for_corner("tt")
    edges = []
    for delay in (0.0, 1 / params.frequency(9, 64)):
        plant = Plant(dataclasses.replace(params, release_delay_s=delay), band=9, fine=64,
                      start_phase=0.3)
        plant.restart(1e-9)
        edges.append(plant.next_divider_edge(10)[0])
    assert edges[1] - edges[0] == pytest.approx(1 / params.frequency(9, 64), rel=1e-9)


# ================================================================================================
# Model run against a known plant
# ================================================================================================

def test_the_step_lands_where_the_error_first_moves_either_way():
    assert landing([0.01, 0.02, 0.0, 0.09, 0.2]) == 3
    assert landing([0.01, 0.02, 0.0, -0.09, -0.2]) == 3
    with pytest.raises(AgreementError):
        landing([0.01, 0.02, 0.0])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_model_agrees_with_its_own_plant_and_not_with_three_tenths_off(corner, tmp_path):
    figures = agreement.known_check(corner, tmp_path)
    assert 10 <= figures["landing_cycle"] <= 20
    assert figures["agreement_gain_1_pct"] < 1.0
    assert figures["agreement_gain_0p7_pct"] > 20.0
    assert figures["agreement_gain_1p3_pct"] > 20.0


def test_the_logic_takes_off_the_dither_code_that_delayed_its_sample(tmp_path):
    params = Parameters.for_corner("tt")
    leg = known_leg(params, tracked_cycles=200)
    leg["step_write_cycle"] = leg["tracked_cycles"] - 1
    case = {key: leg[key] for key in agreement.REQUIRED}
    plants = {"delayed": params, "undelayed": dataclasses.replace(params, dither_step_periods=0)}
    cases = [dict(case, name=name, settled_fine=leg["settled_fine"], start_phase=0.45, seed=1,
                  cycles=leg["step_write_cycle"], params=plant.to_json(),
                  control=agreement.CONTROL_START | DITHER)
             for name, plant in plants.items()]
    slopes = {}
    for result in run_cases(cases, tmp_path, test_module=agreement.MODULE):
        assert result["passed"], result["detail"]
        code = np.array(result["dither"][40:])
        added = np.array(result["logic_periods"][40:]) - np.array(result["error_periods"][40:])
        assert len(set(code)) == 8
        slopes[result["name"]] = np.polyfit(code, added, 1)[0] * 64

    # With no delay in the plant, e carries the whole subtraction of a 64th of a period a code.
    assert slopes["undelayed"] == pytest.approx(1.0, abs=0.15)
    assert abs(slopes["delayed"]) < 0.6
