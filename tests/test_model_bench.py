"""Model bench: pump tables, loop at lock and the worst over N"""
import numpy as np
import pytest

from clamon import bench_model, ngspice
from clamon.model import Loop, crossover
import stand_in
from test_figures import example

SETTINGS = np.linspace(0.15, 0.55, 7)


def write_pump(folder, scale=1.0, settings=SETTINGS, columns="v(vx) i(vmeta) i(vmetb)"):
    for code in range(1, 16):
        up = 10e-6 * code * (1 + 0.1 * (settings - 0.35)) * scale
        down = 10e-6 * code * (1 - 0.1 * (settings - 0.35))
        rows = np.column_stack([settings, settings, -up, down])
        header = "v-sweep " + columns
        np.savetxt(folder / f"pump_code{code:02d}.txt", rows, header=header, comments="")


def fixed_results(table):
    """Calibration stand-in that returns a fixed band, trim and lock point for each N."""
    def calibrate(figures, n, folder):
        band, trim, v_lock, lock_time, failed = table[n]
        return {"band": band, "trim": trim, "v_lock": v_lock, "lock_time_s": lock_time, "cal_fail": failed}
    return calibrate


def test_fill_replaces_and_fails_on_a_missing_value(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* title\nVdd vdd 0 {vdd}\nV1 a 0 {{level}}\n{{lines}}\n")
    text = bench_model.fill(deck, level="0.35", lines="dc v1 0 1 0.1")
    assert "V1 a 0 0.35" in text and "{vdd}" in text and "dc v1 0 1 0.1" in text
    with pytest.raises(KeyError, match="lines"):
        bench_model.fill(deck, level="0.35")


def test_pump_deck_has_only_known_placeholders():
    text = bench_model.fill(bench_model.PUMP_DECK, v_start="0.15", sweeps="")
    assert "{{" not in text and "Xcpa" in text and "Xcpb" in text


def test_pump_tables_signs_and_codes(tmp_path):
    print("pump tables from known sweep files")
    write_pump(tmp_path, scale=2.0)
    up, down = bench_model.read_pump(tmp_path, SETTINGS)
    assert up.shape == (15, 7)
    assert up[7, 3] == pytest.approx(160e-6)
    assert down[7, 3] == pytest.approx(80e-6)
    assert down[14, -1] == pytest.approx(150e-6 * 0.98)
    assert up[0, 0] < up[0, -1] and down[0, 0] > down[0, -1]


def test_pump_tables_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        bench_model.read_pump(tmp_path, SETTINGS)
    write_pump(tmp_path, settings=SETTINGS[:-1])
    with pytest.raises(ngspice.SimulationError, match="grid"):
        bench_model.read_pump(tmp_path, SETTINGS)
    write_pump(tmp_path, columns="v(vx) i(vmeta) i(other)")
    with pytest.raises(ngspice.SimulationError, match="column"):
        bench_model.read_pump(tmp_path, SETTINGS)
    write_pump(tmp_path, scale=-1.0)
    with pytest.raises(ngspice.SimulationError, match="sign"):
        bench_model.read_pump(tmp_path, SETTINGS)


def test_loop_at_lock_uses_local_slope_and_mean_pump():
    block = example()
    found = bench_model.loop_at(block, 20, 10, 4, 0.45)

    # Ring row of band 10 is 2 GHz (1 + 2 (v - 0.35)), so the slope is 4 GHz/V; pump 40 uA up 0.99, down 1.01
    assert found["kvco"] == pytest.approx(4e9)
    assert found["icp"] == pytest.approx(40e-6)
    unity, margin = crossover(Loop(icp=40e-6, kvco=4e9, n=20, f_ref=250e6, r=5e3, c1=17e-12, c2=0.57e-12))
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
