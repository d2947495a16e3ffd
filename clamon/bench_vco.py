"""Ring oscillator bench"""
import resource

import numpy as np

from clamon import bands, ngspice
from clamon.tuning import BANDS, controls, sweep

TARGET = 5.0e9


def run(corner):
    settings = controls(corner.vdd)
    middle = 2
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    frequency, power = sweep(corner, settings)

    # Keep the tuning table for the datasheet plot
    header = "band," + ",".join(f"f_at_{value:.4f}V_hz" for value in settings)
    rows = np.column_stack([np.arange(BANDS), frequency])
    np.savetxt(corner.folder / "tuning.csv", rows, delimiter=",", header=header, comments="", fmt="%.6g")

    # Coverage, overlap and reach
    lows, highs = bands.limits(frequency)
    overlap = bands.overlaps(lows, highs)
    reach_low, reach_high = bands.reaches(lows, frequency[:, middle], highs)
    spread = np.array([bands.gain_spread(settings, row) for row in frequency])

    # Report every band
    ngspice.progress(f"vco at {corner.name}: control " + " ".join(f"{value:.3f}" for value in settings) + " V")
    ngspice.progress("band  f_low   f_mid   f_high GHz  reach -/+ %  gain spread %  overlap to next %  power at V_mid mW")
    for band in range(BANDS):
        following = f"{overlap[band]:7.1f}" if band < BANDS - 1 else "      -"
        ngspice.progress(f"{band:4d}  {lows[band] / 1e9:6.3f}  {frequency[band, middle] / 1e9:6.3f}  "
                         f"{highs[band] / 1e9:6.3f}  {reach_low[band]:6.1f} {reach_high[band]:6.1f}  "
                         f"{spread[band]:8.1f}  {following}  {power[band, middle] * 1e3:7.3f}")

    # Gain and power where the ring makes 5 GHz, in the band whose V_mid frequency is nearest
    order = np.argsort(np.abs(np.log(frequency[:, middle] / TARGET)))
    found = None
    for band in order:
        found = bands.operating_point(settings, frequency[band], TARGET, power[band])
        if found is not None:
            break
    control, gain, watts = found if found is not None else (np.nan, np.nan, np.nan)
    if found is not None:
        ngspice.progress(f"5 GHz in band {band} at vc {control:.3f} V")
    ngspice.progress(f"ngspice cpu {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.0f} s")

    return {
        "fmin_ghz": lows[0] / 1e9,
        "fmax_ghz": highs[-1] / 1e9,
        "overlap_min_pct": float(overlap.min()),
        "reach_low_min_pct": float(reach_low.min()),
        "reach_high_min_pct": float(reach_high.min()),
        "gain_spread_max_pct": float(spread.max()),
        "kvco_ghz_per_v": gain / 1e9,
        "ring_power_mw": watts * 1e3,
    }
