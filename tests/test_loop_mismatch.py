"""Loop bandwidth over pump and preset mismatch"""
import numpy as np
import pytest

from clamon import bench_model, loop_mismatch, ngspice
from test_figures import example

FREE = {"up": {1: 10e-6, 2: 20e-6, 4: 40e-6, 8: 80e-6}, "down": {1: 10e-6, 2: 20e-6, 4: 40e-6, 8: 80e-6},
        "v_lo": 0.30, "v_hi": 0.40}


def test_schedule_holds_down_at_every_code():
    windows = loop_mismatch.schedule()
    assert [(code, state) for code, state, _, _ in windows] == [(code, "down") for code in (8, 4, 2, 3)]
    assert all(a[3] == b[2] for a, b in zip(windows, windows[1:]))
    assert windows[0][3] == loop_mismatch.START


def test_sources_step_the_bits_of_each_leg():
    windows = loop_mismatch.schedule()
    texts = loop_mismatch.sources(0.7, windows)
    # Bit 3 is on for code 8 alone, which comes first; bit 0 rises for code 3 at the end
    end = next(end for code, state, _, end in windows if code == 8)
    assert [float(value) for value in texts["TRIM3"].split()] == pytest.approx(
        [0, 0.7, end, 0.7, end + loop_mismatch.EDGE, 0])
    start = next(start for code, state, start, _ in windows if code == 3)
    assert [float(value) for value in texts["TRIM0"].split()] == pytest.approx(
        [0, 0, start, 0, start + loop_mismatch.EDGE, 0.7])
    assert texts["UP"] == "0 0" and texts["UPB"] == "0 0.7"
    assert texts["DN"] == "0 0.7" and texts["DNB"] == "0 0"


def test_grid_covers_the_start_and_each_switching_instant():
    windows = loop_mismatch.schedule()
    times = np.array([float(value) for value in loop_mismatch.grid(windows).split()[0::2]])
    assert np.all(np.diff(times) > 0)
    for _, _, start, _ in windows[1:]:
        assert np.sum((times > start) & (times < start + loop_mismatch.GRID_AFTER)) >= 10
    startup = times[(times > 0) & (times < loop_mismatch.START_GRID_END)]
    assert startup.size >= 30
    assert np.diff(startup).max() <= 2 * loop_mismatch.STEP * 1.001
    assert np.sum((times > loop_mismatch.START_GRID_END) & (times < loop_mismatch.START)) == 0


def test_deck_fills_every_placeholder():
    text, stop = loop_mismatch.deck(0.7, 0.35, 2)
    assert "X2 ups upbs dns dnbs t0s t1s t2s t3s vx vdd vss pump_legs" in text
    assert "Vx vx vss 0.350000" in text
    assert stop == pytest.approx(loop_mismatch.schedule()[-1][3])


def legs_table(scale=1.0, drift=0.0, sign=1.0, code3=3):
    """Ammeter record with each code's down current scale x code x 10 uA."""
    windows = loop_mismatch.schedule()
    time, current = [], []
    for code, state, start, end in windows:
        grid = np.linspace(start, end, 81)[1:]
        time += list(grid)
        value = sign * 10e-6 * (code3 if code == 3 else code) * scale
        current += list(value * (1 + drift * (grid - end) / 1e-9))
    time = np.array(time)
    return {"time": time, "i(v.x1.vm)": np.array(current), "v(x1.xpresets.vlo)": np.full_like(time, 0.3),
            "v(x1.xpresets.vhi)": np.full_like(time, 0.4)}


def test_read_gives_each_leg_and_up_equal_to_down():
    print("leg currents from a known ammeter record")
    row = loop_mismatch.read(legs_table(scale=1.5), 1, loop_mismatch.schedule())[0]
    assert row["down"][4] == pytest.approx(60e-6)
    assert row["down"][8] == pytest.approx(120e-6)
    assert row["down"][1] == pytest.approx(15e-6)
    assert row["down"][2] == pytest.approx(30e-6)
    assert row["up"] == row["down"] and row["up"] is not row["down"]
    assert sorted(row["up"]) == [1, 2, 4, 8]
    assert (row["v_lo"], row["v_hi"]) == pytest.approx((0.3, 0.4))


def test_read_fails_on_garbled_records():
    windows = loop_mismatch.schedule()
    with pytest.raises(ngspice.SimulationError, match="sign"):
        loop_mismatch.read(legs_table(sign=-1.0), 1, windows)
    with pytest.raises(ngspice.SimulationError, match="still moves"):
        loop_mismatch.read(legs_table(drift=0.05), 1, windows)
    with pytest.raises(ngspice.SimulationError, match="no more than code 2"):
        loop_mismatch.read(legs_table(code3=2), 1, windows)
    table = legs_table()
    del table["v(x1.xpresets.vhi)"]
    with pytest.raises(ngspice.SimulationError, match="column"):
        loop_mismatch.read(table, 1, windows)


def test_leg_scale_sums_the_legs_of_a_code():
    copy = {1: 11e-6, 2: 20e-6, 4: 36e-6, 8: 80e-6}
    assert loop_mismatch.leg_scale(5, copy, FREE["up"]) == pytest.approx(47 / 50)
    assert loop_mismatch.leg_scale(8, copy, FREE["up"]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        loop_mismatch.leg_scale(16, copy, FREE["up"])


def test_trim_code_follows_the_rtl_arithmetic():
    # G N / D with G = 1692/4096: 0.413 x 20 / 2.0 = 4.13 and 0.413 x 20 / 1.0 = 8.26
    assert loop_mismatch.trim_code(20, 2.0, 1.0, 1692) == 4
    assert loop_mismatch.trim_code(20, 2.0, 0.5, 1692) == 8
    assert loop_mismatch.trim_code(20, 2.0, 2.0, 1692) == 2
    assert loop_mismatch.trim_code(20, 0.2, 1.0, 1692) is None
    assert loop_mismatch.trim_code(10, 20.0, 1.0, 1692) is None
    with pytest.raises(ValueError):
        loop_mismatch.trim_code(10, float("nan"), 1.0, 1692)


def rows_for(figures, divides=(10, 20)):
    rows = []
    for n in divides:
        band = 5 if n == 10 else 12
        gain = (figures.frequency(band, figures.v_hi) - figures.frequency(band, figures.v_lo)) / figures.f_ref
        trim = loop_mismatch.trim_code(n, gain, 1.0, 1692)
        rows.append({"n": n, "band": band, "trim": trim, "v_lock": 0.36, "gain": gain, "locked": True})
    return rows


def test_spread_moves_the_crossover_with_the_pump_and_the_trim():
    print("crossover of copies with a stronger pump and a wider preset span")
    figures = example()
    rows = rows_for(figures)
    stronger = dict(FREE, up={leg: 1.2 * value for leg, value in FREE["up"].items()},
                    down={leg: 1.2 * value for leg, value in FREE["down"].items()})
    wider = dict(FREE, v_lo=0.25, v_hi=0.45)
    results = loop_mismatch.spread(figures, rows, FREE, [FREE, stronger, wider], bench_model.loop_at, 1692)
    by_copy = {(result["n"], result["copy"]): result for result in results}
    for n, row in zip((10, 20), rows):
        nominal = bench_model.loop_at(figures, n, row["band"], row["trim"], row["v_lock"])
        assert by_copy[n, 1]["unity"] == pytest.approx(nominal["unity"])
        assert by_copy[n, 2]["trim"] == row["trim"]
        assert by_copy[n, 2]["icp"] == pytest.approx(1.2 * nominal["icp"])
        assert by_copy[n, 2]["unity"] > 1.1 * nominal["unity"]
        assert by_copy[n, 3]["ratio"] == pytest.approx(2.0)
        assert by_copy[n, 3]["trim"] == loop_mismatch.trim_code(n, row["gain"], 2.0, 1692)


def test_spread_takes_the_smaller_current_in_both_orders():
    print("crossover of copies with a weak up or a weak down current")
    figures = example()
    rows = rows_for(figures, divides=(20,))
    weak = {leg: 0.6 * value for leg, value in FREE["up"].items()}
    weak_up = dict(FREE, up=weak)
    weak_down = dict(FREE, down=weak)
    results = loop_mismatch.spread(figures, rows, FREE, [FREE, weak_up, weak_down], bench_model.loop_at, 1692)
    row = rows[0]
    up, down = figures.pump(row["trim"], row["v_lock"])
    assert results[0]["icp"] == pytest.approx(min(up, down))
    assert results[1]["icp"] == pytest.approx(0.6 * up)
    assert results[2]["icp"] == pytest.approx(0.6 * down)
    assert results[1]["unity"] < 0.75 * results[0]["unity"]
    assert results[2]["unity"] < 0.75 * results[0]["unity"]


def test_spread_fails_where_the_arithmetic_misses_the_logic():
    figures = example()
    rows = rows_for(figures)
    rows[0]["trim"] += 1
    with pytest.raises(ValueError, match="logic chose"):
        loop_mismatch.spread(figures, rows, FREE, [FREE], bench_model.loop_at, 1692)
    rows = rows_for(figures)
    rows[1]["gain"] = None
    with pytest.raises(ValueError, match="gain"):
        loop_mismatch.spread(figures, rows, FREE, [FREE], bench_model.loop_at, 1692)


def test_summarise_picks_both_extremes_and_fails_on_a_clamp():
    results = [{"trim": 4, "unity": 7e6, "margin": 62.0}, {"trim": 5, "unity": 11e6, "margin": 58.0},
               {"trim": 3, "unity": 9e6, "margin": 60.0}]
    for order in (results, results[::-1]):
        summary = loop_mismatch.summarise(order, 3)
        assert summary["bw_min_mismatch_mhz"] == pytest.approx(7.0)
        assert summary["bw_max_mismatch_mhz"] == pytest.approx(11.0)
        assert summary["pm_min_mismatch_deg"] == pytest.approx(58.0)
    clamped = results + [{"trim": None}]
    summary = loop_mismatch.summarise(clamped, 4)
    assert summary["bw_min_mismatch_mhz"] == 0.0 and summary["bw_max_mismatch_mhz"] == 1000.0
    assert summary["clamped_copies"] == 1.0
    with pytest.raises(ValueError):
        loop_mismatch.summarise(results, 4)
