"""Waveform measurements"""
import numpy as np


def crossings(time, voltage, level, rising=True):
    """Times at which voltage crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise ValueError("time and voltage must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(voltage)) or np.any(np.diff(time) < 0):
        raise ValueError("waveform has non-finite values or time runs backwards")
    above = voltage > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, voltage, level, skip=1):
    """Mean frequency over whole rising-edge periods, after skipping the first edges."""
    edges = crossings(time, voltage, level)[skip:]
    if edges.size < 2:
        raise ValueError("fewer than two rising edges to measure a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_times(values, name):
    """Edge times as a 1-D float array, finite and strictly increasing (an empty list passes)."""
    edges = np.asarray(values, float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be a 1-D list of times")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} has non-finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return edges
