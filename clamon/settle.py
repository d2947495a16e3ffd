"""Settling-run measurements"""
import math

import numpy as np

from clamon.measure import edge_times


def _edges(values, name):
    edges = edge_times(values, name)
    if edges.size == 0:
        raise ValueError(f"{name}: no edges")
    return edges


def phase_errors(ref_edges, fb_edges):
    """Feedback edge time less reference edge time, for each reference edge and its nearest feedback edge."""
    ref = _edges(ref_edges, "reference")
    fb = _edges(fb_edges, "feedback")
    after = np.minimum(np.searchsorted(fb, ref), fb.size - 1)
    before = np.maximum(after - 1, 0)
    pick = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    return fb[pick] - ref


def settling(errors, last=20):
    """Start, end and static figures of a list of phase errors, in ps."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size <= last or last < 1:
        raise ValueError(f"need more than {last} phase errors, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("non-finite phase error")
    tail = errors[-last:]
    return {
        "start_ps": abs(errors[0]) * 1e12,
        "end_ps": float(np.max(np.abs(tail))) * 1e12,
        "static_error_ps": abs(float(np.mean(tail))) * 1e12,
    }


def _waveform(time, voltage, start, stop):
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise ValueError("time and voltage must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))) or np.any(np.diff(time) < 0):
        raise ValueError("waveform has non-finite values or time runs backwards")
    if not stop > start or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError("window lies outside the waveform")
    return time, voltage


def average(time, voltage, start, stop):
    """Time average of a waveform sampled at uneven steps, over start to stop."""
    time, voltage = _waveform(time, voltage, start, stop)
    grid = np.linspace(start, stop, 4097)
    samples = np.interp(grid, time, voltage)
    return float(np.mean((samples[1:] + samples[:-1]) / 2))


def amplitude(time, voltage, frequency, start, cycles):
    """Fourier amplitude at frequency over whole cycles from start, on a uniform resampling."""
    if frequency <= 0 or cycles < 1:
        raise ValueError("frequency and cycles must be positive")
    time, voltage = _waveform(time, voltage, start, start + cycles / frequency)

    # Resample at 64 points a cycle; the window holds whole cycles, so there is no leakage
    count = int(cycles) * 64
    grid = start + np.arange(count) / (64 * frequency)
    samples = np.interp(grid, time, voltage)
    phasor = np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    return 2 * abs(phasor)


def spur_dbc(ripple, kvco, f_ref):
    """Reference sideband of a control ripple of amplitude ripple (V) through gain kvco (Hz/V)."""
    if not (ripple > 0 and kvco > 0 and f_ref > 0):
        raise ValueError("ripple, gain and reference frequency must be positive")
    beta = kvco * ripple / f_ref
    return 20 * math.log10(beta / 2)


def fit_quadratic(voltages, frequencies):
    """Coefficients (a0, a1, a2) of f = a0 + a1*v + a2*v**2, least squares over three or more points."""
    voltages = np.asarray(voltages, float)
    frequencies = np.asarray(frequencies, float)
    if voltages.shape != frequencies.shape or voltages.ndim != 1 or np.unique(voltages).size < 3:
        raise ValueError("need three or more distinct control voltages, each with a frequency")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise ValueError("non-finite fit point")
    a2, a1, a0 = np.polyfit(voltages, frequencies, 2)
    return a0, a1, a2


def last_delay(clk_edges, out_edges):
    """Delay from the last output edge back to the clock edge just before it."""
    clk = _edges(clk_edges, "clock")
    out = _edges(out_edges, "output")
    earlier = clk[clk < out[-1]]
    if earlier.size == 0:
        raise ValueError("no clock edge before the last output edge")
    return out[-1] - earlier[-1]


def settled_cycle(errors, tolerance, reference=0.0):
    """First cycle from which every later error lies within tolerance of reference; the count if the last does not."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("need a non-empty 1-D sequence of finite phase errors")
    if not (tolerance > 0 and math.isfinite(tolerance) and math.isfinite(reference)):
        raise ValueError("tolerance must be positive and the reference finite")
    outside = np.flatnonzero(np.abs(errors - reference) > tolerance)
    return int(outside[-1] + 1) if outside.size else 0
