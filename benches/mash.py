#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# mash.py
# Modulator RTL against the nested MASH equations
# ------------------------------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spice import SimulationError, print_figures  # noqa: E402
from model import mash  # noqa: E402

RTL            = ROOT / "rtl" / "ncmash.sv"
TESTBENCH      = ROOT / "benches" / "mash_tb.sv"
LONG_WORD      = 0xA6F3A17
LONG_CYCLES    = 1 << 20
SEGMENT        = 1 << 14
SLOPE_LOW      = 1e-3
SLOPE_HIGH     = 1e-2
CONSTANT_RUN   = 4096
STEP_RUN       = 2000
RESET_RUN      = 4
SETTLE         = 64

CONSTANT_WORDS = (
    0x9000001,  # near 0
    0xA000003,  # just above an integer
    0xAFFFFFD,  # just below an integer
    0xA200001,  # just above an eighth
    0xA1FFFFF,  # just below an eighth
    0xA800000,  # mid-scale
    0xFFFFFFF,  # all ones
)

STEPPED_WORDS = (0xA6F3A17, 0xB123456, 0x9FEDCBA, 0xC000000, 0x9000000, 0xB7FFFFF)

OUTPUT_LINE   = re.compile(r"^(-?\d+) ([0-9a-f]{6})$")
OUTPUT_END    = re.compile(r"^done (\d+)$")
STIMULUS_LINE = re.compile(r"^(\d+) ([0-9A-Fa-f]{1,7}) ([01]) ([01]) ([01])$")


# ================================================================================================
# Stimulus
# ================================================================================================

def default_stimulus():
    """Lines of (cycles, word, enable, dither_en, reset)."""
    lines = []

    # Constant words, dither on and off
    for dither in (1, 0):
        for word in CONSTANT_WORDS:
            lines.append((RESET_RUN, word, 1, dither, 1))
            lines.append((CONSTANT_RUN, word, 1, dither, 0))

    # Stepped words with a hold and a dither toggle
    lines.append((RESET_RUN, STEPPED_WORDS[0], 1, 1, 1))
    for index, word in enumerate(STEPPED_WORDS):
        lines.append((STEP_RUN, word, 1, int(index % 3 != 2), 0))
        if index == 2:
            lines.append((37, word, 0, 1, 0))
            lines.append((STEP_RUN // 2, STEPPED_WORDS[index + 1], 0, 1, 0))

    # Long run, last so that the figures come from it
    lines.append((RESET_RUN, LONG_WORD, 1, 1, 1))
    lines.append((LONG_CYCLES, LONG_WORD, 1, 1, 0))
    return lines


def write_stimulus(lines, path):
    path.write_text("".join(f"{c} {w:07X} {e} {d} {r}\n" for c, w, e, d, r in lines))


def read_stimulus(path):
    """Parse and check a stimulus file; a bad line raises ValueError."""
    if not path.is_file():
        raise SimulationError(f"missing stimulus file {path}")
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        match = STIMULUS_LINE.match(text.strip())
        if not match:
            raise ValueError(f"{path} line {number}: expected 'cycles word enable dither reset', "
                             f"got {text.strip()!r}")
        cycles, word, enable, dither, reset = match.groups()
        if int(cycles) == 0:
            raise ValueError(f"{path} line {number}: zero cycles")
        lines.append((int(cycles), mash.check_word(int(word, 16)), int(enable), int(dither),
                      int(reset)))
    if not lines:
        raise ValueError(f"{path}: no stimulus lines")
    return lines


def expand(lines):
    """Per-cycle words, enable, dither_en and reset."""
    counts = [line[0] for line in lines]
    return [np.repeat(np.array([line[field] for line in lines], dtype=np.int64), counts)
            for field in range(1, 5)]


# ================================================================================================
# Icarus run
# ================================================================================================

def run_icarus(stimulus, folder):
    """Compile and run the testbench on a stimulus file; return y and x_applied."""
    for path in (RTL, TESTBENCH, stimulus):
        if not Path(path).is_file():
            raise SimulationError(f"missing file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "mash_tb.vvp"
    output = folder / "mash_tb.out"
    log = folder / "mash_tb.log"
    output.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(TESTBENCH), str(RTL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise SimulationError(f"iverilog exit {compiled.returncode}, see {log}")

    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", str(program), f"+stimulus={Path(stimulus).resolve()}",
                                 f"+output={output.resolve()}"],
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "ERROR" in text or "FATAL" in text:
        reason = next((line for line in text.splitlines() if "ERROR" in line), "")
        raise SimulationError(f"vvp exit {result.returncode} {reason}, see {log}")
    return read_output(output)


def read_output(path):
    """y and x_applied per cycle from the testbench output; anything garbled raises."""
    if not path.is_file():
        raise SimulationError(f"missing testbench output {path}")
    rows = path.read_text().splitlines()
    done = OUTPUT_END.match(rows[-1]) if rows else None
    if not done or int(done.group(1)) != len(rows) - 1:
        raise SimulationError(f"{path}: testbench output incomplete")
    y = np.empty(len(rows) - 1, dtype=np.int64)
    applied = np.empty(len(rows) - 1, dtype=np.int64)
    for index, row in enumerate(rows[:-1]):
        match = OUTPUT_LINE.match(row)
        if not match:
            raise SimulationError(f"{path} line {index + 1}: cannot read {row!r}")
        y[index] = int(match.group(1))
        applied[index] = int(match.group(2), 16)
    return y, applied


# ================================================================================================
# Figures
# ================================================================================================

def mean_error_lsb(y, word):
    """Size of the least-squares slope of sum(y - x/2^24), in LSBs of the 24-bit word."""
    fraction = mash.check_word(word) & ((1 << mash.FRACTION_BITS) - 1)
    error = np.cumsum(np.asarray(y, dtype=np.float64) - fraction / 2.0**mash.FRACTION_BITS)
    slope = np.polyfit(np.arange(error.size, dtype=np.float64), error, 1)[0]
    return abs(slope) * 2.0**mash.FRACTION_BITS


def slope_db_per_decade(y, word):
    """Least-squares slope of the output noise spectrum from 0.001 to 0.01 of the clock."""
    fraction = mash.check_word(word) & ((1 << mash.FRACTION_BITS) - 1)
    noise = np.asarray(y, dtype=np.float64) - fraction / 2.0**mash.FRACTION_BITS
    if noise.size < 4 * SEGMENT:
        raise ValueError(f"{noise.size} samples are too few for a spectrum slope")
    frequency, density = signal.welch(noise, fs=1.0, window="hann", nperseg=SEGMENT,
                                      detrend=False)
    band = (frequency >= SLOPE_LOW) & (frequency <= SLOPE_HIGH)
    if np.any(density[band] <= 0):
        raise ValueError("spectrum has empty bins in the fitted decade")
    return np.polyfit(np.log10(frequency[band]), 10 * np.log10(density[band]), 1)[0]


def compare(lines, y, applied):
    """Cycles where y or x_applied of the RTL differs from the model."""
    words, enable, dither, reset = expand(lines)
    if y.size != words.size:
        raise SimulationError(f"testbench gave {y.size} cycles, the stimulus has {words.size}")
    model_y, model_applied = mash.modulate(words, enable, dither, reset)
    return int(np.count_nonzero((y != model_y) | (applied != model_applied)))


# ================================================================================================
# Bench
# ================================================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="modulator RTL against the nested MASH model")
    parser.add_argument("--stimulus", type=Path, help="stimulus file instead of the default")
    arguments = parser.parse_args(argv)

    os.environ.setdefault("SIGNOFF_DIR", str(ROOT / "build" / "mash"))
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # Stimulus
        if arguments.stimulus:
            lines = read_stimulus(arguments.stimulus)
            stimulus = arguments.stimulus
        else:
            stimulus = folder / "mash_stimulus.txt"
            write_stimulus(default_stimulus(), stimulus)
            lines = read_stimulus(stimulus)

        # RTL against the model
        y, applied = run_icarus(stimulus, folder)
        mismatches = compare(lines, y, applied)

        # Long-run figures from the last line
        cycles, word, enable, _, reset = lines[-1]
        if enable != 1 or reset != 0 or cycles <= SETTLE:
            raise ValueError("the last stimulus line must be a long enabled run out of reset")
        tail = y[-cycles + SETTLE:]
        figures = {
            "mismatches":          mismatches,
            "mean_error_lsb":      mean_error_lsb(tail, word),
            "slope_db_per_decade": slope_db_per_decade(tail, word),
        }
    except (SimulationError, ValueError, OSError) as error:
        print(f"mash bench failed: {error}", file=sys.stderr)
        return 1

    print_figures(figures, "mash")
    return 0


if __name__ == "__main__":
    sys.exit(main())
