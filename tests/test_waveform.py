# ------------------------------------------------------------------------------------------------
# test_waveform.py
# Loop measurement code against known waveforms
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import waveform as wf


def sine(frequency, duration, step=1e-12, phase=0.0):
    time = np.arange(0.0, duration, step)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time + phase)


# ------------------------------------------------------------------------------------------------
# Edges and counts
# ------------------------------------------------------------------------------------------------

def test_rising_edges_of_known_sine():
    time, value = sine(4.0e9, 2e-9)
    edges = wf.rising_edges(time, value, 0.35)
    assert np.allclose(np.diff(edges), 250e-12, atol=0.05e-12)
    assert edges[0] == pytest.approx(250e-12, abs=0.05e-12)


def test_falling_edges_are_not_rising_edges():
    time, value = sine(4.0e9, 2e-9)
    inverted = wf.rising_edges(time, 0.7 - value, 0.35)
    assert inverted[0] == pytest.approx(125e-12, abs=0.05e-12)


def test_count_error_known_ratio():
    frequency, reference = 4.15625e9, 400e6
    oscillator = np.arange(0, 4000) / frequency
    reference_edges = 1e-9 + np.arange(0, 60) / reference
    error = wf.count_error(oscillator, reference_edges, 10, 42, frequency / reference)
    assert error == pytest.approx(0.0, abs=1e-6)


def test_count_error_sign_and_size():
    # 0.5% fast: 32 cycles of N = 10.390625 gain 1.6625 periods
    frequency, reference = 4.15625e9 * 1.005, 400e6
    oscillator = np.arange(0, 4000) / frequency
    reference_edges = 1e-9 + np.arange(0, 60) / reference
    error = wf.count_error(oscillator, reference_edges, 10, 42, 10.390625)
    assert error == pytest.approx(32 * 10.390625 * 0.005, rel=1e-4)
    slow = np.arange(0, 4000) / (4.15625e9 * 0.995)
    assert wf.count_error(slow, reference_edges, 10, 42, 10.390625) < 0


def test_count_error_outside_record_fails():
    oscillator = np.arange(0, 100) / 4e9
    reference_edges = np.arange(0, 60) / 400e6
    with pytest.raises(wf.MeasurementError):
        wf.count_error(oscillator, reference_edges, 10, 42, 10.0)


def test_garbled_waveform_fails():
    time, value = sine(4.0e9, 1e-9)
    value[100] = np.nan
    with pytest.raises(wf.MeasurementError):
        wf.rising_edges(time, value, 0.35)
    with pytest.raises(wf.MeasurementError):
        wf.rising_edges(time[:-1], value, 0.35)


# ------------------------------------------------------------------------------------------------
# VCD buses
# ------------------------------------------------------------------------------------------------

VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! e0 $end
$var wire 1 " e1 $end
$var wire 1 # e2 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
$end
#1000000
1!
1"
#3000000
0!
1#
"""


def test_vcd_bus_values_and_sign():
    signals = wf.read_vcd(VCD)
    when = np.array([0.5e-9, 2e-9, 4e-9])
    assert list(wf.bus(signals, "e", 3, when)) == [0, 3, 6]
    assert list(wf.bus(signals, "e", 3, when, signed=True)) == [0, 3, -2]


def test_vcd_sample_takes_value_before_edge():
    signals = wf.read_vcd(VCD)
    assert wf.bus(signals, "e", 3, [1e-9])[0] == 0


def test_vcd_unknown_bit_fails():
    signals = wf.read_vcd(VCD.replace("1#", "x#"))
    with pytest.raises(wf.MeasurementError):
        wf.bus(signals, "e", 3, [4e-9])


def test_vcd_missing_bit_and_garbage_fail():
    signals = wf.read_vcd(VCD)
    with pytest.raises(wf.MeasurementError):
        wf.bus(signals, "e", 4, [2e-9])
    with pytest.raises(wf.MeasurementError):
        wf.read_vcd(VCD.replace("1!", "7!"))
    with pytest.raises(wf.MeasurementError):
        wf.read_vcd(VCD.replace("$timescale 1 fs $end", ""))


# ------------------------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------------------------

def test_settle_cycle_of_decaying_error():
    cycles = np.arange(200)
    error = 60.0 * np.exp(-cycles / 10.0)
    end = wf.settle_cycle(error, 32, 10.0)
    assert end is not None
    assert abs(error[end - 64:end - 32].mean()) <= 10.0
    assert abs(error[end - 65:end - 33].mean()) > 10.0


def test_settle_cycle_never():
    assert wf.settle_cycle(np.full(100, -12.0), 32, 10.0) is None


def test_window_means_last_window_last():
    error = np.concatenate([np.full(32, 5.0), np.full(32, -3.0)])
    assert list(wf.window_means(error, 32)) == [5.0, -3.0]
    assert list(wf.window_means(error[::-1], 32)) == [-3.0, 5.0]


# ------------------------------------------------------------------------------------------------
# Start-phase preset
# ------------------------------------------------------------------------------------------------

def test_rotation_cancels_start_error_without_wrap():
    from benches.loop import plan_rotation

    rotation, predicted, wait = plan_rotation(0.375, 0.6, aim=0)
    assert rotation == 3
    assert predicted == pytest.approx(0.0)
    assert wait == pytest.approx(0.225)


def test_rotation_leaves_the_planned_start_error():
    from benches.loop import plan_rotation

    rotation, predicted, _wait = plan_rotation(0.375, 0.6, aim=0.15)
    assert abs(predicted) == pytest.approx(0.125)
    assert rotation in (2, 4)


def test_rotation_accounts_for_the_wrap():
    from benches.loop import plan_rotation

    # Shifting past the clk4 edge costs a whole period. A negative error is raised instead.
    rotation, predicted, wait = plan_rotation(-0.6, 0.3, aim=0)
    assert predicted == pytest.approx(-0.6 - rotation / 8 + 1)
    assert abs(predicted) <= 0.125 + 1e-9
    assert wait > 0.1


def test_rotation_rejects_a_wait_outside_one_period():
    from benches.loop import plan_rotation

    with pytest.raises(ValueError):
        plan_rotation(0.1, 1.2)
    with pytest.raises(ValueError):
        plan_rotation(0.1, -0.01)


def test_preset_code_moves_the_right_way():
    from measure.loopdeck import preset_code

    # 3.7 MHz a code: running 7.4 MHz fast needs two more codes of capacitance
    assert preset_code(75, 4.1537e9, 4.1463e9, 3.7e6) == (77, 0)
    whole, fraction = preset_code(75, 4.1463e9 - 0.925e6, 4.1463e9, 3.7e6)
    assert (whole, fraction) == (74, 192)


def test_preset_code_outside_range_fails():
    from measure.loopdeck import preset_code

    with pytest.raises(ValueError):
        preset_code(2, 4.0e9, 4.2e9, 3.7e6)


def test_register_writes_in_one_cycle_fail(tmp_path):
    from measure.loopdeck import source_file

    with pytest.raises(ValueError):
        source_file([(3, 4, 1), (3, 5, 2)], tmp_path / "registers.txt")
    source_file([(3, 4, 1), (4, 5, 2)], tmp_path / "registers.txt")
    lines = (tmp_path / "registers.txt").read_text().splitlines()
    assert lines[1].split()[1:3] == ["0s", "0s"]          # reset asserted, no write
    assert any(line.split()[2] == "1s" for line in lines)  # a write strobe


def test_device_count_expands_the_hierarchy(tmp_path):
    from measure.loopdeck import count_devices

    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt inv a y vdd vss\nnp y a vdd vdd pmos_lvt\n"
                     "nn y a vss vss nmos_lvt $ comment\n.ends inv\n"
                     ".subckt pair a y vdd vss\nx1 a m vdd vss inv\nx2 m y vdd vss\n+ inv\n"
                     ".ends pair\n")
    top = tmp_path / "top.sp"
    top.write_text(".subckt adpll_top a y vdd vss\nx1 a b vdd vss pair\nx2 b y vdd vss inv\n"
                   "nx y a vss vss nmos_lvt\n.ends adpll_top\n")
    assert count_devices(cells, top) == 7
    top.write_text(".subckt adpll_top a y vdd vss\nx1 a b vdd vss missing\n.ends adpll_top\n")
    with pytest.raises(ValueError):
        count_devices(cells, top)


# ------------------------------------------------------------------------------------------------
# Transistor leg: counts, word step and correction sign
# ------------------------------------------------------------------------------------------------

def test_cycle_counts_find_the_worst_cycle_in_either_order():
    period = 1 / (10.25 * 400e6)
    reference = 1e-9 + np.arange(12) * 2.5e-9
    # one cycle 0.2 period long, read as its own cycle whichever end it sits at
    for slow in (2, 8):
        shift = np.where(np.arange(12) > slow, 0.2 * period, 0.0)
        ring = np.arange(0, 160) * period
        edges = wf.phase_at(ring, reference) * period - shift
        counts = wf.cycle_count_errors(ring, edges, 0, 11, 10.25)
        assert counts.size == 11
        assert wf.worst(counts) == pytest.approx(-0.2, abs=1e-9)
        assert np.argmax(np.abs(counts)) == slow
    with pytest.raises(wf.MeasurementError):
        wf.cycle_count_errors(ring, edges, 5, 5, 10.25)
    with pytest.raises(wf.MeasurementError):
        wf.worst([0.1, np.nan])


def loop_after_step(step, sign, cycles=34, landing=12, proportional=0.09, integral=0.001):
    """Error against the new word of a PI loop whose correction has the given sign."""
    error, total, correction = np.zeros(cycles), 0.0, 0.0
    for k in range(1, cycles):
        drive = step if k > landing else 0.0
        error[k] = error[k - 1] + drive - correction
        total += error[k - 1]
        correction = sign * (proportional * error[k - 1] + integral * total)
    return error


HELD_COUNTS = 0.002 * np.array([1, -1, 0.5, -0.5, 1, -1, 0.5, -0.5, 1, -1])


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_step_correction_sign_tells_right_from_wrong(step):
    right = loop_after_step(step, +1)
    wrong = loop_after_step(step, -1)
    floor = wf.sign_floor(HELD_COUNTS)
    # The error grows for many cycles either way, and its sign says nothing.
    assert np.sign(right[20]) == np.sign(wrong[20]) == np.sign(step)
    assert wf.step_correction_sign(right, step, 12, floor) == 1
    assert wf.step_correction_sign(wrong, step, 12, floor) == -1


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_a_dead_loop_reads_no_sign(step):
    dead = loop_after_step(step, 0)
    assert wf.step_correction_sign(dead, step, 12, wf.sign_floor(HELD_COUNTS)) == 0


def test_a_noisy_dead_loop_reads_no_sign_and_a_noisy_loop_its_own():
    rng = np.random.default_rng(7)
    signs = {"dead": [], "right": []}
    for draw in range(200):
        step = 0.1 if draw % 2 else -0.1
        for name, sign in (("dead", 0), ("right", +1)):
            error = loop_after_step(step, sign) + 0.002 * rng.standard_normal(34)
            floor = wf.sign_floor(np.diff(error[:11]))
            signs[name].append(wf.step_correction_sign(error, step, 12, floor))
    assert signs["dead"].count(0) == 200
    assert signs["right"].count(1) == 200


def test_step_correction_sign_fails_short_without_step_or_floor():
    error = loop_after_step(0.1, +1)
    with pytest.raises(wf.MeasurementError):
        wf.step_correction_sign(error[:20], 0.1, 12, 0.01)
    with pytest.raises(wf.MeasurementError):
        wf.step_correction_sign(error, 0.0, 12, 0.01)
    with pytest.raises(wf.MeasurementError):
        wf.step_correction_sign(error, 0.1, 12, 0.0)
    with pytest.raises(wf.MeasurementError):
        wf.sign_floor([0.001])
    with pytest.raises(wf.MeasurementError):
        wf.sign_floor([0.001, np.nan])


@pytest.mark.parametrize("landing, step", [(11, 0.1), (14, -0.08)])
def test_step_landing_from_the_logic_ramp(landing, step):
    cycles = np.arange(34)
    error = 0.02 * np.sin(cycles)
    logic = error + step * np.clip(cycles - landing, 0, None) - 0.05
    logic = np.round(logic * 8) / 8                         # one TDC step
    assert wf.step_landing(error, logic, step, 2) == landing
    stepped = wf.stepped_error(error, step, landing)
    assert stepped[landing] == pytest.approx(error[landing])
    assert stepped[landing + 5] == pytest.approx(error[landing + 5] + 5 * step)


def test_step_landing_fails_on_garbled_traces():
    error = np.zeros(30)
    with pytest.raises(wf.MeasurementError):
        wf.step_landing(error, np.zeros(29), 0.1, 2)
    with pytest.raises(wf.MeasurementError):
        wf.step_landing(error, np.full(30, np.nan), 0.1, 2)
    noisy = np.random.default_rng(1).normal(0, 1.0, 30)
    with pytest.raises(wf.MeasurementError):
        wf.step_landing(error, noisy, 0.1, 2)
