# ------------------------------------------------------------------------------------------------
# test_tdc_measure.py
# Known-answer tests of the TDC bench checks
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import tdc as tm
from tests.conftest import VDD, digital

FREQUENCY  = 4.8e9
PERIOD     = 1 / FREQUENCY
REF_PERIOD = (12 + 1 / 16) * PERIOD
STEP       = 0.5e-12
DELAY      = 30e-12


# ================================================================================================
# Synthetic waveforms
# ================================================================================================

def grid(stop):
    return np.arange(0, stop, STEP)


def ring(time, k):
    return VDD / 2 + VDD / 2 * np.sin(2 * np.pi * FREQUENCY * time - 2 * np.pi * k / 8)


def reference(time, count):
    edges = 3 * PERIOD + PERIOD / 32 + REF_PERIOD * np.arange(count)
    changes = []
    for edge in edges:
        changes += [(edge, 1), (edge + REF_PERIOD / 2, 0)]
    return edges, digital(time, changes, 0)


def sample_waves(flip=None, sampling=0.0):
    """Ring phases, reference, and samplers that decide DELAY after each edge."""
    count = tm.SETTLE_EDGES + 16
    time = grid(3 * PERIOD + REF_PERIOD * (count + 0.2))
    edges, ref = reference(time, count)
    waves = {"time": time, "v(ref_clk)": ref}
    for k in range(8):
        waves[f"v(ph{k})"] = ring(time, k)
    for k in range(8):
        changes = []
        for index, edge in enumerate(edges):
            instant = edge + sampling
            truth = int(np.sin(2 * np.pi * FREQUENCY * instant - 2 * np.pi * k / 8) > 0)
            if flip == (index, k):
                truth = 1 - truth
            changes.append((edge + DELAY, truth))
        waves[f"v(s{k})"] = digital(time, changes, 0)
    return waves, edges


def counter_waves(sequence=tm.GRAY, skew=40e-12):
    """Counter stepping after each ph0 rise, its copy after each ph4 rise."""
    time = grid(40 * PERIOD)
    waves = {"time": time}
    for k in range(8):
        waves[f"v(ph{k})"] = ring(time, k)
    rise0 = PERIOD * np.arange(1, 40)
    rise4 = rise0 + PERIOD / 2
    waves["v(clk0)"] = digital(time, [(t + 10e-12, 1) for t in rise0] +
                               [(t + 10e-12 + PERIOD / 2, 0) for t in rise0], 0)
    waves["v(clk4)"] = digital(time, [(t + 10e-12, 1) for t in rise4] +
                               [(t + 10e-12 + PERIOD / 2, 0) for t in rise4], 0)
    for bit in range(3):
        count = [(t + skew, (sequence[(n + 1) % 8] >> bit) & 1) for n, t in enumerate(rise0)]
        copy = [(t + skew, (sequence[(n + 1) % 8] >> bit) & 1) for n, t in enumerate(rise4)]
        waves[f"v(xtdc.gc{bit})"] = digital(time, sorted(count), sequence[0] >> bit & 1)
        waves[f"v(xtdc.gh{bit})"] = digital(time, sorted(copy), sequence[0] >> bit & 1)
    return waves


# ================================================================================================
# Crossings
# ================================================================================================

def test_crossings_known_times_and_direction():
    time = grid(2 * PERIOD)
    value = ring(time, 0)
    rising = tm.crossings(time, value, VDD / 2, rising=True)
    falling = tm.crossings(time, value, VDD / 2, rising=False)
    assert rising[rising > 0][0] == pytest.approx(PERIOD, abs=0.1e-12)
    assert falling[0] == pytest.approx(PERIOD / 2, abs=0.1e-12)


def test_crossings_reject_garbled():
    with pytest.raises(tm.MeasureError):
        tm.crossings([0.0], [0.0], 0.35)
    with pytest.raises(tm.MeasureError):
        tm.crossings([0.0, 1.0], [0.0, np.nan], 0.35)


# ================================================================================================
# Phase samples
# ================================================================================================

def test_samples_right_and_delay():
    waves, _ = sample_waves()
    result = tm.check_samples(waves, PERIOD, VDD, REF_PERIOD)
    assert result["wrong"] == 0
    assert result["delay"] == pytest.approx(DELAY, abs=2e-12)


def test_samples_far_flip_counted():
    waves, edges = sample_waves(flip=(tm.SETTLE_EDGES + 5, 2))
    result = tm.check_samples(waves, PERIOD, VDD, REF_PERIOD)
    distance = abs(tm.nearest(tm.crossings(waves["time"], waves["v(ph2)"] - waves["v(ph6)"], 0.0),
                              edges[tm.SETTLE_EDGES + 5]))
    assert result["wrong"] == (1 if distance > PERIOD / 16 else 0)
    assert result["worst_wrong"] == pytest.approx(distance, abs=1e-12)


def test_samples_far_flip_with_every_sample_judged():
    waves, _ = sample_waves(flip=(tm.SETTLE_EDGES + 3, 6))
    assert tm.check_samples(waves, PERIOD, VDD, REF_PERIOD, guard=0)["wrong"] == 1


def test_samples_judged_at_the_aperture():
    late = PERIOD / 16 - PERIOD / 32 + 2e-12
    waves, _ = sample_waves(sampling=late)
    assert tm.check_samples(waves, PERIOD, VDD, REF_PERIOD, guard=0, aperture=late)["wrong"] == 0
    assert tm.check_samples(waves, PERIOD, VDD, REF_PERIOD, guard=0, aperture=0)["wrong"] > 0
    assert tm.check_samples(waves, PERIOD, VDD, REF_PERIOD, guard=0, aperture=-late)["wrong"] > 0


def test_samples_missing_output_fails():
    waves, _ = sample_waves()
    del waves["v(s3)"]
    with pytest.raises(tm.MeasureError):
        tm.check_samples(waves, PERIOD, VDD, REF_PERIOD)


def test_samples_mid_level_output_is_wrong():
    waves, _ = sample_waves()
    waves["v(s0)"] = np.full_like(waves["time"], VDD / 2)
    result = tm.check_samples(waves, PERIOD, VDD, REF_PERIOD)
    assert result["wrong"] + result["late"] == 16
    assert result["wrong"] > result["late"]


# ================================================================================================
# Counter
# ================================================================================================

def test_counter_gray_and_skews():
    result = tm.check_counter(counter_waves(), PERIOD, VDD)
    assert result["wrong"] == 0
    assert result["skew_gc"] == pytest.approx(40e-12, abs=1e-12)
    assert result["skew_gh"] == pytest.approx(40e-12, abs=1e-12)


def test_counter_binary_sequence_fails():
    binary = tuple(range(8))
    assert tm.check_counter(counter_waves(sequence=binary), PERIOD, VDD)["wrong"] > 0


def test_counter_reverse_gray_fails():
    reverse = tuple(reversed(tm.GRAY))
    assert tm.check_counter(counter_waves(sequence=reverse), PERIOD, VDD)["wrong"] > 0


def test_counter_missing_copy_fails():
    waves = counter_waves()
    del waves["v(xtdc.gh1)"]
    with pytest.raises(tm.MeasureError):
        tm.check_counter(waves, PERIOD, VDD)


# ================================================================================================
# Sampler offset, resolution and aperture
# ================================================================================================

def ramp_waves(levels, threshold_up, threshold_down):
    """A sampler with hysteresis, one decision a 2.5 ns cycle."""
    cycle = 2.5e-9
    time = grid(cycle * (len(levels) + 1))
    edges = cycle * (np.arange(len(levels)) + 0.5)
    changes, state = [], 0
    for edge, level in zip(edges, levels):
        threshold = threshold_up if state == 0 else threshold_down
        state = int(level > threshold)
        changes.append((edge + DELAY, state))
    return {"time": time, "v(q)": digital(time, changes, 0)}, edges


@pytest.mark.parametrize("up, down", [(0.6e-3, -0.4e-3), (-0.4e-3, -1.4e-3), (1.1e-3, 0.9e-3)])
def test_offset_and_hysteresis(up, down):
    ramp = list(np.linspace(-3e-3, 3e-3, 25))
    levels = ramp + ramp[::-1]
    waves, edges = ramp_waves(levels, up, down)
    offset, hysteresis = tm.sa_offset(waves, edges, levels, VDD)
    assert offset == pytest.approx((up + down) / 2, abs=0.13e-3)
    assert hysteresis == pytest.approx(up - down, abs=0.26e-3)


def test_offset_without_flip_fails():
    ramp = list(np.linspace(-3e-3, 3e-3, 25))
    levels = ramp + ramp[::-1]
    waves, edges = ramp_waves(levels, 5e-3, 5e-3)
    with pytest.raises(tm.MeasureError):
        tm.sa_offset(waves, edges, levels, VDD)


def test_tau_known_slope():
    tau, base = 5e-12, 20e-12
    cycle = 2.5e-9
    levels = []
    for magnitude in (100e-3, 10e-3, 1e-3, 100e-6):
        levels += [magnitude, -magnitude]
    time = grid(cycle * (len(levels) + 1))
    edges = cycle * (np.arange(len(levels)) + 0.5)
    changes = []
    for edge, level in zip(edges, levels):
        delay = base + tau * np.log(100e-3 / abs(level))
        changes.append((edge + delay, int(level > 0)))
    waves = {"time": time, "v(q)": digital(time, changes, 0)}
    slope, large = tm.sa_tau(waves, edges, levels, VDD)
    assert slope == pytest.approx(tau, rel=0.05)
    assert large == pytest.approx(base, abs=1e-12)


def test_aperture_known_answer():
    apertures = []
    for sampling in (8e-12, -5e-12):
        step = PERIOD / 128
        time = grid(3 * PERIOD + 48 * (12 * PERIOD + step) + 3e-9)
        start = 3 * PERIOD - 3 * PERIOD / 16
        edges = start + (12 * PERIOD + step) * np.arange(48)
        ref = digital(time, [(e, 1) for e in edges] + [(e + 1e-9, 0) for e in edges], 0)
        diff = np.sin(2 * np.pi * FREQUENCY * (edges + sampling))
        changes = [(e + DELAY, int(d > 0)) for e, d in zip(edges, diff)]
        waves = {"time": time, "v(ref_clk)": ref, "v(q)": digital(time, changes, 0),
                 "v(inp)": ring(time, 0), "v(inn)": ring(time, 4)}
        apertures.append(tm.aperture(waves, VDD, 12 * PERIOD + step))
    assert apertures[0] == pytest.approx(8e-12, abs=step)
    assert apertures[1] == pytest.approx(-5e-12, abs=step)


# ================================================================================================
# Counter samples and divider capture
# ================================================================================================

def capture_waves(corrupt=False):
    """Counter samplers and a divider capture that copy the counter exactly."""
    waves = counter_waves()
    time = waves["time"]
    ref_period = 9 * PERIOD + PERIOD / 4
    edges = 5 * PERIOD + PERIOD / 8 + ref_period * np.arange(4)
    waves["v(ref_clk)"] = digital(time, [(e, 1) for e in edges] +
                                  [(e + ref_period / 2, 0) for e in edges], 0)
    division = 6 * PERIOD + PERIOD / 2 + 25e-12 + 8 * PERIOD * np.arange(4)
    waves["v(div_clk)"] = digital(time, [(d, 1) for d in division] +
                                  [(d + 2 * PERIOD, 0) for d in division], 0)
    for prefix, source, instants in (("cr", "gc", edges), ("ch", "gh", edges),
                                     ("cd", "gc", division)):
        for bit in range(3):
            node = waves[f"v(xtdc.{source}{bit})"]
            levels = [int(np.interp(t, time, node) > VDD / 2) for t in instants]
            if corrupt and prefix == "cd" and bit == 1:
                levels[2] = 1 - levels[2]
            waves[f"v({prefix}{bit})"] = digital(
                time, [(t + DELAY, level) for t, level in zip(instants, levels)], 0)
    return waves, ref_period


def test_captures_right():
    waves, ref_period = capture_waves()
    assert tm.check_captures(waves, PERIOD, VDD, ref_period)["wrong"] == 0


def test_captures_wrong_bit_counted():
    waves, ref_period = capture_waves(corrupt=True)
    assert tm.check_captures(waves, PERIOD, VDD, ref_period)["wrong"] == 1


def test_captures_missing_divider_fails():
    waves, ref_period = capture_waves()
    del waves["v(div_clk)"]
    with pytest.raises(tm.MeasureError):
        tm.check_captures(waves, PERIOD, VDD, ref_period)


def test_late_output_inside_guard_is_not_wrong():
    waves, edges = sample_waves()
    time = waves["time"]
    index = tm.SETTLE_EDGES + 4
    phase_cross = [tm.crossings(time, waves[f"v(ph{k})"] - waves[f"v(ph{(k + 4) % 8})"], 0.0)
                   for k in range(8)]
    distances = [abs(tm.nearest(phase_cross[k], edges[index])) for k in range(8)]
    near, far = int(np.argmin(distances)), int(np.argmax(distances))
    window = (time > edges[index]) & (time < edges[index] + 300e-12)
    for k, expected in ((near, (0, 1)), (far, (1, 0))):
        trial = dict(waves)
        trial[f"v(s{k})"] = np.where(window, VDD / 2, waves[f"v(s{k})"])
        result = tm.check_samples(trial, PERIOD, VDD, REF_PERIOD)
        assert (result["wrong"], result["late"]) == expected
