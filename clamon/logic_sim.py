"""Icarus runs of the logic through cocotb"""
import fcntl
import json
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

from clamon import figures as block_figures
from clamon.plant import Options

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "clamon_logic"
MODULES = ("band_decode", "mon_load", "mon_decode", "freq_count", "band_search", "gain_trim", "lock_detect",
           "selftest", "regs", "ctrl", "clamon_logic")
CALIBRATION_CYCLES = 4000
HOLD_CYCLES = 128


class SimulationError(RuntimeError):
    pass


def sources():
    files = [RTL / f"{name}.sv" for name in MODULES]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise SimulationError(f"missing RTL: {', '.join(missing)}")
    return files


def build(folder, top=TOP):
    """Compile the RTL with Icarus into folder/build; returns the runner."""
    runner = get_runner("icarus")
    build_dir = Path(folder) / f"build_{top}"
    build_dir.mkdir(parents=True, exist_ok=True)

    # Serialise builds into one folder, because runs at several N may share it
    with open(build_dir / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        runner.build(sources=sources(), hdl_toplevel=top, build_dir=build_dir, timescale=("1ps", "1ps"),
                     log_file=build_dir / "build.log")
    return runner


def test(runner, folder, module, top=TOP, environment=None, name="results"):
    """Run a cocotb test module; returns (tests, failures) or raises when the run did not finish."""
    folder = Path(folder)
    results = folder / f"{name}.xml"
    if results.exists():
        results.unlink()

    # The runner hands its own sys.path to the simulator's Python
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=folder / f"build_{top}", test_dir=folder,
                    results_xml=str(results), extra_env=dict(environment or {}), seed=1,
                    log_file=folder / f"{name}.log")
    except SystemExit as error:
        raise SimulationError(f"{module}: simulation failed ({error})") from None
    try:
        return get_results(results)
    except RuntimeError as error:
        raise SimulationError(f"{module}: {error}") from None


def run_calibration(figures, n, folder, cycles=CALIBRATION_CYCLES, **options):
    """Cold start at divider ratio n around the plant; returns lock time, band, trim and the states.

    options go to clamon.plant.Options. lock_time_s is the time from the enable write to the rise of
    `locked`, and held says that lock then held for HOLD_CYCLES. lock_time_s and v_lock are None when
    the loop did not lock (cal_fail, or neither within `cycles`).
    """
    if not isinstance(figures, block_figures.BlockFigures):
        raise SimulationError("run_calibration needs BlockFigures")
    if isinstance(n, bool) or not isinstance(n, int) or not 10 <= n <= 20:
        raise SimulationError(f"divider ratio must be an integer from 10 to 20, not {n!r}")
    Options(**options)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Hold the case's files while it runs, since two calls at one corner and N would share them
    tag = f"calibration_{figures.corner}_n{n}"
    with open(folder / f"{tag}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _calibrate(figures, n, folder, tag, cycles, options)


def _calibrate(figures, n, folder, tag, cycles, options):
    # Write the case for the test module
    figures_path = folder / f"{tag}_figures.json"
    block_figures.save(figures, figures_path)
    result_path = folder / f"{tag}.json"
    if result_path.exists():
        result_path.unlink()
    case = {"figures": str(figures_path), "n": n, "cycles": int(cycles), "hold": HOLD_CYCLES, "options": options,
            "result": str(result_path)}
    case_path = folder / f"{tag}_case.json"
    case_path.write_text(json.dumps(case, indent=1) + "\n")

    # Build once per folder and run
    runner = build(folder)
    tests, failures = test(runner, folder, "clamon.cocotb.calibration", environment={"CLAMON_CASE": str(case_path)},
                           name=tag)
    if tests != 1 or failures:
        raise SimulationError(f"{tag}: {failures} of {tests} tests failed, see {folder / (tag + '.log')}")
    if not result_path.exists():
        raise SimulationError(f"{tag}: the test wrote no result")
    return json.loads(result_path.read_text())
