"""Model bench: pump tables, loop at lock and the worst over N"""
import numpy as np
import pytest

from clamon import bench_model, ngspice
from clamon.model import Loop, crossover
import stand_in
from test_figures import example

SETTINGS = np.linspace(0.15, 0.55, 7)


def pump_run(scale=1.0, drift=0.0, offset=0.0, settings=SETTINGS):
    """Stepped pump run with down = 10 uA x code x scale, rising 20% a volt of control, flat in each hold."""
    windows = bench_model.pump_schedule(settings)
    time, control, meter = [], [], []
    for code, index, start, end in windows:
        grid = np.linspace(start, end, 41)[1:]
        time += list(grid)
        control += [settings[index] + offset] * grid.size
        meter += list(10e-6 * code * scale * (1 + 0.2 * (settings[index] - 0.35))
                      * (1 + drift * (grid - end) / 1e-9))
    return {"time": np.array(time), "v(vx)": np.array(control), "i(vmetb)": np.array(meter)}


def fixed_results(table):
    """Calibration stand-in that returns a fixed band, trim and lock point for each N."""
    def calibrate(figures, n, folder):
        band, trim, v_lock, lock_time, failed = table[n]
        return {"band": band, "trim": trim, "v_lock": v_lock, "lock_time_s": lock_time, "cal_fail": failed}
    return calibrate


def test_pump_deck_has_only_known_placeholders():
    control, bits = bench_model.pump_sources(SETTINGS, 0.7, bench_model.pump_schedule(SETTINGS))
    grid = bench_model.pump_grid(bench_model.pump_schedule(SETTINGS))
    text = ngspice.fill(bench_model.PUMP_DECK, {"CONTROL": control, "TRIM0": bits[0], "TRIM1": bits[1],
                                                "TRIM2": bits[2], "TRIM3": bits[3], "GRID": grid,
                                                "STEP": "400p", "STOP": "1u"})
    assert "Xcpb" in text and "Xcpa" not in text and "tran 400p 1u 0 400p uic" in text
    assert f"Vgrid grid 0 pwl({grid})" in text


def test_pump_grid_forces_steps_after_each_code_change_only():
    print("forced time points of the pump run")
    windows = bench_model.pump_schedule(SETTINGS)
    values = [float(value) for value in bench_model.pump_grid(windows).split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    assert set(levels[1:]) == {0.0, 1e-3}
    changes = [start for (code, _, start, _), (previous, _, _, _) in zip(windows[1:], windows[:-1])
               if code != previous]
    assert len(changes) == 14
    count = round(bench_model.PUMP_GRID_AFTER / bench_model.PUMP_GRID)
    for start in changes:
        inside = times[(times > start) & (times <= start + bench_model.PUMP_GRID_AFTER * 1.001)]
        assert inside.size == count
        assert inside[0] == pytest.approx(start + bench_model.PUMP_GRID)
    # Nothing is forced over the first code or after a control step within a code
    assert times.size == 1 + 14 * count
    assert np.all(times[1:] > windows[0][3])
    level_steps = [start for (code, _, start, _), (previous, _, _, _) in zip(windows[1:], windows[:-1])
                   if code == previous]
    assert not any(np.any((times > start) & (times < start + 2e-9)) for start in level_steps)


def test_pump_schedule_visits_every_code_and_control_once():
    windows = bench_model.pump_schedule(SETTINGS)
    assert sorted((code, index) for code, index, _, _ in windows) == [(c, i) for c in range(1, 16) for i in range(7)]
    assert all(end > start for _, _, start, end in windows)
    assert all(a[3] == b[2] for a, b in zip(windows, windows[1:]))


def test_pump_sources_step_the_bits_of_each_code():
    windows = bench_model.pump_schedule(SETTINGS)
    control, bits = bench_model.pump_sources(SETTINGS, 0.7, windows)
    # Bit 3 rises once, at the start of code 8, and never falls
    rises = [float(value) for value in bits[3].split()]
    start = next(start for code, _, start, _ in windows if code == 8)
    assert rises == pytest.approx([0, 0, start, 0, start + 20e-12, 0.7])
    assert control.split()[1] == f"{SETTINGS[0]:.6f}"


def test_pump_tables_signs_and_codes():
    print("pump tables from a known stepped run")
    up, down = bench_model.read_pump(pump_run(scale=2.0), SETTINGS, bench_model.pump_schedule(SETTINGS))
    assert down.shape == (15, 7)
    assert down[7, 3] == pytest.approx(160e-6)
    assert down[14, -1] == pytest.approx(300e-6 * 1.04)
    assert down[0, 0] < down[0, -1]
    # Up follows down, the current that the dump node matches it to
    assert np.array_equal(up, down) and up is not down


def test_pump_tables_garbled_or_unsettled_fail():
    windows = bench_model.pump_schedule(SETTINGS)
    with pytest.raises(ngspice.SimulationError, match="still moves"):
        bench_model.read_pump(pump_run(drift=0.05), SETTINGS, windows)
    with pytest.raises(ngspice.SimulationError, match="control"):
        bench_model.read_pump(pump_run(offset=0.01), SETTINGS, windows)
    with pytest.raises(ngspice.SimulationError, match="sign"):
        bench_model.read_pump(pump_run(scale=-1.0), SETTINGS, windows)
    table = pump_run()
    del table["v(vx)"]
    with pytest.raises(ngspice.SimulationError, match="column"):
        bench_model.read_pump(table, SETTINGS, windows)


def test_loop_at_lock_uses_local_slope_and_smaller_pump_current():
    block = example()
    found = bench_model.loop_at(block, 20, 10, 4, 0.45)

    # Ring row of band 10 is 2 GHz (1 + 2 (v - 0.35)), so the slope is 4 GHz/V; pump 40 uA up 0.99, down 1.01
    assert found["kvco"] == pytest.approx(4e9)
    assert found["icp"] == pytest.approx(0.99 * 40e-6)
    unity, margin = crossover(Loop(icp=0.99 * 40e-6, kvco=4e9, n=20, f_ref=250e6, r=5e3, c1=17e-12, c2=0.57e-12))
    assert found["unity"] == pytest.approx(unity)
    assert found["margin_ct"] == pytest.approx(margin)
    assert found["margin"] == pytest.approx(margin - 180 * unity / 250e6)

    # Twice the code, about twice the crossover
    doubled = bench_model.loop_at(block, 20, 10, 8, 0.45)
    assert 1.7 < doubled["unity"] / found["unity"] < 2.1


def test_sampling_delay_costs_six_degrees_at_plan_crossover():
    found = bench_model.loop_at(example(), 20, 10, 4, 0.45)
    assert found["margin_ct"] - found["margin"] == pytest.approx(180 * found["unity"] / 250e6)
    assert 0.5 < found["margin_ct"] - found["margin"] < 10


def test_every_n_is_run_and_the_worst_is_kept(tmp_path):
    print("calibrate N = 10 to 12 through a stand-in")
    table = {10: (4, 4, 0.30, 2.0e-6, False), 11: (6, 4, 0.40, 3.0e-6, False), 12: (8, 5, 0.35, 2.5e-6, False)}
    rows = bench_model.calibrate_all(example(), tmp_path, fixed_results(table), divides=(10, 11, 12))
    assert [row["n"] for row in rows] == [10, 11, 12]
    found = bench_model.summarise(rows)
    assert found["lock_time_us"] == pytest.approx(3.0)
    unities = [row["unity"] / 1e6 for row in rows]
    assert found["bw_min_mhz"] == pytest.approx(min(unities))
    assert found["bw_max_mhz"] == pytest.approx(max(unities))
    assert found["pm_min_deg"] == pytest.approx(min(row["margin"] for row in rows))
    assert found["failed_n"] == 0

    # Same worst in the other order
    again = bench_model.summarise(list(reversed(rows)))
    assert again == found
    bench_model.write_rows(rows, tmp_path / "model.csv")
    assert len((tmp_path / "model.csv").read_text().splitlines()) == 4


def test_a_failed_calibration_fails_every_row(tmp_path):
    table = {10: (4, 4, 0.30, 2.0e-6, False), 11: (15, 15, 0.55, 1.0e-6, True), 12: (8, 5, 0.35, None, False)}
    rows = bench_model.calibrate_all(example(), tmp_path, fixed_results(table), divides=(10, 11, 12))
    found = bench_model.summarise(rows)
    assert found["failed_n"] == 2
    assert found["lock_time_us"] > 4.0 and found["bw_min_mhz"] < 6.0
    assert found["bw_max_mhz"] > 12.0 and found["pm_min_deg"] < 55.0
    with pytest.raises(ValueError):
        bench_model.summarise([])


def test_export_names_the_run_and_fails_without_figures(tmp_path):
    from clamon import figures
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(figures.FiguresError):
        bench_model.export(run, tmp_path / "blocks.json")
    figures.save(example(source="bench model at tt, run folder x"), run / "figures.json")
    bench_model.export(run, tmp_path / "blocks.json")
    copied = figures.load(tmp_path / "blocks.json")
    assert copied.source.startswith("bench model at tt, run folder x") and "make tt-figures" in copied.source
    assert copied.frequency(3, 0.41) == pytest.approx(example().frequency(3, 0.41))


def test_stand_in_trim_sits_where_the_plan_puts_it(tmp_path):
    # Example ring: band 15 is 2.5 GHz at V_mid with 5 GHz/V, so D = 0.1 V x 5 GHz/V / 250 MHz = 2
    result = stand_in.calibrate(example(), 10, tmp_path)
    assert result["band"] == 15 and result["trim"] == round(0.413 * 10 / 2.0)


def test_pump_run_retries_a_collapsed_step_and_stops_after_three(monkeypatch, tmp_path):
    from clamon.corner import Corner
    corner = Corner("tt", "tt", 0.7, 25, 1, 1, tmp_path / "h", tmp_path / "n", tmp_path)
    steps = []

    def collapsing(corner, name, body, stop=None, data=None):
        steps.append(float(body.split("\ntran ")[1].split()[0]))
        if len(steps) < 2:
            raise ngspice.SimulationError(f"{name}: ngspice failed (Timestep too small)")
        return "", pump_run()
    monkeypatch.setattr(ngspice, "run", collapsing)
    up, _ = bench_model.pump_table(corner, SETTINGS)
    assert steps == [400e-12, 200e-12] and up[3, 3] == pytest.approx(40e-6)

    def always(corner, name, body, stop=None, data=None):
        steps.append(name)
        raise ngspice.SimulationError(f"{name}: ngspice failed (Timestep too small)")
    monkeypatch.setattr(ngspice, "run", always)
    steps.clear()
    with pytest.raises(ngspice.SimulationError):
        bench_model.pump_table(corner, SETTINGS)
    assert len(steps) == 3
