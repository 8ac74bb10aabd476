# ------------------------------------------------------------------------------------------------
# test_dither_measure.py
# Dither delay step figures, edge reading and trim search
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import dither as bench
from measure import dither, edges

PS  = 1e-12
VDD = 0.7


def ramp_clock(delays, period=dither.PERIOD, fall_after=None, points=20, edge=5 * PS):
    """ref_clk rising delays[k] after source edge k (warm-up first) and falling half a period
    later, as straight ramps of the given edge time."""
    starts = dither.source_edges(len(delays) - 1)
    time = [0.0]
    value = [0.0]
    for start, delay in zip(starts, delays):
        rise = start + delay
        fall = rise + (period / 2 if fall_after is None else fall_after)
        for t0, v0, v1 in ((rise, 0.0, VDD), (fall, VDD, 0.0)):
            ramp = np.linspace(t0 - edge / 2, t0 + edge / 2, points)
            time += list(ramp)
            value += list(np.linspace(v0, v1, points))
    time.append(starts[-1] + period)
    value.append(0.0)
    return np.array(time), np.array(value)


# ------------------------------------------------------------------------------------------------
# Step figures
# ------------------------------------------------------------------------------------------------

def test_even_steps_known_answer():
    delays = 50 * PS + 3.3 * PS * np.arange(8)
    found = dither.step_figures(delays, 3.26 * PS)
    assert found["step"] == pytest.approx(3.3 * PS)
    assert found["step_error_pct"] == pytest.approx((3.3 - 3.26) / 3.26 * 100)
    assert found["dnl_pct"] == pytest.approx(0, abs=1e-9)
    assert found["least_step"] == pytest.approx(3.3 * PS)


@pytest.mark.parametrize("steps", [[3, 3, 3, 4, 3, 3, 2.5], [2.5, 3, 3, 4, 3, 3, 3]])
def test_worst_step_in_either_order(steps):
    delays = np.concatenate([[40 * PS], 40 * PS + np.cumsum(steps) * PS])
    found = dither.step_figures(delays, 3.0 * PS)
    mean = sum(steps) / 7
    assert found["step"] == pytest.approx(mean * PS)
    assert found["step_error_pct"] == pytest.approx(1 / 3 * 100)
    assert found["dnl_pct"] == pytest.approx((4 - mean) / mean * 100)
    assert found["least_step"] == pytest.approx(2.5 * PS)


def test_step_error_against_a_shorter_target():
    delays = 3.0 * PS * np.arange(8)
    assert dither.step_figures(delays, 6.0 * PS)["step_error_pct"] == pytest.approx(50)


@pytest.mark.parametrize("delays", [np.arange(7) * PS, np.append(np.arange(7), np.nan) * PS,
                                    -np.arange(8) * PS, np.zeros(8)])
def test_garbled_delays_fail(delays):
    with pytest.raises(dither.MeasurementError):
        dither.step_figures(delays, 3.26 * PS)


def test_target_must_be_positive():
    with pytest.raises(dither.MeasurementError):
        dither.step_figures(np.arange(8) * PS, 0.0)


# ------------------------------------------------------------------------------------------------
# Reading ref_clk
# ------------------------------------------------------------------------------------------------

def test_delays_from_the_source_edges():
    wanted = [60.0, 60.0, 63.3, 66.6, 70.0]
    time, value = ramp_clock(np.array(wanted) * PS)
    found = dither.edge_delays(time, value, VDD, len(wanted) - 1)
    assert found == pytest.approx(np.array(wanted[1:]) * PS, abs=1e-15)


def test_lost_falling_edge_fails():
    time, value = ramp_clock(np.array([60.0, 61.0, 62.0]) * PS)
    held = (time > dither.source_edges(2)[1] + dither.PERIOD / 4) & \
           (time < dither.source_edges(2)[2] + 100 * PS)
    value = np.where(held, VDD, value)
    with pytest.raises(dither.MeasurementError):
        dither.edge_delays(time, value, VDD, 2)


def test_glitch_fails():
    time, value = ramp_clock(np.array([60.0, 61.0, 62.0]) * PS)
    start = dither.source_edges(2)[1] + 400 * PS
    glitch_time = start + np.array([0, 5, 10, 15]) * PS
    order = np.argsort(np.concatenate([time, glitch_time]))
    time = np.concatenate([time, glitch_time])[order]
    value = np.concatenate([value, [VDD, 0.0, 0.0, VDD]])[order]
    with pytest.raises(dither.MeasurementError):
        dither.edge_delays(time, value, VDD, 2)


def test_inverted_clock_fails():
    time, value = ramp_clock(np.array([60.0, 61.0, 62.0]) * PS)
    with pytest.raises(dither.MeasurementError):
        dither.edge_delays(time, VDD - value, VDD, 2)


def test_nan_waveform_fails():
    time, value = ramp_clock(np.array([60.0, 61.0]) * PS)
    value[5] = np.nan
    with pytest.raises(edges.WaveformError):
        dither.edge_delays(time, value, VDD, 1)


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------

def test_code_changes_follow_the_edge_before():
    lines = dither.level_source("d0", [0, 0, 1, 1, 0], VDD)
    pwl = lines[0].split("pwl(")[1].rstrip(")").split()
    times = [float(text) for text in pwl[0::2]]
    levels = [float(text) for text in pwl[1::2]]
    first_change = dither.FIRST_EDGE + dither.PERIOD + dither.LOGIC_DELAY
    second_change = dither.FIRST_EDGE + 3 * dither.PERIOD + dither.LOGIC_DELAY
    assert times[1:] == pytest.approx([first_change, first_change + dither.CODE_RAMP,
                                       second_change, second_change + dither.CODE_RAMP])
    assert levels == [0, 0, VDD, VDD, 0]
    assert lines[1].endswith(f"d0 {dither.dco.CODE_RESISTANCE}")


def test_deck_places_the_leaf_and_its_loads():
    text, stop = dither.deck("h.sp", "n.sp", VDD, [(8, code) for code in range(8)])
    assert "xdither ref_in ref_dither d0 d1 d2 t0 t1 t2 t3 sup_dither 0 dither_delay" in text
    assert "xref ref_dither ref_clk vdd 0 ref_buffer" in text
    assert text.count("tdc_saff") == dither.SAMPLERS
    assert stop == pytest.approx(dither.FIRST_EDGE + 9 * dither.PERIOD)


@pytest.mark.parametrize("settings", [[], [(16, 0)], [(0, 8)], [(-1, 3)]])
def test_settings_out_of_range_fail(settings):
    with pytest.raises(dither.MeasurementError):
        dither.deck("h.sp", "n.sp", VDD, settings)


# ------------------------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------------------------

def test_trim_model_known_answer():
    model = dither.trim_model(3 * PS, 5 * PS)
    assert model(0) == pytest.approx(3 * PS)
    assert model(15) == pytest.approx(5 * PS)
    assert model(7.5) == pytest.approx(2 / (1 / 3 + 1 / 5) * PS)
    assert dither.predicted_trim(model, 3 * PS) == 0
    assert dither.predicted_trim(model, 5 * PS) == 15
    assert dither.predicted_trim(model, 9 * PS) == 15


@pytest.mark.parametrize("low, high", [(5 * PS, 3 * PS), (0.0, 3 * PS), (3 * PS, 3 * PS)])
def test_trim_model_needs_a_growing_step(low, high):
    with pytest.raises(dither.MeasurementError):
        dither.trim_model(low, high)


def test_nearest_trim_either_order():
    assert dither.nearest_trim({4: 3.2 * PS, 5: 3.3 * PS}, 3.26 * PS) == 5
    assert dither.nearest_trim({5: 3.3 * PS, 4: 3.2 * PS}, 3.24 * PS) == 4
    with pytest.raises(dither.MeasurementError):
        dither.nearest_trim({}, 3.26 * PS)


def test_bracketed():
    means = {4: 3.2 * PS, 5: 3.3 * PS, 6: 3.4 * PS}
    assert dither.bracketed(means, 5, 3.26 * PS)
    assert not dither.bracketed(means, 5, 3.45 * PS)
    assert not dither.bracketed({5: 3.3 * PS, 6: 3.4 * PS}, 5, 3.26 * PS)
    assert dither.bracketed({5: 3.3 * PS, 6: 3.4 * PS}, 5, 3.32 * PS)
    assert dither.bracketed({4: 3.2 * PS, 5: 3.3 * PS}, 5, 3.26 * PS)
    assert dither.bracketed({0: 3.3 * PS, 1: 3.4 * PS}, 0, 3.1 * PS)
    assert dither.bracketed({14: 4.6 * PS, 15: 4.8 * PS}, 15, 5.0 * PS)
    assert not dither.bracketed({14: 4.6 * PS, 15: 4.8 * PS}, 14, 5.0 * PS)


def test_bench_groups_delays_by_trim():
    settings = bench.full_settings(3) + bench.pair_settings(4)
    delays = list(range(len(settings)))
    grouped = bench.split(delays, settings)
    assert grouped[3] == {code: code for code in range(8)}
    assert grouped[4] == {0: 8, 7: 9}
