"""Loop bandwidth over pump and preset mismatch"""
import numpy as np

from clamon import ROOT, ngspice
from clamon.bands import gain_q12
from clamon.settle import average

DECK = ROOT / "benches" / "model_pump_mismatch.spice"
LEGS = (1, 2, 4, 8)
CODES = (8, 4, 2, 3)
# Every copy's current was within 0.2% of its settled value by 5.1 ns after the supply ramp (tt, ss, ff)
START = 15e-9
HOLD = 10e-9
AVERAGE = 2e-9
SETTLED = 0.02
STEP = 100e-12
EDGE = 20e-12
RAMP = 0.5e-9
GRID = 25e-12
GRID_AFTER = 0.5e-9
START_GRID = 200e-12
START_GRID_END = 8e-9
SPAN_UNIT = 2048

# Figures printed when a copy's trim clamps or an N has no lock, each on the failing side of its row
FAILED = {"bw_min_mismatch_mhz": 0.0, "bw_max_mismatch_mhz": 1000.0, "pm_min_mismatch_deg": 0.0}


def schedule():
    """Hold windows (code, state, start, end): down held on at each code of CODES in turn.

    Held on alone, the up current runs away from the down current that the pump's amplifier matches it
    to on the dump node between pulses, so only down is held and the up legs are taken equal to it.
    The smallest leg is taken as code 3 less code 2.
    """
    windows = []
    time = 0.0
    for code in CODES:
        hold = START if not windows else HOLD
        windows.append((code, "down", time, time + hold))
        time += hold
    return windows


def _pwl(levels, windows, vdd):
    # Step each level at the start of the window where it changes
    points = [f"0 {vdd * levels[0]:g}"]
    for (_, _, start, _), old, new in zip(windows[1:], levels[:-1], levels[1:]):
        if new != old:
            points += [f"{start:.6e} {vdd * old:g}", f"{start + EDGE:.6e} {vdd * new:g}"]
    return " ".join(points)


def sources(vdd, windows):
    """PWL texts of the switch drives and trim bits for the hold windows."""
    up = [int(state == "up") for _, state, _, _ in windows]
    down = [int(state == "down") for _, state, _, _ in windows]
    texts = {"UP": _pwl(up, windows, vdd), "UPB": _pwl([1 - value for value in up], windows, vdd),
             "DN": _pwl(down, windows, vdd), "DNB": _pwl([1 - value for value in down], windows, vdd)}
    for bit in range(4):
        texts[f"TRIM{bit}"] = _pwl([(code >> bit) & 1 for code, _, _, _ in windows], windows, vdd)
    return texts


def grid(windows):
    """PWL text with a corner every GRID after each window's start and every START_GRID over the start-up.

    Alternate corners are 1 mV high, so each is a corner of the waveform. The start-up needs its own
    stretch, because a run at ff lost its step at 4.3 ns. Its corners are twice the maximum step apart,
    because ngspice cuts the step to a tenth after every corner and corners 50 ps apart cost about half
    the run's time points.
    """
    times = list(np.arange(START_GRID, START_GRID_END, START_GRID))
    for _, _, start, _ in windows:
        times += list(np.arange(start + GRID, start + GRID_AFTER, GRID))
    times = np.unique(np.round(np.asarray(times) / 1e-15) * 1e-15)
    return " ".join(["0 0"] + [f"{t:.6e} {1e-3 * (index % 2):g}" for index, t in enumerate(times)])


def deck(vdd, control, count, step=STEP):
    """Deck text with `count` copies and vctrl held at `control`; returns the text and the stop time."""
    windows = schedule()
    stop = windows[-1][3]
    copies = [f"X{index} ups upbs dns dnbs t0s t1s t2s t3s vx vdd vss pump_legs" for index in range(1, count + 1)]
    vectors = [f"i(v.x{index}.vm) v(x{index}.xpresets.vlo) v(x{index}.xpresets.vhi)" for index in range(1, count + 1)]
    values = {"CONTROL": f"{control:.6f}", "COPIES": "\n".join(copies), "VECTORS": " ".join(vectors),
              "STEP": f"{step:.3g}", "STOP": f"{stop:.6e}", "RAMP": f"{RAMP:.3g}", "GRID": grid(windows),
              **sources(vdd, windows)}
    return ngspice.fill(DECK, values), stop


def read(table, count, windows):
    """Per copy: up and down currents (A) of each leg, up equal to down, and V_lo and V_hi at the end of the run.

    A missing column, a current of the wrong sign or one still moving by more than 2% fails, as does a
    code 3 that gives no more than code 2.
    """
    rows = []
    time = table.get("time")
    for index in range(1, count + 1):
        names = (f"i(v.x{index}.vm)", f"v(x{index}.xpresets.vlo)", f"v(x{index}.xpresets.vhi)")
        if time is None or any(name not in table for name in names):
            raise ngspice.SimulationError(f"pump legs: copy {index} lacks a column")
        down = {}
        for code, state, _, end in windows:
            # The ammeter reads current into the pump
            last = average(time, table[names[0]], end - AVERAGE, end)
            before = average(time, table[names[0]], end - 2 * AVERAGE, end - AVERAGE)
            if not last > 0:
                raise ngspice.SimulationError(f"pump legs: copy {index}, code {code} {state} has the wrong sign")
            if abs(last - before) > SETTLED * last:
                raise ngspice.SimulationError(f"pump legs: copy {index}, code {code} {state} still moves "
                                              f"({before * 1e6:.2f} to {last * 1e6:.2f} uA)")
            down[code] = last
        smallest = down.pop(3) - down[2]
        if not smallest > 0:
            raise ngspice.SimulationError(f"pump legs: copy {index}, code 3 down gives no more than code 2")
        down[1] = smallest
        currents = {"up": dict(down), "down": down}
        end = windows[-1][3]
        v_lo = average(time, table[names[1]], end - AVERAGE, end)
        v_hi = average(time, table[names[2]], end - AVERAGE, end)
        if not v_lo < v_hi:
            raise ngspice.SimulationError(f"pump legs: copy {index} has V_lo {v_lo:.4f} V over V_hi {v_hi:.4f} V")
        rows.append({"up": currents["up"], "down": currents["down"], "v_lo": v_lo, "v_hi": v_hi})
    return rows


def measure(corner, count, name, seed=None):
    """Legs and presets of `count` copies at V_mid, from one run."""
    # Rerun at half and then a quarter of the step if the solver's step collapses, as the pump table does
    for attempt, step in enumerate((STEP, STEP / 2, STEP / 4)):
        body, stop = deck(corner.vdd, corner.vdd / 2, count, step)
        try:
            _, table = ngspice.run(corner, f"{name}{'' if attempt == 0 else attempt}", body, stop=stop,
                                   data="legs.txt", seed=seed)
            break
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == 2:
                raise
            ngspice.progress(f"pump legs run collapsed at {step * 1e12:.0f} ps steps, rerunning at half")
    return read(table, count, schedule())


def leg_scale(code, copy, free):
    """Current of a copy over the seed-free one at a trim code, summed over the legs that the code turns on."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 1 <= code <= 15:
        raise ValueError(f"trim code must be 1 to 15, not {code!r}")
    legs = [leg for leg in LEGS if code & leg]
    total = sum(free[leg] for leg in legs)
    if not total > 0:
        raise ValueError("seed-free leg currents must be positive")
    return sum(copy[leg] for leg in legs) / total


def trim_code(n, gain, ratio, g_q12):
    """Trim code that the gain trim chooses from a ring gain (cycles a reference cycle between the presets).

    gain is the seed-free gain that the logic measured, and ratio the copy's preset span over the
    seed-free one in ring frequency. The arithmetic is the RTL's: round(G N / D) by integer division of
    G N + D by 2 D, D in 1/2048 of a cycle. Returns None where the logic would flag a clamp.
    """
    if not (np.isfinite(gain) and np.isfinite(ratio)):
        raise ValueError("gain and ratio must be finite")
    span = int(round(gain * SPAN_UNIT * ratio))
    if span <= 0:
        return None
    quotient = (g_q12 * n + span) // (2 * span)
    return quotient if 1 <= quotient <= 15 else None


def spread(figures, rows, free, copies, loop_at, g_q12):
    """Crossover and margin of every copy at every N, after the trim each copy's presets give.

    rows: the seed-free calibration of each N (band, trim, v_lock, gain). The ring carries no offsets,
    so each N keeps its band and lock point, and only the trim and the pump current move. Returns one
    dict per N and copy, with trim None where the trim clamps.
    """
    results = []
    for row in rows:
        if row.get("gain") is None:
            raise ValueError(f"N {row['n']}: no measured ring gain from the logic")
        band, n, v_lock = row["band"], row["n"], row["v_lock"]
        if trim_code(n, row["gain"], 1.0, g_q12) != row["trim"]:
            raise ValueError(f"N {n}: the trim arithmetic gives {trim_code(n, row['gain'], 1.0, g_q12)}, "
                             f"the logic chose {row['trim']}")
        span_free = figures.frequency(band, free["v_hi"]) - figures.frequency(band, free["v_lo"])
        for index, copy in enumerate(copies, 1):
            ratio = (figures.frequency(band, copy["v_hi"]) - figures.frequency(band, copy["v_lo"])) / span_free
            trim = trim_code(n, row["gain"], ratio, g_q12)
            result = {"n": n, "copy": index, "trim": trim, "ratio": ratio}
            if trim is not None:
                # Take the smaller current as the detector gain, because the loop settles on its side
                up, down = figures.pump(trim, v_lock)
                icp = min(up * leg_scale(trim, copy["up"], free["up"]),
                          down * leg_scale(trim, copy["down"], free["down"]))
                result.update(loop_at(figures, n, band, trim, v_lock, icp=icp))
            results.append(result)
    return results


def summarise(results, expected):
    """Lowest and highest crossover and lowest margin over every N and copy; a clamped trim fails them all."""
    if len(results) != expected or not results:
        raise ValueError(f"{len(results)} results, expected {expected}")
    if any(result["trim"] is None for result in results):
        figures = dict(FAILED)
        figures["clamped_copies"] = float(sum(result["trim"] is None for result in results))
        return figures
    return {"bw_min_mismatch_mhz": min(result["unity"] for result in results) / 1e6,
            "bw_max_mismatch_mhz": max(result["unity"] for result in results) / 1e6,
            "pm_min_mismatch_deg": min(result["margin"] for result in results),
            "clamped_copies": 0.0}
