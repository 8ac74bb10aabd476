# ------------------------------------------------------------------------------------------------
# test_dco_measure.py
# DCO bench arithmetic on known inputs
# ------------------------------------------------------------------------------------------------
import pytest

from measure import dco
from measure.spice import SimulationError

GHZ = 1e9


def crossings(hertz, count=7, start=0.61e-9):
    return [start + k / hertz for k in range(count)]


def log_for(points, hertz, current, stops=None):
    """Printed measures of a run, as ngspice writes them."""
    lines = []
    for index, point in enumerate(dco.Point(*point) for point in points):
        stop = point.stop
        for k, time in enumerate(crossings(hertz[index], dco.CROSSINGS), start=1):
            lines.append(f"p{index}_c{k}               =  {time:.9e}")
        lines.append(f"p{index}_i                =  {-current[index]:.6e} from= 1e-9 to= 2e-9")
        end = stops[index] if stops else stop
        lines.append(f"p{index}_end = {end:.6e}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# Frequency from crossings
# ------------------------------------------------------------------------------------------------

def test_frequency_known_answer():
    assert dco.frequency(crossings(4.15625 * GHZ)) == pytest.approx(4.15625 * GHZ, rel=1e-9)


def test_frequency_not_doubled_or_halved():
    measured = dco.frequency(crossings(3.6 * GHZ, count=3))
    assert 3.59 * GHZ < measured < 3.61 * GHZ


def test_frequency_missing_edge_raises():
    times = crossings(4.8 * GHZ)
    del times[3]
    with pytest.raises(dco.MeasurementError):
        dco.frequency(times)


def test_frequency_out_of_order_raises():
    times = crossings(4.8 * GHZ)
    times[2], times[3] = times[3], times[2]
    with pytest.raises(dco.MeasurementError):
        dco.frequency(times)


def test_frequency_too_few_or_garbled_raises():
    with pytest.raises(dco.MeasurementError):
        dco.frequency(crossings(4.8 * GHZ, count=2))
    with pytest.raises(dco.MeasurementError):
        dco.frequency(["1e-9", "garbled", "2e-9"])


def test_frequency_from_half_periods():
    half = crossings(2 * 4.8 * GHZ, count=3)
    assert dco.frequency(half, per_cycle=2) == pytest.approx(4.8 * GHZ, rel=1e-9)
    assert dco.frequency(half) == pytest.approx(9.6 * GHZ, rel=1e-9)


def test_frequency_pairs_alternating_half_periods():
    half = 1 / (2 * 4.8 * GHZ)
    times = [0.6e-9, 0.6e-9 + 1.005 * half, 0.6e-9 + 2 * half, 0.6e-9 + 3.005 * half]
    assert dco.frequency(times, per_cycle=2) == pytest.approx(4.8 * GHZ, rel=1e-6)
    assert dco.frequency(times[1:], per_cycle=2) == pytest.approx(4.8 * GHZ, rel=1e-6)


def test_frequency_uneven_half_periods_raise():
    assert dco.frequency([0.6e-9, 0.702e-9, 0.8e-9], per_cycle=2) == pytest.approx(5 * GHZ)
    times = [0.6e-9, 0.7e-9, 0.81e-9]
    with pytest.raises(dco.MeasurementError):
        dco.frequency(times, per_cycle=2)
    with pytest.raises(dco.MeasurementError):
        dco.frequency(crossings(4.8 * GHZ), per_cycle=3)


# ------------------------------------------------------------------------------------------------
# Band overlap and fine step
# ------------------------------------------------------------------------------------------------

def test_overlap_known_answer():
    fastest = [5.0 * GHZ, 4.8 * GHZ, 4.6 * GHZ]
    slowest = [4.7 * GHZ, 4.5 * GHZ, 4.3 * GHZ]
    assert dco.band_overlap(fastest, slowest) == pytest.approx(50.0)


def test_overlap_worst_band_in_both_orders():
    fastest = [5.0 * GHZ, 4.8 * GHZ, 4.6 * GHZ]
    low_first = [4.75 * GHZ, 4.5 * GHZ, 4.3 * GHZ]
    low_second = [4.7 * GHZ, 4.55 * GHZ, 4.3 * GHZ]
    assert dco.band_overlap(fastest, low_first) == pytest.approx(25.0)
    assert dco.band_overlap(fastest, low_second) == pytest.approx(25.0)


def test_overlap_gap_is_negative():
    fastest = [5.0 * GHZ, 4.8 * GHZ]
    slowest = [4.9 * GHZ, 4.7 * GHZ]
    assert dco.band_overlap(fastest, slowest) == pytest.approx(-50.0)


def test_overlap_bad_tables_raise():
    with pytest.raises(dco.MeasurementError):
        dco.band_overlap([5.0 * GHZ, 5.1 * GHZ], [4.7 * GHZ, 4.8 * GHZ])
    with pytest.raises(dco.MeasurementError):
        dco.band_overlap([5.0 * GHZ, 4.8 * GHZ], [4.7 * GHZ])


def test_fine_steps_in_both_orders():
    fastest = [5.5 * GHZ, 4.9 * GHZ, 4.0 * GHZ, 3.0 * GHZ]
    slowest = [5.0 * GHZ, 4.6 * GHZ, 3.872 * GHZ, 2.8 * GHZ]
    low, high = dco.fine_steps(fastest, slowest)
    assert low == pytest.approx(1e6)
    assert high == pytest.approx(0.3 * GHZ / 128)
    assert dco.fine_steps(fastest[::-1], slowest[::-1]) == pytest.approx((low, high))


def test_fine_steps_outside_range_raise():
    with pytest.raises(dco.MeasurementError):
        dco.fine_steps([3.0 * GHZ], [2.8 * GHZ])
    with pytest.raises(dco.MeasurementError):
        dco.fine_steps([4.0 * GHZ], [4.2 * GHZ])


def test_code_between_interpolates_period():
    target = 1 / ((1 / (5.0 * GHZ) + 1 / (4.0 * GHZ)) / 2)
    assert dco.code_between(target, 0, 5.0 * GHZ, 100, 4.0 * GHZ) == 50
    assert dco.code_between(6.0 * GHZ, 0, 5.0 * GHZ, 128, 4.0 * GHZ) == 0
    assert dco.code_between(3.0 * GHZ, 0, 5.0 * GHZ, 128, 4.0 * GHZ) == 128


# ------------------------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------------------------

POINTS = [(0, 0, 4e-12, 2.5e-9), (31, 128, 4e-12, 3.5e-9)]


def test_read_points_known_answer():
    text = log_for(POINTS, [5.2 * GHZ, 3.3 * GHZ], [10e-3, 12e-3])
    (fast, fast_power), (slow, slow_power) = dco.read_points(text, POINTS, 0.7)
    assert fast == pytest.approx(5.2 * GHZ, rel=1e-6)
    assert slow == pytest.approx(3.3 * GHZ, rel=1e-6)
    assert (fast_power, slow_power) == pytest.approx((7e-3, 8.4e-3))


def test_read_points_missing_measure_raises():
    text = log_for(POINTS, [5.2 * GHZ, 3.3 * GHZ], [10e-3, 12e-3])
    text = "\n".join(line for line in text.splitlines() if not line.startswith("p1_c2"))
    with pytest.raises(SimulationError):
        dco.read_points(text, POINTS, 0.7)


def test_read_points_early_stop_raises():
    text = log_for(POINTS, [5.2 * GHZ, 3.3 * GHZ], [10e-3, 12e-3], stops=[2.5e-9, 2.0e-9])
    with pytest.raises(dco.MeasurementError):
        dco.read_points(text, POINTS, 0.7)


def test_read_points_half_periods_known_answer():
    points = [dco.Point(0, 0, 4e-12, 2.5e-9, per_cycle=2), dco.Point(31, 128, 4e-12, 3.5e-9)]
    text = log_for(points, [2 * 5.2 * GHZ, 3.3 * GHZ], [10e-3, 12e-3])
    (fast, _power), (slow, _power) = dco.read_points(text, points, 0.7)
    assert fast == pytest.approx(5.2 * GHZ, rel=1e-6)
    assert slow == pytest.approx(3.3 * GHZ, rel=1e-6)


def test_header_without_vdd_raises(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".temp 25\n.param cscale=1.0\n")
    with pytest.raises(dco.MeasurementError):
        dco.header_vdd(header)
    header.write_text(".param vdd=0.665\n")
    assert dco.header_vdd(header) == pytest.approx(0.665)


def test_code_levels_thermometer():
    levels = dco.code_levels(5, 3, 0.7)
    assert [levels[f"vb{bit}"] for bit in range(5)] == [0.7, 0, 0.7, 0, 0]
    assert [levels[f"vf{unit}"] for unit in range(5)] == [0.7, 0.7, 0.7, 0, 0]
    with pytest.raises(dco.MeasurementError):
        dco.code_levels(32, 0, 0.7)


def test_code_levels_top_code_switches_every_unit():
    levels = dco.code_levels(31, dco.FINE_MAX, 0.7)
    assert all(levels[f"vf{unit}"] == 0.7 for unit in range(dco.FINE_UNITS))
    assert dco.code_levels(31, dco.FINE_MAX - 1, 0.7)["vf127"] == 0
    with pytest.raises(dco.MeasurementError):
        dco.code_levels(0, dco.FINE_MAX + 1, 0.7)


# ------------------------------------------------------------------------------------------------
# Step plan
# ------------------------------------------------------------------------------------------------

def test_plan_keeps_fifty_steps_a_cycle_above_the_cap():
    point = dco.plan_point(0, 0, 6.0 * GHZ)
    assert point.step == pytest.approx(1 / (50 * 6.0 * GHZ), rel=1e-3)
    assert point.settle == pytest.approx(1.5 / (6.0 * GHZ), rel=1e-3)
    assert point.stop > point.settle + dco.CROSSINGS / (6.0 * GHZ)


def test_plan_caps_the_step_on_slow_points():
    assert dco.plan_point(31, 128, 1.25 * GHZ).step == pytest.approx(dco.MAX_STEP_S)
    assert dco.plan_point(31, 128, 1.25 * GHZ).step < 1 / (50 * 1.25 * GHZ) / 3


def test_plan_on_half_periods_stops_two_periods_after_settling():
    whole = dco.plan_point(0, 0, 6.0 * GHZ)
    half = dco.plan_point(0, 0, 6.0 * GHZ, per_cycle=2)
    assert half.stop - half.settle == pytest.approx((whole.stop - whole.settle) * 2 / 3, rel=1e-3)
    probe = dco.plan_point(0, 0, probe=dco.PROBE_FAST, per_cycle=2)
    assert probe.stop == pytest.approx(dco.SETTLE_S + 3 / dco.PROBE_FAST[1], rel=1e-4)
    early = dco.plan_point(0, 0, probe=dco.PROBE_FAST, per_cycle=2, probe_settle=0.2e-9)
    assert (early.settle, early.stop) == pytest.approx((0.2e-9, 0.2e-9 + 3 / dco.PROBE_FAST[1]))


def test_deck_counts_half_periods_on_the_difference():
    points = [dco.plan_point(0, 0, 5 * GHZ, per_cycle=2), dco.plan_point(1, 0, 5 * GHZ)]
    lines = dco.deck("h.sp", "n.sp", 0.7, points).splitlines()
    assert "save ph0 ph4 vdco#branch" in lines
    assert "let ph0_ph4 = v(ph0) - v(ph4)" in lines
    counts = [line.split(" ", 3)[3] for line in lines if line.startswith("meas tran p0_c")]
    assert counts == ["when ph0_ph4=0 rise=1 td=3e-10", "when ph0_ph4=0 fall=1 td=$&p0_c1",
                      "when ph0_ph4=0 rise=2 td=3e-10"]
    assert all("v(ph0)=0.35 rise=" in line for line in lines if line.startswith("meas tran p1_c"))
    assert "save ph0 vdco#branch" in dco.deck("h.sp", "n.sp", 0.7, points[1:]).splitlines()


def test_deck_sets_and_restores_the_supply():
    points = [dco.plan_point(0, 0, 5 * GHZ, supply=0.69), dco.plan_point(0, 0, 5 * GHZ),
              dco.plan_point(0, 0, 5 * GHZ, supply=0.71)]
    text = dco.deck("h.sp", "n.sp", 0.7, points)
    alters = [line for line in text.splitlines() if line.startswith("alter vdco")]
    assert alters == ["alter vdco 0.69", "alter vdco 0.7", "alter vdco 0.71"]


def test_read_points_power_at_the_point_supply():
    points = [dco.plan_point(0, 0, 5 * GHZ, supply=0.69), dco.plan_point(0, 0, 5 * GHZ)]
    points = [point._replace(stop=2.5e-9) for point in points]
    text = log_for(points, [5.0 * GHZ, 5.0 * GHZ], [10e-3, 10e-3])
    (_f, low_power), (_g, power) = dco.read_points(text, points, 0.7)
    assert (low_power, power) == pytest.approx((6.9e-3, 7e-3))


# ------------------------------------------------------------------------------------------------
# Supply sensitivity and code choice
# ------------------------------------------------------------------------------------------------

def test_supply_slope_known_answer_in_both_orders():
    runs = [(0.69, 4.800 * GHZ), (0.71, 4.992 * GHZ)]
    assert dco.supply_slope(runs) == pytest.approx(9.6e9)
    assert dco.supply_slope(runs[::-1]) == pytest.approx(9.6e9)


def test_supply_slope_keeps_its_sign():
    assert dco.supply_slope([(0.69, 4.9 * GHZ), (0.71, 4.8 * GHZ)]) == pytest.approx(-5e9)


def test_supply_slope_bad_runs_raise():
    with pytest.raises(dco.MeasurementError):
        dco.supply_slope([(0.7, 4.8 * GHZ), (0.7, 4.9 * GHZ)])
    with pytest.raises(dco.MeasurementError):
        dco.supply_slope([(0.69, 4.8 * GHZ)])
    with pytest.raises(dco.MeasurementError):
        dco.supply_slope([(0.69, 0.0), (0.71, 4.9 * GHZ)])


def test_steepest_in_both_orders():
    assert dco.steepest([6.1e9, 9.6e9]) == 9.6e9
    assert dco.steepest([9.6e9, 6.1e9]) == 9.6e9
    assert dco.steepest([-9.6e9, 6.1e9]) == -9.6e9
    with pytest.raises(dco.MeasurementError):
        dco.steepest([])


def test_nearest_code_picks_band_by_mid():
    fastest = [5.2 * GHZ, 4.9 * GHZ, 4.6 * GHZ]
    slowest = [4.75 * GHZ, 4.45 * GHZ, 4.2 * GHZ]
    band, fine = dco.nearest_code(4.8 * GHZ, fastest, slowest)
    assert band == 1
    assert 20 < fine < 40
    assert dco.nearest_code(4.8 * GHZ, fastest[::-1], slowest[::-1])[0] == 1
    with pytest.raises(dco.MeasurementError):
        dco.nearest_code(4.8 * GHZ, fastest, slowest[:2])


# ------------------------------------------------------------------------------------------------
# Lock codes on a synthetic tuning curve
# ------------------------------------------------------------------------------------------------

def synthetic_curve(band, fine):
    """Period rises by 7 ps a band and 1.5 bands over the fine range, with a bend."""
    period = 110e-12 + 7e-12 * band * (1 + 0.02 * band) + 10.5e-12 * fine / 128
    return 1 / period


def fake_bench(monkeypatch, anchor_error):
    def anchors(*_args):
        return [(0, 0, synthetic_curve(0, 0) * anchor_error), (31, 128, synthetic_curve(31, 128))]

    def measure(_header, _netlist, _folder, codes, *_rest):
        return [synthetic_curve(band, fine) for band, fine in codes]

    monkeypatch.setattr(dco, "anchors_for", anchors)
    monkeypatch.setattr(dco, "measure", measure)


@pytest.mark.parametrize("anchor_error", [1.0, 0.8, 1.25])
def test_lock_codes_finds_band_and_code(monkeypatch, anchor_error):
    fake_bench(monkeypatch, anchor_error)
    target = 4.15625 * GHZ
    band, fine, step = dco.lock_codes(target, "h", "n", "f")

    def mid_error(b):
        return abs(synthetic_curve(b, dco.FINE_MID) - target)

    assert mid_error(band) == min(mid_error(b) for b in range(dco.BANDS))
    assert abs(synthetic_curve(band, fine) - target) <= step
    period_step = 10.5e-12 / 128
    assert step == pytest.approx(target ** 2 * period_step, rel=0.05)
