"""Pump under mismatch bench"""
import numpy as np

from clamon import ROOT, mismatch, ngspice
from clamon.bench_pump import edges
from clamon.pump import average, charge, extremes, static_error

DECK = ROOT / "benches" / "pump_mismatch.spice"
CELLS = ("pfd", "cp", "bias", "presets")
COPIES = 20
SEED = 1
TRIM = 4
RAMP = 0.5e-9
ENABLE = 5e-9
SETTLE = 30e-9
PERIOD = 4e-9
OFFSET_PS = 30
OFFSETS_PS = (0, OFFSET_PS, -OFFSET_PS)
STEP = 1e-12
MAXSTEP = 50e-12
GRID = 5e-12
RAMP_GRID = 20e-12
GRID_BEFORE = 10e-12
GRID_AFTER = 150e-12
LEVELS_AVERAGE = 2e-9


def grid(start, offsets):
    """PWL text with a corner every RAMP_GRID over the supply ramp and every GRID around each ref and fb edge.

    Alternate corners are 1 mV high, so each is a corner of the waveform.
    """
    times = list(np.arange(RAMP_GRID, 2 * RAMP, RAMP_GRID))
    for index, offset in enumerate(offsets):
        ref = start + index * PERIOD
        for edge in sorted({ref, ref + offset * 1e-12}):
            times += list(np.arange(edge - GRID_BEFORE, edge + GRID_AFTER, GRID))
    times = np.unique(np.round(np.asarray(times) / 1e-15) * 1e-15)
    points = ["0 0"] + [f"{t:.6e} {1e-3 * (index % 2):g}" for index, t in enumerate(times)]
    return " ".join(points)


def deck(corner, count):
    """Deck text with `count` copies, trim code TRIM and the phase offsets of OFFSETS_PS."""
    vdd = corner.vdd
    ref, fb = edges(vdd, SETTLE, OFFSETS_PS)
    stop = SETTLE + len(OFFSETS_PS) * PERIOD
    pins = {f"T{bit}": "high" if TRIM >> bit & 1 else "low" for bit in range(4)}
    copies = []
    vectors = []
    for index in range(1, count + 1):
        copies += [f"X{index} refs fbs ens trims vdd vss pump_copy",
                   f".ic v(x{index}.vctrl)={vdd / 2:.6f} v(x{index}.xfilter.vz)={vdd / 2:.6f}"]
        vectors += [f"i(v.x{index}.vm)", f"v(x{index}.xpresets.vhi)", f"v(x{index}.xpresets.vlo)"]
    values = {"VDD": vdd, "RAMP": f"{RAMP:.4e}", "REF": ref, "FB": fb, "ENABLE": f"{ENABLE:.4e}",
              "ENABLE_END": f"{ENABLE + 20e-12:.4e}", "GRID": grid(SETTLE, OFFSETS_PS),
              "COPIES": "\n".join(copies), "STEP": f"{STEP:.3g}", "STOP": f"{stop:.6e}",
              "MAXSTEP": f"{MAXSTEP:.3g}", "VECTORS": " ".join(vectors), **pins}
    return ngspice.fill(DECK, values), stop


def measure(table, count, res_scale):
    """Per copy: charges at each offset, static error, up and down currents and the preset current."""
    rows = []
    for index in range(1, count + 1):
        names = ("time", f"i(v.x{index}.vm)", f"v(x{index}.xpresets.vhi)", f"v(x{index}.xpresets.vlo)")
        missing = [name for name in names if name not in table]
        if missing:
            raise ngspice.SimulationError(f"pump_mismatch: no column {', '.join(missing)}")
        time = table["time"]
        current = table[names[1]]
        charges = {}
        for cycle, offset in enumerate(OFFSETS_PS):
            start = SETTLE + cycle * PERIOD - 1e-9
            charges[offset] = charge(time, current, start, start + PERIOD)
        error, up, down = static_error(charges[0], charges[OFFSET_PS], charges[-OFFSET_PS], OFFSET_PS * 1e-12)

        # Preset step from the end of the start-up, before the first detector edge
        end = SETTLE - 0.5e-9
        span = (average(time, table[names[2]], end - LEVELS_AVERAGE, end)
                - average(time, table[names[3]], end - LEVELS_AVERAGE, end))
        if not span > 0:
            raise ngspice.SimulationError(f"copy {index}: V_hi - V_lo is {span:.4f} V")
        preset = span / (10e3 * res_scale)
        rows.append({"copy": index, "q_zero": charges[0], "error": error, "up": up, "down": down,
                     "preset": preset, "ratio": (up + down) / 2 / preset})
    return rows


def copies_run(corner, count, name, seed=None):
    body, stop = deck(corner, count)
    _, table = ngspice.run(corner, name, body, stop=stop, data="pump_mismatch.txt", seed=seed)
    return measure(table, count, corner.res_scale)


def run(corner):
    ngspice.progress(f"pump_mismatch {corner.name}: seed-free copy, trim {TRIM}")
    free = copies_run(corner, 1, "pump_free")[0]
    ngspice.progress(f"free: up {free['up'] * 1e6:.2f} uA, down {free['down'] * 1e6:.2f} uA, "
                     f"static error {free['error'] * 1e12:+.2f} ps, preset {free['preset'] * 1e6:.3f} uA")

    ngspice.progress(f"pump_mismatch {corner.name}: {COPIES} copies with {mismatch.SIGMA_V * 1e3:.0f} mV "
                     f"on every device of {', '.join(CELLS)}, seed {SEED}")
    seeded, _ = mismatch.seeded(corner, SEED, CELLS)
    rows = copies_run(seeded, COPIES, "pump_copies", seed=SEED)
    for row in rows:
        ngspice.progress(f"copy {row['copy']:2d}: up {row['up'] * 1e6:6.2f} uA, down {row['down'] * 1e6:6.2f} uA, "
                         f"static error {row['error'] * 1e12:+6.2f} ps, pump to preset "
                         f"{100 * (row['ratio'] / free['ratio'] - 1):+6.1f}%")

    low, high = extremes([row["ratio"] / free["ratio"] - 1 for row in rows])
    return {"static_error_ps": max(abs(row["error"]) for row in rows) * 1e12,
            "static_error_free_ps": abs(free["error"]) * 1e12,
            "updown_max_pct": max(200 * abs(row["up"] - row["down"]) / (row["up"] + row["down"]) for row in rows),
            "ratio_low_pct": 100 * low, "ratio_high_pct": 100 * high}
