#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# spur_window_study.py
# Worst learnt spur for other learning windows
# ------------------------------------------------------------------------------------------------
import argparse
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import model as bench  # noqa: E402
from model import spur  # noqa: E402


class SixteenthSearch(spur.Search):
    """Holds the fine code G/16 codes below lock in the window, G rounded to whole codes."""

    def run(self, case, learn=False, thresholds=None, dither_s=None):
        delays, step = self.inputs(case.word)
        codes = int(round(self.reference_hz / step / 16))
        self.learning = dataclasses.replace(self.learning, codes=(codes,))
        return super().run(case, learn, thresholds, dither_s)


def load(folder, sixteenth):
    """Search inputs as the model bench wrote them into its run folder."""
    folder = Path(folder)
    rows = []
    for line in (folder / "thresholds.txt").read_text().splitlines()[1:]:
        values = [float(field) for field in line.split()]
        rows.append({"seed": int(values[0]), "spacing_s": np.array(values[1:9]) * 1e-12,
                     "offsets_v": np.array(values[9:17]) * 1e-3, "period_s": values[17] * 1e-12,
                     "slope_v_per_s": values[18] * 1e9})
    targets = json.loads((folder / "targets.json").read_text())
    steps = {int(trim): step for trim, step in np.loadtxt(folder / "dither_steps.txt", skiprows=1)}
    kind = SixteenthSearch if sixteenth else spur.Search
    return kind(bench.seed_thresholds(rows),
                lambda period: bench.dither_delays(steps.__getitem__, period),
                bench.step_law(targets), bench.REFERENCE_HZ)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="model bench folder, RUN/spec/model/C/model")
    parser.add_argument("--cycles", type=int, default=spur.LEARN_CYCLES)
    parser.add_argument("--dithered", action="store_true", help="dither running in the window")
    parser.add_argument("--codes", default=",".join(str(codes) for codes in spur.LEARN_CODES),
                        help="fine codes below lock of each half, comma separated, or G/16")
    options = parser.parse_args()

    searcher = load(options.folder, options.codes == "G/16")
    halves = (0,) if options.codes == "G/16" else tuple(int(c) for c in options.codes.split(","))
    searcher.learning = spur.Learning(halves, options.cycles, options.dithered)
    worst, results = spur.search(searcher, learn=True)
    level, case, _offset, _floor = worst
    print(f"window {options.cycles} dithered {int(options.dithered)} codes {options.codes} "
          f"spur_learnt_dbc {level:.2f} seed {case.seed + 1} word {case.word / 2 ** 24:.9f} "
          f"dither_offset {case.dither_offset} lock {case.lock_fraction:g} "
          f"gain {case.gain_error:g} runs {len(results)}")


if __name__ == "__main__":
    main()
