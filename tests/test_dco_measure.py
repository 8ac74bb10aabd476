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
    for index, (_band, _fine, _step, stop) in enumerate(points):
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
    slowest = [5.0 * GHZ, 4.6 * GHZ, 3.873 * GHZ, 2.8 * GHZ]
    low, high = dco.fine_steps(fastest, slowest)
    assert low == pytest.approx(1e6)
    assert high == pytest.approx(0.3 * GHZ / 127)
    assert dco.fine_steps(fastest[::-1], slowest[::-1]) == pytest.approx((low, high))


def test_fine_steps_outside_range_raise():
    with pytest.raises(dco.MeasurementError):
        dco.fine_steps([3.0 * GHZ], [2.8 * GHZ])
    with pytest.raises(dco.MeasurementError):
        dco.fine_steps([4.0 * GHZ], [4.2 * GHZ])


def test_code_between_interpolates_period():
    target = 1 / ((1 / (5.0 * GHZ) + 1 / (4.0 * GHZ)) / 2)
    assert dco.code_between(target, 0, 5.0 * GHZ, 100, 4.0 * GHZ) == 50
    assert dco.code_between(6.0 * GHZ, 0, 5.0 * GHZ, 127, 4.0 * GHZ) == 0
    assert dco.code_between(3.0 * GHZ, 0, 5.0 * GHZ, 127, 4.0 * GHZ) == 127


# ------------------------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------------------------

POINTS = [(0, 0, 4e-12, 2.5e-9), (31, 127, 5e-12, 3.5e-9)]


def test_read_points_known_answer():
    text = log_for(POINTS, [5.2 * GHZ, 3.3 * GHZ], [10e-3, 12e-3])
    (fast, fast_power), (slow, slow_power) = dco.read_points(text, POINTS, 0.7)
    assert fast == pytest.approx(5.2 * GHZ, rel=1e-6)
    assert slow == pytest.approx(3.3 * GHZ, rel=1e-6)
    assert (fast_power, slow_power) == pytest.approx((7e-3, 8.4e-3))


def test_read_points_missing_measure_raises():
    text = log_for(POINTS, [5.2 * GHZ, 3.3 * GHZ], [10e-3, 12e-3])
    text = "\n".join(line for line in text.splitlines() if not line.startswith("p1_c4"))
    with pytest.raises(SimulationError):
        dco.read_points(text, POINTS, 0.7)


def test_read_points_early_stop_raises():
    text = log_for(POINTS, [5.2 * GHZ, 3.3 * GHZ], [10e-3, 12e-3], stops=[2.5e-9, 2.0e-9])
    with pytest.raises(dco.MeasurementError):
        dco.read_points(text, POINTS, 0.7)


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


# ------------------------------------------------------------------------------------------------
# Lock codes on a synthetic tuning curve
# ------------------------------------------------------------------------------------------------

def synthetic_curve(band, fine):
    """Period rises by 7 ps a band and 1.5 bands over the fine range, with a bend."""
    period = 110e-12 + 7e-12 * band * (1 + 0.02 * band) + 10.5e-12 * fine / 127
    return 1 / period


def fake_bench(monkeypatch, anchor_error):
    def anchors(*_args):
        return [(0, 0, synthetic_curve(0, 0) * anchor_error), (31, 127, synthetic_curve(31, 127))]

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
    period_step = 10.5e-12 / 127
    assert step == pytest.approx(target ** 2 * period_step, rel=0.05)
