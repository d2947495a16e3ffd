"""Cycle counts per divided-clock period"""
import numpy as np


def _edges(values, name):
    edges = np.asarray(values, float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be a 1-D list of times")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} has non-finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return edges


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
