#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# learning_count_study.py
# Correction errors of learning windows over words and gains
# ------------------------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import spur  # noqa: E402
from scripts.spur_window_study import load  # noqa: E402

WORD_STEP = 1 / 256
GAINS     = np.arange(100, 175)


def banks_of(thresholds, ratio, gain, learning):
    """Count banks of each half, as spur.learning_counts gives them, in one array pass."""
    starts = thresholds - thresholds[0]
    banks, phase = [], spur.OPEN_START
    length = learning.settle + learning.cycles
    cycles = np.arange(learning.settle, length)
    for codes in learning.codes:
        rate = ratio + codes / gain
        shifted = phase + rate * cycles - thresholds[0]
        fraction = shifted - np.floor(shifted)
        fine = np.searchsorted(starts, fraction, side="right") - 1
        banks.append(tuple(int(count) for count in np.bincount(fine, minlength=spur.PHASES)))
        phase += rate * length
    return banks


def true_corrections(thresholds):
    """Corrections in sixteenths that the exact widths call for, unrounded."""
    ends = np.append(thresholds, thresholds[0] + 1) - thresholds[0]
    middles = (ends[:-1] + ends[1:]) / 2 * 128 - 16 * np.arange(spur.PHASES) - 8
    return -(middles - middles.mean())


def errors(thresholds_by_seed, learning):
    """rms error of the learnt corrections against the exact ones, one value a case."""
    values = []
    ratios = np.arange(9.0, 12.0 + WORD_STEP / 2, WORD_STEP)
    for thresholds in thresholds_by_seed:
        truth = true_corrections(thresholds)
        for ratio in ratios:
            for gain in GAINS:
                banks = banks_of(thresholds, ratio, gain, learning)
                _bank, corrections, missed = spur.window_corrections(banks, learning)
                if missed:
                    values.append(np.inf)
                    continue
                values.append(float(np.sqrt(np.mean((np.array(corrections) - truth) ** 2))))
    return np.array(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="model bench folder, RUN/spec/model/C/model")
    options = parser.parse_args()
    searcher = load(options.folder, False)

    # the array pass must count as the model does
    check = spur.Learning()
    for ratio, gain in ((9 + 2 ** -9, 174.0), (10.5, 100.0), (11.75, 133.0)):
        expected = spur.learning_counts(searcher.thresholds[0], [0.0] * 8, ratio, 1 / gain)
        if banks_of(searcher.thresholds[0], ratio, gain, check) != expected:
            sys.exit(f"array counts differ from the model at {ratio}, G = {gain}")

    windows = {"one window of 768 at 20 codes": spur.Learning((20,), 768),
               "two halves of 384 at 16 and 24 codes": spur.Learning()}
    for name, learning in windows.items():
        values = errors(searcher.thresholds, learning)
        finite = values[np.isfinite(values)]
        print(f"{name}: cases {values.size}, a code missed {values.size - finite.size}, "
              f"over 1 sixteenth {np.mean(values > 1) * 100:.2f} %, worst of the rest "
              f"{np.max(finite):.2f}, median {np.median(values):.3f}")


if __name__ == "__main__":
    main()
