"""Sampled loop model"""
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm


@dataclass(frozen=True)
class Loop:
    """Loop figures: pump current (A), ring gain (Hz/V), divider ratio, reference (Hz), filter R (ohm), C1 and C2 (F)."""
    icp: float
    kvco: float
    n: int
    f_ref: float
    r: float
    c1: float
    c2: float

    def __post_init__(self):
        values = (self.icp, self.kvco, self.n, self.f_ref, self.r, self.c1, self.c2)
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"loop figures must be finite and positive: {self}")


def _period_map(loop):
    """Filter state over one reference period and the ring cycles it adds, from the augmented exponential."""
    tau1 = loop.r * loop.c1
    tau2 = loop.r * loop.c2
    augmented = np.array([
        [-1 / tau1, 1 / tau1, 0.0],
        [1 / tau2, -1 / tau2, 0.0],
        [0.0, loop.kvco, 0.0],
    ])
    step = expm(augmented / loop.f_ref)
    return step[:2, :2], step[2, :2]


def phase_response(loop, start_error, cycles, residue=0.0, steps=None):
    """Phase error (feedback minus reference edge, s) at each of `cycles` reference edges.

    The pump charge of each edge is taken as an impulse into the filter's shunt node. residue is the
    free-running ring frequency minus N f_ref at the starting control voltage (Hz). steps maps a cycle
    index to a reference delay (s) added from that cycle on.
    """
    if cycles < 1 or not np.isfinite(start_error) or not np.isfinite(residue):
        raise ValueError("need at least one cycle and a finite start error and residue")
    transition, added_cycles = _period_map(loop)
    steps = steps or {}
    state = np.zeros(2)
    error = start_error
    errors = []
    for cycle in range(cycles):
        error -= steps.get(cycle, 0.0)
        errors.append(error)

        # Pump charge, then one free period
        state[1] += loop.icp * error / loop.c2
        ring_cycles = residue / loop.f_ref + added_cycles @ state
        state = transition @ state
        error -= ring_cycles / (loop.n * loop.f_ref)
    return np.array(errors)


def agreement(model_errors, measured_errors, step):
    """Largest model-to-measurement difference as a percentage of the step."""
    model_errors = np.asarray(model_errors, float)
    measured_errors = np.asarray(measured_errors, float)
    if model_errors.ndim != 1 or model_errors.shape != measured_errors.shape or model_errors.size == 0:
        raise ValueError("model and measured errors must be equal, non-empty 1-D sequences")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(measured_errors))):
        raise ValueError("phase errors must be finite")
    if not np.isfinite(step) or step == 0:
        raise ValueError("the step must be finite and non-zero")
    return float(np.max(np.abs(model_errors - measured_errors)) / abs(step) * 100)


def crossover(loop):
    """Open-loop unity-gain frequency (Hz) and phase margin (degrees) of the continuous-time loop."""
    frequencies = np.logspace(4, 9, 20001)
    s = 2j * np.pi * frequencies
    impedance = (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)))
    gain = loop.icp / (2 * np.pi) * impedance * 2 * np.pi * loop.kvco / s / loop.n
    index = np.flatnonzero(np.abs(gain) < 1)
    if index.size == 0 or index[0] == 0:
        raise ValueError("no unity-gain crossing between 10 kHz and 1 GHz")
    unity = frequencies[index[0]]
    return unity, 180 + np.degrees(np.angle(gain[index[0]]))
