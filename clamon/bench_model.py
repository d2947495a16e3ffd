"""Loop model bench"""
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from clamon import ROOT, bands, bias, blocks, loop_mismatch, mismatch, ngspice, pump, tuning
from clamon.figures import CODES, BlockFigures, load, save
from clamon.model import Loop, crossover
from clamon.settle import average

F_REF = 250e6
DIVIDES = tuple(range(10, 21))
POINTS = 7
WINDOW_EDGE = 0.15
PUMP_DECK = ROOT / "benches" / "model_pump.spice"
# Each hold is its settling time and the 4 ns read at its end. Every current was within 0.1% of its final
# value 4.9 ns after the start, 4.2 ns after a code change and 0.3 ns after a control step (tt, ss, ff).
PUMP_START = 12e-9
PUMP_CODE_HOLD = 10e-9
PUMP_LEVEL_HOLD = 5e-9
PUMP_AVERAGE = 2e-9
PUMP_SETTLED = 0.02
PUMP_RAMP = 0.2e-9
PUMP_EDGE = 20e-12
PUMP_STEP = 400e-12
PUMP_GRID = 50e-12
PUMP_GRID_AFTER = 1e-9

CURVE_N = 20

MISMATCH_CELLS = ("cp", "bias", "presets")
MISMATCH_COPIES = 20
MISMATCH_SEED = 1

# Figures printed for an N whose calibration fails, each on the failing side of its row
FAILED = {"lock_time_us": 1000.0, "bw_min_mhz": 0.0, "bw_max_mhz": 1000.0, "pm_min_deg": 0.0}


def controls(vdd):
    """Control grid of the ring and pump tables, the whole window in equal steps."""
    return np.linspace(WINDOW_EDGE, vdd - WINDOW_EDGE, POINTS)


def _relative(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def pump_schedule(settings):
    """Hold windows of the pump run: (code, control index, start, end), with the control zig-zagging."""
    windows = []
    time = 0.0
    for rank, code in enumerate(CODES):
        order = range(settings.size) if rank % 2 == 0 else range(settings.size - 1, -1, -1)
        for position, index in enumerate(order):
            hold = PUMP_START if not windows else PUMP_CODE_HOLD if position == 0 else PUMP_LEVEL_HOLD
            windows.append((code, index, time, time + hold))
            time += hold
    return windows


def pump_sources(settings, vdd, windows):
    """PWL texts of the control and of each trim bit for the hold windows."""
    control = [f"0 {settings[windows[0][1]]:.6f}"]
    bits = [[f"0 {vdd * value}"] for value in trim_bits(windows[0][0])]
    for (code, index, start, _), (previous, before, _, _) in zip(windows[1:], windows[:-1]):
        if index != before:
            control += [f"{start:.6e} {settings[before]:.6f}", f"{start + PUMP_RAMP:.6e} {settings[index]:.6f}"]
        for bit, (new, old) in enumerate(zip(trim_bits(code), trim_bits(previous))):
            if new != old:
                bits[bit] += [f"{start:.6e} {vdd * old}", f"{start + PUMP_EDGE:.6e} {vdd * new}"]
    return " ".join(control), [" ".join(points) for points in bits]


def pump_grid(windows):
    """PWL text with a corner every PUMP_GRID over the first PUMP_GRID_AFTER of each code.

    Alternate corners are 1 mV high, so each is a corner of the waveform and a forced time point.
    """
    starts = [start for (code, _, start, _), (previous, _, _, _) in zip(windows[1:], windows[:-1]) if code != previous]
    times = np.concatenate([start + np.arange(1, round(PUMP_GRID_AFTER / PUMP_GRID) + 1) * PUMP_GRID
                            for start in starts])
    times = np.unique(np.round(times / 1e-15) * 1e-15)
    return " ".join(["0 0"] + [f"{t:.6e} {1e-3 * (index % 2):g}" for index, t in enumerate(times)])


def pump_table(corner, settings):
    """Up and down pump currents (A), one row a trim code and one column a control voltage."""
    windows = pump_schedule(settings)
    stop = windows[-1][3]
    control, bits = pump_sources(settings, corner.vdd, windows)
    grid = pump_grid(windows)

    # Rerun at half and then a quarter of the step if the solver's step collapses
    # BSIM-CMG decks here can collapse at one step size and run at a smaller one (seen at a code edge).
    for attempt, step in enumerate((PUMP_STEP, PUMP_STEP / 2, PUMP_STEP / 4)):
        body = ngspice.fill(PUMP_DECK, {"CONTROL": control, "TRIM0": bits[0], "TRIM1": bits[1], "TRIM2": bits[2],
                                        "TRIM3": bits[3], "GRID": grid, "STEP": f"{step:.3g}", "STOP": f"{stop:.6e}"})
        try:
            _, table = ngspice.run(corner, f"model_pump{'' if attempt == 0 else attempt}", body, stop=stop,
                                   data="pump.txt")
            break
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == 2:
                raise
            ngspice.progress(f"pump run collapsed at {step * 1e12:.0f} ps steps, rerunning at half")
    return read_pump(table, settings, windows)


def read_pump(table, settings, windows):
    """Pump tables from the end of each hold; a missing column, a wrong sign or a current still moving fails.

    The up table is the down table, because between pulses the pump's amplifier sets the up current
    equal to the down current on its dump node. Bench pump_mismatch measures the two in pulsed operation.
    """
    if not {"time", "v(vx)", "i(vmetb)"} <= set(table):
        raise ngspice.SimulationError("pump run lacks a column")
    down = np.full((len(CODES), settings.size), np.nan)
    # Average each hold's last 2 ns and compare with the 2 ns before
    for code, index, start, end in windows:
        last = average(table["time"], table["i(vmetb)"], end - PUMP_AVERAGE, end)
        before = average(table["time"], table["i(vmetb)"], end - 2 * PUMP_AVERAGE, end - PUMP_AVERAGE)
        if not last > 0:
            raise ngspice.SimulationError(f"pump run: code {code} at {settings[index]:.3f} V has the wrong sign")
        if abs(last - before) > PUMP_SETTLED * last:
            raise ngspice.SimulationError(f"pump run: code {code} at {settings[index]:.3f} V still moves "
                                          f"({before * 1e6:.2f} to {last * 1e6:.2f} uA)")
        held = average(table["time"], table["v(vx)"], end - PUMP_AVERAGE, end)
        if abs(held - settings[index]) > 1e-4:
            raise ngspice.SimulationError(f"pump run: control at {held:.4f} V, not {settings[index]:.4f} V")
        down[code - 1, index] = last
    if not np.all(np.isfinite(down)):
        raise ngspice.SimulationError("pump run: a code or control voltage was not measured")
    return down.copy(), down


def pump_curve(corner, settings, ring, levels):
    """Charge against pulse width on both sides at the code that the calibration's arithmetic gives at
    N = CURVE_N on this run's ring table; the curve is kept as pump_width.csv."""
    calibration = bands.calibrate(lambda band, preset: np.interp(levels[preset], settings, ring[band]), CURVE_N,
                                  F_REF)
    ngspice.progress(f"model {corner.name}: charge against pulse width at trim {calibration.code} "
                     f"(band {calibration.band}, N = {CURVE_N})")
    widths, up, down, _ = pump.width_run(corner, calibration.code)
    pump.write_width_csv(widths, up, down, corner.folder / "pump_width.csv")
    ratio_up, _ = pump.linearity(widths, up)
    ratio_down, _ = pump.linearity(widths, down)
    ngspice.progress("charge over linear charge, up " + " ".join(f"{value:.3f}" for value in ratio_up)
                     + ", down " + " ".join(f"{value:.3f}" for value in ratio_down)
                     + f" at {', '.join(str(width) for width in pump.WIDTHS_PS)} ps")
    return widths, up, down


def measure(corner):
    """Block figures of the corner from its own runs."""
    settings = controls(corner.vdd)
    grid = " ".join(f"{value:.3f}" for value in settings)

    # Measure the pump table
    ngspice.progress(f"model {corner.name}: pump currents, codes 1 to 15 at {grid} V")
    up, down = pump_table(corner, settings)
    for code in (1, 4, 8, 15):
        ngspice.progress(f"code {code:2d}: up " + " ".join(f"{value * 1e6:6.1f}" for value in up[code - 1])
                         + " uA, down " + " ".join(f"{value * 1e6:6.1f}" for value in down[code - 1]) + " uA")

    # Measure presets and the cold-start precharge
    ngspice.progress(f"model {corner.name}: presets, bias start and precharge")
    levels = bias.levels(corner)
    start_ns = bias.startup(corner, levels["ib_ua"] * 1e-6)
    precharge_ns = bias.precharge(corner, levels["v_mid"])
    ngspice.progress(f"presets {levels['v_lo']:.4f} {levels['v_mid']:.4f} {levels['v_hi']:.4f} V, "
                     f"bias start {start_ns:.1f} ns, precharge {precharge_ns:.1f} ns")

    # Measure divider delay and ring table
    ngspice.progress(f"model {corner.name}: divider delay")
    delay = blocks.divider_delay(corner)

    ngspice.progress(f"model {corner.name}: ring, 16 bands at {grid} V")
    ring, _ = tuning.sweep(corner, settings)

    widths, charge_up, charge_down = pump_curve(corner, settings, ring, levels)

    return BlockFigures(
        source=f"bench model at {corner.name}, schematic netlists, run folder {_relative(corner.folder)}",
        corner=corner.name, vdd=corner.vdd, f_ref=F_REF,
        r=5e3 * corner.res_scale, c1=17e-12 * corner.cap_scale, c2=0.57e-12 * corner.cap_scale,
        controls=tuple(settings), ring_hz=tuple(map(tuple, ring)),
        pump_up=tuple(map(tuple, up)), pump_down=tuple(map(tuple, down)),
        v_lo=levels["v_lo"], v_mid=levels["v_mid"], v_hi=levels["v_hi"],
        precharge_s=(start_ns + precharge_ns) * 1e-9, divider_delay_s=delay,
        pump_widths=tuple(widths), pump_charge_up=tuple(charge_up), pump_charge_down=tuple(charge_down))


def loop_at(figures, n, band, trim, v_lock, icp=None):
    """Crossover (Hz) and margins (degrees) at one N from the local ring slope and the pump at lock.

    icp: the pump current (A) in place of the smaller of the table's up and down currents at trim and
    v_lock. At lock the loop settles where only one current acts, and where the reset overlap sets the
    zero-offset charge that is the smaller one.
    The sampled detector is taken as a delay of half a reference period, exp(-s T/2), which keeps the
    crossover and lowers the continuous-time margin by 180 f_c / f_ref degrees.
    """
    kvco = figures.slope(band, v_lock)
    if icp is None:
        icp = float(min(figures.pump(int(trim), v_lock)))
    loop = Loop(icp=icp, kvco=kvco, n=n, f_ref=figures.f_ref, r=figures.r, c1=figures.c1, c2=figures.c2)
    unity, margin = crossover(loop)
    return {"kvco": kvco, "icp": icp, "unity": float(unity), "margin_ct": float(margin),
            "margin": float(margin) - 180 * unity / figures.f_ref}


def calibrate_all(figures, folder, calibrate, divides=DIVIDES):
    """Cold start at every N through `calibrate`, and the loop at each lock point, one row an N.

    Every N runs in the one folder, so the RTL is compiled once.
    """
    rows = []
    for n in divides:
        result = calibrate(figures, n, folder)
        row = {"n": n, "band": result["band"], "trim": result["trim"], "v_lock": result["v_lock"],
               "cal_fail": bool(result["cal_fail"]), "lock_time": result["lock_time_s"], "gain": result.get("gain")}
        locked = not row["cal_fail"] and row["lock_time"] is not None and np.isfinite(row["lock_time"])
        row["locked"] = locked
        if locked:
            row.update(loop_at(figures, n, row["band"], row["trim"], row["v_lock"]))
            ngspice.progress(f"N {n:2d}: band {row['band']:2d}, trim {row['trim']:2d}, "
                             f"vc {row['v_lock']:.4f} V, Kvco {row['kvco'] / 1e9:.3f} GHz/V, "
                             f"Icp {row['icp'] * 1e6:.1f} uA, crossover {row['unity'] / 1e6:.2f} MHz, "
                             f"margin {row['margin']:.1f} deg ({row['margin_ct']:.1f} without the sampling "
                             f"delay), lock {row['lock_time'] * 1e6:.3f} us")
        else:
            ngspice.progress(f"N {n:2d}: no lock (cal_fail {int(row['cal_fail'])}), band {row['band']}, "
                             f"trim {row['trim']}")
        rows.append(row)
    return rows


def summarise(rows):
    """Worst lock time, bandwidth extremes and worst margin over the rows; a failed N fails every row."""
    if not rows:
        raise ValueError("no N was run")
    locked = [row for row in rows if row["locked"]]
    figures = dict(FAILED)
    if len(locked) == len(rows):
        figures = {"lock_time_us": max(row["lock_time"] for row in rows) * 1e6,
                   "bw_min_mhz": min(row["unity"] for row in rows) / 1e6,
                   "bw_max_mhz": max(row["unity"] for row in rows) / 1e6,
                   "pm_min_deg": min(row["margin"] for row in rows)}
    figures["failed_n"] = float(len(rows) - len(locked))
    return figures


def write_rows(rows, path):
    header = "n,band,trim,v_lock_v,kvco_ghz_per_v,icp_ua,crossover_mhz,margin_deg,margin_ct_deg,lock_time_us,cal_fail"
    lines = [header]
    for row in rows:
        if row["locked"]:
            lines.append(f"{row['n']},{row['band']},{row['trim']},{row['v_lock']:.4f},{row['kvco'] / 1e9:.4f},"
                         f"{row['icp'] * 1e6:.2f},{row['unity'] / 1e6:.3f},{row['margin']:.2f},"
                         f"{row['margin_ct']:.2f},{row['lock_time'] * 1e6:.4f},{int(row['cal_fail'])}")
        else:
            lines.append(f"{row['n']},{row['band']},{row['trim']},,,,,,,,{int(row['cal_fail'])}")
    Path(path).write_text("\n".join(lines) + "\n")


def run(corner):
    figures = measure(corner)
    save(figures, corner.folder / "figures.json")
    ngspice.progress(f"model {corner.name}: block figures in {corner.folder / 'figures.json'}")

    # Import the logic runner here, so the block figures are kept even where it fails
    from clamon import logic_sim
    rows = calibrate_all(figures, corner.folder / "logic", logic_sim.run_calibration)
    write_rows(rows, corner.folder / "model.csv")
    summary = summarise(rows)
    summary.update(pump.curve_figures(figures.pump_widths, figures.pump_charge_up, figures.pump_charge_down))
    summary["curve_trim"] = float(curve_check(figures, rows))
    summary.update(mismatch_spread(corner, figures, rows))
    return summary


def mismatch_spread(corner, figures, rows):
    """Crossover and margin at every N over the pump and preset mismatch copies."""
    ngspice.progress(f"model {corner.name}: pump legs and presets, seed-free copy")
    free = loop_mismatch.measure(corner, 1, "legs_free")[0]
    seed = mismatch.chosen_seed(MISMATCH_SEED)
    ngspice.progress(f"model {corner.name}: pump legs and presets, {MISMATCH_COPIES} copies with "
                     f"{mismatch.SIGMA_V * 1e3:.0f} mV on every device of {', '.join(MISMATCH_CELLS)}, "
                     f"seed {seed}")
    seeded, _ = mismatch.seeded(corner, seed, MISMATCH_CELLS)
    copies = loop_mismatch.measure(seeded, MISMATCH_COPIES, "legs_copies", seed=seed)
    if not all(row["locked"] for row in rows):
        ngspice.progress("an N did not lock without mismatch, so the mismatch figures fail too")
        return dict(loop_mismatch.FAILED, clamped_copies=0.0)

    results = loop_mismatch.spread(figures, rows, free, copies, loop_at, loop_mismatch.gain_q12())
    for index in range(1, len(copies) + 1):
        own = [result for result in results if result["copy"] == index]
        trims = sorted({result["trim"] for result in own}, key=lambda trim: (trim is None, trim))
        crossings = [result["unity"] / 1e6 for result in own if result["trim"] is not None]
        span = f"{min(crossings):.2f} to {max(crossings):.2f} MHz" if crossings else "none"
        ngspice.progress(f"copy {index:2d}: preset span {100 * (own[0]['ratio'] - 1):+5.1f}% (N 10), "
                         f"trims {trims}, crossover {span}")
    write_spread(results, corner.folder / "model_mismatch.csv")
    return loop_mismatch.summarise(results, len(rows) * len(copies))


def write_spread(results, path):
    lines = ["n,copy,trim,ratio,crossover_mhz,margin_deg"]
    for result in results:
        if result["trim"] is None:
            lines.append(f"{result['n']},{result['copy']},,{result['ratio']:.5f},,")
        else:
            lines.append(f"{result['n']},{result['copy']},{result['trim']},{result['ratio']:.5f},"
                         f"{result['unity'] / 1e6:.3f},{result['margin']:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def curve_check(figures, rows):
    """Code of the pump curve, from the figures' ring table, set beside the trim that the RTL chose at CURVE_N."""
    code = bands.calibrate(lambda band, preset: figures.frequency(band, getattr(figures, preset)), CURVE_N, F_REF).code
    chosen = [row["trim"] for row in rows if row["n"] == CURVE_N]
    ngspice.progress(f"pump curve at trim {code}, the logic's trim at N = {CURVE_N}: "
                     f"{chosen[0] if chosen else 'not run'}")
    return code


def export(folder, path):
    """Copy a run's block figures to a test case, naming the run in its source."""
    folder = Path(folder)
    found = load(folder / "figures.json")
    source = f"{found.source}; copied by make tt-figures (clamon.bench_model export), do not edit"
    save(replace(found, source=source), path)
    ngspice.progress(f"block figures of {found.corner} written to {path}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "export":
        sys.exit("usage: python -m clamon.bench_model export RUN_FOLDER JSON")
    export(sys.argv[2], sys.argv[3])
