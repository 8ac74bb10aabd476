# ------------------------------------------------------------------------------------------------
# test_power_measure.py
# Supply power arithmetic on synthetic currents
# ------------------------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import power
from measure import system

NS = 1e-9


def square_current(low, high, period=2.5 * NS, cycles=8, points=200):
    """Current at low for the first half of each period and high for the second."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    current = np.where((time % period) < period / 2, low, high)
    return time, current


# ------------------------------------------------------------------------------------------------
# Mean current
# ------------------------------------------------------------------------------------------------

def test_constant_current():
    time = np.linspace(0, 10 * NS, 101)
    assert power.mean_current(time, np.full(101, -2e-3), 1 * NS, 6 * NS) == pytest.approx(-2e-3)


def test_whole_periods_average_both_halves():
    time, current = square_current(-1e-3, -3e-3, points=1000)
    mean = power.mean_current(time, current, 2.5 * NS, 15 * NS)
    assert mean == pytest.approx(-2e-3, rel=2e-3)


def test_window_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    current = np.array([0.0, -2e-3, -2e-3, 0.0])
    assert power.mean_current(time, current, 0.5 * NS, 1.5 * NS) == pytest.approx(-1.75e-3)


def test_bad_waveform_raises():
    time = np.linspace(0, 10 * NS, 11)
    with pytest.raises(power.MeasurementError):
        power.mean_current(time, np.zeros(10), 1 * NS, 2 * NS)
    with pytest.raises(power.MeasurementError):
        power.mean_current(time, np.zeros(11), 5 * NS, 12 * NS)
    with pytest.raises(power.MeasurementError):
        power.mean_current(time[::-1], np.zeros(11), 1 * NS, 2 * NS)
    with pytest.raises(power.MeasurementError):
        power.mean_current(time, ["garbled"] * 11, 1 * NS, 2 * NS)
    current = np.zeros(11)
    current[4] = np.nan
    with pytest.raises(power.MeasurementError):
        power.mean_current(time, current, 1 * NS, 8 * NS)


# ------------------------------------------------------------------------------------------------
# Power and window
# ------------------------------------------------------------------------------------------------

def test_power_known_answer_and_sign():
    powers = power.supply_power_mw({"dco_mw": -10e-3, "tdc_mw": -2e-3}, 0.7)
    assert powers["dco_mw"] == pytest.approx(7.0)
    assert powers["tdc_mw"] == pytest.approx(1.4)


def test_power_into_a_supply_raises():
    with pytest.raises(power.MeasurementError):
        power.supply_power_mw({"dco_mw": 10e-3}, 0.7)


def test_missing_or_garbled_power_raises():
    with pytest.raises(power.MeasurementError):
        power.supply_power_mw({}, 0.7)
    with pytest.raises(power.MeasurementError):
        power.supply_power_mw({"dco_mw": "garbled"}, 0.7)
    with pytest.raises(power.MeasurementError):
        power.supply_power_mw({"dco_mw": float("nan")}, 0.7)
    with pytest.raises(power.MeasurementError):
        power.supply_power_mw({"dco_mw": -1e-3}, 0.0)


def test_window_of_whole_cycles():
    edges = 0.3 * NS + 2.5 * NS * np.arange(9)
    start, end = power.window(edges, 2, 5)
    assert start == pytest.approx(5.3 * NS)
    assert end - start == pytest.approx(12.5 * NS)


def test_window_needs_enough_rising_edges():
    edges = 0.3 * NS + 2.5 * NS * np.arange(7)
    with pytest.raises(power.MeasurementError):
        power.window(edges, 2, 5)
    with pytest.raises(power.MeasurementError):
        power.window(edges[::-1], 1, 3)
    with pytest.raises(power.MeasurementError):
        power.window(["garbled"] * 9, 1, 3)


# ------------------------------------------------------------------------------------------------
# Code drivers
# ------------------------------------------------------------------------------------------------

def test_code_lines_levels():
    lines = system.code_lines(band=5, fine=3, ratio=12)
    high = {line.split()[2] for line in lines if line.startswith("r") and "logic_high" in line}
    assert {"b0", "b2", "f0", "f1", "f2", "m2", "m3", "t3"} == high
    assert "rrestart logic_low restart 200" in lines
    assert sum(1 for line in lines if line.startswith("r")) == 5 + 128 + 6 + 1 + 3 + 4
    with pytest.raises(system.MeasurementError):
        system.code_lines(band=32, fine=0, ratio=12)


def test_code_lines_dither_and_trim():
    lines = system.code_lines(band=0, fine=0, ratio=12, dither=5, trim=3)
    high = {line.split()[2] for line in lines if line.startswith("r") and "logic_high" in line}
    assert {"d0", "d2", "t0", "t1"} <= high and not {"d1", "t2", "t3"} & high
    left = system.code_lines(band=0, fine=0, ratio=12, dither=None)
    assert not any(line.split()[2].startswith("d") for line in left if line.startswith("r"))
    with pytest.raises(system.MeasurementError):
        system.code_lines(band=0, fine=0, ratio=12, dither=8)
    with pytest.raises(system.MeasurementError):
        system.code_lines(band=0, fine=0, ratio=12, trim=16)


# ------------------------------------------------------------------------------------------------
# Six blocks
# ------------------------------------------------------------------------------------------------

def test_every_block_has_its_own_supply():
    assert [block for block, _source, _figure in system.BLOCKS] == [
        "dco", "tdc", "divider", "ref_buffer", "out_buffer", "dither_delay"]
    assert len({source for _block, source, _figure in system.BLOCKS}) == 6
    deck = system.system_deck("header.sp", "netlist.sp", 0.7, 3, 60, 1e-9, ["ph0"])
    for block, source, _figure in system.BLOCKS:
        assert re.search(rf"^{source} {source[1:]} 0 {{vdd}}$", deck, re.M)
        assert re.search(rf"^[x+].* {source[1:]} 0 {block}$", deck, re.M)


def test_dither_delay_sits_ahead_of_the_reference_buffer():
    deck = system.system_deck("header.sp", "netlist.sp", 0.7, 3, 60, 1e-9, ["ph0"])
    assert re.search(r"^xdith ref_in ref_delayed d0 d1 d2 t0 t1 t2 t3 sup_dith 0 dither_delay$",
                     deck, re.M)
    assert re.search(r"^xref ref_delayed ref_clk sup_ref 0 ref_buffer$", deck, re.M)
    assert not re.search(r"^xref ref_in ", deck, re.M)


def test_dither_delay_starts_with_the_reference_low():
    deck = system.system_deck("header.sp", "netlist.sp", 0.7, 3, 60, 1e-9, ["ph0"])
    preset = re.search(r"^\.ic (.*)$", deck, re.M).group(1).split()
    for node, level in (("xdith.a", "0.7"), ("xdith.b", "0"), ("xdith.x", "0.7"),
                        ("ref_delayed", "0"), ("xdith.c0", "0.7"), ("xdith.c2", "0.7")):
        assert f"v({node})={level}" in preset


def test_toggled_dither_changes_every_bit_each_cycle():
    deck = system.system_deck("header.sp", "netlist.sp", 0.7, 3, 60, 1e-9, ["ph0"],
                              dither_toggled=True)
    pulse = re.search(r"^vdither dither_drive 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)$",
                      deck, re.M)
    assert pulse
    delay, _rise, _fall, width, period = (float(value) for value in pulse.groups())
    assert delay == pytest.approx(system.FIRST_REFERENCE + system.DITHER_CHANGE)
    assert period == pytest.approx(2 / system.REFERENCE_HZ)
    assert width == pytest.approx(1 / system.REFERENCE_HZ - system.REFERENCE_EDGE)
    assert sorted(re.findall(r"^rd(\d) dither_drive d\1 ", deck, re.M)) == ["0", "1", "2"]
    assert not re.search(r"^rd\d logic_", deck, re.M)
    with pytest.raises(system.MeasurementError):
        system.system_deck("header.sp", "netlist.sp", 0.7, 3, 60, 1e-9, ["ph0"],
                           reference_edges=[1e-9], dither_toggled=True)


def test_block_powers_add_all_six():
    currents = {figure: -1e-3 * (index + 1)
                for index, (_block, _source, figure) in enumerate(system.BLOCKS)}
    figures = power.block_powers(currents, 0.7)
    assert figures["dither_delay_mw"] == pytest.approx(4.2)
    assert figures["analog_mw"] == pytest.approx(0.7 * 21)


def test_block_powers_with_a_block_left_out_fail():
    currents = {figure: -1e-3 for _block, _source, figure in system.BLOCKS}
    del currents["dither_delay_mw"]
    with pytest.raises(power.MeasurementError):
        power.block_powers(currents, 0.7)
    currents["dither_delay_mw"] = -1e-3
    currents["spare_mw"] = -1e-3
    with pytest.raises(power.MeasurementError):
        power.block_powers(currents, 0.7)


# ------------------------------------------------------------------------------------------------
# Divider check
# ------------------------------------------------------------------------------------------------

def test_divided_ratio_known_answer():
    ring = 0.1 * NS + np.arange(400) / 4.8e9
    assert power.divided_ratio(ring, ring[5::12], 1 * NS, 70 * NS) == pytest.approx(12)
    assert power.divided_ratio(ring, ring[5::6], 1 * NS, 70 * NS) == pytest.approx(6)


def test_divided_ratio_without_divider_edges_raises():
    ring = 0.1 * NS + np.arange(400) / 4.8e9
    with pytest.raises(power.MeasurementError):
        power.divided_ratio(ring, [], 1 * NS, 70 * NS)
    with pytest.raises(power.MeasurementError):
        power.divided_ratio(ring, ring[5:6], 1 * NS, 70 * NS)
