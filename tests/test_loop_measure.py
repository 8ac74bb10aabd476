# ------------------------------------------------------------------------------------------------
# test_loop_measure.py
# Loop bench figures on synthetic runs with known answers
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import loopdeck as loop
from measure import waveform

VDD       = 0.7
RATIO     = 10.390625
REFERENCE = 2.5e-9
PERIOD    = REFERENCE / RATIO
STEP      = 1e-12
CYCLES    = 72
RELEASE   = 3.1e-9
TAP_DELAY = 17e-12
RETIME    = 30e-12


def ramp_pulses(time, rises, width, edge=10e-12):
    """Trapezoid pulses of height VDD rising at the given times."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        value = np.maximum(value, VDD * (up - down))
    return value


def write_run(folder, error_periods=0.03, logic_periods=None, divider_skip=False,
              drop_column=False, restart=True):
    """analog.txt and digital.vcd of a locked loop whose cancelled error is error_periods."""
    time = np.arange(0, RELEASE + (CYCLES + 2) * REFERENCE, STEP)
    phase = time / PERIOD
    ph0 = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    ph4 = VDD / 2 * (1 + np.sin(2 * np.pi * (phase - 0.5)))
    clk4 = VDD / 2 * (1 + np.sin(2 * np.pi * ((time - TAP_DELAY) / PERIOD - 0.5)))

    # divider started by the clk4 edge after the release, error_periods after its reference edge
    first = np.ceil(RELEASE / PERIOD - 0.5) + 0.5
    reference_zero = (first - error_periods) * PERIOD
    reference_edges = reference_zero + REFERENCE * np.arange(-1, CYCLES + 1)
    ref_clk = VDD / 2 * (1 + np.sin(2 * np.pi * ((time - reference_zero) / REFERENCE)))

    # first-order accumulator of the fraction for the applied ratios
    ratios, residue = [], 0.0
    for _ in range(CYCLES + 1):
        residue += RATIO - int(RATIO)
        carry = int(residue >= 1)
        residue -= carry
        ratios.append(int(RATIO) + carry)
    if divider_skip:
        ratios[20] += int(RATIO)
    ph4_phases = first + np.concatenate([[1], np.cumsum(ratios)])
    divider = ph4_phases * PERIOD + TAP_DELAY + RETIME
    div_clk = ramp_pulses(time, divider, 1e-9)

    supply = np.full_like(time, -1e-3)
    columns = [ph0, ref_clk, div_clk, clk4, ph4, supply]
    if drop_column:
        columns = columns[:-1]
    table = np.column_stack([time] + columns)
    header = "time " + " ".join(f"v{index}" for index in range(len(columns)))
    np.savetxt(folder / "analog.txt", table, header=header, comments="", fmt="%.6e")

    logic = error_periods if logic_periods is None else logic_periods
    code = int(round(logic * 8 * 16)) & 0xFFFF
    names = [f"e_dbg{bit}" for bit in range(16)] + ["tracking"]
    names += ["xtop.d_restart"] if restart else []
    lines = ["$timescale 1fs $end"]
    lines += [f"$var wire 1 s{index} {name} $end" for index, name in enumerate(names)]
    lines += ["$enddefinitions $end", "#0"]
    lines += [f"{(code >> bit) & 1}s{bit}" for bit in range(16)]
    lines += ["1s16"]
    if restart:
        lines += ["1s17", f"#{int(round((RELEASE - loop.RELEASE_DELAY) * 1e15))}", "0s17"]
    (folder / "digital.vcd").write_text("\n".join(lines) + "\n")
    return reference_edges


# ------------------------------------------------------------------------------------------------
# Cancelled error
# ------------------------------------------------------------------------------------------------

def test_locked_run_reads_its_error(tmp_path):
    write_run(tmp_path, error_periods=0.03)
    results, error_ps, logic_ps = loop.figures(tmp_path, VDD, RATIO)
    assert results["phase_error_signed_ps"] == pytest.approx(0.03 * PERIOD * 1e12, abs=0.2)
    assert results["logic_error_ps"] == pytest.approx(0.03 * PERIOD * 1e12, abs=0.5)
    assert abs(results["logic_spread_ps"]) < 0.6
    assert results["count_error_periods"] < 1e-3
    assert results["settle_cycles"] == 2 * loop.WINDOW
    assert "correction_sign" not in results


def test_error_doubles_with_the_offset(tmp_path):
    write_run(tmp_path, error_periods=0.02)
    single, _error, _logic = loop.figures(tmp_path, VDD, RATIO)
    write_run(tmp_path, error_periods=0.04)
    double, _error, _logic = loop.figures(tmp_path, VDD, RATIO)
    assert double["phase_error_signed_ps"] == pytest.approx(2 * single["phase_error_signed_ps"],
                                                            rel=0.02)


def test_early_divider_reads_negative(tmp_path):
    write_run(tmp_path, error_periods=-0.03)
    results, _error, _logic = loop.figures(tmp_path, VDD, RATIO)
    assert results["phase_error_signed_ps"] == pytest.approx(-0.03 * PERIOD * 1e12, abs=0.2)
    assert results["phase_error_ps"] == pytest.approx(0.03 * PERIOD * 1e12, abs=0.2)


def test_decode_offset_does_not_hide(tmp_path):
    # the logic reports zero while the divider edge sits 0.03 period late
    write_run(tmp_path, error_periods=0.03, logic_periods=0.0)
    results, _error, _logic = loop.figures(tmp_path, VDD, RATIO)
    assert results["phase_error_ps"] == pytest.approx(0.03 * PERIOD * 1e12, abs=0.2)
    assert results["logic_error_ps"] == pytest.approx(0.0, abs=0.1)
    assert results["logic_spread_ps"] == pytest.approx(0.03 * PERIOD * 1e12, abs=0.5)


def test_unsettled_run_fails(tmp_path):
    write_run(tmp_path, error_periods=0.1)
    with pytest.raises(waveform.MeasurementError):
        loop.figures(tmp_path, VDD, RATIO)


def test_skipped_divider_cycle_fails(tmp_path):
    write_run(tmp_path, divider_skip=True)
    with pytest.raises(waveform.MeasurementError):
        loop.figures(tmp_path, VDD, RATIO)


def test_missing_column_or_restart_fails(tmp_path):
    write_run(tmp_path, drop_column=True)
    with pytest.raises(waveform.MeasurementError):
        loop.figures(tmp_path, VDD, RATIO)
    write_run(tmp_path, restart=False)
    with pytest.raises(waveform.MeasurementError):
        loop.figures(tmp_path, VDD, RATIO)


def test_cancelled_error_reads_the_retiming_phase():
    ring = np.arange(400) * PERIOD
    half = ring + PERIOD / 2
    start = half[40] + TAP_DELAY
    divider = half[[41, 50, 61]] + RETIME
    reference = half[40] + 0.05 * PERIOD + REFERENCE * np.arange(3)
    error, paired = waveform.cancelled_error(ring, half, reference, divider, start, 10.25)
    assert paired == 0
    assert error[0] == pytest.approx(-0.05, abs=1e-9)
    assert error[1] == pytest.approx(-0.05 + 10.25 - 10.390625, abs=1e-9)

    # phase 0 read for phase 4 moves the anchor by half a period
    swapped, _paired = waveform.cancelled_error(ring, ring, reference, divider, start, 10.25)
    assert swapped[0] == pytest.approx(-0.55, abs=1e-9)
    with pytest.raises(waveform.MeasurementError):
        waveform.cancelled_error(ring, half, reference[::-1], divider, start, 10.25)
    with pytest.raises(waveform.MeasurementError):
        waveform.cancelled_error(ring, half, reference, divider, start, -1)


# ------------------------------------------------------------------------------------------------
# Register fields
# ------------------------------------------------------------------------------------------------

def test_gain_field_is_q9_3():
    # 400 MHz over a 1.179 MHz step is G = 339.3, beyond the old Q8.4 register
    assert loop.gain_field(1.179e6) == round(400e6 / 1.179e6 * 8)
    assert loop.gain_field(4e6) == 800
    with pytest.raises(ValueError):
        loop.gain_field(0.7e6)
    with pytest.raises(ValueError):
        loop.gain_field(9e6)
    with pytest.raises(ValueError):
        loop.gain_field(-4e6)


def test_word_fields_split_integer_and_fraction():
    assert loop.word_fields(10.390625) == (10, int(0.390625 * 2 ** 24))
    assert loop.word_fields(9.0) == (9, 0)
    integer, fraction = loop.word_fields(11.7)
    assert integer == 11 and fraction == round(0.7 * 2 ** 24)
    for bad in (0, 16, -3):
        with pytest.raises(ValueError):
            loop.word_fields(bad)


def test_register_plan_writes_word_high_after_low():
    plan, start = loop.register_plan(5, 70, 800, (10, 0x640000))
    addresses = [address for _cycle, address, _data in plan]
    assert addresses.index(1) < addresses.index(2)
    assert plan[-1] == (start, 0, loop.CONTROL_START)
    assert (plan[addresses.index(2)][2]) == (10 << 8) | 0x64


# ------------------------------------------------------------------------------------------------
# Correction sign
# ------------------------------------------------------------------------------------------------

def test_correction_sign_follows_the_error():
    shrinking = 0.3 * 0.9 ** np.arange(12)
    assert waveform.correction_sign(shrinking, 8, 0.01) == 1
    assert waveform.correction_sign(-shrinking, 8, 0.01) == 1
    assert waveform.correction_sign(shrinking[::-1], 8, 0.01) == -1
    assert waveform.correction_sign(-shrinking[::-1], 8, 0.01) == -1


def test_a_start_error_that_stays_reads_no_sign():
    held = 0.3 + 0.002 * np.random.default_rng(5).standard_normal(12)
    floor = waveform.sign_floor(np.diff(held))
    assert waveform.correction_sign(held, 8, floor) == 0
    assert waveform.correction_sign(-held, 8, floor) == 0


def test_correction_sign_needs_an_error_and_cycles():
    with pytest.raises(waveform.MeasurementError):
        waveform.correction_sign(np.full(12, 0.01), 8, 0.01)
    with pytest.raises(waveform.MeasurementError):
        waveform.correction_sign(np.full(5, 0.3), 8, 0.01)
    with pytest.raises(waveform.MeasurementError):
        waveform.correction_sign(np.full(12, 0.3), 8, 0.0)
    with pytest.raises(waveform.MeasurementError):
        waveform.correction_sign([0.3, np.nan] + [0.1] * 10, 8, 0.01)
