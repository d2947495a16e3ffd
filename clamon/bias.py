"""Bias and preset measurements"""
import numpy as np

from clamon import ROOT, ngspice
from clamon.measure import crossings

DECKS = ROOT / "benches"
SETTLE_BAND = 0.05
PRECHARGE_BAND = 5e-3


def settling_time(time, value, target, band, start):
    """Time after start from which value stays within band of target to the end of the record."""
    time = np.asarray(time, float)
    error = np.asarray(value, float) - np.asarray(target, float)
    if time.ndim != 1 or time.size < 2 or error.shape != time.shape:
        raise ValueError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(error)) or np.any(np.diff(time) <= 0):
        raise ValueError("waveform has non-finite values or time does not increase")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")
    outside = np.flatnonzero((np.abs(error) > band) & (time >= start))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError("waveform has not settled by the end of the record")
    # Interpolate where the error re-enters the band
    e0, e1 = abs(error[last]), abs(error[last + 1])
    t0, t1 = time[last], time[last + 1]
    return t0 + (e0 - band) * (t1 - t0) / (e0 - e1) - start


def largest_magnitude(values):
    """Largest absolute value of a non-empty list of finite numbers."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst from")
    return float(np.max(np.abs(values)))


def first_edge(time, voltage, level, rising=True):
    edges = crossings(time, voltage, level, rising)
    if edges.size == 0:
        raise ValueError("no edge found")
    return float(edges[0])


def levels(corner):
    """Preset levels and I_b, from a DC sweep of the four select codes."""
    body = ngspice.fill(DECKS / "bias_levels.spice", {"VDD": corner.vdd})
    _, table = ngspice.run(corner, "levels", body, data="levels.txt")
    code = (table["v(sel1)"] > corner.vdd / 2) * 2 + (table["v(sel0)"] > corner.vdd / 2)
    if sorted(code.tolist()) != [0, 1, 2, 3]:
        raise ngspice.SimulationError(f"levels: select codes {code.tolist()} are not the four codes")
    vc = {int(c): float(v) for c, v in zip(code, table["v(vc)"])}

    # Check that every preset code also holds vctrl at V_mid
    held = table["v(vctrl)"][code != 0] - vc[2]
    if largest_magnitude(held) > 1e-3:
        raise ngspice.SimulationError(f"levels: vctrl is {held.tolist()} V off V_mid under a preset code")
    current = table["i(vmeter)"]
    return {"ib_ua": float(current[code == 0][0]) * 1e6, "v_lo": vc[1], "v_mid": vc[2], "v_hi": vc[3]}


def startup(corner, target):
    """Time from en rising until I_b is within 5% of its DC value."""
    stop = 15e-9
    body = ngspice.fill(DECKS / "bias_startup.spice", {"STOP": stop})
    _, table = ngspice.run(corner, "startup", body, stop=stop, data="startup.txt")
    edge = first_edge(table["time"], table["v(en)"], corner.vdd / 2)
    current = table["i(vmeter)"]
    off = current[table["time"] < edge].max()
    ngspice.progress(f"bias {corner.name}: {off * 1e9:.3g} nA with en low")
    if off > SETTLE_BAND * target:
        raise ngspice.SimulationError("startup: bias current flows while en is low")
    return settling_time(table["time"], current, target, SETTLE_BAND * target, edge) * 1e9


def precharge(corner, target):
    """Time for vctrl to come within 5 mV of the settled V_mid from each rail after a preset is selected."""
    stop = 1.5e-6
    body = ngspice.fill(DECKS / "bias_precharge.spice", {"STOP": stop})
    _, table = ngspice.run(corner, "precharge", body, stop=stop, data="precharge.txt")

    times = []
    for tag, select in (("a", "sel1a"), ("b", "sel0b")):
        edge = first_edge(table["time"], table[f"v({select})"], corner.vdd / 2)
        times.append(settling_time(table["time"], table[f"v(vctrl{tag})"], target, PRECHARGE_BAND, edge))
    return max(times) * 1e9
