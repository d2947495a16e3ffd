"""Ring frequency at the presets and the calibration it gives"""
import os

import numpy as np

from clamon import ROOT, bands, bias, monitor, ngspice, tuning
from clamon.bands import calibrate
from clamon.measure import crossings
from clamon.monitor import load_setting

F_REF = 250e6
BANDS = 16
STEP = 2e-12
CYCLES = 4
BAND_STEP = 1.0665
START_UP = 0.5e-9
FIRST_RUN = 3e-9
DECK = ROOT / "benches" / "settle_ring.spice"


def ring_deck(corner, band, vc, stop, step, n):
    vdd = corner.vdd
    values = {"VDD": f"{vdd:.6g}", "VC": f"{vc:.6g}", "N4": f"{vdd * ((n >> 4) & 1):.6g}",
              "STEP": f"{step:.4g}", "STOP": f"{stop:.4g}"}

    # enable the capacitor elements above the band, and load the monitor's buses for the band and N
    values.update({f"C{element}": f"{vdd if element > band else 0:.6g}" for element in range(1, BANDS)})
    values.update(tuning.held_levels(load_setting(band, n), vdd))
    return ngspice.fill(DECK, values)


def _ring_run(corner, band, vc, stop, name, n):
    # rerun once at half the step if the solver's step collapses
    for step in (STEP, STEP / 2):
        try:
            _, table = ngspice.run(corner, name if step == STEP else f"{name}_half",
                                   ring_deck(corner, band, vc, stop, step, n), levels=("ring",), stop=stop,
                                   data="ring.dat")
            return table
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step < STEP:
                raise
            ngspice.progress(f"{name} collapsed at {step * 1e12:.1f} ps steps, rerunning at half")


def ring_frequency(corner, band, vc, stop, name, n):
    """Ring frequency (Hz) at a band and control voltage, loaded for the band and divider ratio n."""
    # run once more, half as long again, if the guess was too short
    stop = float(f"{stop:.4g}")
    for attempt in range(2):
        table = _ring_run(corner, band, vc, stop, name, n)
        edges = crossings(table["time"], table["v(clk)"], corner.vdd / 2)
        if edges.size >= CYCLES + 2:
            break
        ngspice.progress(f"{name}: {edges.size} rising edges in {stop * 1e9:.2f} ns")
        stop = float(f"{1.5 * stop:.4g}")
    else:
        raise ngspice.SimulationError(f"{name}: ring made {edges.size} rising edges, fewer than {CYCLES + 2}")
    edges = edges[-(CYCLES + 1):]
    frequency = CYCLES / (edges[-1] - edges[0])
    ngspice.progress(f"band {band} at {vc:.4f} V: {frequency / 1e9:.4f} GHz")
    return frequency


def ring_stop(guess):
    """Run length for a guessed frequency: start-up and two more cycles than are measured, at 80% of it."""
    return START_UP + (CYCLES + 2) / (0.8 * guess)


def calibrated(corner, levels, n):
    """Band and trim code of the calibration logic at divider ratio n, from the ring deck at the presets.

    levels holds the corner's v_lo, v_mid and v_hi. V_lo and V_hi are measured on the ring deck itself,
    not read from a fit, so that the trim code rests on the runs alone.
    """
    found = {}

    # size each run from the nearest band measured at V_mid and the band step
    def frequency(band, preset):
        if not found:
            stop = FIRST_RUN
        else:
            nearest = min(found, key=lambda known: abs(known - band))
            guess = found[nearest] * BAND_STEP ** (band - nearest)
            stop = ring_stop(0.75 * guess if preset == "v_lo" else guess)
        value = ring_frequency(corner, band, levels[preset], stop, f"ring_band{band}_{preset}", n)
        if preset == "v_mid":
            found[band] = value
        return value

    calibration = calibrate(frequency, n, F_REF)
    ngspice.progress(f"band {calibration.band} ({calibration.f_mid / 1e9:.4f} GHz at V_mid), "
                     f"{calibration.f_low / 1e9:.4f} and {calibration.f_high / 1e9:.4f} GHz at V_lo and V_hi, "
                     f"trim {calibration.code}")
    return calibration

def searched_band(corner, n):
    """Band that the band search reaches at this corner for divider ratio n, from the ring at V_mid."""
    v_mid = bias.levels(corner)["v_mid"]
    at_mid, _ = tuning.sweep(corner, np.array([v_mid]))
    at_mid = at_mid[:, 0]
    band = bands.band_search(lambda trial: bands.divided_count(at_mid[trial], n))
    ngspice.progress(f"band search at V_mid {v_mid:.4f} V: band {band} of "
                     + " ".join(f"{value / 1e9:.3f}" for value in at_mid) + " GHz")
    return band

def forced_setting(text):
    """Load setting from --at load_setting=S, which replaces the table's in a load study."""
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"SIGNOFF_LOAD_SETTING is not a number: {text!r}") from None
    highest = 2 ** monitor.LOAD_BITS - 1
    if not value.is_integer() or not 0 <= value <= highest:
        raise SystemExit(f"SIGNOFF_LOAD_SETTING must be a setting from 0 to {highest}, not {text!r}")
    return int(value)

def load_from_logic(corner, f_out):
    """Divider ratio, searched band and the load setting that the logic takes from them."""
    n = round(f_out / monitor.REFERENCE_HZ)
    band = searched_band(corner, n)
    load = monitor.load_setting(band, n)

    # Take a forced setting for a load study, and say so
    text = os.environ.get("SIGNOFF_LOAD_SETTING")
    if text is not None:
        forced = forced_setting(text)
        ngspice.progress(f"load setting forced to {forced} in place of the table's {load}")
        load = forced
    return n, band, load
