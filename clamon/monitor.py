"""Phase monitor readings"""
import json
import math
import numbers
from pathlib import Path

import numpy as np

from clamon.measure import crossings

PHASES = 32
REFERENCE_HZ = 250e6

# Ring-phase sources of the monitor benches rise over this share of a period (10 to 90%)
EDGE_SHARE = 0.25

BANDS = 16

LOAD_BITS = 4

# Phase-bus load ld3:ld0 in steps of 1.85 fF for each N, one hex digit for each band with band 15
# leftmost, as rtl/mon_load.sv writes it
LOAD_TABLE = {
    10: "2222_2222_3286_88CE",
    11: "2222_2222_2456_68ED",
    12: "2222_2222_5565_8CEB",
    13: "2222_2225_5458_8CBA",
    14: "2222_1144_4488_BA9E",
    15: "2222_1234_4688_88EE",
    16: "2221_2334_6888_7EEE",
    17: "2213_2334_6887_EEEE",
    18: "2202_3246_876E_EEEE",
    19: "2022_2446_66EE_EEEE",
    20: "0222_2466_5CEE_EEEE",
}


def _code(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value < PHASES:
        raise ValueError(f"{name} must be an integer code from 0 to {PHASES - 1}, not {value!r}")
    return int(value)


def _frequency(f_out):
    if isinstance(f_out, bool) or not isinstance(f_out, numbers.Real) or not math.isfinite(f_out) or f_out <= 0:
        raise ValueError(f"f_out must be a positive frequency in Hz, not {f_out!r}")
    return float(f_out)


def load_setting(band, n):
    """ld3:ld0 that rtl/mon_load.sv sets for the searched band and divider ratio n."""
    for value, name, low, high in ((band, "band", 0, BANDS - 1), (n, "divider ratio", 10, 20)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not low <= value <= high:
            raise ValueError(f"{name} must be an integer from {low} to {high}, not {value!r}")
    digits = LOAD_TABLE[n].replace("_", "")
    return int(digits[BANDS - 1 - band], 16)


def decode(bits):
    """Code 0..31 from the 32 arbiter outputs: the index of the last one of the circular run of ones.

    Arbiter k is high while phase k leads its complement, so the run of ones ends at the phase
    that rose last before the sampling edge. Single bubbles are removed by a majority of three
    neighbours first.
    """
    if bits is None or isinstance(bits, (str, bytes)):
        raise ValueError("bits must be a sequence of 32 values of 0 or 1")
    bits = list(bits)
    if len(bits) != PHASES:
        raise ValueError(f"expected {PHASES} arbiter outputs, got {len(bits)}")
    for bit in bits:
        if isinstance(bit, bool) or not isinstance(bit, numbers.Integral) or bit not in (0, 1):
            raise ValueError(f"arbiter outputs must be 0 or 1, not {bit!r}")

    # Remove single bubbles
    fixed = [1 if bits[k - 1] + bits[k] + bits[(k + 1) % PHASES] >= 2 else 0 for k in range(PHASES)]

    # Find the single run of ones
    ends = [k for k in range(PHASES) if fixed[k] == 1 and fixed[(k + 1) % PHASES] == 0]
    ones = sum(fixed)
    if len(ends) != 1 or not 12 <= ones <= 20:
        raise ValueError(f"not a circular thermometer code: {''.join(map(str, bits))}")
    return ends[0]


def subtract_zero(code, zero):
    """Reading relative to the zero-mode code, modulo 32."""
    return (_code(code, "code") - _code(zero, "zero")) % PHASES


def to_time(code, f_out):
    """Time of a code in seconds, one LSB being 1/(32 f_out)."""
    return _code(code, "code") / (PHASES * _frequency(f_out))


def error_lsb(reading, expected_time, f_out):
    """Reading minus the expected delay in LSB, wrapped into [-16, 16); positive means late."""
    f_out = _frequency(f_out)
    if isinstance(expected_time, bool) or not isinstance(expected_time, numbers.Real) \
            or not math.isfinite(expected_time):
        raise ValueError(f"expected time must be a finite number of seconds, not {expected_time!r}")
    difference = _code(reading, "reading") - expected_time * PHASES * f_out
    return (difference + PHASES / 2) % PHASES - PHASES / 2


def decision_instants(time, differences, start, f_out):
    """Instants from start where phase k crosses its complement, each its first crossing at or after start.

    differences[k] is v(phase k) - v(phase k+16) for k = 0..15. Its rising zero crossing is the
    instant of phase k, its falling one that of phase k+16. A crossing that falls a hair before start
    comes back a hair past start + period, which crossing_in_period finds in its guard.
    """
    f_out = _frequency(f_out)
    period = 1 / f_out
    if len(differences) != PHASES // 2:
        raise ValueError(f"expected {PHASES // 2} difference waveforms, got {len(differences)}")
    instants = np.empty(PHASES)
    for k, difference in enumerate(differences):
        for index, rising in ((k, True), (k + PHASES // 2, False)):
            try:
                instants[index] = crossing_in_period(time, difference, 0.0, start, period, rising)
            except ValueError as error:
                raise ValueError(f"phase {index}: {error}") from None
    return instants


def fine_steps(instants, f_out):
    """Consecutive steps around the whole period, each over 1/(32 f_out)."""
    period = 1 / _frequency(f_out)
    instants = np.asarray(instants, float)
    if instants.shape != (PHASES,) or not np.all(np.isfinite(instants)):
        raise ValueError(f"expected {PHASES} finite instants")
    steps = np.mod(np.roll(instants, -1) - instants, period)
    return steps * PHASES / period


def edge_time(time, voltage, low, high, start, rising=True):
    """10-90% (or any low-high) duration of the first edge after start."""
    time = np.asarray(time, float)
    first, second = (low, high) if rising else (high, low)
    begin = crossings(time, voltage, first, rising)
    begin = begin[begin >= start]
    if begin.size == 0:
        raise ValueError("no edge after start")
    end = crossings(time, voltage, second, rising)
    end = end[end > begin[0]]
    if end.size == 0:
        raise ValueError("edge does not finish")
    return end[0] - begin[0]


def known_answer_cases(path):
    """Decoder cases (name, bits, zero, code, reading) from the shared file; code None means garbled."""
    data = json.loads(Path(path).read_text())
    cases = []
    for case in data["cases"]:
        bits = [int(bit) for bit in case["bits"]]
        if len(bits) != PHASES:
            raise ValueError(f"case {case['name']!r} has {len(bits)} bits")
        cases.append((case["name"], bits, case["zero"], case["code"], case["reading"]))
    if not cases:
        raise ValueError(f"no decoder cases in {path}")
    return cases


def crossing_in_period(time, wave, level, start, period, rising=True, guard=0.125):
    """The first crossing of level at or after start, as time after start.

    A settled wave crosses once a period, but its crossings drift by a hair from one period to the next,
    so one that falls just before start comes back just after start + period. The search therefore runs
    guard periods past the period's end, and a second crossing within one period is an error.
    """
    time = np.asarray(time, float)
    end = start + period * (1 + guard)
    if time.size < 2 or not time[0] <= start or time[-1] < end:
        raise ValueError("the waveform does not cover one whole period and its guard from start")
    if not math.isfinite(level):
        raise ValueError(f"level must be finite, not {level!r}")
    found = crossings(time, wave, level, rising)
    found = found[(found >= start) & (found < end)]
    direction = "rising" if rising else "falling"
    if found.size == 0:
        raise ValueError(f"0 {direction} crossings of {level:.4g} in one period")
    if found.size > 1 and found[1] - found[0] < period * (1 - guard):
        raise ValueError(f"{found.size} {direction} crossings of {level:.4g} in one period")
    return float(found[0] - start)


def bisect(low, high, above):
    """Next bracket of each arbiter offset: above[k] says the arbiter read high at the bracket's middle.

    An arbiter reads high when its differential input exceeds its offset, so a high reading at the
    middle puts the offset below it.
    """
    low = np.asarray(low, float)
    high = np.asarray(high, float)
    above = np.asarray(above)
    if low.shape != high.shape or above.shape != low.shape or low.ndim != 1:
        raise ValueError("bracket ends and readings must be equal 1-D arrays")
    if above.dtype != bool:
        raise ValueError("readings must be booleans")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(low < high)):
        raise ValueError("every bracket must be finite with low < high")
    middle = (low + high) / 2
    return np.where(above, low, middle), np.where(above, middle, high)


def code_widths(on, off, period):
    """Width of each code in LSB, from the instants at which each arbiter output turns on and off.

    on[k] and off[k] are times modulo period. Output k is high for sampling instants from on[k] up to
    off[k], across the period's end if need be. Every stretch between two consecutive instants is decoded
    as the logic would decode it, so bubbles, swapped transitions and missing codes count as they read.
    Returns the widths and the share of the period, in LSB, that decodes to no code.
    """
    period = _frequency(period)
    on = np.asarray(on, float)
    off = np.asarray(off, float)
    if on.shape != (PHASES,) or off.shape != (PHASES,):
        raise ValueError(f"expected {PHASES} turn-on and {PHASES} turn-off instants")
    for name, values in (("turn-on", on), ("turn-off", off)):
        if not np.all(np.isfinite(values)) or np.any(values < 0) or np.any(values >= period):
            raise ValueError(f"{name} instants must be finite and within one period")

    # Decode each stretch between consecutive instants at its middle
    events = np.unique(np.concatenate([on, off]))
    ends = np.append(events[1:], events[0] + period)
    widths = np.zeros(PHASES)
    garbled = 0.0
    for begin, end in zip(events, ends):
        middle = ((begin + end) / 2) % period
        high = np.where(on < off, (on <= middle) & (middle < off), (middle >= on) | (middle < off))
        try:
            widths[decode([int(bit) for bit in high])] += end - begin
        except ValueError:
            garbled += end - begin
    scale = PHASES / period
    return widths * scale, garbled * scale


def linearity(widths):
    """DNL and INL of each code in LSB from the code widths in LSB.

    INL is taken at the lower edge of each code, from code 0 on, about its mean, because the
    32 codes span exactly one output period and only the offset is free.
    """
    widths = np.asarray(widths, float)
    if widths.shape != (PHASES,) or not np.all(np.isfinite(widths)) or np.any(widths < 0):
        raise ValueError(f"expected {PHASES} finite, non-negative code widths")
    dnl = widths - 1
    edges = np.concatenate([[0.0], np.cumsum(widths)[:-1]]) - np.arange(PHASES)
    return dnl, edges - edges.mean()


def worst(values):
    """The value of largest magnitude, with its index."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("expected a non-empty 1-D array of finite values")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def crossing_slew(time, difference, instant, vdd):
    """10-90% time of a straight edge with half the slope that a difference has at one of its crossings.

    Each input of an arbiter moves at half the slope of their difference where they cross, and that
    slope is what turns an offset into time. A 10-90% time read off each node would need the node to
    reach both levels, which a resistive interpolator's nodes do not do at 5 GHz.
    """
    time = np.asarray(time, float)
    difference = np.asarray(difference, float)
    if time.shape != difference.shape or time.size < 3 or not time[0] < instant < time[-1]:
        raise ValueError("the difference does not cover the crossing")
    slope = abs(np.interp(instant, time, np.gradient(difference, time))) / 2
    if not math.isfinite(slope) or slope <= 0 or not vdd > 0:
        raise ValueError("no slope at the crossing")
    return 0.8 * vdd / slope


def crossing_near(time, wave, level, instant, reach, rising=True):
    """The crossing of level nearest to instant, which must lie within reach of it."""
    if not (math.isfinite(level) and math.isfinite(instant) and reach > 0):
        raise ValueError("level, instant and reach must be finite, reach positive")
    found = crossings(time, wave, level, rising)
    found = found[abs(found - instant) <= reach]
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:.4g} within {reach:.3g} s of {instant:.4g} s")
    return float(found[np.argmin(abs(found - instant))])
