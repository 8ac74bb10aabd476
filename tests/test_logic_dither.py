# ------------------------------------------------------------------------------------------------
# test_logic_dither.py
# Reference dither code, its subtraction and the learnt trim
# ------------------------------------------------------------------------------------------------
import numpy as np

from tests.icarus import records, simulate

EIGHTH     = 6291456           # 10.375, a word on an eighth
SWEEPING   = EIGHTH + 262144   # 10.390625, the edge sweeps an eighth of a code a cycle
NEAR       = EIGHTH + 4096     # 10.375 + 2^-12, two codes of sweep in 1024 cycles
TRIM       = 12
DITHER     = 13
LOCKED     = 8
WINDOW     = 1024


def run(folder, fraction, cycles, *plusargs):
    lines = simulate("loop_tb.sv", "loop_tb", folder,
                     [f"fraction={fraction}", f"cycles={cycles}", *plusargs])
    return np.array(records(lines, "edge"))


def test_code_is_white_and_zero_when_disabled(tmp_path):
    on = run(tmp_path / "on", SWEEPING, 800, "closed=1", "dither=1")
    off = run(tmp_path / "off", SWEEPING, 200, "closed=1")
    codes = on[100:, DITHER]
    counts = np.bincount(codes, minlength=8)
    assert len(counts) == 8 and counts.min() >= 50 and counts.max() <= 125
    assert abs(np.corrcoef(codes[:-1], codes[1:])[0, 1]) < 0.1
    assert not off[:, DITHER].any()


def test_locked_loop_keeps_its_error_with_the_dither(tmp_path):
    spreads = []
    for dither in (0, 1):
        rows = run(tmp_path / f"dither{dither}", SWEEPING, 500, "closed=1", f"dither={dither}")
        assert rows[-1, LOCKED] == 1, dither
        spreads.append(np.std(rows[-200:, 2]))
    assert spreads[1] <= spreads[0] + 2          # sixteenths of an eighth


def test_selftest_subtracts_the_dither(tmp_path):
    # 0.005 periods a cycle fast over 32 cycles is 1.28 eighths. Without the subtraction the
    # two ends could each read up to 7/8 of a code late.
    truth = 32 * 8 * 0.005
    fraction = round(0.490625 * 2**24)
    errors = []
    for start in range(20, 60, 2):
        rows = run(tmp_path / f"start{start}", fraction, 100, "offset_milli=5", "dither=1",
                   f"selftest_cycle={start}")
        errors.append(rows[-1, 11] / 16 - truth)
    assert max(abs(error) for error in errors) < 1 + 1 / 32


# ================================================================================================
# Trim
# ================================================================================================

def trims_read(rows, first=0):
    """Trim at every window boundary from cycle first."""
    return list(rows[first::WINDOW, TRIM])


def test_trim_rises_for_short_steps_and_falls_for_long(tmp_path):
    # At trim 8 the testbench step is 20% off, and each trim code moves it by 5%. The best
    # trims are 13 (0.8 times 1.25) and 5 (1.2 times 0.85).
    short = run(tmp_path / "short", SWEEPING, 9000, "closed=1", "dither=1", "dither_milli=800")
    long = run(tmp_path / "long", SWEEPING, 9000, "closed=1", "dither=1", "dither_milli=1200")
    assert list(short[WINDOW // 2:5 * WINDOW:WINDOW, TRIM]) == [8, 9, 10, 11, 12]
    assert list(long[WINDOW // 2:4 * WINDOW:WINDOW, TRIM]) == [8, 7, 6, 5]
    assert abs(short[-1, TRIM] - 13) <= 2 and abs(long[-1, TRIM] - 5) <= 2


def test_trim_holds_on_an_eighth(tmp_path):
    rows = run(tmp_path, EIGHTH, 5000, "closed=1", "dither=1", "dither_milli=800", "trim=10")
    assert set(rows[20:, TRIM]) == {10}


def test_window_stretches_near_an_eighth(tmp_path):
    # Eight codes of sweep take 4096 cycles at 10.375 + 2^-12. The trim moves every 4096.
    rows = run(tmp_path, NEAR, 9500, "closed=1", "dither=1", "dither_milli=800", "trim=4")
    steps = np.nonzero(np.diff(rows[:, TRIM]))[0]
    assert len(steps) == 2 and steps[1] - steps[0] == 4 * WINDOW
    assert rows[-1, TRIM] == 6                  # both steps up, towards 13


def test_trim_preset_reads_back_in_the_gain_register(tmp_path):
    lines = simulate("loop_tb.sv", "loop_tb", tmp_path,
                     [f"fraction={EIGHTH}", "cycles=30", "trim=3"])
    assert records(lines, "edge")[-1][TRIM] == 3
