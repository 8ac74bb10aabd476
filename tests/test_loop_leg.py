# ------------------------------------------------------------------------------------------------
# test_loop_leg.py
# Transistor leg plan, start prediction and figures
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import loopdeck, waveform

RATIO  = 10.390625
PERIOD = 2.5e-9 / RATIO


def writes(plan):
    return {cycle: (address, data) for cycle, address, data in plan}


# ------------------------------------------------------------------------------------------------
# Register plan
# ------------------------------------------------------------------------------------------------

def test_leg_plan_orders_start_selftest_preset_and_step():
    before, after = loopdeck.word_fields(RATIO), loopdeck.word_fields(RATIO - 0.1)
    plan, schedule = loopdeck.leg_plan(9, 77, 1062, before, after, (78, 130))
    taken = writes(plan)
    start = schedule["start"]
    assert min(taken) == loopdeck.FIRST_WRITE == 2 and start == 7
    assert taken[start] == (loopdeck.CONTROL, 0b1_1001_0011)
    assert schedule["selftest"] == start
    assert [address for address, _data in taken.values()].count(loopdeck.CONTROL) == 1
    assert taken[schedule["preset"]] == (loopdeck.FINE, 78 | 130 << 8)
    assert schedule["tracked"] == schedule["release"] + 1 == start + loopdeck.SEQUENCE_CYCLES
    assert taken[schedule["step_high"]][0] == loopdeck.WORD_HIGH
    assert taken[schedule["step_high"] - 1][0] == loopdeck.WORD_LOW
    assert schedule["step_high"] - schedule["tracked"] == loopdeck.STEP_WRITE
    assert schedule["read"] > schedule["selftest"] + loopdeck.SELFTEST_CYCLES
    assert schedule["read"] < schedule["end"]


def test_read_back_holds_the_selftest_address(tmp_path):
    path = tmp_path / "registers.txt"
    loopdeck.source_file([(2, 6, 1), (3, 0, 3)], path, read_from=6, read_address=7)
    rows = [line.split() for line in path.read_text().splitlines()]
    address = [sum(int(bit[0]) << k for k, bit in enumerate(row[3:7])) for row in rows]
    writing = [row[2] == "1s" for row in rows]
    assert address[-1] == 7 and not writing[-1]
    assert float(rows[-1][0]) == pytest.approx(1e-9 + 5.5 * 2.5e-9)
    assert 7 not in [a for a, w in zip(address, writing) if w]
    with pytest.raises(ValueError):
        loopdeck.source_file([(2, 6, 1), (6, 0, 3)], path, read_from=5, read_address=7)


def test_reset_is_released_ahead_of_the_first_reference_edge(tmp_path):
    path = tmp_path / "registers.txt"
    loopdeck.source_file([(2, 6, 5), (3, 4, 3)], path)
    rows = [line.split() for line in path.read_text().splitlines()]
    times = [float(row[0]) for row in rows]
    assert times == sorted(set(times))
    assert [row[1] for row in rows[:3]] == ["1s", "0s", "1s"]
    assert times[1] == loopdeck.RESET_EDGE and times[2] == loopdeck.RESET_RELEASE < 1e-9
    assert all(row[2] == "0s" for row in rows[:4])
    first = [row for row in rows if float(row[0]) == pytest.approx(1e-9 + 1.5 * 2.5e-9)]
    assert len(first) == 1 and first[0][1:3] == ["1s", "1s"]


def test_a_write_inside_the_synchroniser_edges_is_refused(tmp_path):
    path = tmp_path / "registers.txt"
    for cycle in (0, 1):
        with pytest.raises(ValueError):
            loopdeck.source_file([(cycle, 6, 5)], path)
        with pytest.raises(ValueError):
            loopdeck.register_plan(9, 77, 1062, (10, 0), first=cycle)


def test_step_moves_the_code_towards_the_middle():
    # G of 132.75 codes a period: 40 MHz is 0.1 period a cycle, 13.3 codes
    low = loopdeck.step_ratio(RATIO, 30, 1062)
    high = loopdeck.step_ratio(RATIO, 100, 1062)
    assert low == pytest.approx(RATIO - 0.1)
    assert high == pytest.approx(RATIO + 0.1)


def test_step_shrinks_near_an_end_and_fails_off_the_range():
    # 1000 codes a period: 100 codes down from code 100 would pass the margin
    step = loopdeck.step_ratio(RATIO, 100, 1000 * 8) - RATIO
    assert step * 1000 == pytest.approx(100 - loopdeck.STEP_MARGIN)
    with pytest.raises(ValueError):
        loopdeck.step_ratio(RATIO, loopdeck.FINE_CODES, 1062)
    with pytest.raises(ValueError):
        loopdeck.step_ratio(RATIO, 40, 0)


# ------------------------------------------------------------------------------------------------
# Start prediction and reference shift
# ------------------------------------------------------------------------------------------------

def start_edges(release, period, reference_time):
    ring = np.arange(0, 200) * period
    return {"ph4": ring + period / 2, "ref_clk": np.array([reference_time]),
            "ph0": ring}, release


def test_prediction_counts_periods_from_the_anchor():
    period = 1 / 4.157e9
    edges, release = start_edges(10.02 * period, period, 10.0 * period - 25e-12)
    stop = 20 * period
    # anchor is the ph4 rise at 10.5 periods, the next decision 2.5 ns + 10 ps after ref_clk
    decision = 10.0 * period - 25e-12 + 2.5e-9 + 10e-12
    expected = RATIO - (decision - 10.5 * period) / period
    found = loopdeck.predict_first_error(edges, release, stop, RATIO, 10e-12, period * 1.001)
    assert found == pytest.approx(expected, abs=1e-6)
    # a later reference edge lowers the error one for one
    later, _ = start_edges(10.02 * period, period, 10.0 * period - 25e-12 + 0.2 * period)
    assert loopdeck.predict_first_error(later, release, stop, RATIO, 10e-12, period) \
        == pytest.approx(expected - 0.2, abs=1e-6)


def test_prediction_without_an_edge_after_the_release_fails():
    period = 1 / 4.157e9
    edges, _ = start_edges(0, period, 5 * period)
    with pytest.raises(waveform.MeasurementError):
        loopdeck.predict_first_error(edges, 30 * period, 30.2 * period, RATIO, 0, period)


def test_release_wait_from_the_restart_rise():
    period = 1 / 4.157e9
    ring = np.arange(0, 200) * period
    edges = {"ph4": ring + period / 2}
    # release due one reference cycle after the rise, 0.3 period before a ph4 rise
    rise = 30.2 * period - loopdeck.REFERENCE_PERIOD
    stop = 25 * period
    found = loopdeck.predict_release_wait(edges, rise, stop, period * 1.002)
    assert found == pytest.approx(0.3, abs=1e-6)
    later = loopdeck.predict_release_wait(edges, rise + 0.1 * period, stop, period)
    assert later == pytest.approx(0.2, abs=1e-6)
    with pytest.raises(waveform.MeasurementError):
        loopdeck.predict_release_wait(edges, rise, 5 * period, period)


def test_step_corners_only_at_ff_and_after_the_dither_delay():
    assert loopdeck.step_corners("tt") == [] and loopdeck.step_corners("ss") == []
    delays = [delay - loopdeck.FIRST_EDGE for _name, delay in loopdeck.break_sources("ff")]
    assert len(delays) == 3
    assert delays[0] == pytest.approx(40e-12) and delays[-1] == pytest.approx(80e-12)
    with pytest.raises(ValueError):
        loopdeck.step_corners("nokit")
    lines, _stops = loopdeck.shift_lines(0.7, 17, 9.8e-12, RATIO, PERIOD, "tt")
    assert not any("vbreak" in line for line in lines)


def test_shift_lines_stop_around_the_release_and_move_every_source():
    lines, stops = loopdeck.shift_lines(0.7, 17, 9.8e-12, RATIO, PERIOD, "ff")
    release_edge = loopdeck.FIRST_EDGE + 17 * loopdeck.REFERENCE_PERIOD
    assert stops[0] < release_edge < stops[1] < release_edge + loopdeck.REFERENCE_PERIOD / 2
    assert lines.count("resume") == 2
    assert lines.count("delete all") == 2
    assert f"stop when time > {stops[1]:.6e}" in lines
    first, second = "\n".join(lines).split("resume")[:2]
    for stage, offset in ((first, "settle_shift"), (second, "total_shift")):
        assert f"let reference_delay = {loopdeck.FIRST_EDGE:.6e} + {offset}" in stage
        assert "alter @vreference[pulse]" in stage
        for name, _delay in loopdeck.break_sources("ff"):
            assert f"alter @{name}[pulse]" in stage
    assert "rise=last" in first and "fall=last" in second
    assert f"{RATIO:.10f}" in second


# ------------------------------------------------------------------------------------------------
# Self-test read-back against the waveform
# ------------------------------------------------------------------------------------------------

def selftest_run(frequency, result_code, step=0.0):
    schedule = {"selftest": 8, "step_high": 20, "read": 42}
    reference = loopdeck.FIRST_EDGE + 30e-12 + np.arange(60) * loopdeck.REFERENCE_PERIOD
    ring = np.arange(0, 60 * 2.5e-9 * frequency * 1.2) / frequency
    edges = {"ref_clk": reference, "ph0": ring}
    bits = [(result_code >> b) & 1 for b in range(16)]
    signals = {f"reg_rdata{b}": (np.array([0.0, 100e-9]), np.array([0.0, float(bit)]))
               for b, bit in enumerate(bits)}
    return edges, signals, schedule, (RATIO, RATIO + step)


def test_selftest_matches_a_fast_dco():
    # 0.01 period a cycle fast: 32 cycles of 8 eighths give 2.56 eighths, read back as 41/16
    frequency = (RATIO + 0.01) * 400e6
    edges, signals, schedule, ratios = selftest_run(frequency, 41)
    error, result, counted = loopdeck.selftest_error(edges, signals, schedule, ratios, 5e-12)
    assert counted == pytest.approx(2.56, abs=1e-6)
    assert result == pytest.approx(41 / 16)
    assert abs(error) < 0.01


def test_selftest_reads_negative_and_judges_the_new_word():
    # the word rises by 0.05 from cycle 20 while the DCO stays put: 20 of 32 cycles slow
    frequency = RATIO * 400e6
    edges, signals, schedule, ratios = selftest_run(frequency, -64 & 0xFFFF, step=0.05)
    error, result, counted = loopdeck.selftest_error(edges, signals, schedule, ratios, 0.0)
    assert counted == pytest.approx(-8 * 0.05 * 20, abs=1e-6)
    assert result == pytest.approx(-4.0)
    assert error == pytest.approx(4.0, abs=1e-6)


def test_selftest_without_read_back_fails():
    edges, signals, schedule, ratios = selftest_run(RATIO * 400e6, 0)
    del signals["reg_rdata15"]
    with pytest.raises(waveform.MeasurementError):
        loopdeck.selftest_error(edges, signals, schedule, ratios, 0.0)


# ------------------------------------------------------------------------------------------------
# Leg for the model
# ------------------------------------------------------------------------------------------------

def test_agreement_leg_carries_the_agreed_keys():
    leg = loopdeck.agreement_leg("tt", 9, (78, 130), 1062, (RATIO, RATIO - 0.1), 4.1578e9,
                                 3.0e6, 0.01, 34, 9.8e-12)
    assert set(leg) == {"corner", "band", "fine", "fine_fraction", "gain_field", "word_before",
                        "word_after", "step_write_cycle", "frequency_hz", "fine_step_hz",
                        "start_error_periods", "tracked_cycles", "sampling_delay_s"}
    assert (leg["fine"], leg["fine_fraction"]) == (78, 130)
    assert leg["step_write_cycle"] == loopdeck.STEP_WRITE
    assert leg["word_after"] < leg["word_before"]


def test_leg_step_is_set_for_every_corner_and_no_other():
    period = 1 / loopdeck.TARGET_HZ
    for corner in ("tt", "ss"):
        assert period / 51 < loopdeck.leg_max_step(corner) <= period / 50
    assert period / 61 < loopdeck.leg_max_step("ff") < period / 50
    with pytest.raises(ValueError):
        loopdeck.leg_max_step("nokit")


def write_samples(path, delay, period=240.6e-12, columns=8):
    """samples.txt of a run whose samplers decide delay after each ref_clk crossing."""
    time = np.arange(0, 40e-9, 2e-12)
    ref_clk = np.where(np.mod(time - 1e-9, 2.5e-9) < 1.25e-9, 0.7, 0.0) * (time >= 1e-9)
    rises = 1e-9 + 2.5e-9 * np.arange(16) + 1e-12
    last = np.searchsorted(rises, time, side="right") - 1
    decided = np.where(last >= 0, (rises[np.maximum(last, 0)] + delay) / period, 0.0)
    taps = np.arange(columns) / 8
    samples = 0.7 * (np.mod(decided[:, None] - taps[None, :], 1.0) < 0.5)
    np.savetxt(path / "samples.txt", np.column_stack([time, ref_clk, samples]),
               header="time ref_clk samples", comments="")
    return {"ph0": np.arange(0, 200) * period}


def test_leg_decision_reads_the_leg_samplers(tmp_path):
    edges = write_samples(tmp_path, 26.5e-12)
    delay, misses = loopdeck.leg_decision(tmp_path, 0.7, edges)
    assert misses == 0
    assert delay == pytest.approx(26.5e-12 + 1e-12, abs=2.5e-12)


def test_leg_decision_without_every_sample_fails(tmp_path):
    edges = write_samples(tmp_path, 26.5e-12, columns=7)
    with pytest.raises(waveform.MeasurementError):
        loopdeck.leg_decision(tmp_path, 0.7, edges)
