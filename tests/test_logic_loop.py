# ------------------------------------------------------------------------------------------------
# test_logic_loop.py
# Loop logic closed around a behavioural DCO
# ------------------------------------------------------------------------------------------------
from tests.icarus import loop_edges

# The testbench DCO has 40 codes per period per cycle and runs 0.05 fast at code 64.
FRACTION = 6291456        # 0.375
LOCK_CODE = 66
STEP_CYCLE = 60


def closed(folder, *plusargs):
    return loop_edges(folder, f"fraction={FRACTION}", "closed=1", "cycles=110", *plusargs)


def test_loop_acquires_with_the_right_sign(tmp_path):
    tracked = closed(tmp_path)
    first_error, first_code = tracked[0][2], tracked[1][5]
    assert first_error > 0 and first_code < 64      # late divider edge raises the frequency
    assert abs(tracked[-1][5] - LOCK_CODE) <= 1
    assert all(abs(row[2]) <= 4 * 16 for row in tracked[-40:])


def error_span_around(tracked, cycle, before=5, after=40):
    errors = [row[2] for row in tracked if cycle - before <= row[0] < cycle + after]
    return max(errors) - min(errors)


def test_word_step_feedforward_lands_with_the_ratio(tmp_path):
    word = (10 << 24) + 14680064                     # 10.875
    tracked = closed(tmp_path, f"step_cycle={STEP_CYCLE}", f"step_word={word}")
    codes = [row[5] for row in tracked]
    assert codes[-1] - LOCK_CODE in range(-21, -18)  # 0.5 period per cycle at G = 40
    assert error_span_around(tracked, STEP_CYCLE) <= 16


def test_back_to_back_writes_both_apply(tmp_path):
    first = 11 << 24
    second = first + (1 << 22)                       # 11.0, then 11.25 while the first is pending
    tracked = closed(tmp_path, f"step_cycle={STEP_CYCLE}", f"step_word={first}",
                     f"next_word={second}")
    assert tracked[-1][5] - LOCK_CODE in range(-36, -33)
    assert error_span_around(tracked, STEP_CYCLE) <= 16
