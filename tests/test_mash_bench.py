# ------------------------------------------------------------------------------------------------
# test_mash_bench.py
# Modulator bench: measurements, garbled input and the wrong split
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from benches import mash as bench
from measure.spice import SimulationError
from model import mash

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PATCH = ROOT / "tests" / "faults" / "wrong_split.patch"

def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def short_stimulus(path):
    path.write_text("4 A6F3A17 1 1 1\n3000 B123456 1 1 0\n50 B123456 0 1 0\n"
                    "80000 A6F3A17 1 1 0\n")
    return path


# ================================================================================================
# Mean error
# ================================================================================================

def test_mean_error_of_a_constant_output():
    # y = 1 every cycle against a word of 0 gains one period a cycle, which is 2^24 LSB
    assert bench.mean_error_lsb(np.ones(4096), 0xA000000) == pytest.approx(2.0**24)
    assert bench.mean_error_lsb(np.zeros(4096), 0xA000000) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset", [31, -31, 2])
def test_mean_error_against_a_wrong_word(offset):
    word = 0xA6F3A17
    y, _ = mash.modulate(np.full(1 << 18, word))
    assert bench.mean_error_lsb(y[64:], word) < 0.5
    assert bench.mean_error_lsb(y[64:], word + offset) == pytest.approx(abs(offset), abs=0.5)


# ================================================================================================
# Noise slope
# ================================================================================================

@pytest.mark.parametrize("order, slope", [(1, 20), (2, 40), (3, 60)])
def test_slope_of_differenced_white_noise(order, slope):
    white = np.random.default_rng(1).uniform(-0.5, 0.5, (1 << 18) + order)
    noise = np.diff(white, n=order)
    assert bench.slope_db_per_decade(noise, 0) == pytest.approx(slope, abs=2)


def test_slope_needs_enough_samples():
    with pytest.raises(ValueError, match="too few"):
        bench.slope_db_per_decade(np.zeros(1000), 0)


# ================================================================================================
# Stimulus and output files
# ================================================================================================

@pytest.mark.parametrize("case", ["mash_word_29bit.txt", "mash_word_nonhex.txt"])
def test_garbled_stimulus_rejected_by_parser(case):
    with pytest.raises(ValueError, match="line 2"):
        bench.read_stimulus(CASES / case)


@pytest.mark.parametrize("case", ["mash_word_29bit.txt", "mash_word_nonhex.txt"])
def test_garbled_stimulus_rejected_by_testbench(case, tmp_path):
    with pytest.raises(SimulationError, match="line 2"):
        bench.run_icarus(CASES / case, tmp_path)


@pytest.mark.parametrize("case", ["mash_word_29bit.txt", "mash_word_nonhex.txt"])
def test_garbled_stimulus_fails_the_bench(case, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["--stimulus", str(CASES / case)]) != 0
    assert " = " not in capsys.readouterr().out


def test_missing_stimulus_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["--stimulus", str(tmp_path / "absent.txt")]) != 0


@pytest.mark.parametrize("text", [
    "0 a6f3a1\n1 a6f3a1\n",
    "0 a6f3a1\nx a6f3a1\ndone 2\n",
    "0 a6f3a1\n1 a6f3a1\ndone 3\n",
    "0 a6f3a1\n1 xxxxxx\ndone 2\n",
])
def test_garbled_output_rejected(text, tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        bench.read_output(path)


def test_output_read_back(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("-3 a6f3a1\n4 000000\ndone 2\n")
    y, applied = bench.read_output(path)
    assert y.tolist() == [-3, 4]
    assert applied.tolist() == [0xA6F3A1, 0]
