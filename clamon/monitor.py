"""Phase monitor readings"""
import json
import math
import numbers
from pathlib import Path

import numpy as np

from clamon.measure import crossings

PHASES = 32
REFERENCE_HZ = 250e6

# Summing-node load (ld1:ld0) for each divider ratio N
LOAD_SETTING = {10: 3, 11: 3, 12: 2, 13: 2, 14: 2, 15: 1, 16: 1, 17: 1, 18: 0, 19: 0, 20: 0}


def _code(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value < PHASES:
        raise ValueError(f"{name} must be an integer code from 0 to {PHASES - 1}, not {value!r}")
    return int(value)


def _frequency(f_out):
    if isinstance(f_out, bool) or not isinstance(f_out, numbers.Real) or not math.isfinite(f_out) or f_out <= 0:
        raise ValueError(f"f_out must be a positive frequency in Hz, not {f_out!r}")
    return float(f_out)


def load_setting(n):
    """ld1:ld0 for divider ratio n, slower summed edges at lower output frequencies."""
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n not in LOAD_SETTING:
        raise ValueError(f"divider ratio must be an integer from 10 to 20, not {n!r}")
    return LOAD_SETTING[n]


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
    """Instants, modulo one period from start, where phase k crosses its complement.

    differences[k] is v(phase k) - v(phase k+16) for k = 0..15. Its rising zero crossing is the
    instant of phase k, its falling one that of phase k+16.
    """
    f_out = _frequency(f_out)
    period = 1 / f_out
    time = np.asarray(time, float)
    if len(differences) != PHASES // 2:
        raise ValueError(f"expected {PHASES // 2} difference waveforms, got {len(differences)}")
    if time.size < 2 or not time[0] <= start or time[-1] < start + period:
        raise ValueError("the waveform does not cover one whole period from start")
    instants = np.empty(PHASES)
    for k, difference in enumerate(differences):
        for index, rising in ((k, True), (k + PHASES // 2, False)):
            found = crossings(time, difference, 0.0, rising)
            found = found[(found >= start) & (found < start + period)]
            if found.size != 1:
                raise ValueError(f"phase {index} crosses its complement {found.size} times in one period")
            instants[index] = found[0] - start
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
