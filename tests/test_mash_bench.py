# ------------------------------------------------------------------------------------------------
# test_mash_bench.py
# Modulator bench: measurements, garbled input and the wrong split
# ------------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import mash as bench
from benches.spice import SimulationError
from model import mash

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PATCH = ROOT / "tests" / "faults" / "wrong_split.patch"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus not installed")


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


@needs_icarus
@pytest.mark.parametrize("case", ["mash_word_29bit.txt", "mash_word_nonhex.txt"])
def test_garbled_stimulus_rejected_by_testbench(case, tmp_path):
    with pytest.raises(SimulationError, match="line 2"):
        bench.run_icarus(CASES / case, tmp_path)


@needs_icarus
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


# ================================================================================================
# Whole bench
# ================================================================================================

@needs_icarus
def test_bench_passes(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "mash.py")], cwd=ROOT,
                         capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert set(values) == {"mismatches", "mean_error_lsb", "slope_db_per_decade"}
    assert values["mismatches"] == 0
    assert values["mean_error_lsb"] < 0.5
    assert 57 < values["slope_db_per_decade"] < 63


@needs_icarus
def test_wrong_split_is_caught(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("rtl", "benches", "model"):
        shutil.copytree(ROOT / folder, tree / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tree, check=True,
                   capture_output=True)
    assert "x[11:6]" in (tree / "rtl" / "ncmash.sv").read_text().split("part[2] =")[1][:20]

    run = subprocess.run([sys.executable, str(tree / "benches" / "mash.py"), "--stimulus",
                          str(short_stimulus(tmp_path / "stimulus.txt"))],
                         cwd=tree, capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["mismatches"] > 0
    assert values["mean_error_lsb"] > 0.5
