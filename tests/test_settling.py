# ------------------------------------------------------------------------------------------------
# test_settling.py
# Fit, start plan and figures of the settling run
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import divider, settling, spice, tdc, waveform

CODES     = (0, 32, 64, 96, 128)
PERIOD_PS = (227.0, 0.177, -1.4e-5)
RATIO     = 10.390625
REFERENCE = 2.5e-9
PERIOD    = REFERENCE / RATIO
CYCLES    = 80
RELEASE   = 3.1e-9
TAP       = 10e-12


def frequencies(coefficients=PERIOD_PS, codes=CODES):
    constant, linear, square = coefficients
    return [1e12 / (constant + code * (linear + code * square)) for code in codes]


# ------------------------------------------------------------------------------------------------
# DCO fit
# ------------------------------------------------------------------------------------------------

def test_fit_returns_the_period_polynomial():
    coefficients, residual = settling.fit_period(CODES, frequencies())
    assert coefficients == pytest.approx(PERIOD_PS, rel=1e-6)
    assert residual < 1.0


def test_fit_residual_shows_a_point_off_the_curve():
    measured = frequencies()
    measured[2] += 1e6
    _coefficients, residual = settling.fit_period(CODES, measured)
    assert 0.4e6 < residual < 1e6


@pytest.mark.parametrize("codes, measured", [
    (CODES[:3], frequencies(codes=CODES[:3])),
    ((0, 0, 64, 96, 128), frequencies()),
    (CODES, frequencies()[:4]),
    (CODES, frequencies()[:4] + [float("nan")]),
    (CODES, frequencies()[:4] + [-4e9]),
])
def test_fit_refuses_garbled_points(codes, measured):
    with pytest.raises(settling.FitError):
        settling.fit_period(codes, measured)


def test_fine_step_is_the_fall_for_one_code():
    for position in (10.0, 77.3, 120.0):
        fall = (frequencies(codes=[position])[0] - frequencies(codes=[position + 1])[0])
        assert settling.fine_step(PERIOD_PS, position + 0.5) == pytest.approx(fall, rel=1e-3)


def test_code_for_inverts_the_fit():
    target = frequencies(codes=[77.3])[0]
    assert settling.code_for(PERIOD_PS, target) == pytest.approx(77.3, abs=1e-6)
    assert settling.code_for((230.0, 0.2, 0.0), 1e12 / 240.0) == pytest.approx(50.0)


def test_code_for_outside_the_band_raises():
    with pytest.raises(settling.FitError):
        settling.code_for(PERIOD_PS, 5e9)


def test_ring_slope_known_answer_and_order():
    assert settling.ring_slope(10e-12, 12e-12, 0.7) == pytest.approx(0.2 * 0.7 / 2e-12)
    with pytest.raises(settling.FitError):
        settling.ring_slope(12e-12, 10e-12, 0.7)


def test_slope_deck_measures_both_levels_of_every_point():
    points = [(9, 0, 4e-12, 2e-9, 0.3e-9), (9, 128, 4e-12, 2e-9, 0.3e-9)]
    text = settling.slope_deck("header.sp", "cells.sp", 0.7, points)
    for index in range(2):
        assert f"meas tran p{index}_low when v(ph0)=0.28 rise=2 td=3e-10" in text
        assert f"meas tran p{index}_high when v(ph0)=0.42 rise=2 td=3e-10" in text


# ------------------------------------------------------------------------------------------------
# Start plan
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("first, shift", [(0.55, 0.40), (0.05, -0.10), (-0.30, -0.15),
                                          (-0.10, 0.05)])
def test_reference_shift_aims_at_the_start_error(first, shift):
    assert settling.reference_shift(first) == pytest.approx(shift)


@pytest.mark.parametrize("first", [float("nan"), 4.5])
def test_reference_shift_refuses_garbled_errors(first):
    with pytest.raises(waveform.MeasurementError):
        settling.reference_shift(first)


def test_reference_pwl_moves_the_later_edges():
    text = settling.reference_pwl(0.7, 4, 2, 50e-12)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rises = times[1:][(levels[:-1] == 0) & (levels[1:] == 0.7)]
    expected = 1e-9 + REFERENCE * np.arange(4) + np.array([0, 0, 50e-12, 50e-12])
    assert rises - settling.REFERENCE_EDGE == pytest.approx(expected, abs=1e-15)
    assert np.all(np.diff(times) > 0)


# ------------------------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------------------------

def vcd(changes):
    """VCD text of scalar nets from {name: [(time, level), ...]}."""
    names = list(changes)
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 n{index} {name} $end" for index, name in enumerate(names)]
    lines += ["$enddefinitions $end"]
    events = sorted((time, index, level) for index, name in enumerate(names)
                    for time, level in changes[name])
    for time, index, level in events:
        lines += [f"#{int(round(time * 1e15))}", f"{level}n{index}"]
    return "\n".join(lines) + "\n"


def test_read_run_takes_edges_from_the_shared_nets(tmp_path):
    rises = {name: [10e-12 * (k + 1) + 1e-9 * k for k in range(3)]
             for name in settling.EDGE_NETS}
    changes = {net: [(0.0, 0)] + [step for time in rises[name]
                                  for step in ((time, 1), (time + 0.4e-9, 0))]
               for name, net in settling.EDGE_NETS.items()}
    (tmp_path / "digital.vcd").write_text(vcd(changes))
    edges, _signals = settling.read_run(tmp_path)
    half = settling.gen_blocks.FITTED_EDGE / 2
    for name in settling.EDGE_NETS:
        offset = half if name in ("ref_clk", "div_clk") else 0.0
        assert edges[name] == pytest.approx(np.array(rises[name]) + offset, abs=1e-15)


def test_read_run_missing_net_fails(tmp_path):
    (tmp_path / "digital.vcd").write_text(vcd({"xtop.ph0": [(0.0, 0), (1e-9, 1)]}))
    with pytest.raises(waveform.MeasurementError):
        settling.read_run(tmp_path)


def locked_run(error_periods=0.03, logic_periods=None, drift=0.0):
    """Edges and signals of a locked loop whose cancelled error is error_periods, the error
    moving by drift periods a cycle."""
    periods = np.arange(-5, (CYCLES + 6) * RATIO)
    ph0 = periods * PERIOD
    ph4 = ph0 + PERIOD / 2
    clk4 = ph4 + TAP
    start = clk4[clk4 > RELEASE][0]
    anchor = ph4[ph4 < start][-1] / PERIOD
    cycles = np.arange(-1, CYCLES + 2)
    error = error_periods + drift * np.clip(cycles, 0, None)
    reference = (anchor + cycles * RATIO - error) * PERIOD
    divider = (anchor + cycles * RATIO) * PERIOD + TAP + 24e-12
    edges = {"ph0": ph0, "ph4": ph4, "clk4": clk4, "ref_clk": reference,
             "div_clk": divider[divider > start]}
    logic = error_periods if logic_periods is None else logic_periods
    code = int(round(logic * 8 * 16)) & 0xFFFF
    signals = {f"e_dbg{bit}": (np.array([0.0]), np.array([float((code >> bit) & 1)]))
               for bit in range(16)}
    signals["tracking"] = (np.array([0.0]), np.array([1.0]))
    signals["xtop.d_restart"] = (np.array([0.0, RELEASE - 5e-12]), np.array([1.0, 0.0]))
    for bit in range(8):
        signals[f"fine_code{bit}"] = (np.array([0.0]), np.array([float((77 >> bit) & 1)]))
    return edges, signals


def test_figures_read_the_locked_error():
    edges, signals = locked_run(0.03)
    results, error_ps, _logic, _reference = settling.figures(edges, signals, RATIO, 0.0)
    assert results["phase_error_signed_ps"] == pytest.approx(0.03 * PERIOD * 1e12, abs=0.01)
    assert results["settle_cycles"] == 64
    assert results["count_error_periods"] == pytest.approx(0.0, abs=1e-6)


def test_figures_error_doubles_and_keeps_its_sign():
    single = settling.figures(*locked_run(-0.02), RATIO, 0.0)[0]["phase_error_signed_ps"]
    double = settling.figures(*locked_run(-0.04), RATIO, 0.0)[0]["phase_error_signed_ps"]
    assert single < 0
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_figures_sampling_delay_moves_the_instant():
    delayed = settling.figures(*locked_run(0.0), RATIO, 5e-12)[0]["phase_error_signed_ps"]
    assert delayed == pytest.approx(-5.0, abs=0.01)


def test_figures_unsettled_run_fails():
    with pytest.raises(waveform.MeasurementError):
        settling.figures(*locked_run(0.0, drift=0.002), RATIO, 0.0)


def test_figures_sign_of_a_shrinking_start_error():
    edges, signals = locked_run(0.0)
    cycles = np.arange(-1, CYCLES + 2)
    error = 0.2 * np.exp(-np.clip(cycles, 0, None) / 5.0)
    edges["ref_clk"] = edges["ref_clk"] - error * PERIOD
    results = settling.figures(edges, signals, RATIO, 0.0)[0]
    assert results["correction_sign"] == 1


def test_lock_codes_mean_of_the_last_window():
    edges, signals = locked_run(0.0)
    times = np.arange(CYCLES) * REFERENCE
    codes = 77 + (np.arange(CYCLES) % 2)
    for bit in range(8):
        signals[f"fine_code{bit}"] = (times, ((codes >> bit) & 1).astype(float))
    code, fraction = settling.lock_codes(signals, times[-40:] + REFERENCE / 2)
    assert (code, fraction) == (77, pytest.approx(0.5))


def test_lock_codes_refuse_a_code_past_the_top_and_a_short_window():
    _edges, signals = locked_run(0.0)
    for bit in range(8):
        signals[f"fine_code{bit}"] = (np.array([0.0]), np.array([float((200 >> bit) & 1)]))
    with pytest.raises(waveform.MeasurementError):
        settling.lock_codes(signals, np.arange(1, 40) * REFERENCE)
    with pytest.raises(waveform.MeasurementError):
        settling.lock_codes(signals, np.arange(1, 10) * REFERENCE)


# ------------------------------------------------------------------------------------------------
# Divider delay and samplers' decision, moved from the benches
# ------------------------------------------------------------------------------------------------

def divider_waves(delay, ratio=6, skip=None):
    period = 1 / 4.15625e9
    time = np.arange(0, 40 * period, 0.5e-12)
    clk4 = 0.7 * (np.sin(2 * np.pi * time / period) > 0)
    rises = np.arange(1, 40) * period
    release = 4.5 * period
    launches = rises[rises > release][1::ratio]
    if skip is not None:
        launches = np.delete(launches, skip)
    div_clk = np.zeros_like(time)
    for launch in launches:
        div_clk[(time >= launch + delay) & (time < launch + delay + 2 * period)] = 0.7
    return time, clk4, div_clk, release


def test_divider_clock_delay_known_answer():
    time, clk4, div_clk, release = divider_waves(24e-12)
    delay, lead = divider.clock_delay(time, clk4, div_clk, release, 0.7, 6)
    assert delay == pytest.approx(24e-12, abs=0.6e-12)
    assert lead == 1


def test_divider_clock_delay_catches_a_wrong_count():
    time, clk4, div_clk, release = divider_waves(24e-12, skip=2)
    with pytest.raises(divider.edges.WaveformError):
        divider.clock_delay(time, clk4, div_clk, release, 0.7, 6)


def test_divider_steady_stimulus_refuses_a_ratio_out_of_range():
    with pytest.raises(spice.SimulationError):
        divider.steady_stimulus(240e-12, 0.7, 3)


@pytest.mark.parametrize("periods", [0, 1, 2])
def test_restart_lead_counts_whole_periods(periods):
    clk4 = np.arange(40) * PERIOD + TAP
    start = clk4[clk4 > RELEASE][0]
    edges = {"clk4": clk4, "div_clk": np.array([start + periods * PERIOD + 24e-12])}
    assert settling.restart_lead(edges, RELEASE, start) == periods


def test_restart_lead_without_a_divider_edge_fails():
    clk4 = np.arange(40) * PERIOD + TAP
    with pytest.raises(waveform.MeasurementError):
        settling.restart_lead({"clk4": clk4, "div_clk": np.array([1e-9])}, RELEASE, 3.2e-9)


# ------------------------------------------------------------------------------------------------
# Stand-in delays from the transistor runs
# ------------------------------------------------------------------------------------------------

def sampled_ring(delay, edges=24, period=240e-12, spacing=1.0e-9):
    """ph0 rises, reference crossings at spread phases, and the eight samples taken delay after
    each crossing."""
    ph0 = np.arange(0, 200) * period
    reference = np.array(settling.delay_edges(1 / period, edges)) + 7e-12
    reference = reference[reference < ph0[-2]]
    phase = (reference + delay) / period
    taps = np.arange(8) / 8
    samples = (np.mod(phase[:, None] - taps[None, :], 1.0) < 0.5).astype(float)
    return ph0, reference, samples


@pytest.mark.parametrize("delay", [9.8e-12, 23.4e-12])
def test_sampling_delay_known_answer(delay):
    found, misses = waveform.decision_delay(*sampled_ring(delay))
    assert misses == 0
    assert found == pytest.approx(delay, abs=1.5e-12)


def test_sampling_delay_reads_the_taps_in_order():
    ph0, reference, samples = sampled_ring(15e-12)
    with pytest.raises(waveform.MeasurementError):
        waveform.decision_delay(ph0, reference, samples[:, ::-1])


def test_sampling_delay_refuses_garbled_samples():
    ph0, reference, samples = sampled_ring(15e-12)
    samples[3, 2] = np.nan
    with pytest.raises(waveform.MeasurementError):
        waveform.decision_delay(ph0, reference, samples)
    with pytest.raises(waveform.MeasurementError):
        waveform.decision_delay(ph0, reference[:3], samples[:3])
    with pytest.raises(waveform.MeasurementError):
        waveform.decision_delay(*sampled_ring(70e-12))


def test_sample_words_read_levels_after_the_edge():
    time = np.arange(0, 2e-9, 1e-12)
    samples = np.zeros((time.size, 8))
    samples[:, 3] = ramp(time, 1.5e-9)
    samples[:, 5] = 0.35
    words = waveform.sample_words(time, samples, [1.0e-9, 1.5e-9], 0.7)
    assert words[0, 3] == 0 and words[1, 3] == 1
    assert np.isnan(words[0, 5])
    with pytest.raises(waveform.MeasurementError):
        waveform.sample_words(time, samples[:, :7], [1.0e-9], 0.7)


def test_delay_edges_spread_over_the_ring_period():
    period = 1 / 4.15625e9
    edges = np.array(settling.delay_edges(4.15625e9))
    phases = np.sort(np.mod(edges / period, 1.0))
    assert edges.size == settling.DELAY_EDGES
    assert np.max(np.diff(np.append(phases, phases[0] + 1))) < 2.5 / edges.size
    with pytest.raises(settling.FitError):
        settling.delay_edges(0.0)


def test_counter_and_tap_delays_known_answer_either_sign():
    period = 240e-12
    ph0 = np.arange(10, 60) * period
    changes = ph0 + 41.3e-12
    assert settling.change_after(ph0, changes, period) == pytest.approx(41.3e-12)
    assert settling.tap_delay(ph0, ph0 + 1.4e-12, period) == pytest.approx(1.4e-12)
    assert settling.tap_delay(ph0, ph0 - 2.0e-12, period) == pytest.approx(-2.0e-12)
    with pytest.raises(settling.FitError):
        settling.change_after(ph0, [], period)
    with pytest.raises(settling.FitError):
        settling.tap_delay(ph0, ph0 + period / 2, period)


def ramp(time, start, vdd=0.7, edge=20e-12):
    return np.clip((time - start) / edge, 0.0, 1.0) * vdd


def test_reference_path_splits_dither_and_buffer():
    time = np.arange(0, 4e-9, 1e-12)
    source = 3.0e-9
    waves = {"time": time, "v(ref_in)": ramp(time, source),
             "v(ref_dither)": ramp(time, source + 52e-12), "v(ref_clk)": ramp(time, source + 71e-12)}
    found = settling.reference_path(waves, 0.7, source)
    assert found["dither_delay"] == pytest.approx(52e-12, abs=0.1e-12)
    assert found["buffer_delay"] == pytest.approx(19e-12, abs=0.1e-12)
    waves["v(ref_dither)"], waves["v(ref_clk)"] = waves["v(ref_clk)"], waves["v(ref_dither)"]
    with pytest.raises(settling.FitError):
        settling.reference_path(waves, 0.7, source)
    del waves["v(ref_clk)"]
    with pytest.raises(tdc.MeasureError):
        settling.reference_path(waves, 0.7, source)
