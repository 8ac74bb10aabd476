# ------------------------------------------------------------------------------------------------
# test_model_spur_bench.py
# Model bench thresholds and dither steps on known inputs
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from measure import dither
from model import spur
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


# ------------------------------------------------------------------------------------------------
# Sampler offsets to a fine step
# ------------------------------------------------------------------------------------------------

def latch_decisions(pair_levels, rising, falling):
    """Decisions of eight samplers with known thresholds (V) on the pairs' inputs.

    A sampler holds its last decision between its two thresholds, as a latch with hysteresis.
    """
    decisions = []
    for k in range(8):
        sign, state, bits = (1 if k < 4 else -1), 0, []
        for level in pair_levels[k % 4]:
            own = sign * level
            state = 1 if own > rising[k] else 0 if own < falling[k] else state
            bits.append(state)
        decisions.append(bits)
    return decisions


def fine_offsets(rising, falling):
    levels = bench.offset_levels()
    coarse = bench.coarse_thresholds(levels, latch_decisions([levels] * 4, rising, falling))
    pair_levels = bench.fine_plan(coarse)
    bits = latch_decisions(pair_levels, rising, falling)
    found = [[bench.fine_threshold(pair_levels, bits[k], k, level, up)
              for up, level in zip((True, False), coarse[k])] for k in range(8)]
    return coarse, found, pair_levels


def test_fine_run_places_each_threshold_within_a_millivolt():
    rng = np.random.default_rng(4)
    offsets = rng.normal(0, 0.025, 8).clip(-0.06, 0.06)
    hysteresis = rng.uniform(0, 0.012, 8)
    rising, falling = offsets + hysteresis / 2, offsets - hysteresis / 2
    coarse, found, pair_levels = fine_offsets(rising, falling)
    assert len({len(levels) for levels in pair_levels}) == 1
    for k in range(8):
        assert abs(coarse[k][0] - rising[k]) <= 0.010 + 1e-9
        assert found[k][0] == pytest.approx(rising[k], abs=0.001 + 1e-9)
        assert found[k][1] == pytest.approx(falling[k], abs=0.001 + 1e-9)
    assert max(abs(k[0] - r) for k, r in zip(coarse, rising)) > 0.002


def test_fine_run_reads_reversed_samplers_with_their_own_sign():
    rising = np.array([0.013, -0.021, 0.0, 0.031, 0.017, -0.043, 0.005, -0.009])
    falling = rising - 0.004
    _coarse, found, _levels = fine_offsets(rising, falling)
    offsets = [(up + down) / 2 for up, down in found]
    assert offsets == pytest.approx((rising + falling) / 2, abs=0.001 + 1e-9)


def test_fine_run_that_flips_twice_gives_no_threshold():
    rising = np.full(8, 0.013)
    falling = np.full(8, 0.009)
    levels = bench.offset_levels()
    coarse = bench.coarse_thresholds(levels, latch_decisions([levels] * 4, rising, falling))
    pair_levels = bench.fine_plan(coarse)
    bits = latch_decisions(pair_levels, rising, falling)
    step = pair_levels[0].index(min(v for v in pair_levels[0][1:] if v > 0.013)) + 1
    bits[0][step] = 0
    assert bench.fine_threshold(pair_levels, bits[0], 0, coarse[0][0], True) is None
    assert bench.fine_threshold(pair_levels, bits[1], 1, coarse[1][0], True) is not None


# ------------------------------------------------------------------------------------------------
# Spur by source
# ------------------------------------------------------------------------------------------------

def test_spur_sources_put_a_spacing_tone_on_the_spacing_alone(tmp_path):
    period = 1 / 3.6e9
    row = {"seed": 1, "spacing_s": np.array([0, 0, 0, 0] + [5e-12] * 4),
           "offsets_v": np.zeros(8), "period_s": period, "slope_v_per_s": 30e9}
    thresholds = bench.seed_thresholds([row])
    searcher = spur.Search(thresholds, lambda p: np.arange(8) * p / 64 * 1.05,
                           lambda hertz: 2.3e6, 400e6)
    word = int(round((9 + 2 ** -9) * 2 ** 24))
    bench.spur_sources(searcher, [row], spur.Case(0, word, 0, 0.3, 1.0), tmp_path, learn=False)
    lines = (tmp_path / "spur_sources.txt").read_text().splitlines()
    levels = {line.split()[1]: float(line.split()[2]) for line in lines[1:6]}
    assert list(levels) == ["spacing", "offsets", "dither", "quantisation", "all"]
    assert levels["spacing"] > levels["offsets"] + 6
    assert levels["spacing"] > levels["quantisation"] + 6
    assert levels["all"] == pytest.approx(levels["spacing"], abs=1)
    header = lines[6].split()
    assert header == ["offset_hz", *levels]
    first = [float(value) for value in lines[7].split()]
    assert first[0] > spur.DC_BINS * 1.6e9 / (4 * spur.RECORD_CYCLES)


def test_learnt_spur_sources_take_the_spacing_tone_down(tmp_path):
    period = 1 / 3.6e9
    row = {"seed": 1, "spacing_s": np.array([0, 0, 0, 0] + [5e-12] * 4),
           "offsets_v": np.zeros(8), "period_s": period, "slope_v_per_s": 30e9}
    searcher = spur.Search(bench.seed_thresholds([row]), lambda p: np.arange(8) * p / 64 * 1.05,
                           lambda hertz: 2.3e6, 400e6)
    case = spur.Case(0, int(round((9 + 2 ** -9) * 2 ** 24)), 0, 0.3, 1.0)
    levels = {}
    for learn in (False, True):
        bench.spur_sources(searcher, [row], case, tmp_path, learn)
        lines = (tmp_path / "spur_sources.txt").read_text().splitlines()
        levels[learn] = {line.split()[1]: float(line.split()[2]) for line in lines[1:6]}
    assert levels[True]["spacing"] < levels[False]["spacing"] - 5
    assert levels[True]["quantisation"] == pytest.approx(levels[False]["quantisation"], abs=1)
