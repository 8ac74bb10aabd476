# ------------------------------------------------------------------------------------------------
# test_bench_plans.py
# DCO and TDC bench run plans and decks
# ------------------------------------------------------------------------------------------------
import re

import pytest

from benches import dco as dco_bench
from benches import tdc as tdc_bench
from measure import dco, system

GHZ     = 1e9
ANCHORS = [(0, 0, 5.0 * GHZ), (31, 128, 1.0 * GHZ)]


# ------------------------------------------------------------------------------------------------
# DCO band table
# ------------------------------------------------------------------------------------------------

def test_table_keeps_fifty_steps_a_cycle_on_fast_points():
    point, = dco_bench.table_points([(0, 0)], ANCHORS)
    assert point.step == pytest.approx(1 / (50 * 5.0 * GHZ), rel=1e-3)
    assert point.settle == pytest.approx(1 / (5.0 * GHZ), rel=1e-3)


def test_table_caps_the_step_on_slow_points():
    point, = dco_bench.table_points([(31, 128)], ANCHORS)
    assert point.step == pytest.approx(dco_bench.SLOW_MAX_STEP)
    assert point.step > dco.MAX_STEP_S


def test_table_keeps_the_search_cap_above_the_slow_limit():
    anchors = [(0, 0, 5.0 * GHZ), (31, 128, 1.5 * GHZ)]
    for point in dco_bench.table_points([(b, 0) for b in range(32)], anchors):
        guess, = dco.guesses([(point.band, point.fine)], anchors)
        if guess >= dco_bench.SLOW_HZ:
            assert point.step == pytest.approx(min(1 / (50 * guess), dco.MAX_STEP_S), rel=1e-3)
        else:
            assert dco.MAX_STEP_S < point.step <= dco_bench.SLOW_MAX_STEP


def test_table_stop_leaves_room_for_a_rise_and_one_period():
    for point in dco_bench.table_points([(0, 0), (16, 64), (31, 128)], ANCHORS):
        guess, = dco.guesses([(point.band, point.fine)], ANCHORS)
        assert point.stop - point.settle >= 2 / guess
        assert point.stop - point.settle < 3 / guess


def test_table_points_follow_the_codes_in_order():
    codes = [(31, 128), (0, 0), (5, 64)]
    points = dco_bench.table_points(codes, ANCHORS)
    assert [(p.band, p.fine) for p in points] == codes
    assert points[0].stop > points[2].stop > points[1].stop


def test_lock_codes_takes_given_anchors(monkeypatch):
    def no_anchors(*_args):
        raise AssertionError("anchors measured again")

    def measure(_header, _netlist, _folder, codes, *_rest):
        return [1 / (200e-12 + 7e-12 * band + 10.5e-12 * fine / 128) for band, fine in codes]

    monkeypatch.setattr(dco, "anchors_for", no_anchors)
    monkeypatch.setattr(dco, "measure", measure)
    band, _fine, _step = dco.lock_codes(4.0 * GHZ, "h", "n", "f",
                                        [(0, 0, 5.0 * GHZ), (31, 128, 1 / 427.5e-12)])
    assert band == 6


# ------------------------------------------------------------------------------------------------
# TDC sweep placement
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, launch", [(4.8e9, 2.13e-9), (3.6e9, 2.83e-9),
                                               (3.6e9, 0.33e-9), (4.8e9, 3.9e-9)])
def test_sweep_starts_early_on_divider_edges(frequency, launch):
    period, delay = 1 / frequency, 20e-12
    edges = tdc_bench.place_sweep(launch, period, delay)
    assert tdc_bench.SWEEP_START <= edges[0] < tdc_bench.SWEEP_START + 9 * period
    cycles = [(edge + delay + offset * period - launch) / (9 * period)
              for edge, offset in zip(edges, tdc_bench.OFFSETS)]
    assert cycles == pytest.approx([round(cycle) for cycle in cycles], abs=1e-6)
    counts = [round(cycle - cycles[0]) for cycle in cycles]
    assert counts == [0, 1, 1, 2, 3, 4, 4, 5]


@pytest.mark.parametrize("frequency", [4.8e9, 3.6e9])
def test_sweep_keeps_a_period_of_low_reference(frequency):
    period = 1 / frequency
    edges = tdc_bench.place_sweep(2.13e-9, period, 20e-12)
    gaps = [(later - earlier) / period for earlier, later in zip(edges, edges[1:])]
    assert min(gaps) >= 4.92 + 1.0
    assert max(gaps) < 7.3
    assert (edges[-1] - edges[0]) / period == pytest.approx(46.45, abs=0.01)


def test_sweep_depends_on_the_divider_phase_alone():
    period = 1 / 4.8e9
    early = tdc_bench.place_sweep(2.13e-9, period, 20e-12)
    late = tdc_bench.place_sweep(2.13e-9 + 9 * period, period, 20e-12)
    assert late == pytest.approx(early)


def test_sweep_offsets_cover_every_code_count_and_sixteenth():
    offsets = tdc_bench.OFFSETS
    assert len(offsets) == 8
    assert max(abs(offset) for offset in offsets) < 3.9 - 0.1
    assert min(offsets) < -3.5 and max(offsets) > 3.5
    assert sorted(int(offset // 1) for offset in offsets) == list(range(-4, 4))
    eighths = [(offset % 1) * 8 for offset in offsets]
    assert sorted(int(eighth) for eighth in eighths) == list(range(8))
    assert sorted(round((eighth % 1) * 16) for eighth in eighths) == list(range(1, 16, 2))


def test_divider_cycles_leave_a_period_of_low_reference():
    assert tdc_bench.divider_cycles((0.5, -0.5)) == (0, 1)
    assert tdc_bench.divider_cycles((3.5, -3.5)) == (0, 0)
    assert tdc_bench.divider_cycles((-3.5, 3.5)) == (0, 2)


def test_sweep_without_a_period_fails():
    with pytest.raises(tdc_bench.MeasurementError):
        tdc_bench.place_sweep(2e-9, 0.0, 20e-12)


def test_output_stand_in_keeps_the_divider():
    deck = system.system_deck("header.sp", "netlist.sp", 0.7, 3, 60, 1e-9, ["ph0"],
                              output_stand_in=True)
    assert re.search(r"^xdiv .* divider$", deck, re.M)
    assert not re.search(r"^xout ", deck, re.M)
    inverters = re.findall(r"^nout_[pn]_(clk[04]) out_\1 \1 .* nfin=2 asej=", deck, re.M)
    assert sorted(inverters) == ["clk0", "clk0", "clk4", "clk4"]
    assert not re.search(r"\bout_[pn]\b", deck)


def test_full_deck_keeps_the_output_buffer():
    deck = system.system_deck("header.sp", "netlist.sp", 0.7, 3, 60, 1e-9, ["ph0"])
    assert re.search(r"^xout clk0 clk4 out_p out_n sup_out 0 out_buffer$", deck, re.M)
    assert "nout_" not in deck


# ------------------------------------------------------------------------------------------------
# Reference edges of the sweep deck
# ------------------------------------------------------------------------------------------------

def test_reference_edges_give_one_pulse_each():
    period = 2e-9
    source, corners = system.edge_lines([1e-9, 3.1e-9, 5.05e-9], period)
    values = " ".join(line.lstrip("+ ") for line in source[1:]).rstrip(")").split()
    times = [float(value) for value in values[0::2]]
    levels = values[1::2]
    rises = [times[index - 1] for index in range(1, len(levels))
             if levels[index] == "{vdd}" and levels[index - 1] == "0"]
    assert rises == pytest.approx([1e-9, 3.1e-9, 5.05e-9])
    assert times[3] - times[1] == pytest.approx(period / 2)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    corner_values = " ".join(line.lstrip("+ ") for line in corners[1:-1]).rstrip(")").split()
    corner_times = [float(value) for value in corner_values[0::2]]
    assert len(corner_times) == 1 + 3 * 12
    assert corner_times[1] == pytest.approx(1e-9 + 20e-12)
    assert corner_times[12] == pytest.approx(1e-9 + 75e-12)


@pytest.mark.parametrize("edges", [[3e-9, 1e-9], [1e-9, 1.5e-9], []])
def test_reference_edges_out_of_order_or_too_close_fail(edges):
    with pytest.raises(system.MeasurementError):
        system.edge_lines(edges, 2e-9)
