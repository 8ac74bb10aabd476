# ------------------------------------------------------------------------------------------------
# test_logic_bench.py
# Logic bench judging code and one closed run
# ------------------------------------------------------------------------------------------------
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cosim import judge
from cosim.cases import ElevenAsTwelve, best_trim, dither_plant, end_ratio, preset, true_gain
from cosim.harness import WORD_HIGH, WORD_LOW, word_writes
from cosim.runner import BenchError, collect, lock_times, run_cases
from model.plant import Parameters

WINDOW = judge.WINDOW
ROOT   = Path(__file__).resolve().parents[1]


def settling(before_ps, after_ps, switch, length=300):
    error = np.where(np.arange(length) < switch, before_ps, after_ps).astype(float)
    return error, np.ones(length, dtype=bool)


# ================================================================================================
# Windows and lock
# ================================================================================================

def test_window_mean_waits_for_a_full_window():
    error, valid = settling(4.0, 4.0, 0, 40)
    valid[5] = False
    means = judge.window_means(error, valid)
    assert np.all(np.isnan(means[:5 + WINDOW]))
    assert means[5 + WINDOW] == pytest.approx(4.0)


def test_lock_is_the_end_of_the_first_window_that_stays_inside():
    error, valid = settling(1000.0, 2.0, 100)
    assert judge.lock_index(error, valid) == 100 + WINDOW - 1


def test_lock_limit_holds_in_both_signs_and_is_not_twice_as_wide():
    for level, locks in ((9.0, True), (-9.0, True), (11.0, False), (-11.0, False), (15.0, False)):
        error, valid = settling(level, level, 0)
        assert (judge.lock_index(error, valid) is not None) == locks, level


def test_lock_must_hold_to_the_end():
    error, valid = settling(0.0, 0.0, 0)
    error[250:260] = 1000.0
    assert judge.lock_index(error, valid) == 260 + WINDOW - 1
    error[-1] = 1e4
    assert judge.lock_index(error, valid) is None


def test_false_lock_counts_a_bit_raised_on_a_bad_window():
    error, valid = settling(40.0, 0.0, 200)
    locked = np.zeros(error.size, dtype=bool)
    locked[100:] = True
    assert judge.false_lock_cycles(locked, error, valid) > 0
    locked[:] = False
    locked[250:] = True
    assert judge.false_lock_cycles(locked, error, valid) == 0


def test_false_lock_grants_the_detector_its_grace_after_a_disturbance():
    error, valid = settling(0.0, 40.0, 150, length=600)
    locked = np.zeros(error.size, dtype=bool)
    locked[100:] = True
    held = np.count_nonzero(np.abs(judge.window_means(error, valid)[100:]) > 10)
    assert judge.false_lock_cycles(locked, error, valid) == held - 4 * WINDOW
    locked[150 + WINDOW:] = False
    assert judge.false_lock_cycles(locked, error, valid) == 0


def test_excursion_picks_the_largest_magnitude_in_either_order():
    valid = np.ones(4, dtype=bool)
    assert judge.excursion_periods([0.1, -3.0, 2.0, 0.0], valid) == pytest.approx(3.0)
    assert judge.excursion_periods([0.1, 2.0, -3.0, 0.0], valid) == pytest.approx(3.0)
    assert judge.excursion_periods([5.0, 2.0, -1.0, 0.0], valid, start=1) == pytest.approx(2.0)


def test_selftest_truth_has_the_sign_and_size_of_a_frequency_error():
    cycles = np.arange(100)
    for offset in (0.25, -0.25):
        phase = 0.3 + (11.0 + offset) * cycles
        truth = judge.selftest_truth(phase, 11.0, 32, 10, 12)
        assert truth == pytest.approx(np.full(3, 8 * offset * 32))


def test_gain_error_in_both_orders():
    assert judge.gain_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert judge.gain_error_pct(100.0, 110.0) == pytest.approx(-100 / 11)


@pytest.mark.parametrize("call", [
    lambda: judge.window_means([], []),
    lambda: judge.window_means([1.0, 2.0], [True]),
    lambda: judge.window_means([1.0, math.nan], [True, True]),
    lambda: judge.excursion_periods([1.0, 2.0], [False, False]),
    lambda: judge.selftest_truth(np.arange(40.0), 1.0, 32, 5, 10),
    lambda: judge.gain_error_pct(100.0, 0.0),
])
def test_garbled_records_fail(call):
    with pytest.raises(judge.JudgeError):
        call()


# ================================================================================================
# Presets, word and divider fault
# ================================================================================================

def test_preset_lands_on_the_target_with_the_local_gain():
    params = Parameters.for_corner("tt")
    band, fine, gain = preset(params, 10.390625)
    step = params.fine_step_hz(band, fine)
    assert abs(params.frequency(band, fine) - 4.15625e9) <= step / 2
    assert gain == pytest.approx(400e6 / step)
    assert 60 < gain < 250


def test_preset_of_a_target_outside_every_band_fails():
    with pytest.raises(Exception):
        preset(Parameters.for_corner("ss"), 15.0)


def test_end_ratio_is_thirteen_codes_from_the_far_end():
    params = Parameters.for_corner("tt")
    assert end_ratio(params, 10, 90) * 400e6 == pytest.approx(params.frequency(10, 13))
    assert end_ratio(params, 10, 20) * 400e6 == pytest.approx(params.frequency(10, 115))
    assert true_gain(params, 10, 20) < true_gain(params, 10, 110)


def test_word_writes_put_the_integer_above_the_fraction():
    assert word_writes(10.390625) == [(WORD_LOW, 0x0000), (WORD_HIGH, 0x0A64)]
    assert word_writes(11.0 + 2 ** -24) == [(WORD_LOW, 0x0001), (WORD_HIGH, 0x0B00)]
    with pytest.raises(ValueError):
        word_writes(16.0)


def test_divider_fault_swallows_every_fourth_eleven_only():
    fault = ElevenAsTwelve()
    moduli = [11, 10, 11, 11, 12, 11, 11, 11, 11, 9]
    assert [fault(m) for m in moduli] == [11, 10, 11, 11, 12, 12, 11, 11, 11, 9]
    assert fault.swallowed == 1


# ================================================================================================
# Results
# ================================================================================================

def test_a_case_without_a_result_fails(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps(dict(name="a", passed=True, figure=1.0, unit="us")) + "\n")
    results = collect([dict(name="a"), dict(name="b")], path, "stopped")
    assert results[0]["passed"] and not results[1]["passed"]
    assert results[1]["detail"] == "stopped"
    assert not collect([dict(name="a")], tmp_path / "none.jsonl", "stopped")[0]["passed"]


def test_a_garbled_result_line_fails(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text('{"name": "a", "passed": tr\n')
    with pytest.raises(BenchError):
        collect([dict(name="a")], path, "stopped")


def test_an_unknown_lock_run_fails_before_any_simulation(tmp_path):
    with pytest.raises(BenchError):
        lock_times(Parameters.for_corner("tt"), [("warm", 10.0, 0.0)], tmp_path)
    assert not any(tmp_path.iterdir())


# ================================================================================================
# Closed run
# ================================================================================================

def test_a_phase_hit_reads_as_a_negative_jump_of_its_size(tmp_path):
    case = dict(name="hit", kind="phase_hit", corner="tt", word=10.390625, start_phase=0.37,
                seed=1, keep_record=True)
    result = run_cases([case], tmp_path)[0]
    record = result.get("record")
    assert record is not None, result["detail"]
    error = np.array(record["error_periods"])
    valid = np.array(record["valid"], dtype=bool)
    jumps = np.diff(error)
    usable = valid[1:] & valid[:-1]
    assert jumps[usable].min() == pytest.approx(-2.5, abs=0.15)

    # e from the logic, in sixteenths of an eighth, must agree with the plant before the hit
    locked = np.nonzero(usable & (np.abs(error[1:]) < 0.1))[0]
    logic = np.array(record["e"])[locked + 2] / 128
    assert np.mean(np.abs(logic - error[locked + 1])) < 0.1


def test_a_decode_offset_of_one_eighth_is_a_false_lock(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "cases" / "logic_divider_skew.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    case = dict(name="skew", kind="cold_start", corner="tt", word=10.390625, start_phase=0.37,
                seed=1)
    result = run_cases([case], tmp_path / "run", rtl=tmp_path / "rtl")[0]
    assert not result["passed"]
    assert result["false_lock_cycles"] > 0, result["detail"]


# ================================================================================================
# Dither trim cases
# ================================================================================================

def test_best_trim_follows_the_plant_step():
    # 5% of step a trim code: 0.8 needs +25% (13), 1.2 needs -15% (5, 1.02 against 0.96 at 4)
    assert best_trim(Parameters.from_json(dither_plant("tt", -0.2))) == 13
    assert best_trim(Parameters.from_json(dither_plant("tt", 0.2))) == 5
    assert best_trim(Parameters.from_json(dither_plant("tt", 0.0))) == 8
