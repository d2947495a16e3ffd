"""Pump under mismatch: static error, extremes and the copies bench"""
import numpy as np
import pytest

from clamon import bench_pump_mismatch as bench
from clamon import ngspice
from clamon.corner import Corner
from clamon.pump import extremes, static_error


def test_static_error_of_known_charges():
    print("static error from charges with up 50 uA and down 40 uA")
    # 0.5 fC short at zero offset, so ref leads and the up current alone cancels it: 0.5 fC / 50 uA = 10 ps
    q_zero = -0.5e-15
    error, up, down = static_error(q_zero, q_zero + 50e-6 * 30e-12, q_zero - 40e-6 * 30e-12, 30e-12)
    assert up == pytest.approx(50e-6)
    assert down == pytest.approx(40e-6)
    assert error == pytest.approx(10e-12, rel=1e-9)


def test_static_error_takes_the_current_that_cancels_the_overlap_charge():
    print("static error of an overlap charge with unequal currents, both orders")
    # Up 24.8 uA and down 46.6 uA over a 45 ps overlap leave -0.981 fC, which the up current cancels
    overlap = 45e-12
    for up_current, down_current in ((24.8e-6, 46.6e-6), (46.6e-6, 24.8e-6)):
        q_zero = (up_current - down_current) * overlap
        error, up, down = static_error(q_zero, q_zero + up_current * 30e-12, q_zero - down_current * 30e-12, 30e-12)
        smaller = min(up_current, down_current)
        assert abs(error) == pytest.approx(abs(q_zero) / smaller, rel=1e-9)
        assert abs(error) == pytest.approx(39.56e-12, rel=1e-3)
        assert error > 0 if up_current < down_current else error < 0
        assert (up, down) == pytest.approx((up_current, down_current))


def test_static_error_sign_follows_the_charge():
    error, _, _ = static_error(0.3e-15, 0.3e-15 + 1.5e-15, 0.3e-15 - 1.5e-15, 30e-12)
    assert error == pytest.approx(-6e-12)
    error, _, _ = static_error(-0.3e-15, -0.3e-15 + 1.5e-15, -0.3e-15 - 1.5e-15, 30e-12)
    assert error == pytest.approx(6e-12)


def test_static_error_fails_on_swapped_or_garbled_charges():
    with pytest.raises(ValueError, match="rise"):
        static_error(0.0, -1.5e-15, 1.5e-15, 30e-12)
    with pytest.raises(ValueError, match="finite"):
        static_error(float("nan"), 1.5e-15, -1.5e-15, 30e-12)
    with pytest.raises(ValueError, match="offset"):
        static_error(0.0, 1.5e-15, -1.5e-15, 0.0)


def test_extremes_in_both_orders():
    assert extremes([-0.2, 0.1, 0.3]) == (-0.2, 0.3)
    assert extremes([0.3, 0.1, -0.2]) == (-0.2, 0.3)
    with pytest.raises(ValueError):
        extremes([])
    with pytest.raises(ValueError):
        extremes([0.1, float("inf")])


def test_grid_has_corners_around_every_edge():
    text = bench.grid(30e-9, (0, 30, -30))
    values = text.split()
    times = np.array([float(value) for value in values[0::2]])
    levels = [float(value) for value in values[1::2]]
    assert np.all(np.diff(times) > 0)
    assert set(levels[1:]) == {0.0, 1e-3}
    for edge in (30e-9, 32e-9, 34e-9, 34.03e-9, 38e-9, 37.97e-9):
        near = times[np.abs(times - edge) <= bench.GRID]
        assert near.size >= 2, edge
    quiet = times[(times > 32.5e-9) & (times < 33.5e-9)]
    assert quiet.size == 0


def corner(tmp_path, vdd=0.7):
    return Corner("tt", "tt", vdd, 25.0, 1.0, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_deck_gives_each_copy_its_trim(tmp_path):
    text, stop = bench.deck(corner(tmp_path), [4, 4, 5])
    assert stop == pytest.approx(bench.SETTLE + 3 * bench.PERIOD)
    assert "X1 refs fbs ens vss vss on vss vdd vss pump_copy" in text
    assert "X3 refs fbs ens on vss on vss vdd vss pump_copy" in text
    assert "X4 " not in text
    assert "i(v.x3.vm)" in text
    _, short = bench.deck(corner(tmp_path), [4], stop=8e-9)
    assert short == 8e-9
    with pytest.raises(ValueError):
        bench.deck(corner(tmp_path), [4, 16])


def copies_table(charges, spans):
    """Ammeter currents that deliver the given charge a cycle, as 1 ns pulses, and flat presets."""
    time = np.linspace(0, bench.SETTLE + len(bench.OFFSETS_PS) * bench.PERIOD, 20001)
    table = {"time": time}
    for index, (cycle_charges, span) in enumerate(zip(charges, spans), 1):
        current = np.zeros_like(time)
        for cycle, q in enumerate(cycle_charges):
            start = bench.SETTLE + cycle * bench.PERIOD
            current[(time >= start) & (time < start + 1e-9)] = q / 1e-9
        table[f"i(v.x{index}.vm)"] = current
        table[f"v(x{index}.xpresets.vhi)"] = np.full_like(time, 0.35 + span / 2)
        table[f"v(x{index}.xpresets.vlo)"] = np.full_like(time, 0.35 - span / 2)
    return table


def test_measure_reads_each_copy():
    print("copies bench from a known ammeter record")
    # Copy 1: 50 and 40 uA with 0.5 fC short; copy 2: 20 uA both ways, 0.2 fC over, half the preset span
    charges = [(-0.5e-15, -0.5e-15 + 1.5e-15, -0.5e-15 - 1.2e-15),
               (0.2e-15, 0.2e-15 + 0.6e-15, 0.2e-15 - 0.6e-15)]
    rows = bench.measure(copies_table(charges, (0.1, 0.05)), [4, 5], 1.0)
    assert rows[0]["error"] == pytest.approx(10e-12, rel=2e-3)
    assert rows[1]["error"] == pytest.approx(-10e-12, rel=2e-3)
    assert rows[0]["preset"] == pytest.approx(10e-6, rel=1e-3)
    assert rows[1]["preset"] == pytest.approx(5e-6, rel=1e-3)
    # Smaller pump current a trim step over the preset current
    assert rows[0]["ratio"] == pytest.approx(40 / 4 / 10, rel=2e-3)
    assert rows[1]["ratio"] == pytest.approx(20 / 5 / 5, rel=2e-3)


def test_measure_fails_on_a_missing_column_or_a_flat_preset():
    charges = [(0.0, 1.5e-15, -1.5e-15)]
    table = copies_table(charges, (0.1,))
    del table["v(x1.xpresets.vlo)"]
    with pytest.raises(ngspice.SimulationError, match="no column"):
        bench.measure(table, [4], 1.0)
    with pytest.raises(ngspice.SimulationError, match="V_hi"):
        bench.measure(copies_table(charges, (0.0,)), [4], 1.0)
    with pytest.raises(ValueError, match="rise"):
        bench.measure(copies_table([(0.0, -1.5e-15, 1.5e-15)], (0.1,)), [4], 1.0)
    table = copies_table(charges, (0.1,))
    table["v(x1.xpresets.vhi)"] = table["v(x1.xpresets.vhi)"] + 0.05 * table["time"] / table["time"][-1]
    with pytest.raises(ngspice.SimulationError, match="still moves"):
        bench.measure(table, [4], 1.0)
