# ------------------------------------------------------------------------------------------------
# test_dco_bench.py
# DCO bench plan and supply pairing
# ------------------------------------------------------------------------------------------------
import pytest

from benches import dco as bench
from measure import dco

GHZ     = 1e9
VDD     = 0.7
ANCHORS = [(0, 0, 5.0 * GHZ), (31, 128, 1.0 * GHZ)]


def test_table_points_end_two_periods_after_settling():
    (fast, slow) = bench.table_points([(0, 0), (31, 128)], ANCHORS)
    assert fast.per_cycle == slow.per_cycle == 2
    assert fast.settle == slow.settle == pytest.approx(bench.SETTLE)
    assert fast.stop - fast.settle == pytest.approx(2 / (dco.GUESS_MARGIN * 5.0 * GHZ), rel=1e-3)
    assert fast.step == pytest.approx(dco.MAX_STEP_S)
    assert slow.step == pytest.approx(bench.SLOW_MAX_STEP)


def test_supply_points_power_first_then_pairs():
    points = bench.supply_points((3, 40), [(12, 10), (3, 40)], ANCHORS, VDD)
    assert [(point.band, point.fine) for point in points] == [(3, 40), (12, 10), (12, 10),
                                                              (3, 40), (3, 40)]
    assert [point.supply for point in points] == pytest.approx([None, 0.69, 0.71, 0.69, 0.71])
    assert all(point.per_cycle == 2 and point.settle == bench.SETTLE for point in points)


def test_slopes_pair_each_code_in_order():
    runs = [4.00 * GHZ, 4.16 * GHZ, 4.80 * GHZ, 5.00 * GHZ]
    low, high = bench.slopes_from(runs, VDD)
    assert low == pytest.approx(0.16 * GHZ / 0.02)
    assert high == pytest.approx(0.20 * GHZ / 0.02)
    assert bench.slopes_from(runs[2:] + runs[:2], VDD) == pytest.approx([high, low])


def test_slopes_odd_runs_raise():
    with pytest.raises(dco.MeasurementError):
        bench.slopes_from([4.0 * GHZ, 4.1 * GHZ, 4.8 * GHZ], VDD)
