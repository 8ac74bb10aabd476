# ------------------------------------------------------------------------------------------------
# test_logic_calibration.py
# Band search, normalisation, lock and band step around a banded DCO
# ------------------------------------------------------------------------------------------------
import math

import pytest

from tests.icarus import records, simulate

# Banded DCO of loop_tb.sv: ratio 8.5 * 1.041^(31 - band) at code 64, 0.121 ps a fine unit
REF_PS = 2500.0
BAND31 = 8.5
BAND_STEP = 1.041
FINE_PS = 0.121
TRACKING = 1
STATE_TRACK = 6
STATE_FAILED = 8
LEARN_SPAN = 821        # cycles of both learning halves and their arithmetic in a cold start


def centre(band):
    return BAND31 * BAND_STEP ** (31 - band)


def true_gain(ratio):
    """Fine codes per period per reference cycle at a ratio."""
    return REF_PS / (FINE_PS * ratio ** 2)


def preset_code(band, ratio):
    return 64 + (REF_PS / ratio - REF_PS / centre(band)) / FINE_PS


def cold_start(folder, integer, fraction, cycles=1800, *plusargs):
    lines = simulate("loop_tb.sv", "loop_tb", folder,
                     [f"start_integer={integer}", f"fraction={fraction}", "closed=1",
                      "banded=1", "cold=1", f"cycles={cycles}", *plusargs])
    band, gain, code, failed, state, _ = records(lines, "registers")[0]
    rows = records(lines, "edge")
    return rows, dict(band=band, gain=gain / 8, code=code, failed=failed, state=state)


@pytest.mark.parametrize("integer, fraction", [(9, 3 << 21), (10, 6291456), (12, 0)])
def test_cold_start_picks_the_nearest_band_and_locks(tmp_path, integer, fraction):
    ratio = integer + fraction / 2 ** 24
    rows, final = cold_start(tmp_path, integer, fraction)
    nearest = min(range(32), key=lambda band: abs(centre(band) - ratio))

    assert final["failed"] == 0 and final["state"] == STATE_TRACK
    assert abs(final["gain"] / true_gain(ratio) - 1) <= 0.10

    # The band and preset are read where tracking starts. The first sample can move the code by
    # up to Kp G, about 20 codes here, and with a preset near the low end and an unlucky DCO phase
    # at the release that steps to the next band, where the loop locks as well.
    first = next(row for row in rows if row[TRACKING] == 1)
    assert first[6] == nearest
    assert abs(first[5] - preset_code(nearest, ratio)) <= 3
    assert final["band"] in (nearest, nearest - 1)
    assert abs(final["code"] - preset_code(final["band"], ratio)) <= 3

    # Five search steps and two normalisation counts of 64 cycles, the code-width window, then
    # lock in four windows
    tracking = first[0]
    locked = next(row[0] for row in rows if row[8] == 1)
    assert 7 * 64 + LEARN_SPAN < tracking < 7 * 80 + LEARN_SPAN
    # The DCO phase at the release follows from the length of the learning window. Lock took 225
    # to 289 cycles over these words, the same with the corrections held at zero.
    assert 4 * 32 <= locked - tracking <= 10 * 32
    assert not any(row[9] for row in rows)


def test_search_never_visits_a_band_above_the_limit(tmp_path):
    # 12.0 needs band 22, faster than the limit of 24, so calibration fails back to band 31
    rows, final = cold_start(tmp_path, 12, 0, 700, "band_limit=24")
    assert min(row[6] for row in rows) == 24
    assert final["failed"] == 1 and final["state"] == STATE_FAILED and final["band"] == 31
    assert not any(row[TRACKING] for row in rows)


def test_target_below_every_band_fails(tmp_path):
    rows, final = cold_start(tmp_path, 7, 0, 700)
    assert final["failed"] == 1 and final["state"] == STATE_FAILED
    assert final["band"] == 31 and final["code"] == 64
    assert not any(row[TRACKING] for row in rows)


def test_band_step_when_the_code_nears_an_end(tmp_path):
    # 10.375 locks in band 26 near code 67; 10.75 would need code -3 there, and 76 in band 25.
    word = (10 << 24) + (3 << 22)
    step = 900 + LEARN_SPAN
    rows, final = cold_start(tmp_path, 10, 6291456, 1200 + LEARN_SPAN, f"step_cycle={step}",
                             f"step_word={word}")
    assert final["band"] == 25
    assert abs(final["code"] - preset_code(25, 10.75)) <= 3
    after = [row for row in rows if row[0] > step]
    assert all(abs(row[2]) <= 8 * 16 for row in after)          # within a period throughout
    assert all(row[8] == 1 for row in after) and not any(row[9] for row in rows)
    assert math.isclose(centre(25) / centre(26), BAND_STEP)
