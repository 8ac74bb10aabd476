# ------------------------------------------------------------------------------------------------
# test_logic_learning.py
# Code-width corrections, the contract and the bench's verdict
# ------------------------------------------------------------------------------------------------
import math
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from cosim.cases import LEARN_WINDOW, contract_corrections, learning_cases
from cosim.harness import HarnessError
from cosim.register_map import CORRECTION_PAIRS, corrections_of
from cosim.runner import run_cases

ROOT = Path(__file__).resolve().parents[1]


def rational_corrections(counts):
    """The contract's corrections in its own rational form."""
    window = sum(counts)
    middles = []
    below = 0
    for code, count in enumerate(counts):
        middles.append(Fraction((2 * below + count) * 64, window) - 16 * code - 8)
        below += count
    mean = sum(middles) / 8
    return [-math.floor(middle - mean + Fraction(1, 2)) for middle in middles]


def draws(seed, number):
    rng = np.random.default_rng(seed)
    for _ in range(number):
        weights = rng.uniform(0.3, 1.7, 8)
        counts = rng.multinomial(LEARN_WINDOW - 8, weights / weights.sum()) + 1
        yield counts.tolist()


# ================================================================================================
# Contract arithmetic
# ================================================================================================

def test_integer_form_equals_the_rational_form():
    for counts in draws(3, 2000):
        assert contract_corrections(counts) == (rational_corrections(counts), False), counts


def test_corners_of_the_count_simplex_stay_within_seven_bits():
    for code in range(8):
        counts = [1] * 8
        counts[code] = LEARN_WINDOW - 7
        corrections, missed = contract_corrections(counts)
        assert not missed and corrections == rational_corrections(counts)
        assert max(abs(value) for value in corrections) <= 63


def test_even_counts_give_no_correction():
    assert contract_corrections([64] * 8) == ([0] * 8, False)


def test_a_wide_code_moves_the_codes_on_either_side_apart():
    # Code 3 almost twice as wide as the others, which share the rest evenly
    counts = [58] * 8
    counts[3] = LEARN_WINDOW - 7 * 58
    corrections, _ = contract_corrections(counts)
    assert corrections == [1, 3, 4, 0, -5, -3, -2, 0]


def test_a_code_never_hit_gives_zeros_and_the_flag():
    counts = [73] * 8
    counts[2] = 0
    counts[0] += LEARN_WINDOW - sum(counts)
    assert contract_corrections(counts) == ([0] * 8, True)


def test_a_window_of_the_wrong_length_is_refused():
    with pytest.raises(HarnessError):
        contract_corrections([64] * 7 + [63])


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


def test_the_landed_rtl_matches_the_contract(tmp_path):
    result = run_cases([learning_case("learn_late_phases_tt")], tmp_path)[0]
    assert result["passed"], result["detail"]
    assert result["corrections"] == result["contract"] and any(result["corrections"])


def test_corrections_never_written_fail_the_case(tmp_path):
    result = run_patched(tmp_path, "logic_learning_dead.patch", "learn_late_phases_tt")
    assert not result["passed"]
    assert "contract" in result["detail"], result["detail"]


def test_a_correction_of_the_wrong_sign_fails_the_case(tmp_path):
    result = run_patched(tmp_path, "logic_learning_sign.patch", "learn_late_phases_tt")
    assert not result["passed"]
    assert "D off the decode" in result["detail"], result["detail"]
