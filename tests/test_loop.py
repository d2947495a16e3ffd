"""Loop bench helpers"""
from pathlib import Path

import numpy as np
import pytest

from clamon import ROOT, ngspice
from clamon.bench_loop import (DIVIDER_HIGH, DIVIDER_LOW, LOAD_OFFSET, MONITOR_BITS, READ_DELAY, collapsed,
                               divider_start, monitor_readings, ring_frequency, search_deck, search_offset, step_time, whole_deck)
from clamon.blocks import edge_frequency, first_steady_edge
from clamon.corner import Corner

PERIOD = 4e-9


def test_first_steady_edge_known_answer():
    edges = np.array([1.966, 1.966 + 4.0, 1.966 + 8.0]) * 1e-9
    assert first_steady_edge(edges, PERIOD, 0.5e-9) == pytest.approx(1.966e-9)


def test_first_steady_edge_skips_a_start_glitch():
    edges = np.array([0.002, 6.43, 10.43]) * 1e-9
    assert first_steady_edge(edges, PERIOD, 0.5e-9) == pytest.approx(6.43e-9)


def test_first_steady_edge_rejects_twice_the_period():
    edges = np.array([2.0, 6.0]) * 1e-9
    with pytest.raises(ValueError, match="not one period"):
        first_steady_edge(edges, 2 * PERIOD, 0.5e-9)
    with pytest.raises(ValueError, match="not one period"):
        first_steady_edge(edges, PERIOD / 2, 0.5e-9)


def test_first_steady_edge_rejects_a_late_or_early_second_edge():
    # 1% of a period is 40 ps
    assert first_steady_edge(np.array([2.0, 6.039]) * 1e-9, PERIOD, 0.5e-9) == pytest.approx(2e-9)
    for second in (6.041, 5.959):
        with pytest.raises(ValueError):
            first_steady_edge(np.array([2.0, second]) * 1e-9, PERIOD, 0.5e-9)


def test_first_steady_edge_rejects_bad_input():
    with pytest.raises(ValueError, match="need two"):
        first_steady_edge(np.array([2e-9]), PERIOD, 0.5e-9)
    with pytest.raises(ValueError, match="need two"):
        first_steady_edge(np.array([0.1e-9, 2e-9]), PERIOD, 0.5e-9)
    with pytest.raises(ValueError):
        first_steady_edge(np.array([6e-9, 2e-9]), PERIOD, 0.5e-9)
    with pytest.raises(ValueError):
        first_steady_edge(np.array([2e-9, np.nan]), PERIOD, 0.5e-9)
    with pytest.raises(ValueError):
        first_steady_edge(np.array([2e-9, 6e-9]), -PERIOD, 0.5e-9)


def test_divider_start_sets_each_node_once():
    conditions = []
    for line in divider_start(0.7, "xip.xdivider.").splitlines():
        assert line.startswith(".ic ")
        conditions += line.split()[1:]
    levels = dict(condition.split("=") for condition in conditions)
    assert len(levels) == len(conditions) == len(DIVIDER_HIGH) + len(DIVIDER_LOW)
    assert levels["v(xip.xdivider.f2)"] == "0.7" and levels["v(xip.xdivider.f1)"] == "0"
    assert sorted(levels.values()).count("0.7") == len(DIVIDER_HIGH)


def test_divider_start_names_divider_nodes():
    # Every node must exist in its cell, because a condition on an unknown node does nothing
    words = {cell: set((ROOT / "build" / "cells" / f"{cell}.spice").read_text().split())
             for cell in ("tspc23", "div_logic")}
    words["divider"] = set((ROOT / "spice" / "divider.spice").read_text().split())
    for node in DIVIDER_HIGH + DIVIDER_LOW:
        instance, _, name = node.rpartition(".")
        cell = {"": "divider", "xlogic": "div_logic"}.get(instance, "tspc23")
        assert name in words[cell], node


def test_decks_fill_completely():
    corner = Corner("tt", "", 0.7, 25, 1, 1, Path("header.spice"), Path("cells.spice"), Path("."))
    search = search_deck(corner, 14, 0.35, 2.5e-9, 100)
    assert ".tran 2e-12 2.500000e-09 0 2e-12 uic" in search
    assert ".tran 5e-12 2.500000e-09 0 5e-12 uic" in search_deck(corner, 14, 0.35, 2.5e-9, 40)
    assert "Vc14 c14_src 0 0\n" in search and "Vc15 c15_src 0 0.7\n" in search
    assert "Vn2 n2_src 0 0.7\n" in search and "Vn0 n0_src 0 0\n" in search
    whole = whole_deck(corner, 14, 4, 0.35, 6.5e-9, 2.5e-12, "pwl(0 0 1n 0.7)", 0, 0, ["v(div_clk)"],
                       ".ic v(xip.vz)=0.35")
    assert ".tran 2.5e-12 6.500000e-09 0 2.5e-12 uic" in whole
    assert "@" not in search + whole

    # Trim code 4 sets t2 alone
    for bit, level in enumerate(("0", "0", "0.7", "0")):
        assert f"Vt{bit} t{bit}_src 0 {level}\n" in whole
    fast = whole_deck(corner, 14, 8, 0.35, 6.5e-9, 2.5e-12, "pwl(0 0 1n 0.7)", 0, 0, ["v(div_clk)"], "")
    assert "Vt3 t3_src 0 0.7\n" in fast and "Vt2 t2_src 0 0\n" in fast


def test_edge_frequency_known_answer():
    edges = 1e-9 + np.arange(12) * 200e-12
    assert edge_frequency(edges) == pytest.approx(5e9, rel=1e-9)
    assert edge_frequency(1e-9 + np.arange(12) * 400e-12) == pytest.approx(2.5e9, rel=1e-9)


def test_edge_frequency_averages_crossing_errors():
    # Alternating 0.2 ps errors put the first-to-last span 182 ppm out, the fit 42 ppm
    edges = 1e-9 + np.arange(12) * 200e-12 + 0.2e-12 * (-1) ** np.arange(12)
    span = (edges.size - 1) / (edges[-1] - edges[0])
    assert abs(span / 5e9 - 1) > 150e-6
    assert abs(edge_frequency(edges) / 5e9 - 1) < 50e-6


def test_edge_frequency_rejects_bad_input():
    with pytest.raises(ValueError, match="three"):
        edge_frequency([1e-9, 1.2e-9])
    with pytest.raises(ValueError):
        edge_frequency([1e-9, 1.4e-9, 1.2e-9])
    with pytest.raises(ValueError):
        edge_frequency([1e-9, np.inf, 1.4e-9])
    with pytest.raises(ValueError):
        edge_frequency([[1e-9, 1.2e-9, 1.4e-9]])


def thermometer(code):
    """Arbiter outputs whose circular run of 16 ones ends at code."""
    return [1 if (code - index) % 32 < 16 else 0 for index in range(32)]


def monitor_table(codes, changes, stop, vdd=0.7):
    """Arbiter outputs on a 1 ps grid that hold codes[k] from changes[k - 1] on."""
    time = np.arange(0, stop, 1e-12)
    table = {"time": time}
    held = np.searchsorted(changes, time, side="right")
    levels = np.array([thermometer(code) for code in codes])[held] * vdd
    for index, bit in enumerate(MONITOR_BITS):
        table[f"v({bit})"] = levels[:, index]
    return table


def test_monitor_readings_known_answer():
    # The arbiters settle 0.4 ns after each edge, and a later code at mid-cycle marks a late reading
    edges = np.array([1.0, 5.0]) * 1e-9
    changes = np.array([1.4, 3.0, 5.4, 7.0]) * 1e-9
    table = monitor_table([3, 7, 9, 11, 13], changes, 8e-9)
    assert READ_DELAY == pytest.approx(1e-9)
    assert monitor_readings(table, edges, 0.7) == [7, 11]


def test_monitor_readings_follow_the_edges_in_order():
    edges = np.array([1.0, 5.0]) * 1e-9
    changes = np.array([1.4, 5.4]) * 1e-9
    assert monitor_readings(monitor_table([0, 20, 4], changes, 8e-9), edges, 0.7) == [20, 4]
    assert monitor_readings(monitor_table([0, 4, 20], changes, 8e-9), edges, 0.7) == [4, 20]


def test_monitor_readings_reject_a_short_run_or_bad_bits():
    edges = np.array([1.0, 5.0]) * 1e-9
    table = monitor_table([3, 7], np.array([1.4]), 5.9e-9)
    with pytest.raises(ngspice.SimulationError, match="ends before"):
        monitor_readings(table, edges, 0.7)
    table = monitor_table([3, 7], np.array([1.4]), 8e-9)
    # A second run of ones is no thermometer code
    for bit in ("m11", "m12", "m13"):
        table[f"v({bit})"] = np.full(table["time"].size, 0.7)
    with pytest.raises(ValueError, match="thermometer"):
        monitor_readings(table, edges, 0.7)
    del table["v(m12)"]
    with pytest.raises(KeyError):
        monitor_readings(table, edges, 0.7)


def ring_wave(frequency, stop, glitch=None):
    time = np.arange(0, stop, 0.5e-12)
    wave = 0.35 - 0.35 * np.cos(2 * np.pi * frequency * time)
    if glitch is not None:
        wave = np.where(time < glitch, 0.35 - 0.35 * np.cos(2 * np.pi * 3 * frequency * time), wave)
    return time, wave


def test_ring_frequency_known_answer():
    time, wave = ring_wave(5e9, 1.8e-9)
    assert ring_frequency(time, wave, 0.7, 0.4e-9) == pytest.approx(5e9, rel=1e-4)
    time, wave = ring_wave(2.5e9, 3e-9)
    assert ring_frequency(time, wave, 0.7, 0.4e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_ring_frequency_skips_the_start():
    time, wave = ring_wave(5e9, 1.8e-9, glitch=0.35e-9)
    assert ring_frequency(time, wave, 0.7, 0.4e-9) == pytest.approx(5e9, rel=1e-4)
    assert ring_frequency(time, wave, 0.7, 0.0) != pytest.approx(5e9, rel=1e-2)


def test_ring_frequency_rejects_too_few_edges():
    # Three periods after the settling time hold three rising edges
    time, wave = ring_wave(2e9, 1.9e-9)
    with pytest.raises(ngspice.SimulationError, match="3 edges"):
        ring_frequency(time, wave, 0.7, 0.4e-9)
    with pytest.raises(ValueError):
        ring_frequency(time, np.full(time.size, np.nan), 0.7, 0.4e-9)


def test_step_time_known_answer():
    assert step_time(40) == pytest.approx(5e-12)
    assert step_time(100) == pytest.approx(2e-12)
    assert step_time(66) == pytest.approx(3.0303e-12, rel=1e-4)


def test_search_offset_follows_both_steps():
    # The coarser step runs slower, so the search aims higher for a coarse whole IP and lower for a coarse search
    assert search_offset(50, 50) == pytest.approx(LOAD_OFFSET)
    assert search_offset(100, 66) == pytest.approx(8e-4)
    assert search_offset(100, 50) > search_offset(100, 66) > search_offset(100, 80) > LOAD_OFFSET
    assert search_offset(50, 66) < 0 < search_offset(100, 50)
    with pytest.raises(KeyError):
        search_offset(100, 40)


def test_collapse_is_told_from_other_failures():
    assert collapsed(ngspice.SimulationError("check0: ngspice failed (Timestep too small; time = 8e-11)"))
    assert not collapsed(ngspice.SimulationError("check0: transient stopped at 1e-9 s of 3e-9 s"))
    assert not collapsed(ngspice.SimulationError("the ring made 3 edges after 0.8 ns"))
