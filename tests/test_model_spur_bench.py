# ------------------------------------------------------------------------------------------------
# test_model_spur_bench.py
# Model bench thresholds and dither steps on known inputs
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from measure import dither
from measure.mismatch import mismatch_netlist

ROOT = Path(__file__).resolve().parents[1]


def test_seed_samplers_keep_each_instance_draw():
    text = (ROOT / "circuits" / "tdc.sp").read_text()
    mismatched, _values = mismatch_netlist(text, 3, tops=["tdc"])
    lines = bench.seed_samplers(mismatched)
    headers = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    assert headers == [f"sampler{k}" for k in range(8)]
    draws = [line.split("delvtrand=")[1] for line in lines if "delvtrand=" in line]
    assert len(draws) == 8 * 17
    assert len(set(draws)) == len(draws)


def test_seed_samplers_without_a_tdc_fail():
    text = (ROOT / "circuits" / "tdc.sp").read_text().replace(".subckt tdc ", ".subckt other ")
    with pytest.raises(bench.MeasurementError):
        bench.seed_samplers(text)


def test_step_law_follows_f_squared_between_targets():
    targets = [{"target_hz": hertz, "step_hz": 2e6 * (hertz / 3.6e9) ** 2}
               for hertz in (4.8e9, 3.6e9, 4.15625e9)]
    law = bench.step_law(targets)
    assert law(4.0e9) == pytest.approx(2e6 * (4.0 / 3.6) ** 2)
    assert law(3.6e9) == pytest.approx(2e6)


def test_seed_thresholds_add_spacing_and_offset_as_shares():
    period = 280e-12
    spacing = np.array([0, 1, 0, 0, -2, 0, 0, 0]) * 1e-12
    offsets = np.array([30, 0, 0, 0, 0, 0, 0, -60]) * 1e-3
    rows = [{"seed": 1, "spacing_s": spacing, "offsets_v": offsets, "period_s": period,
             "slope_v_per_s": 30e9}]
    starts = bench.seed_thresholds(rows)[0] - np.arange(8) / 8
    expected = (spacing + offsets / 30e9) / period
    assert starts == pytest.approx(expected)
    assert starts[0] > 0 and starts[7] < 0


def test_dither_delays_take_the_trim_nearest_a_64th():
    step_at = dither.trim_model(2.8e-12, 4.8e-12)
    for hertz in (3.6e9, 4.8e9):
        delays = bench.dither_delays(step_at, 1 / hertz)
        steps = [step_at(trim) for trim in range(dither.TRIMS)]
        nearest = min(steps, key=lambda step: abs(step - 1 / hertz / 64))
        assert delays[1] == pytest.approx(nearest)
        assert delays == pytest.approx(np.arange(8) * nearest)
