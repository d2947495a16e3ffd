"""Charge pump and detector measurements"""
import numpy as np

from clamon.measure import crossings


def _checked(time, *signals):
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must be a rising 1-D array of two or more points")
    out = []
    for signal in signals:
        signal = np.asarray(signal, float)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise ValueError("signal must match time and be finite")
        out.append(signal)
    return time, out


def _window(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, signal)
    return t, v


def charge(time, current, start, stop):
    """Integral of current over start to stop (C)."""
    time, (current,) = _checked(time, current)
    t, i = _window(time, current, start, stop)
    return float(np.trapezoid(i, t))


def average(time, signal, start, stop):
    """Mean of a signal over start to stop."""
    return charge(time, signal, start, stop) / (stop - start)


def _high_intervals(time, signal, level, start, stop):
    t, v = _window(time, signal, start, stop)
    rises = list(crossings(t, v, level, rising=True))
    falls = list(crossings(t, v, level, rising=False))
    if v[0] > level:
        rises.insert(0, start)
    if v[-1] > level:
        falls.append(stop)
    if len(rises) != len(falls) or any(f < r for r, f in zip(rises, falls)):
        raise ValueError("unpaired edges in window")
    return list(zip(rises, falls))


def overlap(time, up, dn, level, start, stop):
    """Time for which up and dn are both above level within start to stop (s)."""
    time, (up, dn) = _checked(time, up, dn)
    total = 0.0
    for a0, a1 in _high_intervals(time, up, level, start, stop):
        for b0, b1 in _high_intervals(time, dn, level, start, stop):
            total += max(0.0, min(a1, b1) - max(a0, b0))
    return total


def mismatch_pct(up, dn):
    """Largest |up - dn| over their mean across the given points (%)."""
    up = np.asarray(up, float)
    dn = np.asarray(dn, float)
    if up.shape != dn.shape or up.size == 0 or not np.all(np.isfinite(up)) or not np.all(np.isfinite(dn)):
        raise ValueError("up and dn must be equal, finite and not empty")
    if np.any(up + dn <= 0):
        raise ValueError("pump currents must be positive")
    return float(np.max(200 * np.abs(up - dn) / (up + dn)))


def transfer(charges):
    """Detector transfer near zero from net charges keyed by offset in ps (ref leading positive).

    Returns the ratio of the 10 ps span to the 30 ps span (1/3 for a linear detector), and 1.0 when
    every lead adds charge and every lag removes it, growing with the offset, else 0.0.
    """
    needed = (-30, -10, 0, 10, 30)
    missing = [k for k in needed if k not in charges or not np.isfinite(charges[k])]
    if missing:
        raise ValueError(f"no charge for offsets {missing}")
    q = charges
    span30 = q[30] - q[-30]
    if span30 == 0:
        raise ValueError("no charge difference across 30 ps")
    ratio = (q[10] - q[-10]) / span30
    ordered = q[-30] < q[-10] < q[0] < q[10] < q[30]
    return float(ratio), 1.0 if ordered else 0.0


def static_error(q_zero, q_lead, q_lag, offset):
    """Static phase error (s) and the up and down currents (A) from the charges of three cycles.

    q_zero, q_lead and q_lag are the net charges into vctrl over one reference cycle with fb aligned
    to ref, fb late by offset (ref leading) and fb early by offset. The error is the phase, ref leading
    positive, at which the cycle's net charge is zero. The loop settles on the side that cancels q_zero,
    where only one current acts: down for a positive q_zero, up for a negative one. Where the reset
    overlap sets q_zero, that is the smaller current.
    """
    values = np.asarray([q_zero, q_lead, q_lag, offset], float)
    if not np.all(np.isfinite(values)):
        raise ValueError("charges and offset must be finite")
    if not offset > 0:
        raise ValueError(f"offset must be positive, not {offset!r}")
    up = (q_lead - q_zero) / offset
    down = (q_zero - q_lag) / offset
    if not (up > 0 and down > 0):
        raise ValueError(f"charge does not rise with the phase: up {up:.3g} A, down {down:.3g} A")
    acting = down if q_zero > 0 else up
    return float(-q_zero / acting), float(up), float(down)


def extremes(values):
    """Lowest and highest of a non-empty list of finite numbers."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the extremes from")
    return float(values.min()), float(values.max())
