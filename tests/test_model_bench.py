# ------------------------------------------------------------------------------------------------
# test_model_bench.py
# Measurements of the model bench on known inputs
# ------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import model as bench

PERIOD = 240e-12


def test_band_figures_on_a_line_in_period():
    fast = 4.4e9
    step = 0.5e-12 / 64                             # period per code
    frequencies = [1 / (1 / fast + step * code) for code in bench.FINE_POINTS]
    target = 1 / (1 / fast + step * 40)
    code, step_hz, ratio = bench.band_figures(7, frequencies, target)
    assert code == 40
    assert step_hz == pytest.approx(target ** 2 * step)
    assert ratio == pytest.approx(1.0)


def test_band_figures_see_a_steeper_top_half_and_a_reversed_band():
    fast = 4.4e9
    periods = [1 / fast, 1 / fast + 0.5e-12, 1 / fast + 0.5e-12 + 0.55e-12 * 63 / 64]
    _, _, ratio = bench.band_figures(7, [1 / p for p in periods], 4.3e9)
    assert ratio == pytest.approx(1 / 1.1)
    with pytest.raises(bench.MeasurementError):
        bench.band_figures(7, [4.0e9, 4.2e9, 4.4e9], 4.2e9)


def target(gain, ratio=1.0):
    return {"gain_g": gain, "half_step_ratio": ratio}


def test_gain_cases_take_the_worst_target_in_either_order():
    targets = [target(150, 1.02), target(120, 1 / 1.05)]
    low, high = bench.gain_cases(targets)
    assert low == pytest.approx(0.9 / 1.05) and high == pytest.approx(1.1 * 1.05)
    assert bench.gain_cases(targets[::-1]) == (low, high)


def test_gain_register_limits_the_normalised_gain():
    low, high = bench.gain_cases([target(1000)])
    assert high == pytest.approx(511 / 1000)
    low, high = bench.gain_cases([target(30)])
    assert low == pytest.approx(50 / 30)


def test_worst_time_and_a_run_that_never_locked():
    assert bench.worst_time([1.2, 2.5, 0.7], "cold") == (2.5, 0)
    assert bench.worst_time([2.5, 1.2], "cold") == (2.5, 0)
    assert bench.worst_time([1.0, math.nan, math.nan], "cold") == (None, 2)
    with pytest.raises(bench.MeasurementError):
        bench.worst_time([], "cold")


def test_lock_runs_spread_over_the_reference_period():
    cold = [run for run in bench.lock_runs() if run[0] == "cold"]
    assert len(cold) == len(bench.COLD_WORDS) * bench.START_PHASES
    phases = sorted(phase - 0.37 for kind, word, phase in cold if word == 12.0)
    assert phases[0] == pytest.approx(0) and phases[-1] == pytest.approx(12.0 * 7 / 8)


def ring_waves(errors, periods=6, step=0.5e-12, vdd=0.7):
    time = np.arange(0, periods * PERIOD, step)
    nodes = {}
    for node in range(8):
        shifted = time - node * PERIOD / 8 - errors[node]
        nodes[f"ph{node}"] = vdd / 2 * (1 + np.sin(2 * np.pi * shifted / PERIOD))
    return time, nodes


def test_spacing_errors_find_a_late_node_and_its_sign():
    errors = np.zeros(8)
    errors[3], errors[6] = 1.5e-12, -0.8e-12
    time, nodes = ring_waves(errors)
    found = bench.spacing_errors(time, nodes, 0.7, PERIOD, 5 * PERIOD)
    assert found == pytest.approx(errors, abs=0.02e-12)


def test_spacing_errors_need_edges():
    time, nodes = ring_waves(np.zeros(8), periods=2)
    with pytest.raises(bench.MeasurementError):
        bench.spacing_errors(time, nodes, 0.7, 1.5 * PERIOD, 2 * PERIOD)


STAGE = """
.subckt dco_stage in_p in_n out_p out_n vr vdd vss
nmpp out_n in_p vr  vdd pmos_lvt l=40n nfin=448
nmnp out_n in_p vss vss nmos_lvt l=40n nfin=448
nmpn out_p in_n vr  vdd pmos_lvt l=40n nfin=448 $ comment
nmnn out_p in_n vss vss nmos_lvt l=40n nfin=448
nlpp out_p out_n vr  vdd pmos_lvt l=40n nfin=336
nlnp out_p out_n vss vss nmos_lvt l=40n nfin=336
.ends dco_stage
"""


def test_noise_deck_drives_every_terminal_of_the_node_devices(tmp_path):
    netlist = tmp_path / "dco.sp"
    netlist.write_text(STAGE)
    devices = bench.stage_devices(netlist)
    assert set(devices) == set(bench.NODE_DEVICES)
    values = {"ph0": [0.35], "ph3": [0.1], "ph4": [0.6], "vr": [0.65]}
    deck = bench.noise_deck(tmp_path / "header.sp", devices, 0.7, values, 0)
    assert "nmpn_x drain gate_ring vr vdd pmos_lvt" in deck
    assert "nlnp_x drain gate_latch 0 0 nmos_lvt" in deck
    assert "vgr   gate_ring  0 0.1 ac 1" in deck
    assert ".option sparse" in deck


def test_stage_without_its_devices_fails(tmp_path):
    netlist = tmp_path / "dco.sp"
    netlist.write_text(STAGE.replace("nlnp", "nxyz"))
    with pytest.raises(bench.MeasurementError):
        bench.stage_devices(netlist)
    netlist.write_text("* nothing here\n")
    with pytest.raises(bench.MeasurementError):
        bench.stage_devices(netlist)


# ------------------------------------------------------------------------------------------------
# Band search and the gain register
# ------------------------------------------------------------------------------------------------

def mid_hz(band):
    return 1 / (1 / 5.3e9 + 3e-12 * band)


def fake_runs(monkeypatch, shift=0):
    """Fine-mid runs of a DCO 3 ps slower a band, shift bands away from the anchors' line."""
    runs = []

    def measure(header, netlist, folder, codes, anchors, name):
        runs.append([band for band, _fine in codes])
        return [mid_hz(band + shift) for band, _fine in codes]

    monkeypatch.setattr(bench.dco, "measure", measure)
    return runs


def anchors_for_mids():
    """The ends of the range on the line in period through the fine-mid frequencies."""
    slope = 3e-12 / bench.dco.BAND_IN_FINE_CODES
    fast = 1 / (1 / mid_hz(0) - 64 * slope)
    slow = 1 / (1 / mid_hz(31) + 64 * slope)
    return [(0, 0, fast), (31, 128, slow)]


def nearest_band(target, shift=0):
    return min(range(32), key=lambda band: abs(mid_hz(band + shift) - target))


def test_band_search_picks_the_nearest_mid_with_its_neighbours(monkeypatch):
    runs = fake_runs(monkeypatch)
    bands, mids = bench.target_bands("h", "n", "f", anchors_for_mids())
    assert bands == [nearest_band(target) for target in bench.TARGETS_HZ]
    for band in bands:
        assert {band - 1, band, band + 1} <= set(mids)
        assert mids[band] == mid_hz(band)
    assert len(runs) == 1


def test_band_search_walks_from_a_wrong_guess_and_measures_no_band_twice(monkeypatch):
    runs = fake_runs(monkeypatch, shift=3)      # the DCO runs three bands slower than the guess
    bands, mids = bench.target_bands("h", "n", "f", anchors_for_mids())
    assert bands == [nearest_band(target, 3) for target in bench.TARGETS_HZ]
    measured = [band for run in runs for band in run]
    assert len(measured) == len(set(measured)) == len(mids)
    assert len(runs) >= 3


def step_targets(gains):
    return [{"target_hz": hertz, "step_hz": bench.REFERENCE_HZ / gain}
            for hertz, gain in zip(bench.TARGETS_HZ, gains)]


def test_gain_outside_names_a_gain_beyond_either_end_of_the_register():
    assert bench.gain_outside(step_targets([174, 134, 101])) is None
    # the first sweep word, 9 + 2^-9, lies a little above the 3.6 GHz target
    assert bench.gain_outside(step_targets([2750, 134, 101])).startswith("G = 26")
    assert bench.gain_outside(step_targets([174, 134, 40])) is not None
