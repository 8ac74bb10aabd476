# ------------------------------------------------------------------------------------------------
# test_logic_learning.py
# Code-width corrections, the contract and the bench's verdict
# ------------------------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cosim.cases import HarnessError, half_windows, learning_cases
from cosim.register_map import CORRECTION_PAIRS, corrections_of
from cosim.runner import run_cases
from model import spur

ROOT = Path(__file__).resolve().parents[1]


# ================================================================================================
# Windows and reads
# ================================================================================================

def record_of(halves):
    """A record whose window and half follow the given (first cycle, length) of each half."""
    cycles = max(first + length for first, length in halves) + 8
    record = {"window": [0] * cycles, "half": [0] * cycles}
    for index, (first, length) in enumerate(halves):
        for cycle in range(first, first + length):
            record["window"][cycle] = 1
        for cycle in range(first, cycles):
            record["half"][cycle] = index
    return record


def test_half_windows_find_two_runs_of_384():
    halves = half_windows(record_of([(10, 384), (398, 384)]))
    assert [(cycles[0], cycles.size) for cycles in halves] == [(10, 384), (398, 384)]


def test_a_short_or_missing_half_is_refused():
    with pytest.raises(HarnessError):
        half_windows(record_of([(10, 384), (398, 383)]))
    with pytest.raises(HarnessError):
        half_windows(record_of([(10, 384)]))
    broken = record_of([(10, 384), (398, 384)])
    broken["window"][500] = 0
    with pytest.raises(HarnessError):
        half_windows(broken)


def test_the_model_contract_is_the_one_the_cases_compare_with():
    assert spur.LEARN_CYCLES == 384 and spur.LEARN_CODES == (16, 24)
    rng = np.random.default_rng(3)
    for _ in range(200):
        banks = [rng.multinomial(384 - 8, np.full(8, 1 / 8)) + 1 for _ in range(2)]
        bank, corrections, missed = spur.learnt_corrections(banks)
        spreads = [max(abs(count - 48) for count in counts) for counts in banks]
        assert bank == int(spreads[1] < spreads[0]) and not missed
        assert corrections == spur.code_corrections(banks[bank])


def test_register_reads_give_signed_corrections():
    reads = {address: 0 for address in CORRECTION_PAIRS}
    reads[CORRECTION_PAIRS[0]] = 0xFF05          # code 0 at +5, code 1 at -1
    reads[CORRECTION_PAIRS[3]] = 0x2FD1          # code 6 at -47, code 7 at +47
    assert corrections_of(reads) == [5, -1, 0, 0, 0, 0, -47, 47]


# ================================================================================================
# Bench cases on faulty RTL
# ================================================================================================

def learning_case(name):
    return next(case for case in learning_cases() if case["name"] == name)


def run_patched(tmp_path, patch, name):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "cases" / patch)],
                   cwd=tmp_path, check=True)
    return run_cases([learning_case(name)], tmp_path / "run", rtl=tmp_path / "rtl")[0]


def test_the_landed_rtl_matches_the_model_through_both_halves_and_the_choice(tmp_path):
    results = run_cases([learning_case("learn_late_phases_tt"),
                         learning_case("learn_lattice_half0_tt")], tmp_path)
    for result in results:
        assert result["passed"], result["detail"]
        assert result["corrections"] == result["model"] and any(result["corrections"])
    assert results[1]["bank"] == 1


def test_corrections_never_written_fail_the_case(tmp_path):
    result = run_patched(tmp_path, "logic_learning_dead.patch", "learn_late_phases_tt")
    assert not result["passed"]
    assert "model" in result["detail"], result["detail"]


def test_a_correction_of_the_wrong_sign_fails_the_case(tmp_path):
    result = run_patched(tmp_path, "logic_learning_sign.patch", "learn_late_phases_tt")
    assert not result["passed"]
    assert "D off the decode" in result["detail"], result["detail"]


def test_a_choice_that_always_keeps_bank_0_fails_the_lattice_case(tmp_path):
    result = run_patched(tmp_path, "logic_learning_choice.patch", "learn_lattice_half0_tt")
    assert not result["passed"]
    assert "bank 0 read, model chose 1" in result["detail"], result["detail"]
