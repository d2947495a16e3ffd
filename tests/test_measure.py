"""Waveform measurements"""
import numpy as np
import pytest

from clamon.measure import crossings, edge_times, frequency

TIME = np.linspace(0, 2e-9, 4001)
SQUARE = 0.35 + 0.35 * np.tanh(np.sin(2 * np.pi * 5e9 * TIME) * 20)


def test_rising_and_falling_edges_differ_by_half_period():
    rising = crossings(TIME, SQUARE, 0.35)
    falling = crossings(TIME, SQUARE, 0.35, rising=False)
    assert rising[1:4] == pytest.approx([0.2e-9, 0.4e-9, 0.6e-9], abs=1e-13)
    assert falling[:3] == pytest.approx([0.1e-9, 0.3e-9, 0.5e-9], abs=1e-13)


def test_frequency_of_known_square():
    assert frequency(TIME, SQUARE, 0.35) == pytest.approx(5e9, rel=1e-4)
    slow = 0.35 + 0.35 * np.tanh(np.sin(2 * np.pi * 2.5e9 * TIME) * 20)
    assert frequency(TIME, slow, 0.35) == pytest.approx(2.5e9, rel=1e-4)


def test_interpolates_between_samples():
    assert crossings([0, 1e-12], [0, 0.7], 0.35) == pytest.approx([0.5e-12])
    assert crossings([0, 1e-12], [0, 0.7], 0.175) == pytest.approx([0.25e-12])


@pytest.mark.parametrize("time, voltage", [
    ([0], [0]), ([0, 1, 2], [0, 1]), ([0, 2, 1], [0, 1, 0]), ([0, 1, 2], [0, np.nan, 1]),
])
def test_crossings_reject_garbled_waveforms(time, voltage):
    with pytest.raises(ValueError):
        crossings(time, voltage, 0.5)


def test_frequency_needs_two_edges():
    with pytest.raises(ValueError):
        frequency(TIME[:500], SQUARE[:500], 0.35)


@pytest.mark.parametrize("values", [[[1.0, 2.0]], [2.0, 1.0], [1.0, 1.0], [1.0, np.inf]])
def test_edge_times_reject_bad_lists(values):
    with pytest.raises(ValueError):
        edge_times(values, "edges")
