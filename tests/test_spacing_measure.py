# ------------------------------------------------------------------------------------------------
# test_spacing_measure.py
# Phase-spacing arithmetic on synthetic ring edges
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import spacing

PERIOD = 1 / 3.6e9
PS = 1e-12
OFFSETS = np.array([0.0, 1.0, -2.0, 0.5, 3.0, -1.0, 0.0, 2.0]) * PS


def ring_edges(offsets=OFFSETS, periods=14, first=0.4e-9, lengths=None):
    """Rising edges of the eight nodes, ph(k) k/8 of each period after ph0 plus its offset."""
    if lengths is None:
        lengths = np.full(periods, PERIOD)
    starts = first + np.concatenate(([0.0], np.cumsum(lengths)))
    nodes = [starts.copy()]
    for node in range(1, 8):
        nodes.append(starts[:-1] + node * lengths / 8 + offsets[node])
    return nodes


# ------------------------------------------------------------------------------------------------
# Node errors
# ------------------------------------------------------------------------------------------------

def test_known_offsets_come_back():
    errors = spacing.node_errors(ring_edges(), start=0.3e-9)
    assert errors == pytest.approx(OFFSETS, abs=1e-16)


def test_doubled_offsets_double():
    errors = spacing.node_errors(ring_edges(2 * OFFSETS), start=0.3e-9)
    assert errors[4] == pytest.approx(6 * PS, abs=1e-16)


def test_late_edge_is_positive():
    offsets = np.zeros(8)
    offsets[3] = 4 * PS
    errors = spacing.node_errors(ring_edges(offsets), start=0.3e-9)
    assert errors[3] == pytest.approx(4 * PS, abs=1e-16)
    assert errors[3] > 0


def test_each_period_uses_its_own_length():
    lengths = PERIOD * (1 + 0.01 * np.tile([1, -1], 7))
    errors = spacing.node_errors(ring_edges(lengths=lengths), start=0.3e-9)
    assert errors == pytest.approx(OFFSETS, abs=1e-16)


def test_edges_before_start_are_left_out():
    nodes = ring_edges()
    nodes[5] = nodes[5].copy()
    nodes[5][:3] += 5 * PS
    late_start = nodes[0][3] - 1e-13
    errors = spacing.node_errors(nodes, start=late_start)
    assert errors[5] == pytest.approx(OFFSETS[5], abs=1e-16)


def test_swapped_nodes_raise():
    nodes = ring_edges()
    nodes[1], nodes[2] = nodes[2], nodes[1]
    with pytest.raises(spacing.MeasurementError):
        spacing.node_errors(nodes, start=0.3e-9)


def test_missing_or_garbled_edges_raise():
    with pytest.raises(spacing.MeasurementError):
        spacing.node_errors(ring_edges()[:7], start=0.3e-9)
    nodes = ring_edges()
    nodes[6] = []
    with pytest.raises(spacing.MeasurementError):
        spacing.node_errors(nodes, start=0.3e-9)
    nodes = ring_edges()
    nodes[2] = ["garbled"] * len(nodes[2])
    with pytest.raises(spacing.MeasurementError):
        spacing.node_errors(nodes, start=0.3e-9)
    nodes = ring_edges()
    nodes[4] = nodes[4].copy()
    nodes[4][2] = np.nan
    with pytest.raises(spacing.MeasurementError):
        spacing.node_errors(nodes, start=0.3e-9)


def test_too_few_periods_raise():
    with pytest.raises(spacing.MeasurementError):
        spacing.node_errors(ring_edges(periods=9), start=0.3e-9, periods=10)


# ------------------------------------------------------------------------------------------------
# Worst over runs and frequency
# ------------------------------------------------------------------------------------------------

def test_worst_error_in_both_orders():
    small = OFFSETS
    large = np.zeros(8)
    large[6] = -4 * PS
    assert spacing.worst_error([small, large]) == pytest.approx(4 * PS)
    assert spacing.worst_error([large, small]) == pytest.approx(4 * PS)


def test_worst_error_rejects_bad_runs():
    with pytest.raises(spacing.MeasurementError):
        spacing.worst_error([])
    with pytest.raises(spacing.MeasurementError):
        spacing.worst_error([OFFSETS[:7]])
    with pytest.raises(spacing.MeasurementError):
        spacing.worst_error([["garbled"] * 8])


def test_frequency_known_answer():
    nodes = ring_edges()
    assert spacing.frequency(nodes[0], 0.3e-9) == pytest.approx(3.6e9, rel=1e-9)
    with pytest.raises(spacing.MeasurementError):
        spacing.frequency(nodes[0][:5], 0.3e-9)
