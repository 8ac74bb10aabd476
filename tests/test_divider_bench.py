# ------------------------------------------------------------------------------------------------
# test_divider_bench.py
# Stimulus and read-back checks of the divider bench
# ------------------------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import divider
from measure import divider as divider_deck
from measure import edges, spice

VDD    = 0.7
PERIOD = 1 / 5.8e9
DELAY  = 44e-12


def level(points, time):
    """Value of a PWL list at a time."""
    times = [point[0] for point in points]
    values = [point[1] for point in points]
    return np.interp(time, times, values)


def ratio_at(bits, time):
    return sum(1 << index for index in range(6) if level(bits[index], time) > VDD / 2)


def test_schedule_presents_each_ratio_after_its_edge():
    segments, _, bits, stop = divider.schedule(PERIOD, VDD, DELAY)
    assert stop > segments[-1]["end"]
    for segment in segments:
        ratios = segment["ratios"]
        edge = segment["release"] + 1.5 * PERIOD + DELAY
        assert ratio_at(bits, edge - PERIOD / 2) == ratios[0]
        for index, ratio in enumerate(ratios[1:]):
            # just before the next edge the new ratio must be in place
            edge += ratios[index] * PERIOD
            assert ratio_at(bits, edge - PERIOD / 2) == ratio


def test_schedule_changes_inside_the_window():
    segments, _, bits, _ = divider.schedule(PERIOD, VDD, DELAY)
    ratios = segments[1]["ratios"]
    edge = segments[1]["release"] + 1.5 * PERIOD + DELAY
    for index in range(len(ratios) - 1):
        assert ratio_at(bits, edge - 1e-12) == ratios[index]
        assert ratio_at(bits, edge + 0.42e-9) == ratios[index + 1]
        edge += ratios[index] * PERIOD


def test_restart_held_until_each_release():
    segments, restart, _, _ = divider.schedule(PERIOD, VDD, DELAY)
    for segment in segments:
        assert level(restart, segment["release"] - PERIOD) == pytest.approx(VDD)
        assert level(restart, segment["release"] + PERIOD) == pytest.approx(0.0)


def test_measure_rejects_missing_columns(tmp_path):
    np.savetxt(tmp_path / "waves.txt", np.zeros((10, 8)))
    segments, _, _, _ = divider.schedule(PERIOD, VDD, DELAY)
    with pytest.raises(spice.SimulationError):
        divider.measure(tmp_path, segments, VDD, PERIOD)


def test_corner_key_falls_back_on_process():
    assert divider.corner_key({"corner": "ss_wire2", "process": "ss"}) == "ss"
    assert divider.corner_key({"corner": "ff", "process": "tt"}) == "ff"


def test_corner_key_unknown_corner_raises():
    with pytest.raises(spice.SimulationError):
        divider.corner_key({"corner": "other", "process": "other"})


def test_late_change_leaves_ratio_4_room():
    assert divider.late_change(1 / 5.0e9) == pytest.approx(divider.LATE_CHANGE)
    assert divider.late_change(1 / 12.0e9) == pytest.approx(3 / 12.0e9)
    assert divider.late_change(1 / 12.0e9) < 3.5 / 12.0e9 - 10e-12


# ------------------------------------------------------------------------------------------------
# Read-back on an ideal divider
# ------------------------------------------------------------------------------------------------

def ideal_waves(segments, restart, bits, stop, stretch=None, slip=None, clock_scale=1.0):
    """Waves of a divider that keeps its contract: clk4 rises at k T and clk0 at (k + 1/2) T,
    div_clk rises one period after the clk4 edge taking the release and then every ratio
    presented one cycle before. stretch=(segment, interval) doubles one interval, and
    slip=(segment, edge) moves one edge half a period late."""
    time = np.arange(0.0, stop, PERIOD / 40)
    phase = (time / (PERIOD * clock_scale)) % 1.0
    clk4 = np.where(phase < 0.5, VDD, 0.0)
    clk0 = VDD - clk4
    div = np.zeros_like(time)
    for number, segment in enumerate(segments):
        edge = (np.floor(segment["release"] / PERIOD) + 2) * PERIOD + DELAY
        for index, ratio in enumerate(segment["ratios"]):
            rise = edge + (PERIOD / 2 if slip == (number, index) else 0.0)
            div[(time >= rise) & (time < edge + 2 * PERIOD)] = VDD
            if index < len(segment["ratios"]) - 1:
                doubled = stretch == (number, index)
                edge += ratio * PERIOD * (2 if doubled else 1)
    columns = [clk0, clk4, div, level(restart, time)] + [level(bits[i], time) for i in range(5)]
    data = np.column_stack([part for column in columns for part in (time, column)])
    return data


def write(tmp_path, data):
    np.savetxt(tmp_path / "waves.txt", data, fmt="%.7e")
    return tmp_path


@pytest.fixture
def stimulus():
    return divider.schedule(PERIOD, VDD, DELAY)


def test_measure_known_answer(tmp_path, stimulus):
    segments, restart, bits, stop = stimulus
    folder = write(tmp_path, ideal_waves(*stimulus))
    wrong, lead, latency, earliest, latest = divider.measure(folder, segments, VDD, PERIOD)
    assert (wrong, lead, latency) == (0, 1, 1)
    assert earliest == pytest.approx(divider.DATA_EDGE / 2, abs=2e-12)
    assert latest == pytest.approx(divider.late_change(PERIOD) + divider.DATA_EDGE / 2, abs=2e-12)


def test_measure_catches_swapped_clocks(tmp_path, stimulus):
    segments, *_ = stimulus
    data = ideal_waves(*stimulus)
    data[:, [1, 3]] = data[:, [3, 1]]
    wrong, lead, *_ = divider.measure(write(tmp_path, data), segments, VDD, PERIOD)
    assert lead != 1
    assert wrong > 0


def test_measure_catches_a_late_release(tmp_path, stimulus):
    segments, restart, bits, stop = stimulus
    late = [(time + 0.5 * PERIOD if time > 0 else time, value) for time, value in restart]
    folder = write(tmp_path, ideal_waves(segments, late, bits, stop))
    assert divider.measure(folder, segments, VDD, PERIOD)[0] > 0


@pytest.mark.parametrize("segment", [0, 1])
def test_measure_catches_a_doubled_interval(tmp_path, stimulus, segment):
    segments, *_ = stimulus
    folder = write(tmp_path, ideal_waves(*stimulus, stretch=(segment, 5)))
    assert divider.measure(folder, segments, VDD, PERIOD)[0] > 0


@pytest.mark.parametrize("segment", [0, 1])
def test_measure_catches_an_edge_half_a_period_late(tmp_path, stimulus, segment):
    segments, *_ = stimulus
    folder = write(tmp_path, ideal_waves(*stimulus, slip=(segment, 7)))
    assert divider.measure(folder, segments, VDD, PERIOD)[0] > 0


def test_measure_catches_a_clock_at_half_rate(tmp_path, stimulus):
    segments, *_ = stimulus
    folder = write(tmp_path, ideal_waves(*stimulus, clock_scale=2.0))
    assert divider.measure(folder, segments, VDD, PERIOD)[0] > 0


def test_measure_garbled_waves_raise(tmp_path, stimulus):
    segments, *_ = stimulus
    (tmp_path / "waves.txt").write_text("0 0.7 0 garbled\n")
    with pytest.raises(spice.SimulationError):
        divider.measure(tmp_path, segments, VDD, PERIOD)
    data = ideal_waves(*stimulus)
    data[100, 5] = np.nan
    with pytest.raises((spice.SimulationError, edges.WaveformError)):
        divider.measure(write(tmp_path, data), segments, VDD, PERIOD)


# ------------------------------------------------------------------------------------------------
# Highest band
# ------------------------------------------------------------------------------------------------

def runs_failing_above(limit_ghz, band_ghz):
    """A divider that counts right up to limit_ghz, on a DCO whose band b runs at band_ghz[b]."""
    tried = []

    def run_band(band):
        tried.append(band)
        return {"wrong_counts": int(band_ghz[band] > limit_ghz), "frequency_ghz": band_ghz[band]}
    return run_band, tried


BAND_GHZ = [12.0 - 0.28 * band for band in range(32)]


def test_band_0_passing_runs_once():
    run_band, tried = runs_failing_above(13.0, BAND_GHZ)
    assert divider.fastest_passing_band(run_band) == (0, {"wrong_counts": 0, "frequency_ghz": 12.0})
    assert tried == [0]


@pytest.mark.parametrize("limit", [11.9, 10.0, 8.5, 3.4])
def test_fastest_passing_band_known_answer(limit):
    run_band, _ = runs_failing_above(limit, BAND_GHZ)
    band, figures = divider.fastest_passing_band(run_band)
    assert band == min(b for b, ghz in enumerate(BAND_GHZ) if ghz <= limit)
    assert figures["wrong_counts"] == 0
    assert figures["frequency_ghz"] == BAND_GHZ[band]


def test_no_passing_band_raises():
    run_band, _ = runs_failing_above(1.0, BAND_GHZ)
    with pytest.raises(spice.SimulationError):
        divider.fastest_passing_band(run_band)


# ------------------------------------------------------------------------------------------------
# Sine tap clocks
# ------------------------------------------------------------------------------------------------

def sine_sources(text):
    """(offset, amplitude, frequency, phase in degrees) of va and vb."""
    found = re.findall(r"^(v[ab]) c[ab] 0 sin\((\S+) (\S+) (\S+) 0 0 (\S+)\)$", text, re.M)
    return {name: [float(word) for word in words] for name, *words in found}


def level_of(source, time):
    offset, amplitude, frequency, phase = source
    return offset + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))


def test_sine_clocks_cross_half_supply_at_the_pulse_edges():
    sources = sine_sources(divider_deck.sine_tap_clocks(PERIOD, VDD, 3e-15))
    middle = PERIOD / 2 + divider_deck.EDGE / 2
    assert sources["va"][2] == pytest.approx(1 / PERIOD, rel=1e-6)
    for time, rising in ((middle, True), (middle + PERIOD / 2, False), (middle + PERIOD, True)):
        assert level_of(sources["va"], time) == pytest.approx(VDD / 2, abs=1e-6)
        assert (level_of(sources["va"], time + 1e-12) > VDD / 2) == rising
        assert (level_of(sources["vb"], time + 1e-12) > VDD / 2) != rising


def test_deck_keeps_pulses_unless_asked():
    bits = [[(0.0, 0.0)] for _ in range(6)]
    plain = divider_deck.deck("h.sp", "n.sp", PERIOD, VDD, [(0.0, VDD)], bits, 1e-9)
    sine = divider_deck.deck("h.sp", "n.sp", PERIOD, VDD, [(0.0, VDD)], bits, 1e-9, steps=25,
                             sine=True)
    assert "va ca 0 pulse(" in plain and not sine_sources(plain)
    assert "pulse(" not in sine and set(sine_sources(sine)) == {"va", "vb"}
    assert f"tran {PERIOD / 25:.4e} " in sine
