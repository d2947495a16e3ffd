"""Cycle-count tests"""
import math

import numpy as np
import pytest

from clamon.count import count_error, cycles_per_period, edge_delay, miscounted, window_mean

PERIOD = 200e-12
DELAY = 37e-12


def divided(clock, n, first=2):
    """Divided edges DELAY after every n-th clock edge."""
    return clock[first::n] + DELAY


def test_exact_ratio():
    clock = np.arange(100) * PERIOD
    counts = cycles_per_period(clock, divided(clock, 20))
    assert counts == [20, 20, 20, 20]
    assert count_error(counts, 20) == 0


def test_long_period():
    clock = np.arange(100) * PERIOD
    edges = np.array([2, 22, 43, 63]) * PERIOD + DELAY
    counts = cycles_per_period(clock, edges)
    assert counts == [20, 21, 20]
    assert count_error(counts, 20) == 1


def test_short_period_and_order():
    assert count_error([20, 18, 21], 20) == 2
    assert count_error([21, 18, 20], 20) == 2
    assert count_error([12, 18], 10) == 8


def test_edge_near_divided_edge():
    clock = np.arange(60) * PERIOD
    shift = 5e-12

    # ring edge 5 ps before a divided edge goes to the period before it
    edges = np.array([1 * PERIOD + shift, 21 * PERIOD + shift, 41 * PERIOD - shift])
    assert cycles_per_period(clock, edges) == [20, 19]

    # ring edge 5 ps after a divided edge goes to the period it opens
    edges = np.array([1 * PERIOD - shift, 21 * PERIOD - shift, 41 * PERIOD + shift])
    assert cycles_per_period(clock, edges) == [20, 21]


def test_bad_input_fails():
    clock = np.arange(50) * PERIOD
    with pytest.raises(ValueError):
        cycles_per_period(clock[::-1], divided(clock, 10))
    with pytest.raises(ValueError):
        cycles_per_period(clock, divided(clock, 10)[::-1])
    with pytest.raises(ValueError):
        cycles_per_period([], divided(clock, 10))
    with pytest.raises(ValueError):
        cycles_per_period(clock, [DELAY])
    with pytest.raises(ValueError):
        cycles_per_period(np.append(clock, math.nan), divided(clock, 10))
    with pytest.raises(ValueError):
        cycles_per_period(clock, [1e-9, math.nan, 3e-9])
    with pytest.raises(ValueError):
        count_error([], 20)
    with pytest.raises(ValueError):
        count_error([20, math.nan], 20)
    with pytest.raises(ValueError):
        count_error([20], 0)


def test_miscounted():
    assert miscounted([20, 21, 20], 20, 2) == 1
    assert miscounted([19, 20, 22], 20, 3) == 2
    assert miscounted([20], 20, 2) == 1
    assert miscounted([], 20, 2) == 2
    with pytest.raises(ValueError):
        miscounted([20], 20, 0)


def test_edge_delay():
    clock = np.arange(100) * PERIOD
    assert edge_delay(clock, divided(clock, 20)) == pytest.approx(DELAY, abs=1e-15)

    # a delay past half a period still goes to the edge before
    late = clock[3::20] + 150e-12
    assert edge_delay(clock, late) == pytest.approx(150e-12, abs=1e-15)
    with pytest.raises(ValueError):
        edge_delay(clock + 1e-9, [0.5e-9, 4.5e-9])
    with pytest.raises(ValueError):
        edge_delay(clock, [])


def test_window_mean():
    time = np.linspace(0, 4e-9, 4001)
    square = np.where((time % 1e-9) < 0.25e-9, 1.0, 0.0)
    assert window_mean(time, square, 0, 4e-9) == pytest.approx(0.25, abs=0.01)
    ramp = time / 4e-9
    assert window_mean(time, ramp, 1e-9, 3e-9) == pytest.approx(0.5, abs=1e-6)
    assert window_mean(time, -ramp, 0.5e-9, 1e-9) == pytest.approx(-0.1875, abs=1e-6)
    with pytest.raises(ValueError):
        window_mean(time, ramp[:-1], 0, 1e-9)
    with pytest.raises(ValueError):
        window_mean(time, np.where(time > 2e-9, math.nan, ramp), 0, 3e-9)
    with pytest.raises(ValueError):
        window_mean(time, ramp, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        window_mean(time[::-1], ramp, 1e-9, 2e-9)
