# ------------------------------------------------------------------------------------------------
# test_tdc_offsets.py
# Phase sampler offsets from a stepped input
# ------------------------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from measure import tdc as tm
from measure.mismatch import mismatch_netlist
from tests.conftest import VDD, digital

PERIOD = tm.OFFSET_PERIOD
RAMP   = tm.offset_ramp(tm.OFFSET_LEVELS)

# Each threshold pair lies half-way between two 10 mV levels, so the offsets come back exactly.
OFFSETS    = (0.020, -0.030, 0.000, 0.060, -0.050, 0.040, -0.020, 0.030)
HYSTERESES = (0.010, 0.010, 0.010, 0.030, 0.010, 0.010, 0.030, 0.010)


def decisions(inputs, offset, hysteresis, start):
    """Latch decisions on successive inputs, each against a threshold moved by the last one."""
    bits, last = [], start
    for value in inputs:
        threshold = offset + (-hysteresis / 2 if last else hysteresis / 2)
        last = int(value > threshold)
        bits.append(last)
    return bits


def ramp_waves(offsets=OFFSETS, hystereses=HYSTERESES, reversed_half=True, cycles=len(RAMP)):
    time = np.arange(0.0, tm.OFFSET_FIRST + (len(RAMP) + 0.5) * PERIOD, 2e-12)
    rises = tm.OFFSET_FIRST + PERIOD * np.arange(cycles)
    clock = [(rise, 1) for rise in rises] + [(rise + PERIOD / 2, 0) for rise in rises]
    waves = {"time": time, "v(ref_clk)": digital(time, clock)}
    for k in range(8):
        inputs = [-level if k >= 4 and reversed_half else level for level in RAMP]
        bits = decisions(inputs, offsets[k], hystereses[k], start=int(inputs[0] > 0))
        waves[f"v(s{k})"] = digital(time, [(rise + 60e-12, bit) for rise, bit in zip(rises, bits)],
                                    initial=bits[0])
    return waves


# ------------------------------------------------------------------------------------------------
# Offsets from the decisions
# ------------------------------------------------------------------------------------------------

def test_known_offsets_of_both_halves():
    offsets = tm.read_offsets(ramp_waves(), RAMP, PERIOD, VDD)
    assert offsets == pytest.approx(OFFSETS, abs=1e-9)


def test_offsets_follow_each_sampler_in_either_order():
    swapped = OFFSETS[::-1]
    offsets = tm.read_offsets(ramp_waves(swapped, HYSTERESES[::-1]), RAMP, PERIOD, VDD)
    assert offsets == pytest.approx(swapped, abs=1e-9)


def test_opposite_samplers_without_reversed_input_fail():
    with pytest.raises(tm.MeasureError):
        tm.read_offsets(ramp_waves(reversed_half=False), RAMP, PERIOD, VDD)


def test_threshold_beyond_the_ramp_fails():
    offsets = list(OFFSETS)
    offsets[2] = 0.2
    with pytest.raises(tm.MeasureError):
        tm.read_offsets(ramp_waves(offsets), RAMP, PERIOD, VDD)


def test_missing_or_short_or_undecided_fails():
    waves = ramp_waves()
    del waves["v(s3)"]
    with pytest.raises(tm.MeasureError):
        tm.read_offsets(waves, RAMP, PERIOD, VDD)
    with pytest.raises(tm.MeasureError):
        tm.read_offsets(ramp_waves(cycles=len(RAMP) - 1), RAMP, PERIOD, VDD)
    waves = ramp_waves()
    waves["v(s5)"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(tm.MeasureError):
        tm.read_offsets(waves, RAMP, PERIOD, VDD)
    with pytest.raises(tm.MeasureError):
        tm.read_offsets(ramp_waves(), RAMP[:-1], PERIOD, VDD)


def test_run_cut_before_the_last_read_fails():
    waves = ramp_waves()
    keep = waves["time"] < tm.OFFSET_FIRST + (len(RAMP) - 0.3) * PERIOD
    waves = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(tm.MeasureError):
        tm.read_offsets(waves, RAMP, PERIOD, VDD)


# ------------------------------------------------------------------------------------------------
# Samplers and deck
# ------------------------------------------------------------------------------------------------

def sampler_netlist(order):
    lines = [".subckt tdc_saff clk inp inn q vdd vss", "nx q inp vss vss nmos_lvt l=20n nfin=2",
             ".ends", ".subckt tdc ref_clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss"]
    lines += [f"xs{k} ref_clk ph{k} ph{(k + 4) % 8} s{k} vdd vss tdc_saff" for k in order]
    lines += ["xr0 ref_clk gc0 gcb0 cr0 vdd vss tdc_saff", ".ends"]
    return "\n".join(lines) + "\n"


def test_phase_samplers_in_tap_order():
    text, _values = mismatch_netlist(sampler_netlist([3, 1, 0, 2, 7, 5, 4, 6]), 1, tops=["tdc"])
    cells = tm.phase_samplers(text)
    assert len(set(cells)) == 8
    for k, cell in enumerate(cells):
        assert re.search(rf"^xs{k} .* {cell}$", text, re.M)


def test_phase_samplers_missing_one_fails():
    with pytest.raises(tm.MeasureError):
        tm.phase_samplers(sampler_netlist([0, 1, 2, 3, 4, 5, 6]))
    with pytest.raises(tm.MeasureError):
        tm.phase_samplers(".subckt other a b\nra a b 1k\n.ends\n")


def test_deck_drives_each_pair_and_stops_after_the_ramp():
    cells = [f"cell{k}" for k in range(8)]
    deck, stop = tm.offset_deck("header.sp", "netlist.sp", cells, RAMP, PERIOD, "seed1")
    assert stop == pytest.approx(tm.OFFSET_FIRST + len(RAMP) * PERIOD)
    for k in range(8):
        assert re.search(rf"^xs{k} ref_clk ph{k} ph{(k + 4) % 8} s{k} sup_tdc 0 cell{k}$", deck,
                         re.M)
        source = "pos_source" if k < 4 else "neg_source"
        assert re.search(rf"^rph{k} {source} ph{k} ", deck, re.M)
    steps = re.findall(r"\{vdd/2\+([-+0-9.e]+)\}", deck)
    assert float(steps[0]) == pytest.approx(RAMP[0] / 2)
    assert max(float(step) for step in steps) == pytest.approx(max(RAMP) / 2)
    assert re.search(rf"^tran {tm.OFFSET_STEP:.3e} {stop:.6e} ", deck, re.M)


def test_read_waves_by_name_and_garbled_fails(tmp_path):
    good = tmp_path / "good.dat"
    rows = "\n".join(f"{i * 1e-12:e} {0.1 * i:e} {0.7:e}" for i in range(12))
    good.write_text(" time v(ref_clk) v(s0)\n" + rows + "\n")
    waves = tm.read_waves(good)
    assert waves["v(ref_clk)"][3] == pytest.approx(0.3)
    assert waves["time"][11] == pytest.approx(11e-12)
    bad = tmp_path / "bad.dat"
    bad.write_text(" time v(ref_clk)\n" + rows + "\n")
    with pytest.raises((tm.MeasureError, ValueError)):
        tm.read_waves(bad)
    short = tmp_path / "short.dat"
    short.write_text(" time v(ref_clk) v(s0)\n" + rows.splitlines()[0] + "\n")
    with pytest.raises(tm.MeasureError):
        tm.read_waves(short)
