# ------------------------------------------------------------------------------------------------
# test_logic_selftest.py
# Self-test frequency count against a known DCO offset
# ------------------------------------------------------------------------------------------------
import math

import pytest

from tests.icarus import records, simulate

FRACTION   = 6291456       # 10.375
RESOLUTION = 16            # result steps in an eighth


def selftest(folder, *plusargs, fraction=FRACTION, start=20):
    lines = simulate("loop_tb.sv", "loop_tb", folder,
                     [f"fraction={fraction}", "cycles=330", f"selftest_cycle={start}",
                      *plusargs])
    rows = records(lines, "edge")
    busy = [row[0] for row in rows if row[10] == 1]
    return len(busy), rows[-1][11] / RESOLUTION


# The phase at each end of the window is read to an eighth. The count is within one eighth.
@pytest.mark.parametrize("offset, long_window", [
    (50, 0),               # 0.05 periods fast, 32 cycles of 8 eighths: 12.8
    (50, 1),               # 256 cycles: 102.4
    (-30, 0),              # slow: -7.68
    (1030, 0),             # more than a period a cycle still unwraps: 263.7
])
def test_open_loop_count(tmp_path, offset, long_window):
    cycles = 256 if long_window else 32
    window, result = selftest(tmp_path, f"offset_milli={offset}", f"selftest_long={long_window}")
    assert window == cycles
    assert abs(result - cycles * 8 * offset / 1000) <= 1


def test_locked_loop_counts_no_error(tmp_path):
    _, result = selftest(tmp_path, "closed=1")
    assert abs(result) <= 3


def test_only_the_end_quantisations_remain(tmp_path):
    # At 10.490625 and 0.005 periods a cycle fast the true count is 1.28 eighths. A result
    # rounded to whole eighths read 0 against it for some window starts.
    fraction = round(0.490625 * 2**24)
    truth = 32 * 8 * 0.005
    errors = []
    for start in range(20, 40, 3):
        _, result = selftest(tmp_path / f"start{start}", "offset_milli=5", fraction=fraction,
                             start=start)
        errors.append(result - truth)
    assert max(abs(error) for error in errors) < 1 + 1 / (2 * RESOLUTION)
    assert max(abs(math.floor(error + truth + 0.5) - truth) for error in errors) > 1
