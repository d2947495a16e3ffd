"""Band drift over temperature and supply"""
import math
import re
from dataclasses import dataclass

import numpy as np

from clamon import ROOT, bands, ngspice, tuning
from clamon.monitor import load_setting

REFERENCE = 250e6
DIVIDES = (20, 10)
BANDS = 16

# Guess the next band from the spacing of the first-cut bands (bench vco), not the planned 11.6%
BAND_STEP = 1.085
COUNT = 1 / 64
WINDOW_EDGE = 0.15
FIRST_BAND = 13
FIRST_FREQUENCY = 5.0e9
# Skip three edges, because the third period after the start is still up to 1.2% long at ss
SKIP = 3
CYCLES = 2
MAX_STEP = 4e-12
START = 0.1e-9
ATTEMPTS = 3
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")
STOPPED = re.compile(r"condition met: stop\s+when v\(count\)", re.I)

# The edge counter ends each run, so the stop time is only a ceiling, sized for half the expected frequency
SLOWEST = 0.5


@dataclass(frozen=True)
class Extreme:
    name: str
    temp: float
    supply: float

    def controls(self):
        """Window bottom, V_mid and window top."""
        return (WINDOW_EDGE, self.supply / 2, self.supply - WINDOW_EDGE)


COLD = Extreme("cold", -40.0, 0.735)
HOT = Extreme("hot", 125.0, 0.665)


def choices(target, low, f_low, f_high):
    """Bands the search can end on, given adjacent bands low and low + 1 whose V_mid frequencies hold target.

    The search takes the nearer band, but one count of the frequency counter can tip it to the other
    one, so a band counts when it lies within half the band step and one count of the target.
    """
    values = np.array([target, f_low, f_high], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("frequencies must be finite and positive")
    if not f_low <= target < f_high:
        raise ValueError("the two bands do not hold the target")
    reach = (f_high - f_low) / 2 + COUNT * target
    return [band for band, value in ((low, f_low), (low + 1, f_high)) if abs(value - target) <= reach]


def bracket(target, measure, guess):
    """Measured V_mid frequencies, by band, down to the adjacent pair that holds target.

    measure: V_mid frequency of a band. Each run is placed inside the bracket found so far, at the band
    that the planned band step predicts, so the search ends after at most BANDS runs.
    """
    known = {}
    band = int(np.clip(guess, 0, BANDS - 1))
    for _ in range(BANDS):
        known[band] = measure(band)
        below = [key for key, value in known.items() if value <= target]
        above = [key for key, value in known.items() if value > target]
        low = max(below, default=-1)
        high = min(above, default=BANDS)
        if np.any(np.diff([known[key] for key in sorted(known)]) <= 0):
            raise ngspice.SimulationError(f"ring frequency does not rise with the band: {known}")
        if high == low + 1:
            return known

        # Predict the band from the last run, at least one band toward the target
        jump = round(math.log(target / known[band]) / math.log(BAND_STEP))
        if jump == 0:
            jump = 1 if known[band] <= target else -1
        band = int(np.clip(band + jump, low + 1, high - 1))
    raise ngspice.SimulationError(f"band search did not close: {known}")


def searched(target, known):
    """Bands the search can end on, from a closed bracket of V_mid frequencies."""
    low = max((key for key, value in known.items() if value <= target), default=-1)
    if low == -1:
        return [0]
    if low == BANDS - 1:
        return [BANDS - 1]
    return choices(target, low, known[low], known[low + 1])


def reach_margin(target, frequency, upward):
    """Share of the target, in percent, by which a window edge passes it.

    upward: the band must reach up to the target at the window top, else down to it at the bottom.
    """
    if not (math.isfinite(target) and math.isfinite(frequency)) or target <= 0 or frequency <= 0:
        raise ValueError("frequencies must be finite and positive")
    return 100 * (frequency / target - 1) if upward else 100 * (1 - frequency / target)


def check_conditions(text, table, extreme, name):
    """Fail unless the run was at the extreme's temperature and supply, not the corner's."""
    temps = [float(value) for value in ANALYSIS_TEMP.findall(text)]
    if not temps or any(abs(value - extreme.temp) > 1e-6 for value in temps):
        raise ngspice.SimulationError(f"{name}: ran at {temps} C, not {extreme.temp} C")
    if table is not None:
        supply = table["v(vring)"]
        if np.max(np.abs(supply - extreme.supply)) > 1e-3:
            raise ngspice.SimulationError(f"{name}: ring supply {supply.mean():.4f} V, not {extreme.supply} V")


def check_ended(text, table, stop, name):
    """Fail unless the run reached its stop time or was ended by its edge counter."""
    if table["time"][-1] < stop * (1 - 1e-6) and not STOPPED.search(text):
        raise ngspice.SimulationError(f"{name}: transient ended at {table['time'][-1]:.4g} s of {stop:.4g} s "
                                      "without its edge count")


def bias(corner, extreme):
    """V-to-I bias nodes (vbp, vbn) at each control voltage of the extreme's window."""
    controls = extreme.controls()
    spacing = controls[1] - controls[0]
    name = f"drift_{extreme.name}_bias"
    data = f"{name}.txt"
    (corner.folder / data).unlink(missing_ok=True)
    body = ngspice.fill(ROOT / "benches" / "drift_bias.spice",
                        {"TEMP": extreme.temp, "SUPPLY": extreme.supply, "FIRST": f"{controls[0]:.6f}",
                         "LAST": f"{controls[-1] + spacing / 10:.6f}", "SPACING": f"{spacing:.6f}", "DATA": data})
    text = ngspice.run(corner, name, body)
    check_conditions(text, None, extreme, name)
    table = ngspice.read_table(corner.folder / data)
    if table["v(vbp)"].size != len(controls):
        raise ngspice.SimulationError(f"{name}: {table['v(vbp)'].size} points, not {len(controls)}")
    return {control: (vbp, vbn) for control, vbp, vbn in zip(controls, table["v(vbp)"], table["v(vbn)"])}


class Ring:
    """Ring runs at one extreme, each point run once."""

    def __init__(self, corner, extreme):
        self.corner = corner
        self.extreme = extreme
        self.bias = bias(corner, extreme)
        self.step = MAX_STEP
        self.points = {}

    def frequency(self, band, control, divide):
        # Load the monitor's buses as the logic does for this band and N
        load = load_setting(band, divide)
        key = (band, round(control, 6), load)
        if key not in self.points:
            self.points[key] = self._run(band, control, divide * REFERENCE, load)
            ngspice.progress(f"{self.extreme.name} band {band:2d} at {control:.4f} V, load {load}: "
                             f"{self.points[key] / 1e9:.4f} GHz")
        return self.points[key]

    def _run(self, band, control, expected, load):
        extreme = self.extreme
        pstart, nstart = self.bias[control]
        name = f"drift_{extreme.name}_band{band:02d}_{control * 1e3:.0f}mv_load{load}"
        data = f"{name}.txt"
        extra, stretch = 0, 1.0
        for _ in range(ATTEMPTS):
            # Stop once the last counted edge is in, with a ceiling far beyond it
            # The count passes k about half an edge after the kth crossing of mid-supply.
            edges = SKIP + CYCLES + 1 + extra
            stop = math.ceil((START + (edges + 1) * stretch / (SLOWEST * expected)) / 1e-12) * 1e-12
            (self.corner.folder / data).unlink(missing_ok=True)
            body = ngspice.fill(ROOT / "benches" / "drift.spice",
                                {"TEMP": extreme.temp, "SUPPLY": extreme.supply, "BAND": band,
                                 "CONTROL": f"{control:.6f}", "PSTART": f"{pstart:.4f}", "NSTART": f"{nstart:.4f}",
                                 "STOP": f"{stop:.6g}", "STEP": f"{self.step:.3g}", "DATA": data,
                                 "EDGES": f"{edges:g}", **tuning.held_levels(load, extreme.supply)})
            try:
                text, table = ngspice.run(self.corner, name, body, levels=("ring",), data=data)
            except ngspice.SimulationError as error:
                # Halve the step once when Newton stalls, a hazard of these models at the fast corner
                if "timestep too small" not in str(error).lower() or self.step < MAX_STEP * 0.99:
                    raise
                ngspice.progress(f"{name}: timestep collapsed, rerunning at {self.step / 2 * 1e12:.2f} ps")
                self.step /= 2
                continue
            check_ended(text, table, stop, name)
            check_conditions(text, table, extreme, name)
            found = bands.cycles(table["time"], table["v(ph0)"], -table["i(vring)"], extreme.supply / 2,
                                 SKIP, CYCLES)
            if found is not None:
                return found[0]
            ngspice.progress(f"{name}: too few cycles, running longer")
            extra, stretch = extra + 2, stretch * 1.6
        raise ngspice.SimulationError(f"{name}: no {CYCLES} cycles after {ATTEMPTS} runs")


def predicted(band, frequency, target):
    """Band that the planned band step puts at target, from one band's frequency."""
    return band + round(math.log(target / frequency) / math.log(BAND_STEP))


def case(rings, chosen_at, checked_at, divide, guess):
    """Smallest reach margin of the bands chosen at one extreme and checked at the other.

    Returns the margin in percent and the bands the search can end on.
    """
    target = divide * REFERENCE
    chooser, checker = rings[chosen_at], rings[checked_at]
    middle = chosen_at.controls()[1]
    known = bracket(target, lambda band: chooser.frequency(band, middle, divide), guess)
    candidates = searched(target, known)

    # Check that both window edges still hold the target
    bottom, _, top = checked_at.controls()
    margins = []
    for band in candidates:
        f_top = checker.frequency(band, top, divide)
        f_bottom = checker.frequency(band, bottom, divide)
        margin = min(reach_margin(target, f_top, True), reach_margin(target, f_bottom, False))
        margins.append(margin)
        ngspice.progress(f"N {divide}: band {band} chosen {chosen_at.name}, {checked_at.name} window "
                         f"{f_bottom / 1e9:.4f} to {f_top / 1e9:.4f} GHz against {target / 1e9:.2f} GHz, "
                         f"margin {margin:.2f} %")
    return min(margins), candidates


def run(corner):
    rings = {extreme: Ring(corner, extreme) for extreme in (COLD, HOT)}
    figures = {}
    last_band, last_frequency = FIRST_BAND, FIRST_FREQUENCY
    for divide in DIVIDES:
        target = divide * REFERENCE
        for chosen_at, checked_at in ((COLD, HOT), (HOT, COLD)):
            guess = predicted(last_band, last_frequency, target)
            margin, candidates = case(rings, chosen_at, checked_at, divide, guess)
            figures[f"n{divide}_{chosen_at.name}_margin_pct"] = margin
            last_band, last_frequency = candidates[0], target

    figures = {"margin_pct": min(figures.values()), **figures}
    ngspice.progress(f"drift at {corner.name}: smallest reach margin {figures['margin_pct']:.2f} %, "
                     f"{sum(len(ring.points) for ring in rings.values())} ring runs")
    return figures
