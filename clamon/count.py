"""Cycle counts per divided-clock period"""
import numpy as np

from clamon.measure import edge_times as _edges


def cycles_per_period(clock_edges, divided_edges):
    """Input rising edges counted in each divided-clock period [d_i, d_i+1)."""
    clock = _edges(clock_edges, "clock edges")
    divided = _edges(divided_edges, "divided edges")
    if clock.size == 0:
        raise ValueError("no clock edges")
    if divided.size < 2:
        raise ValueError("fewer than two divided edges, so no whole period")

    # Count edges at or after each divided edge, before the next
    index = np.searchsorted(clock, divided, side="left")
    return [int(count) for count in np.diff(index)]


def count_error(counts, n):
    """Largest |count - n| over the periods."""
    if n <= 0 or int(n) != n:
        raise ValueError(f"ratio {n} is not a positive integer")
    counts = np.asarray(counts, float)
    if counts.ndim != 1 or counts.size == 0:
        raise ValueError("no counts")
    if not np.all(np.isfinite(counts)):
        raise ValueError("counts have non-finite values")
    return int(np.max(np.abs(counts - n)))


def miscounted(counts, n, periods):
    """Periods whose count is not n, plus any of the expected periods that never came."""
    if periods < 1:
        raise ValueError("expected periods must be one or more")
    wrong = sum(1 for count in counts if count != n)
    return wrong + max(0, periods - len(counts))


def edge_delay(clock_edges, divided_edges):
    """Mean time from the last clock edge before each divided edge to that divided edge."""
    clock = _edges(clock_edges, "clock edges")
    divided = _edges(divided_edges, "divided edges")
    if divided.size == 0:
        raise ValueError("no divided edges")
    before = np.searchsorted(clock, divided, side="left") - 1
    if np.any(before < 0):
        raise ValueError("a divided edge has no clock edge before it")
    return float(np.mean(divided - clock[before]))


def window_mean(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop]."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ValueError("time points must be finite, in order, and two or more")
    if values.shape != time.shape or not np.all(np.isfinite(values)):
        raise ValueError("values must be finite and match the time points")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("window lies outside the waveform")

    # Interpolate the window ends so a coarse grid gives no edge bias
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t) / (stop - start))
