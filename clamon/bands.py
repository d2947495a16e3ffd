"""Band coverage of the ring oscillator"""
import numpy as np

from clamon import measure


def _check(*columns):
    arrays = [np.asarray(column, float) for column in columns]
    size = arrays[0].shape
    if len(size) != 1 or size[0] < 1 or any(array.shape != size for array in arrays):
        raise ValueError("band columns must be equal 1-D arrays")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("band columns hold non-finite values")
    return arrays


def limits(table):
    """Lowest and highest frequency of each band over the control window.

    table: one row per band, one column per control voltage.
    """
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] < 2:
        raise ValueError("need one row per band and at least two control voltages")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("a band has a missing or non-positive frequency")
    return table.min(axis=1), table.max(axis=1)


def overlaps(lows, highs):
    """Overlap of each band with the next one, in percent.

    The overlap of two bands is the width of the frequency interval that both cover, divided by the
    middle of that interval, the frequency where they meet. It is negative when the bands leave a gap,
    and then gives the gap as a share of its own middle.
    """
    lows, highs = _check(lows, highs)
    if lows.size < 2:
        raise ValueError("need at least two bands")
    if np.any(highs < lows):
        raise ValueError("a band's highest frequency is below its lowest")
    top = np.minimum(highs[:-1], highs[1:])
    bottom = np.maximum(lows[:-1], lows[1:])
    return 100 * (top - bottom) / ((top + bottom) / 2)


def reaches(lows, mids, highs):
    """Reach of each band below and above its frequency at V_mid, in percent of that frequency."""
    lows, mids, highs = _check(lows, mids, highs)
    if np.any(mids <= 0):
        raise ValueError("a band has a non-positive frequency at V_mid")
    return 100 * (mids - lows) / mids, 100 * (highs - mids) / mids


def gain_spread(controls, frequencies):
    """Largest deviation of a segment's gain from the window's average gain, in percent."""
    controls, frequencies = _check(controls, frequencies)
    if controls.size < 3 or np.any(np.diff(controls) <= 0):
        raise ValueError("need three or more rising control voltages")
    slopes = np.diff(frequencies) / np.diff(controls)
    average = (frequencies[-1] - frequencies[0]) / (controls[-1] - controls[0])
    if average <= 0:
        raise ValueError("frequency does not rise over the control window")
    return 100 * np.max(np.abs(slopes / average - 1))


def operating_point(controls, frequencies, target, extra=None):
    """Control voltage, gain and interpolated extra value where one band first makes target.

    Returns (control, gain, extra) with the gain of the segment that holds the target, or None when the
    band does not reach the target.
    """
    controls, frequencies = _check(controls, frequencies)
    extra = frequencies if extra is None else _check(extra, frequencies)[0]
    if controls.size < 2 or np.any(np.diff(controls) <= 0):
        raise ValueError("need two or more rising control voltages")
    for index in range(controls.size - 1):
        f0, f1 = frequencies[index], frequencies[index + 1]
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            share = (target - f0) / (f1 - f0)
            gain = (f1 - f0) / (controls[index + 1] - controls[index])
            control = controls[index] + share * (controls[index + 1] - controls[index])
            value = extra[index] + share * (extra[index + 1] - extra[index])
            return control, gain, value
    return None


def cycles(time, voltage, current, level, skip, count):
    """Frequency and mean current over count whole cycles after the first skip rising edges.

    Returns None when the waveform holds too few edges, so that the caller can run longer.
    """
    time, voltage, current = _check(time, voltage, current)
    if skip < 0 or count < 1:
        raise ValueError("skip must be zero or more and count one or more")
    edges = measure.crossings(time, voltage, level)[skip:]
    if edges.size < count + 1:
        return None
    edges = edges[:count + 1]
    window = (time >= edges[0]) & (time <= edges[-1])
    mean = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    return count / (edges[-1] - edges[0]), mean
