# ------------------------------------------------------------------------------------------------
# conftest.py
# Test path set-up and shared waveform helpers
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

VDD  = 0.7
EDGE = 4e-12


def digital(time, changes, initial=0):
    """Logic waveform with short linear edges at the given (time, level) changes."""
    points_t, points_v, level = [0.0], [initial * VDD], initial
    for instant, new in sorted(changes):
        if new == level:
            continue
        points_t += [instant - EDGE / 2, instant + EDGE / 2]
        points_v += [level * VDD, new * VDD]
        level = new
    points_t.append(time[-1])
    points_v.append(level * VDD)
    return np.interp(time, points_t, points_v)
