"""Phase noise and jitter estimate"""
import numpy as np

from clamon.model import phase_response

BOLTZMANN = 1.380649e-23
RESPONSE_CYCLES = 4000


def _finite(values, name, dimensions=1):
    array = np.asarray(values, float)
    if array.ndim != dimensions or array.size == 0:
        raise ValueError(f"{name} must be a non-empty {dimensions}-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _frequencies(frequencies):
    frequencies = _finite(frequencies, "frequencies")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and rising")
    return frequencies


def kick_shifts(series, kicks, period, guard, lead=0.0, drift_order=3):
    """Delay (s) that each kick adds to every later edge, and the rms fit residual (s).

    series: one array of crossing times for each edge series (a phase and a direction), in order. Each edge
    is modelled as the series' own offset, a common period times its cycle count, a slow drift in time, and
    the sum of the shifts of the kicks before it. Edges from lead before a kick to guard after it are left
    out, because the kicked cycle is still moving and a large kick can add a glitch there. Cycle counts
    follow the gaps between the edges that are kept, in units of the period given. A window between kicks
    that keeps no edge fails.
    """
    kicks = _finite(kicks, "kicks")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must rise")
    if not guard >= 0 or not lead >= 0 or not period > 0:
        raise ValueError("guard and lead must be zero or more and the period positive")
    series = [_finite(edges, "edge series") for edges in series]
    if not series:
        raise ValueError("no edge series")

    # Collect usable edges, counting cycles across the gaps
    rows, times = [], []
    for index, edges in enumerate(series):
        if np.any(np.diff(edges) <= 0):
            raise ValueError("an edge series does not rise")
        offsets = edges[:, None] - kicks[None, :]
        kept = edges[~np.any((offsets >= -lead) & (offsets < guard), axis=1)]
        if kept.size < 2:
            raise ValueError("an edge series keeps fewer than two edges")
        gaps = np.diff(kept)
        cycles = np.round(gaps / period)
        if np.any(cycles < 1) or np.any(np.abs(gaps / np.maximum(cycles, 1) / period - 1) > 0.25):
            raise ValueError("an edge series has a gap that is not a whole number of cycles")
        counts = np.concatenate([[0], np.cumsum(cycles)])
        for count, time in zip(counts, kept):
            rows.append((index, count, int(np.sum(kicks < time))))
            times.append(time)
    times = np.array(times)
    windows = np.array([row[2] for row in rows])
    missing = sorted(set(range(kicks.size + 1)) - set(windows.tolist()))
    if missing:
        raise ValueError(f"no usable edge after kicks {[value - 1 for value in missing]}")

    # Fit offsets, period, drift and the steps by least squares
    centre = (times.min() + times.max()) / 2
    span = max(times.max() - times.min(), 1e-15)
    columns = len(series) + 1 + drift_order - 1 + kicks.size
    matrix = np.zeros((times.size, columns))
    for row, ((index, count, window), time) in enumerate(zip(rows, times)):
        matrix[row, index] = 1.0
        matrix[row, len(series)] = count
        for power in range(2, drift_order + 1):
            matrix[row, len(series) + power - 1] = ((time - centre) / span) ** power
        matrix[row, columns - kicks.size:columns - kicks.size + window] = 1.0
    solution, _, rank, _ = np.linalg.lstsq(matrix, times - centre, rcond=None)
    if rank < columns:
        raise ValueError("edges do not determine every kick")
    residual = times - centre - matrix @ solution
    return solution[columns - kicks.size:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, reference_edges, period):
    """Position of each kick in the cycle (0 to 1), after the last reference edge before it."""
    kicks = _finite(kicks, "kicks")
    reference_edges = _finite(reference_edges, "reference edges")
    if not period > 0:
        raise ValueError("period must be positive")
    index = np.searchsorted(reference_edges, kicks) - 1
    if np.any(index < 0):
        raise ValueError("a kick comes before the first reference edge")
    return ((kicks - reference_edges[index]) / period) % 1.0


def periodic_resample(phases, values, grid):
    """Values sampled at phases (0 to 1) of a cycle, interpolated onto grid phases as a periodic function."""
    phases = _finite(phases, "phases")
    values = _finite(values, "values")
    grid = _finite(grid, "grid")
    if phases.shape != values.shape or phases.size < 2:
        raise ValueError("need two or more phases, one value each")
    if np.any((phases < 0) | (phases >= 1)) or np.any((grid < 0) | (grid >= 1)):
        raise ValueError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    if np.any(np.diff(phases[order]) == 0):
        raise ValueError("two samples share one phase")
    return np.interp(grid, phases[order], values[order], period=1.0)


def rate_psd(sensitivity, psd, white=-1):
    """Single-sided PSD (1/Hz) of the edge-delay rate that one cyclostationary noise current causes.

    sensitivity: delay per injected charge (s/C) at K equally spaced instants of the cycle. psd: the
    noise current's single-sided PSD (A^2/Hz) at those instants, one row an instant and one column a
    frequency. The noise is taken as one stationary process scaled by the square root of its PSD at each
    instant. Its part near the offset frequency is weighted by the cycle's mean of the effective
    sensitivity. The parts near every harmonic take the rest of the mean square, at the PSD of column
    `white`, which must lie where the noise is white.
    """
    sensitivity = _finite(sensitivity, "sensitivity")
    psd = _finite(psd, "psd", 2)
    if psd.shape[0] != sensitivity.size:
        raise ValueError("psd needs one row for each instant of the sensitivity")
    if np.any(psd < 0):
        raise ValueError("a noise PSD is negative")
    effective = sensitivity[:, None] * np.sqrt(psd)
    near = np.mean(effective, axis=0) ** 2
    white_mean = np.mean(effective[:, white])
    harmonics = np.mean(effective[:, white] ** 2) - white_mean ** 2
    return near + max(harmonics, 0.0)


def gated_psd(frequencies, psd_on, psd_off, duty, rate):
    """Mean PSD near each offset of a noise current that has psd_on during a share duty of each cycle.

    The switched part (psd_on minus psd_off) is gated by a train of rectangular pulses at the given rate,
    whose harmonic n has the power duty^2 sinc^2(n duty). Near the offset it is scaled by duty squared,
    and every harmonic folds the switched PSD at n times the rate down onto the offset. Harmonics above
    the last frequency take the PSD there, with the power that the pulse train has left.
    """
    frequencies = _frequencies(frequencies)
    psd_on = _finite(psd_on, "psd_on")
    psd_off = _finite(psd_off, "psd_off")
    if psd_on.shape != frequencies.shape or psd_off.shape != frequencies.shape:
        raise ValueError("need one on and one off PSD value per frequency")
    if not 0 < duty < 1 or not rate > 0:
        raise ValueError("duty must lie in (0, 1) and the rate must be positive")
    switched = np.clip(psd_on - psd_off, 0, None)

    # Fold the harmonics that the grid covers, then the rest at its top
    harmonics = np.arange(1, int(frequencies[-1] // rate) + 1)
    weights = 2 * duty ** 2 * np.sinc(harmonics * duty) ** 2
    if harmonics.size and harmonics[0] * rate < frequencies[0]:
        raise ValueError("the grid starts above the first harmonic")
    folded = float(weights @ np.interp(np.log(harmonics * rate), np.log(frequencies), switched)) if harmonics.size else 0.0
    left = max(duty - duty ** 2 - float(weights.sum()), 0.0)
    return psd_off + duty ** 2 * switched + folded + left * switched[-1]


def free_phase_psd(frequencies, rate, carrier):
    """Single-sided phase PSD (rad^2/Hz) of a free-running oscillator from its delay-rate PSD (1/Hz)."""
    frequencies = _frequencies(frequencies)
    rate = _finite(rate, "rate")
    if rate.shape != frequencies.shape or not carrier > 0:
        raise ValueError("need one rate value per frequency and a positive carrier")
    return rate * (carrier / frequencies) ** 2


def filter_impedance(frequencies, r, c1, c2):
    """Impedance (ohm) of the series R and C1 with the shunt C2."""
    s = 2j * np.pi * _frequencies(frequencies)
    series = r + 1 / (s * c1)
    shunt = 1 / (s * c2)
    return series * shunt / (series + shunt)


def open_loop(loop, frequencies, sampled=True):
    """Open-loop gain Icp Z(s) Kvco / (N s), with the detector's half-period sampling delay if sampled."""
    frequencies = _frequencies(frequencies)
    s = 2j * np.pi * frequencies
    gain = loop.icp * filter_impedance(frequencies, loop.r, loop.c1, loop.c2) * loop.kvco / (loop.n * s)
    if sampled:
        gain = gain * np.exp(-s / (2 * loop.f_ref))
    return gain


def error_transfer(loop, frequencies, cycles=RESPONSE_CYCLES):
    """Power transfer |E / Phi|^2 of a phase disturbance to the phase error, from the sampled model.

    The response of clamon.model.phase_response to a reference step, differenced and transformed at the
    reference edges, gives the sampled loop's transfer up to half the reference frequency. Above that the
    transform folds back, so the continuous-time 1 / (1 + G) is used there, where the loop hardly acts.
    """
    frequencies = _frequencies(frequencies)
    step = 1e-12
    errors = -phase_response(loop, 0.0, cycles, steps={0: step}) / step
    if abs(errors[-1]) > 1e-6:
        raise ValueError(f"the sampled loop has not settled after {cycles} cycles")
    impulse = np.diff(np.concatenate([[0.0], errors]))
    delays = np.arange(cycles) / loop.f_ref
    sampled = np.abs(np.exp(-2j * np.pi * np.outer(frequencies, delays)) @ impulse) ** 2
    continuous = np.abs(1 / (1 + open_loop(loop, frequencies, sampled=False))) ** 2
    return np.where(frequencies <= loop.f_ref / 2, sampled, continuous)


def oscillator_transfer(loop, frequencies):
    """Power transfer of the oscillator's own phase noise to the output (high-pass)."""
    return error_transfer(loop, frequencies)


def control_transfer(loop, frequencies):
    """Power transfer (rad^2/V^2) of a noise voltage on the oscillator's control to the output phase."""
    frequencies = _frequencies(frequencies)
    return (loop.kvco / frequencies) ** 2 * error_transfer(loop, frequencies)


def current_transfer(loop, frequencies):
    """Power transfer (rad^2/A^2) of a noise current into the filter node to the output phase (low-pass)."""
    impedance = filter_impedance(frequencies, loop.r, loop.c1, loop.c2)
    return np.abs(impedance) ** 2 * control_transfer(loop, frequencies)


def resistor_psd(resistance, temperature_c):
    """Thermal noise voltage PSD (V^2/Hz) of an ideal resistor."""
    if not resistance > 0 or not temperature_c > -273.15:
        raise ValueError("need a positive resistance and a temperature above absolute zero")
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def integrate(frequencies, psd, low, high):
    """Integral of a PSD from low to high, interpolated log-log between the given frequencies."""
    frequencies = _frequencies(frequencies)
    psd = _finite(psd, "psd")
    if frequencies.size < 2 or psd.shape != frequencies.shape or np.any(psd <= 0):
        raise ValueError("need two or more frequencies and one positive PSD value each")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")

    # Integrate each log-log segment exactly as a power law
    grid = np.unique(np.concatenate([[low, high], frequencies[(frequencies > low) & (frequencies < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(psd)))
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * np.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def rms_jitter(frequencies, phase_psd, carrier, low, high):
    """Rms jitter (s) from a single-sided phase PSD (rad^2/Hz) integrated from low to high."""
    if not carrier > 0:
        raise ValueError("carrier must be positive")
    return np.sqrt(integrate(frequencies, phase_psd, low, high)) / (2 * np.pi * carrier)


def phase_noise_dbc(phase_psd):
    """Single-sideband phase noise L(f) (dBc/Hz) from a single-sided phase PSD (rad^2/Hz)."""
    phase_psd = _finite(phase_psd, "phase PSD")
    if np.any(phase_psd <= 0):
        raise ValueError("phase PSD must be positive")
    return 10 * np.log10(phase_psd / 2)


def figure_of_merit(jitter, power):
    """Jitter-power figure of merit (dB), 10 log10((jitter / 1 s)^2 (power / 1 mW))."""
    if not jitter > 0 or not power > 0:
        raise ValueError("jitter and power must be positive")
    return 10 * np.log10(jitter ** 2 * power / 1e-3)


def worst(values):
    """Name and value of the largest of named figures; a missing or non-finite figure fails."""
    if not values:
        raise ValueError("no figures to pick the worst from")
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
    name = max(values, key=values.get)
    return name, values[name]
