"""Ring tuning sweep over bands and control voltages"""
import re

import numpy as np

from clamon import ROOT, bands, ngspice
from clamon.monitor import LOAD_BITS

BANDS = 16
PHASES = 8
CYCLES = 1
SETTLE = 0.25
START_SKIP = 4
STARTUP = 7.5
MARGIN = 0.15
MAX_STEP = 4e-12
START = 0.1e-9
FIRST_GUESS = 3.8e9
BAND_STEP = 1.08

# The bench has no N, so it loads every band with the table's heaviest bus setting (25.9 fF), the lowest
# frequency for range_high
HEAVIEST_LOAD = 14
DECK = ROOT / "benches" / "vco.spice"


def controls(vdd):
    low, high = 0.15, vdd - 0.15
    return np.array([low, (low + vdd / 2) / 2, vdd / 2, (vdd / 2 + high) / 2, high])


def bias(corner, settings):
    """Bias node voltages of the V-to-I alone at each control voltage, to start the ring runs settled."""
    low, high = min(settings), max(settings)
    body = f"""
vdd vdd 0 {corner.vdd}
vset vc 0 {low:.4f}
Xvtoi vc vbp vbn vdd 0 ring_vtoi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vset {low - 0.01:.4f} {high + 0.01:.4f} 0.005
wrdata bias.txt v(vc) v(vbp) v(vbn)
.endc
"""
    ngspice.run(corner, "vco_bias", body)
    table = ngspice.read_table(corner.folder / "bias.txt")
    if table["v(vc)"].size < 3 or table["v(vc)"][-1] < high:
        raise ngspice.SimulationError(f"V-to-I sweep stopped at {table['v(vc)'][-1]:.3f} V of {high:.3f} V")
    return [(np.interp(value, table["v(vc)"], table["v(vbp)"]), np.interp(value, table["v(vc)"], table["v(vbn)"]))
            for value in settings]


def schedule(guesses):
    """End time of each band's segment, band 0 first, from the lowest frequency expected in each band.

    The fastest band comes first in the run and also carries the start-up.
    """
    ends = np.zeros(BANDS)
    time = START + (STARTUP + CYCLES + MARGIN) / guesses[-1]
    ends[-1] = np.ceil(time / 1e-12) * 1e-12
    for band in reversed(range(BANDS - 1)):
        time += (SETTLE + 1 / PHASES + CYCLES + MARGIN) / guesses[band]
        ends[band] = np.ceil(time / 1e-12) * 1e-12
    return ends


def held_levels(load, vdd):
    """DC level of each monitor load bit for one setting ld3:ld0."""
    if isinstance(load, bool) or not isinstance(load, (int, np.integer)) or not 0 <= load < 2 ** LOAD_BITS:
        raise ValueError(f"load setting must be an integer from 0 to {2 ** LOAD_BITS - 1}, not {load!r}")
    return {f"LOAD{bit}": f"{vdd:.6g}" if (load >> bit) & 1 else "0" for bit in range(LOAD_BITS)}


def load_levels(loads, vdd):
    """PWL text of each monitor load bit, switching with the bands at the runs' band ends.

    loads: the setting ld3:ld0 of each band, band 0 first. Band 15 runs first, and each later band
    starts at the end of the one above it, as the band elements do.
    """
    loads = list(loads)
    if len(loads) != BANDS:
        raise ValueError(f"expected a load setting for each of {BANDS} bands, got {len(loads)}")
    held = [held_levels(load, vdd) for load in loads]
    levels = {}
    for bit in range(LOAD_BITS):
        level = [band[f"LOAD{bit}"] for band in held]
        points = [f"0 {level[-1]}"]
        points += [f"{{end{band}}} {level[band]} {{end{band} + edge}} {level[band - 1]}"
                   for band in range(BANDS - 1, 0, -1)]
        levels[f"LOAD{bit}"] = " ".join(points)
    return levels


def commands(setting, start_bias, ends, step):
    lines = [f"alterparam vstart={setting:.4f}", f"alterparam pstart={start_bias[0]:.4f}",
             f"alterparam nstart={start_bias[1]:.4f}"]
    lines += [f"alterparam end{band}={ends[band] * 1e12:.0f}p" for band in range(1, BANDS)]
    phases = " ".join(f"v(ph{phase})" for phase in range(PHASES))
    lines += ["reset", f"tran 1p {ends[0] * 1e12:.0f}p 0 {step:.3g} uic", f"wrdata run.txt {phases} v(vc) i(vring)"]
    return "\n".join(lines)


def measure_run(table, corner, setting, ends, guesses):
    """Frequency and ring power of each band in one run, one row a band, NaN where a band ran short."""
    time_axis = table["time"]
    if time_axis[-1] < ends[0] * (1 - 1e-6):
        raise ngspice.SimulationError(f"transient stopped at {time_axis[-1]:.4g} s of {ends[0]:.4g} s")
    held = np.mean(table["v(vc)"])
    if abs(held - setting) > 1e-3:
        raise ngspice.SimulationError(f"vc sat at {held:.4f} V, not {setting:.4f} V")

    # Measure band 15 after its start-up and every other band once its elements have switched
    starts = np.concatenate([time_axis[:1], ends[:0:-1] + SETTLE / guesses[-2::-1]])
    bounds = np.column_stack([starts, ends[::-1]])
    skips = [START_SKIP] + [0] * (BANDS - 1)
    phases = np.array([table[f"v(ph{phase})"] for phase in range(PHASES)])
    found = np.array([bands.segments(time_axis, phases, -table["i(vring)"], corner.vdd / 2, bound, skip, CYCLES)[0]
                      for bound, skip in zip(bounds, skips)])
    return found[::-1, 0], found[::-1, 1] * corner.vdd


def ended_at_stop(log, stops):
    """True when the only faults in a log are aborts on the last step of each run.

    ngspice can report a timestep too small on the very last point of a transient, after it has reached
    its stop time, and then abort with its data complete. The tables are still checked for their stop time.
    """
    aborts = [float(value) for value in re.findall(r"timestep too small; time = ([-+.\deE]+)", log, re.I)]
    if not aborts or not all(any(abs(time - stop) <= 1e-6 * stop for stop in stops) for time in aborts):
        return False
    rest = re.sub(r"^.*(timestep too small; time =|tran simulation\(s\) aborted|no simulations run).*$", "", log,
                  flags=re.I | re.M)
    rest = re.sub(r"^error: incomplete or empty netlist\s*\n\s*or no \".plot\".*$", "", rest, flags=re.I | re.M)
    return ngspice.ERROR.search(rest) is None


def sweep_point(corner, name, setting, start_bias, guesses, step, loads):
    """Frequency and ring power of every band at one control voltage, from one run."""
    ends = schedule(guesses)
    (corner.folder / "run.txt").unlink(missing_ok=True)
    values = {"RUNS": commands(setting, start_bias, ends, step), **load_levels(loads, corner.vdd)}
    try:
        ngspice.run(corner, name, ngspice.fill(DECK, values), levels=("ring",))
    except ngspice.SimulationError:
        if not ended_at_stop((corner.folder / f"{name}.log").read_text(errors="replace"), [ends[0]]):
            raise
    return measure_run(ngspice.read_table(corner.folder / "run.txt"), corner, setting, ends, guesses)


def next_guesses(found, below, setting_below, setting, setting_above):
    """Lowest frequency expected in each band at the next control voltage, from the two runs below it.

    A segment still holds its cycle with a guess up to 13% high, so the rise is capped at 10%.
    """
    if setting <= setting_below:
        return np.asarray(found, float)
    rise = np.clip(np.asarray(found, float) / below, 1.0, 1.1)
    return found * np.minimum(rise ** ((setting_above - setting) / (setting - setting_below)), 1.1)


def sweep(corner, settings, step=MAX_STEP, loads=(HEAVIEST_LOAD,) * BANDS):
    """Frequency (Hz) and ring power (W) of every band at each control voltage, one row a band.

    loads: the monitor's bus setting in each band, band 0 first.
    """
    settings = np.asarray(settings, float)
    load_levels(loads, corner.vdd)
    order = np.argsort(settings)
    frequency = np.zeros((BANDS, settings.size))
    power = np.zeros((BANDS, settings.size))
    start_bias = bias(corner, settings[order])

    # Sweep the control upwards, sizing each run from the one below, because frequency rises with vc
    guesses = FIRST_GUESS / BAND_STEP ** np.arange(BANDS - 1, -1, -1)
    halved = False
    for rank, column in enumerate(order):
        name = f"vco_run{rank}"
        for attempt in range(4):
            try:
                found, watts = sweep_point(corner, name, settings[column], start_bias[rank], guesses, step, loads)
            except ngspice.SimulationError as error:
                # Halve the step once when Newton stalls, a hazard of these models at the fast corner
                if "timestep too small" not in str(error).lower() or halved:
                    raise
                log = corner.folder / f"{name}.log"
                log.replace(log.with_name(f"{name}_collapsed.log"))
                step, halved = step / 2, True
                ngspice.progress(f"vc {settings[column]:.3f} V: timestep collapsed, rerunning at "
                                 f"{step * 1e12:.2f} ps")
                continue
            short = np.isnan(found)
            if not short.any():
                break
            ngspice.progress(f"vc {settings[column]:.3f} V: bands {np.flatnonzero(short)} too short, running longer")
            guesses = np.where(short, guesses / 1.6, guesses)
        else:
            raise ngspice.SimulationError(f"vc {settings[column]:.3f} V did not make {CYCLES} cycles in every band")
        frequency[:, column], power[:, column] = found, watts

        if 0 < rank < len(order) - 1:
            guesses = next_guesses(found, frequency[:, order[rank - 1]], settings[order[rank - 1]],
                                   settings[column], settings[order[rank + 1]])
        else:
            guesses = found
        ngspice.progress(f"vc {settings[column]:.3f} V: " + " ".join(f"{value / 1e9:.3f}" for value in found)
                         + " GHz")
    return frequency, power
