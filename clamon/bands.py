"""Band coverage of the ring oscillator"""
import re
from typing import NamedTuple

import numpy as np

from clamon import ROOT, measure
from clamon.ngspice import SimulationError

GAIN_TRIM = ROOT / "rtl" / "gain_trim.sv"
F_REF = 250e6
BANDS = 16

# Band search and gain trim as the calibration logic does them
COUNT_WINDOW = 64
FRACTION = 2048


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


def segments(time, voltages, current, level, bounds, skips, count):
    """Frequency and mean current of each time segment of one run, one row a segment.

    voltages: one waveform or several phases of one oscillator, one row a phase. In each segment every phase
    drops its first skips rising edges, and the phase whose next edge comes first is measured over count whole
    cycles. bounds: the segment edges in time, one more than the segments. A segment that holds too few edges
    gets a row of NaN, so that the caller can run it longer.
    """
    voltages = np.atleast_2d(np.asarray(voltages, float))
    if voltages.ndim != 2:
        raise ValueError("voltages must be one waveform or one row a phase")
    time, current = _check(time, current)
    for voltage in voltages:
        _check(time, voltage)
    bounds = measure.edge_times(bounds, "segment bounds")
    skips = np.broadcast_to(np.asarray(skips), (bounds.size - 1,))
    if bounds.size < 2 or count < 1 or np.any(skips < 0):
        raise ValueError("need one segment or more, skips of zero or more and a count of one or more")
    slack = 1e-6 * (time[-1] - time[0])
    if bounds[0] < time[0] - slack or bounds[-1] > time[-1] + slack:
        raise ValueError("segments run outside the waveform")

    # Integrate the current once, then read it at the edges
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    edges = [measure.crossings(time, voltage, level) for voltage in voltages]
    results = np.full((bounds.size - 1, 2), np.nan)
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        best = None
        for phase in edges:
            inside = phase[(phase >= start) & (phase < stop)][int(skips[index]):]
            if inside.size >= count + 1 and (best is None or inside[0] < best[0]):
                best = inside[:count + 1]
        if best is None:
            continue
        first, last = best[0], best[-1]
        results[index, 0] = count / (last - first)
        results[index, 1] = (np.interp(last, time, charge) - np.interp(first, time, charge)) / (last - first)
    return results


def gain_q12(path=GAIN_TRIM):
    """The gain trim's G in 1/4096 units, read from the RTL so the two can't drift apart."""
    found = re.findall(r"parameter\s+int\s+GAIN_Q12\s*=\s*(\d+)", path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one GAIN_Q12 parameter, found {len(found)}")
    return int(found[0])


def band_search(counts):
    """Band that the band search settles on, from count(band) at V_mid, as rtl/band_search.sv runs it."""
    trial, accepted, step = 8, 0, 3
    count_low = count_high = None
    while True:
        count = counts(trial)
        slow = count < COUNT_WINDOW
        if slow:
            accepted, count_low = trial, count
        else:
            count_high = count
        if step:
            trial = (trial if slow else accepted) | (1 << (step - 1))
            step -= 1
            continue
        distance = lambda value: abs(value - COUNT_WINDOW)
        if slow:
            if trial == BANDS - 1:
                return trial
            return accepted if distance(count_low) <= distance(counts(trial + 1)) else trial + 1
        if count_low is not None:
            return accepted if distance(count_low) <= distance(count) else trial
        return accepted if distance(counts(accepted)) <= distance(count_high) else trial


def divided_count(frequency, n, f_ref=F_REF):
    """Divided-clock edges in the counting window, rounded down."""
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    return int(np.floor(COUNT_WINDOW * frequency / (n * f_ref)))


def trim_code(f_low, f_high, n, f_ref=F_REF, gain=None):
    """Pump trim code that rtl/gain_trim.sv sets from the ring at V_lo and V_hi, and whether it clamps."""
    if not (f_low > 0 and f_high > 0 and np.isfinite(f_low) and np.isfinite(f_high)):
        raise ValueError("ring frequencies at the presets must be positive and finite")
    gain = gain_q12() if gain is None else gain
    span = round(FRACTION * f_high / f_ref) - round(FRACTION * f_low / f_ref)
    if span <= 0:
        return 15, True
    quotient = (gain * n + span) // (2 * span)
    if quotient < 1:
        return 1, True
    if quotient > 15:
        return 15, True
    return int(quotient), False


class Calibration(NamedTuple):
    band: int
    f_mid: float
    f_low: float
    f_high: float
    code: int


def calibrate(frequency, n, f_ref=F_REF):
    """Band and trim code that the calibration logic reaches at divider ratio n.

    frequency(band, preset) gives the ring frequency in a band at preset "v_lo", "v_mid" or "v_hi". The
    band search reads it at V_mid, once a band, and the gain trim at V_lo and V_hi in the band found. A
    clamped trim fails, because the logic ends such a calibration in its fail state.
    """
    at_mid = {}

    def middle(band):
        if band not in at_mid:
            at_mid[band] = float(frequency(band, "v_mid"))
        return at_mid[band]

    band = band_search(lambda trial: divided_count(middle(trial), n, f_ref))
    f_low = float(frequency(band, "v_lo"))
    f_high = float(frequency(band, "v_hi"))
    code, clamped = trim_code(f_low, f_high, n, f_ref)
    if clamped:
        raise SimulationError(f"the gain trim clamps at code {code} in band {band} at N = {n} "
                              f"({f_low / 1e9:.4f} and {f_high / 1e9:.4f} GHz at V_lo and V_hi)")
    return Calibration(band, middle(band), f_low, f_high, code)
