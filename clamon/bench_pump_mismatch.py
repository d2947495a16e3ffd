"""Pump under mismatch bench"""
import numpy as np

from clamon import ROOT, bias, mismatch, ngspice
from clamon.bands import gain_q12
from clamon.blocks import detector_edges
from clamon.calibration import calibrated
from clamon.loop_mismatch import trim_code
from clamon.pump import average, charge, extremes, static_error

DECK = ROOT / "benches" / "pump_mismatch.spice"
CELLS = ("pfd", "cp", "bias", "presets")
COPIES = 20
SEED = 1
N = 20
F_REF = 250e6
RAMP = 0.5e-9
ENABLE = 5e-9
# Long enough for the dump loop of a copy with a low bias current at a high trim code to settle from zero
SETTLE = 60e-9
PERIOD = 4e-9
OFFSET_PS = 30
OFFSETS_PS = (0, OFFSET_PS, -OFFSET_PS)
STEP = 1e-12
# Nothing switches before the first edge, so the settle may take long steps
MAXSTEP = 400e-12
GRID = 5e-12
RAMP_GRID = 20e-12
GRID_BEFORE = 10e-12
GRID_AFTER = 150e-12
FALL_AFTER = 60e-12
LEVELS_AVERAGE = 2e-9
SPAN_STOP = 8e-9
SPAN_SETTLED = 0.005


def grid(start, offsets):
    """PWL text with a corner every RAMP_GRID over the supply ramp and every GRID around each ref and fb edge.

    Alternate corners are 1 mV high, so each is a corner of the waveform. The falling edges get a
    shorter stretch of the grid, because a run at ss lost its step on one.
    """
    times = list(np.arange(RAMP_GRID, 2 * RAMP, RAMP_GRID))
    for index, offset in enumerate(offsets):
        ref = start + index * PERIOD
        for edge in sorted({ref, ref + offset * 1e-12}):
            times += list(np.arange(edge - GRID_BEFORE, edge + GRID_AFTER, GRID))
            times += list(np.arange(edge + PERIOD / 2 - GRID_BEFORE, edge + PERIOD / 2 + FALL_AFTER, GRID))
    times = np.unique(np.round(np.asarray(times) / 1e-15) * 1e-15)
    points = ["0 0"] + [f"{t:.6e} {1e-3 * (index % 2):g}" for index, t in enumerate(times)]
    return " ".join(points)


def deck(corner, trims, stop=None):
    """Deck text with one copy for each trim code in `trims` and the phase offsets of OFFSETS_PS."""
    vdd = corner.vdd
    ref, fb = detector_edges(vdd, SETTLE, OFFSETS_PS)
    stop = stop or SETTLE + len(OFFSETS_PS) * PERIOD
    copies = []
    vectors = []
    for index, trim in enumerate(trims, 1):
        if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 1 <= trim <= 15:
            raise ValueError(f"trim code must be 1 to 15, not {trim!r}")
        pins = " ".join("on" if trim >> bit & 1 else "vss" for bit in range(4))
        copies += [f"X{index} refs fbs ens {pins} vdd vss pump_copy",
                   f".ic v(x{index}.vctrl)={vdd / 2:.6f} v(x{index}.xfilter.vz)={vdd / 2:.6f}"]
        vectors += [f"i(v.x{index}.vm)", f"v(x{index}.xpresets.vhi)", f"v(x{index}.xpresets.vlo)"]
    values = {"VDD": vdd, "RAMP": f"{RAMP:.4e}", "REF": ref, "FB": fb, "ENABLE": f"{ENABLE:.4e}",
              "ENABLE_END": f"{ENABLE + 20e-12:.4e}", "GRID": grid(SETTLE, OFFSETS_PS),
              "COPIES": "\n".join(copies), "STEP": f"{STEP:.3g}", "STOP": f"{stop:.6e}",
              "MAXSTEP": f"{MAXSTEP:.3g}", "VECTORS": " ".join(vectors)}
    return ngspice.fill(DECK, values), stop


def spans(table, count, end):
    """V_hi - V_lo of each copy over the AVERAGE before end; one still moving by over 0.5% fails."""
    found = []
    for index in range(1, count + 1):
        names = ("time", f"v(x{index}.xpresets.vhi)", f"v(x{index}.xpresets.vlo)")
        missing = [name for name in names if name not in table]
        if missing:
            raise ngspice.SimulationError(f"pump_mismatch: no column {', '.join(missing)}")
        time, high, low = (table[name] for name in names)
        last = average(time, high - low, end - LEVELS_AVERAGE, end)
        before = average(time, high - low, end - 2 * LEVELS_AVERAGE, end - LEVELS_AVERAGE)
        if not last > 0:
            raise ngspice.SimulationError(f"copy {index}: V_hi - V_lo is {last:.4f} V")
        if abs(last - before) > SPAN_SETTLED * last:
            raise ngspice.SimulationError(f"copy {index}: V_hi - V_lo still moves ({before:.4f} to {last:.4f} V)")
        found.append(last)
    return found


def measure(table, trims, res_scale):
    """Per copy: charges at each offset, static error, up and down currents and the preset current."""
    rows = []
    for index, (trim, span) in enumerate(zip(trims, spans(table, len(trims), SETTLE - 0.5e-9)), 1):
        name = f"i(v.x{index}.vm)"
        if name not in table:
            raise ngspice.SimulationError(f"pump_mismatch: no column {name}")
        time = table["time"]
        charges = {}
        for cycle, offset in enumerate(OFFSETS_PS):
            start = SETTLE + cycle * PERIOD - 1e-9
            charges[offset] = charge(time, table[name], start, start + PERIOD)
        error, up, down = static_error(charges[0], charges[OFFSET_PS], charges[-OFFSET_PS], OFFSET_PS * 1e-12)
        preset = span / (10e3 * res_scale)
        rows.append({"copy": index, "trim": trim, "span": span, "q_zero": charges[0], "error": error, "up": up,
                     "down": down, "preset": preset, "ratio": min(up, down) / trim / preset})
    return rows


def copies_run(corner, trims, name, seed=None):
    body, stop = deck(corner, trims)
    _, table = ngspice.run(corner, name, body, stop=stop, data="pump_mismatch.txt", seed=seed)
    return measure(table, trims, corner.res_scale)


def start_spans(corner, count, trim, name, seed):
    """Preset spans of every copy from a short run of the same deck, which draws the same offsets."""
    body, stop = deck(corner, [trim] * count, stop=SPAN_STOP)
    _, table = ngspice.run(corner, name, body, stop=stop, data="pump_mismatch.txt", seed=seed)
    return spans(table, count, SPAN_STOP)


def run(corner):
    # Find the band and trim that calibration reaches at N = 20, from the seed-free ring at the presets
    ngspice.progress(f"pump_mismatch {corner.name}: calibration at N = {N}")
    calibration = calibrated(corner, bias.levels(corner), N)
    gain = (calibration.f_high - calibration.f_low) / F_REF
    g_q12 = gain_q12()
    if trim_code(N, gain, 1.0, g_q12) != calibration.code:
        raise ngspice.SimulationError(f"the copies' trim arithmetic gives {trim_code(N, gain, 1.0, g_q12)}, "
                                      f"the calibration {calibration.code}")
    free = copies_run(corner, [calibration.code], "pump_free")[0]
    ngspice.progress(f"free: trim {free['trim']}, up {free['up'] * 1e6:.2f} uA, down {free['down'] * 1e6:.2f} uA, "
                     f"static error {free['error'] * 1e12:+.2f} ps, preset {free['preset'] * 1e6:.3f} uA")

    # Trim each copy by the logic's arithmetic on its own preset span, then run the copies at those codes
    seed = mismatch.chosen_seed(SEED)
    ngspice.progress(f"pump_mismatch {corner.name}: {COPIES} copies with {mismatch.SIGMA_V * 1e3:.0f} mV "
                     f"on every device of {', '.join(CELLS)}, seed {seed}")
    seeded, _ = mismatch.seeded(corner, seed, CELLS)
    found = start_spans(seeded, COPIES, calibration.code, "pump_spans", seed)
    codes = [trim_code(N, gain, span / free["span"], g_q12) for span in found]
    clamped = sum(code is None for code in codes)
    trims = [code if code is not None else (15 if span < free["span"] else 1) for code, span in zip(codes, found)]
    rows = copies_run(seeded, trims, "pump_copies", seed=seed)
    for row, span in zip(rows, found):
        if abs(row["span"] - span) > SPAN_SETTLED * span:
            raise ngspice.SimulationError(f"copy {row['copy']}: preset span {span:.4f} V at the start, "
                                          f"{row['span']:.4f} V in the run")
    for row, code in zip(rows, codes):
        ngspice.progress(f"copy {row['copy']:2d}: trim {row['trim']:2d}{' (clamps)' if code is None else ''}, "
                         f"up {row['up'] * 1e6:6.2f} uA, down {row['down'] * 1e6:6.2f} uA, static error "
                         f"{row['error'] * 1e12:+6.2f} ps, pump unit to preset {100 * (row['ratio'] / free['ratio'] - 1):+6.1f}%")

    low, high = extremes([row["ratio"] / free["ratio"] - 1 for row in rows])
    return {"static_error_ps": max(abs(row["error"]) for row in rows) * 1e12,
            "static_error_free_ps": abs(free["error"]) * 1e12,
            "updown_max_pct": max(200 * abs(row["up"] - row["down"]) / (row["up"] + row["down"]) for row in rows),
            "ratio_low_pct": 100 * low, "ratio_high_pct": 100 * high, "trim_clamped": float(clamped),
            "trim": float(calibration.code), "band": float(calibration.band)}
